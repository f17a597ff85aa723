#!/bin/sh
# Writes int1_cm_run.cir in the run folder (the current directory) for benches/int1_cm_loop.sp:
# the model, option (the deck's own too), temperature, parameter and include lines of the deck
# being run (run.sp, as the sign-off tool writes it: same corner, seed and cells, the drawn int1
# extracted), then lavrin_int1_cut, a copy of the lavrin_int1 of cells.spice with the gate of the SN1 sink (the
# one NMOS whose drain is SN1 and whose gate is FB1) moved to FB1_CUT and a 0 V source vbkc
# from FB1 to FB1_CUT (the loop's break, for the Tian probe), then the blocks of
# benches/gnet_blocks.inc with int1 instantiated as lavrin_int1_cut and the loads of
# benches/int1_cm_loop.inc. Exits non-zero when a file is missing, when not exactly one device
# or one instance matches, so that the deck's `source` of the output fails.
set -eu
here=$(dirname "$0")
out=int1_cm_run.cir
rm -f "$out"
[ -f run.sp ] && [ -f cells.spice ] || exit 1
[ -f "$here/gnet_blocks.inc" ] && [ -f "$here/int1_cm_loop.inc" ] || exit 1
tmp=int1_cm_cut.tmp
awk '
  BEGIN { inside = 0; found = 0 }
  tolower($1) == ".subckt" && tolower($2) == "lavrin_int1" { inside = 1; $2 = "lavrin_int1_cut"; print; next }
  inside && tolower($1) == ".ends" { print "vbkc fb1 fb1_cut dc 0 ac 0"; print ".ends lavrin_int1_cut"; inside = 0; next }
  inside && tolower(substr($1, 1, 1)) == "x" && NF >= 6 && tolower($6) == "sg13_lv_nmos" \
      && tolower($2) == "sn1" && tolower($3) == "fb1" { $3 = "fb1_cut"; found++ }
  inside { print }
  END { if (found != 1) { print "int1_cm_cut: " found " SN1 sinks found, 1 expected" > "/dev/stderr"; exit 1 } }
' cells.spice > "$tmp"
n=$(grep -c '^xint1 .* lavrin_int1$' "$here/gnet_blocks.inc" || true)
[ "$n" -eq 1 ] || { echo "int1_cm_cut: $n int1 instances in gnet_blocks.inc, 1 expected" >&2; exit 1; }
{
  echo "* int1's common-mode loop cut at FB1 (written by benches/int1_cm_cut.sh)"
  grep -E '^\.(lib|temp|param|option)[[:space:]]' run.sp
  grep -E '^\.include[[:space:]]' run.sp
  cat "$tmp"
  grep -v '^\*' "$here/gnet_blocks.inc" | sed 's/^\(xint1 .*\) lavrin_int1$/\1 lavrin_int1_cut/'
  grep -v '^\*' "$here/int1_cm_loop.inc"
  echo ".end"
} > "$out.part"
rm -f "$tmp"
mv "$out.part" "$out"
