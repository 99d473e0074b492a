# OpenSTA scripts

`mapping.tcl` is the OpenSTA half of the mapping gate. `python -m fadeage.liberty.mapping` writes a `run.tcl`
into each library's folder that sets `liberty`, `netlist` and `top` and then sources this script, so
a run can be repeated by hand with `sta -no_init -exit run.tcl` in that folder. The script reads the
library and the netlist that Yosys mapped, links the design and reports its longest path.

`run-abc` is the program that the mapping gate's Yosys script names with `abc -exe`. It runs the
`yosys-abc` on PATH, and Yosys then starts ABC once per call on that call's script file.

The report uses no clock. The same design is timed at the shipped supply and at 0.31 V, where a cell
is more than a thousand times slower, and the check only asks that OpenSTA times a path. It fails on
any line of the log that holds Warning or Error and on a log without a path.

`paths.tcl` times one path design of `tests/cases/paths/` on the library of one corner. `python -m
fadeage.paths` writes a `run.tcl` per design and corner under `build/paths/KIT/CORNER/DESIGN/sta/` that
sets `liberty`, `design`, `top`, `start`, `end`, `transition` and `load` in the library's units, and
`sdf_out` or `sdf_in`. The script reports the endpoint arrival rising and then falling, each after a
line `fadeage path EDGE`, and writes SDF with six decimals when `sdf_out` is set. The run under
`sdf/` beside it reads that SDF back.
