#!/bin/sh
# Writes gnet_dacsw_run.cir in the run folder (the current directory) for benches/gnet.sp:
# the model, option, temperature and parameter lines of the deck being run (run.sp, as the
# sign-off tool writes it, so the second circuit is simulated at the same corner and seed),
# the v1 common mode given as $1, then benches/gnet_dacsw.cir. Exits non-zero when run.sp
# or the circuit file is missing, so that the deck's `source` of the output fails.
set -eu
here=$(dirname "$0")
[ -f run.sp ] && [ -f "$here/gnet_dacsw.cir" ] && [ -n "${1:-}" ] || exit 1
{
  echo "* second DAC alone for benches/gnet.sp (written by benches/gnet_dacsw.sh)"
  grep -E '^\.(lib|temp|param|option)[[:space:]]' run.sp
  grep -E '^\.include[[:space:]]' run.sp
  echo ".param vcms=$1"
  grep -v '^\*' "$here/gnet_dacsw.cir"
} > gnet_dacsw_run.cir
