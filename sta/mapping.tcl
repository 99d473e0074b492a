# The caller sets liberty, netlist and top first, as the run.tcl that fadeage.liberty.mapping
# writes into each library's folder does.

read_liberty $liberty
read_verilog $netlist
link_design $top

# longest path, no clock
report_checks -path_delay max -unconstrained -fields {slew cap} -digits 4
