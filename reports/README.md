# Reports

Short committed reports and their figures, written by `make report` (`python -m fadeage.report --build
build/full --out reports`) from the full scope's last build. `KIT.md` holds the tables,
`KIT_CELL_CORNER_delay.png` is the delay figure of one cell at one corner, `KIT_solver_errors.png`
the histogram of the solver's error against ngspice on the unseen points, and `KIT_closed_form.png`
the measured delays against the closed form of equation (20). The same records always give
the same bytes, so a report changes only when its records do. The ngspice wall and CPU times of the
characterisation change from run to run and go to `build/full/timing.md` instead, which is not
committed. The one time in `KIT.md` is the solver's CPU time against ngspice's on the unseen points,
which the solver gate records. `device_tables.md` is a copy of `build/full/tables/tables.md`, which
`fadeage tables --scope full` writes.

The reports at this commit come from `make all` at commit 58f2e61 under `taskset -c 2-7`, whose
Liberty, mapping, timed paths, reports and signoff parts ran again at commit b3f2f90 after the sky130
inv_4 at 0.64 V left its library (signoff/left_out.toml).
