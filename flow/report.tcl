# Figures of the routed sinc3 (flow/run.sh): worst setup and hold slack at the slow and
# fast corners with the final SPEF and the SDC's 5 % derate, and the violations left.
set res $::env(RESULTS)
set rep $::env(REPORTS)
set lib $::env(PLATFORM_DIR)/lib

define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $res/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $res/6_final.spef

proc ns {x} { return [format %.4f $x] }

set setup_worst 1e9
set hold_worst 1e9
foreach corner {slow fast} {
  set s [sta::worst_slack -corner $corner -max]
  set h [sta::worst_slack -corner $corner -min]
  puts "setup_slack_${corner}_ns = [ns $s]"
  puts "hold_slack_${corner}_ns = [ns $h]"
  set setup_worst [expr {min($setup_worst, $s)}]
  set hold_worst [expr {min($hold_worst, $h)}]
}
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Violations: the detailed router's DRC report, the kit's DRC deck on the GDS,
# check_antennas, nets left unrouted, Liberty's slew, capacitance and fanout limits.
set route_drc 0
set f [open $rep/5_route_drc.rpt r]
foreach line [split [read $f] "\n"] {
  if {[string match "violation type:*" [string trim $line]]} { incr route_drc }
}
close $f

# The deck's global density and fill-coverage rules (Activ, GatPoly, Metal1..5,
# TopMetal1..2, LBE; windows of 800 x 800 um) judge a whole chip after its fill, not a
# block inside it: they are counted apart. Every other rule counts.
set density_rules {^(AFil\.g/g1|AFil\.g2/g3|GFil\.g|M[1-5]\.j/k|M[1-5]Fil\.h/k|TM[12]\.c/d|LBE\.i)$}
set gds_drc 0
set density 0
set f [open $rep/6_drc.lyrdb r]
set rdb [read $f]
close $f
if {![string match "*<items>*" $rdb] && ![string match "*<items/>*" $rdb]} {
  error "6_drc.lyrdb holds no item list"
}
foreach {- cat} [regexp -all -inline {<item>.*?<category>'?([^<']*)'?</category>} $rdb] {
  if {[regexp $density_rules $cat]} { incr density } else { incr gds_drc }
}
set n_items [regexp -all {<item>} $rdb]
if {$n_items != $gds_drc + $density} {
  error "6_drc.lyrdb: $n_items items, [expr {$gds_drc + $density}] read"
}

set antenna [check_antennas]
set unrouted [expr {[design_is_routed] ? 0 : 1}]
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                        + [sta::max_fanout_violation_count]}]

puts "setup_slack_ns = [ns $setup_worst]"
puts "hold_slack_ns = [ns $hold_worst]"
puts "route_drc_violations = $route_drc"
puts "gds_drc_violations = $gds_drc"
puts "gds_density_items = $density"
puts "antenna_violations = $antenna"
puts "unrouted = $unrouted"
puts "electrical_violations = $electrical"
puts "violations = [expr {$route_drc + $gds_drc + $antenna + $unrouted + $electrical}]"
