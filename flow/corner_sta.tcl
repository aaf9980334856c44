# Routed sequencer at one library: openroad -exit flow/corner_sta.tcl
# CULVET_LIBERTY, CULVET_ODB, CULVET_SPEF, CULVET_SDC and CULVET_FLOW_LOADS name the inputs.

read_liberty $::env(CULVET_LIBERTY)
read_db $::env(CULVET_ODB)
read_spef $::env(CULVET_SPEF)

# The SDC sets loads after the first read of the parasitics, and OpenSTA
# times a later load wrongly until they are read again.
set ::clock_tree_built 1
source $::env(CULVET_SDC)
read_spef $::env(CULVET_SPEF)
set sta_recovery_removal_checks_enabled 1

check_setup -verbose

# Drivers without parasitics, leaving out outputs that drive nothing, such as
# an unused tie output or the tree's dummy loads
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set unannotated 0
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} continue
    set pin [get_pins -quiet $name]
    if {$pin eq ""} {
        set net [get_nets -quiet $name]
    } else {
        set net [get_nets -quiet -of_objects $pin]
    }
    if {$pin eq "" && $net eq "" || $net ne "" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} {
        incr unannotated
    }
}
puts "culvet_unannotated $unannotated"
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 4

puts "culvet_slack setup [format %.6f [sta::worst_slack -max]]"
puts "culvet_slack hold [format %.6f [sta::worst_slack -min]]"
