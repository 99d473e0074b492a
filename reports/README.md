# Reports

Short committed reports and their figures, written by `make report` (`python -m fadeage.report --build
build/full --out reports`) from the full scope's last build. `KIT.md` holds the tables, and
`KIT_CELL_CORNER_delay.png` is the delay figure of one cell at one corner. The same records always give
the same bytes, so a report changes only when its records do. The ngspice wall and CPU times change from
run to run and go to `build/full/timing.md` instead, which is not committed.
