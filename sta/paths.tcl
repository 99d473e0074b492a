# The caller sets liberty, design, top, start, end, transition and load, in the library's units, and may
# set sdf_in to annotate the design from an SDF file and sdf_out to write one. fadeage.paths writes such
# a run.tcl for every path design and corner.

read_liberty $liberty
read_verilog $design
link_design $top
if {[info exists sdf_in]} {
    read_sdf $sdf_in
}

set_input_transition $transition [get_ports $start]
set_load $load [get_ports $end]

# endpoint arrival, rising and falling
foreach edge {rise fall} {
    puts "fadeage path $edge"
    report_checks -unconstrained -path_delay max -${edge}_to [get_ports $end] -fields {input_pins slew cap} -digits 6
}
puts "fadeage paths end"

if {[info exists sdf_out]} {
    write_sdf -digits 6 $sdf_out
}
