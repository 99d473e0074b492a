# OpenSTA scripts

`mapping.tcl` is the OpenSTA half of the mapping gate. `python -m fadeage.liberty.mapping` writes a `run.tcl`
into each library's folder that sets `liberty`, `netlist` and `top` and then sources this script, so
a run can be repeated by hand with `sta -no_init -exit run.tcl` in that folder. The script reads the
library and the netlist that Yosys mapped, links the design and reports its longest path.

The report uses no clock. The same design is timed at the shipped supply and at 0.31 V, where a cell
is more than a thousand times slower, and the check only asks that OpenSTA times a path. It fails on
any line of the log that holds Warning or Error and on a log without a path.

The timed paths and the reading of SDF are not built yet.
