# Magic's full DRC of the routed rf_logic GDS (the logic_flow bench, flow/drc.sh). Prints each rule broken, with
# its count, and drc_violations = N.
gds read $::env(GDS)
load rf_logic
select top cell
expand
drc style drc(full)
drc euclidean on
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] {
  puts "drc: [llength $boxes] x $why"
  incr n [llength $boxes]
}
puts "drc_violations = $n"
quit -noprompt
