# ------------------------------------------------------------------------------
# route_check.tcl  unrouted nets after detailed routing
# ------------------------------------------------------------------------------

# The flow's own check stops at the first unrouted net without naming it. Run
# it verbosely first, so the log names each net (ODB-0232) and ends with a
# verdict that the bench reads.
set routed [design_is_routed -verbose]
puts "Unrouted check: [expr {$routed ? {all nets routed} : {nets left unrouted}}]"
