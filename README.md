# fadeage

fadeage characterises standard cells below and near threshold, fresh and after BTI ageing, on the two
process kits of this machine: sky130A with sky130_fd_sc_hd and ihp-sg13g2 with sg13g2_stdcell. It is
meant for people who build timing tools and need reference data where delay depends exponentially on
the threshold voltage. The design is described in the architecture document that the project was
started from, and doc/design_review.rst keeps the findings of its review.

## Design

Each kit is described once, in `kits/KIT.toml`: its netlist, Verilog, LEF, model file and sections,
device types, supply ports and shipped Liberty. No other file names a kit path or a device type.

We read every cell's transistors from the kit's SPICE netlist. A switch-level pass gives the cell's
function, which is compared with the kit's Verilog model in Icarus Verilog, and its timing arcs with
every sensitising side state. The netlist writer then emits the file that both ngspice and, later, our
own solver read: a subcircuit with the kit cell's name and port order, the kit's transistors, and a
voltage source in series with every gate. A fresh cell has 0 V in those sources, and an aged cell
carries its threshold shift there.

Characterisation runs ngspice decks written from the templates in `fadeage/decks/`. Every run has its
own folder under `build/runs/` and one thread. A local process pool runs the jobs, one worker per core,
and prints a progress line as each finishes. One arc transient drives seven copies of the cell with
seven loads from one straight ramp, and also gives the internal energy from each copy's own supply and
each node's lowest and highest voltage. Separate decks measure leakage per input state and the charge
each input draws over a full swing. A failed run is an error that names its deck.

The index grids follow the architecture. At the shipped corner they are the kit's own index points. At
a low supply the loads run from 0.5 fF to 0.5 pF and the slews from a tenth of the cell's fastest output
slew to ten times its slowest. Wherever a run at the midpoint of a grid cell misses the table's bilinear
value by more than 5% or 2 ps, runs at the midpoints of the cell's edges tell which axis needs a point,
and we add it, up to 17 points on an axis and four rounds. What stays missed is listed in
`reports/KIT.md`, which `make report` writes with its figures. The Liberty writer copies units and
thresholds from the kit's shipped Liberty header and takes cell area from the kit's LEF.

| Step | Module | Output |
|---|---|---|
| kit | `fadeage/kit.py` | the kit facts of `kits/KIT.toml` |
| cell | `fadeage/cell.py` | transistors, function, arcs, leakage states |
| netlist | `fadeage/netlist.py` | `build/netlist/CORNER/CELL.sp` |
| ngspice | `fadeage/spice.py`, `fadeage/decks/` | `build/runs/NAME/` |
| characterise | `fadeage/characterise.py` | `build/characterise/KIT/CORNER/CELL.json` |
| Liberty | `fadeage/liberty.py`, `fadeage/library.py` | `build/liberty/KIT/fadeage_KIT_tt_VvVV_TC_AGE.lib` |

Today the flow covers inv_4 and nand3_1 of both kits, fresh, at 25 C, at the shipped supply (1.80 V
and 1.20 V) and at one low supply per kit (0.60 V and 0.31 V). Those low supplies are provisional until
the subthreshold fit sets them. Everything not built yet is listed in `signoff/pending`.

## On a fresh machine

The machine needs ngspice 45, OpenSTA (`sta`), Yosys, Icarus Verilog and `signoff` on PATH, Python 3.11,
and `PDK_ROOT` naming the folder that holds sky130A and ihp-sg13g2.

The main job characterises the default cells of both kits, writes their Liberty and runs sign-off on it:

    make all

The tests build the same libraries, run pytest, run `signoff run` on both configurations and print the
pending list:

    make test

`.ci/run` installs what the tests need and then runs `make test`.

## Sign-off

`signoff` is a tool the project needs. It re-simulates our Liberty against ngspice and judges it, and
`signoff/fadeage-sky130.toml` and `signoff/fadeage-ihp-sg13g2.toml` configure it for the two kits. Its
last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
on `signoff/pending` with its reason, and no release is cut while that list holds a row. Both
configurations give signoff our input edge, a straight ramp, at 101 points, so that its re-simulation
steps finely along slow ramps.

The Liberty samples in `liberty/` are ci-scope files that `make samples` copies from the build. Each
says in its header which command generated it, and signoff's rebuilt check compares them with the files
the tests have just built.

## Packages

The Python packages are numpy, scipy, pandas, matplotlib and liberty-parser, with pytest for the tests.
All of them are installed from PyPI into `.venv` by `make venv`.
