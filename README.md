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

Characterisation runs ngspice decks written from the templates in `fadeage/spice/decks/`. Every run has its
own folder under `build/runs/` and one thread. A local process pool runs the jobs, one worker for each
core that the process may use (`os.sched_getaffinity`, so `taskset` limits it). The same jobs can go to
a Dask scheduler instead, as described below. Each pass of jobs prints how many of its jobs are done and
a rough time left, at most every 15 s and at least every 30 s, and each refinement round prints how many
tables are finished. One arc transient drives seven copies of the cell
with seven loads from one straight ramp, and also gives the internal energy from each copy's own supply
and each node's lowest and highest voltage. Separate decks measure leakage per input state and the
charge each input draws over a full swing. Leakage is the power from every source of the deck, the
supply ports and the input drivers, and the report gives both shares.

Every sensitising side state of an arc is simulated. A pin with one such state for an output is
written as one timing group without `when`. A pin with several is written as one timing group per
state, each with its `when` and `sdf_cond` and with no unconditional group, so that OpenSTA times a
path with constant side inputs in its own state. With one group for all states, a path through
a21oi_1 B1 with A1 = A2 = 0 took the delay of A1 = 1, A2 = 0, 33 to 57% slower. The refinement and
the miss rule apply to each group's tables. mux2_1's select arc is non-unate and is written as two
timing groups, one positive and one negative unate. The plan and the Liberty writer still take the
largest delay, transition and energy over a group's states at each point, which for a group of one
state is that state's value.

A session is one ngspice process over many transients. Loading the whole sky130 model file costs about
10 s of CPU time, so the characterisation loads the run-time extract of its tt section, which
tests/test_extract.py holds bit-identical to the whole file, in well under a second, as the IHP models
load. A session of either kit holds ten runs (`transients_per_session` in `kits/KIT.toml`). The fresh corners of a
cell have the same netlist, so one session serves all of its supplies, each run setting its own. Every session
records its CPU time from the operating system, and `BUILD/timing.md` adds it up per cell and corner. The
largest sessions of a stage start first.

A failed run is an error that names its deck. ngspice exits 0 in batch mode after most failed commands,
so every line of its error log fails the run unless it is on a short list of harmless notes, and its
output log is searched for the messages of failed measures and commands. No control line may hold more
than 800 words, well inside ngspice's own limit.

Every arc run holds eight pwl sources that drive only resistors. ngspice lands a step on each of their
breakpoints, which start at an eighth of the fastest output transition that the run's neighbours show
and grow by 5%. Along the input ramp they stay within a 100th of the ramp, and around each copy's
expected output edge within an eighth of its transition. A delay whose bound is under 0.5% of its
transition is a small difference of two long times, and its run also takes a largest step of half the
geometric mean of bound and transition, with a reltol of 1e-5. After the run, the steps across every
output threshold and, for such a delay, every step from the ramp's start to the output's last crossing
must meet the rule on the run's own figures with a slack of 1.5. A load whose edge misses runs again in
a finer session on a grid from its measured edge, and after two of these a miss fails the worker. One failure is known and handled: now and then ngspice
aborts a transient with a timestep too small on a breakpoint, and that transient is run once more with
half the largest step and its breakpoints moved. A second abort fails.

The index grids follow the architecture. Every table (timing group, output edge and quantity) carries
its own index. At the shipped corner it starts from the kit's own index points of the cell. At a low
supply it starts with seven loads over the kit's load range of the cell and seven slews from a tenth of
the cell's fastest output transition to its slowest output transition at the largest load. A table
gains the midpoint of every grid cell whose second differences predict a bilinear error of more than
half the bound of 5% or 2 ps. When none does, the check runs every grid cell at the log mean of its
two intervals, where a quantity that grows with the logarithm of slew or load misses most, and judges
every other point of the arc already measured inside the cell. The table's second differences also
predict where in the cell straight interpolation uses the greatest share of the bound. Where the value
falls steeply toward one corner, that peak lies close to the corner, since the bound shrinks with the
value. The predicted peak is scaled by the log mean's reading where that reads more than predicted, and
a cell whose estimate exceeds 70% of its bound is run at its peak in the next round as well. A cell
passes only within 90% of its bound, which leaves a tenth for the error of the check's own runs. A cell
that misses is probed on its edges through its worst point, and the axis that needs a point takes it
there. Points that the arc's other tables measure later in a passed cell are judged in each round too,
and one that misses reopens the table. An axis holds at most 17 points and the refinement at most
twelve rounds, of which the last two are kept for a check and its peaks. A table that still misses is
not written: its cell leaves that corner's library, the run prints the row for `signoff/pending` with
the worst measured error, and `reports/KIT.md` lists it. The Liberty writer copies units and thresholds
from the kit's shipped Liberty header and takes cell area from the kit's LEF.

| Step | Module | Output |
|---|---|---|
| kit | `fadeage/kit/__init__.py` | the kit facts of `kits/KIT.toml` and the supplies of `kits/KIT.supplies.toml` |
| subthreshold fit | `fadeage/fit/`, `fadeage/spice/decks/fit.sp` | `build/fit/KIT.json` and `kits/KIT.supplies.toml` |
| cell | `fadeage/kit/cell.py` | transistors, function, arcs, leakage states |
| netlist | `fadeage/kit/netlist.py` | `build/netlist/CORNER/CELL.sp` |
| corners and scopes | `fadeage/kit/corner.py`, `fadeage/kit/scope.py` | build folders and the corners of a scope |
| ngspice | `fadeage/spice/`, `fadeage/spice/decks/` | `build/runs/NAME/` |
| model extract for device sessions | `fadeage/spice/extract.py` | `build/models/KIT/SECTION.spice` |
| arcs, leakage, pin capacitance | `fadeage/characterise/arcs.py`, `leakage.py`, `pincap.py`, `statics.py` | measured points |
| grids | `fadeage/characterise/grid.py`, `refine.py`, `plan.py` | the index of every table |
| characterise | `fadeage/characterise/__init__.py` | `build/characterise/KIT/CORNER/CELL.json` |
| near-threshold extremes | `fadeage/characterise/nearthreshold.py` | `build/tables/extremes/KIT/CORNER/CELL.json` |
| Liberty | `fadeage/liberty/__init__.py`, `fadeage/liberty/library.py` | `build/liberty/KIT/fadeage_KIT_tt_VvVV_TC_AGE.lib` and the rows of cells left out |
| mapping | `fadeage/liberty/mapping.py`, `sta/mapping.tcl`, `tests/cases/mapping_design.v` | `build/mapping/LIBRARY/` and `mapping.json` |
| device tables | `fadeage/device/geometry.py`, `fadeage/device/tables.py`, `fadeage/spice/decks/tables.sp` | `build/tables/KIT/GEOMETRY.npz` and `summary.json` |
| refinement | `fadeage/device/refine.py` | the points each table gains |
| charge edges by transient | `fadeage/device/edges.py`, `fadeage/spice/decks/edges.sp` | the edge integrals of the sky130 charge grids |
| loop check | `fadeage/device/loops.py`, `fadeage/spice/decks/loops.sp` | the loop records in `summary.json` |
| interpolation | `fadeage/device/hermite.py`, `fadeage/device/__init__.py` | currents, charges and capacitances at any bias inside the span |
| held-out check | `fadeage/device/heldout.py`, `tests/cases/held_out_bias.toml`, `held_out_bias_drawn.toml` | `build/tables/heldout.json` and `heldout.md` |
| solver | `fadeage/solver/circuit.py`, `transient.py`, `arc.py`, `leakage.py`, `fast.py` | delay, transition and leakage from the tables |
| solver gate | `fadeage/solver/gate.py`, `points.py`, `reference.py`, `tests/cases/unseen_points.toml` | `build/solver/solver.json` |
| report | `fadeage/report.py` | `reports/KIT.md` and its figures |

## Device tables

Our own solver replaces every transistor by tables of its currents and charges. A
geometry is a model with every instance parameter of the written cell netlists, so IHP finger counts
and diffusion areas are kept, and `fadeage tables` (`make tables`) builds each geometry's tables in one
ngspice session of its own.

The span comes from the node extremes that the characterisation records at the low supplies and from
one more pair of transients per arc at the near-threshold supply that the subthreshold fit sets, 0.85 V
on sky130 and 0.53 V on IHP. That pair runs the kit's first slew and then
the fastest slew of the low-supply rule, both into the smallest load. `fadeage run` runs them in the
sessions of the same cells, with its pilot and its first round, and writes their extremes to
`build/tables/extremes/`, so `fadeage tables` needs a characterisation run first. For every instance, the extremes
of its four terminals give a box of Vgs, Vds and Vbs, and the union of the boxes, widened by 0.1 Vmax, is
its geometry's span. The body axis reaches at least -1.3 Vmax and +0.3 Vmax. The tables of p-type
devices hold mirrored voltages and currents, so both kinds look alike to the code. An instance whose
source and drain areas and perimeters are equal takes its lower channel terminal as the source, so its
tables hold Vds of one sign. An instance whose diffusions differ, such as IHP inv_4 XN0, gets both signs.

| Table | Axes | Grid |
|---|---|---|
| I_d, I_g, I_b, I_s | Vgs, Vds, Vbs | 10 mV in Vgs; 2 mV in Vds below 20 mV, then 20 mV; 0.1 V in Vbs |
| I_d at Vds = 0 | Vgs, Vbs | as above |
| Q_g, Q_d, Q_b, Q_s and their capacitance remainder R | Vgs, Vds, Vbs | 50 mV, 50 mV, 0.1 V, the Vbs nodes 25 mV below the multiples of 0.1 V |

IHP tables also carry the channel length at -4, -2, 0, +2 and +4 sigma of the kit's length mismatch
(2 nm, read from its mismatch file), and a sample between those lengths mixes the tables of the length
axis by their cubic Hermite weights. The session holds one instance per length and charge-grid gate
voltage, each terminal through its own ammeter. DC sweeps of Vds and Vbs, repeated with the gates 0 to
40 mV higher, give the currents. AC runs at 1 MHz, with the excitation on the gate, the drain and the
body in turn, give the capacitances C_ij = Im(Y_ij)/omega.

ngspice's capacitances are not the gradient of any terminal charge, and its transient is not
charge-conservative either: round a closed loop of bias, forward and then backward, the IHP lv_nmos draws
3.4 aC more drain charge one way than the other. So each row of charges is the least-squares potential
of its row of capacitances, with zero charge at all terminals at 0 V, and what remains, R_ij = C_ij -
dQ_i/dV_j, is a table of its own. The potential takes the capacitances' edge integrals along every grid
line, and the remainder at a node is the mean of its edges' leftovers, so that dQ/dV plus R gives the
capacitances back at every grid point.

Where those edge integrals come from is a fact of the kit, `charge_edges` under `[tables]`. On IHP they
are the cubic Hermite quadrature of the AC capacitances. On sky130 the AC capacitances of the BSIM4
instances differ from what ngspice's transient integrates by up to 6e-4 of their value, and round a
loop that difference passes the loop check's 0.2 aC floor (design review B26). So a transient drives
every line of the sky130 charge grid up through its nodes and back down, each edge one leg of half a
cosine of 0.1 ns in 20 steps (`fadeage/device/edges.py`, `fadeage/spice/decks/edges.sp`). Both passes
carry the same conduction charge over an edge, so half the difference of their charges is the edge
integral of the capacitance alone. One run holds the lines of one axis at one value of a second axis,
and a geometry's runs follow one another in its worker. A solver books dQ/dt plus R dV/dt to each terminal, which is what
ngspice's transient integrates. Each geometry's summary gives its largest remainder as a share of its
row's capacitance, and how much of it stays when the grid is coarsened to every other point: a figure
well above 1 marks a remainder of the model's own, one below 1 mostly quadrature error.

After the first session, each table's own differences predict its interpolation error, and an axis gains
the midpoint of every grid cell whose prediction passes half the held-out bound and that one halving can
mend (`fadeage/device/refine.py`). A second session measures only the new planes and gates. Each
geometry has one such round, with the new points of each axis limited by count. The four minutes of the
tables part of CI leave room for two Vds planes of the charge grid, which the loop check needs most
(design review B21). The summary gives the prediction that chose the round's points.

sky130's junction capacitances step where a junction's bias crosses 0 V, and the step moves by up to
25 mV with the current. The charge grid's Vbs nodes therefore lie 25 mV below the multiples of 0.1 V,
so that no starting node sits on Vbs = 0 or on the drain's diagonal Vds = Vbs, and the charges are
zero at 0 V between nodes. Where C_bb, extrapolated from either side to the middle of the Vbs cell
around 0 V, differs by more than 2%, the round fills that cell with planes 5 mV apart, none on 0 V.
Only the sky130 geometries step that much (design review B18).

The loop check (`fadeage/device/loops.py`) holds the tables to ngspice's transient. For every geometry it
runs closed loops in (Vgs, Vds) at Vbs = 0 and in (Vgs, Vbs) at the middle of the Vds span, each across
the span and in its four quarters, with corners on the charge grid. Every loop runs forward and backward
in a transient of the geometry's own worker, each leg a half cosine of 1 ns, so that conduction cancels
in the difference and ngspice passes every corner at rest. The potential cancels round a loop, so the difference of each
terminal's charge is twice the loop integral of R dV, and the tables must give it within 10% of ngspice's
value or 0.2 aC. A loop run that aborts or ends early fails. A geometry whose loops miss gets one more
round, the loop round, which halves the charge grid's Vgs and Vds steps inside the missed loops, at most
twelve gate voltages and twelve Vds planes, and is judged again (design review B17). A geometry that
still misses is refused: its table is kept aside as `GEOMETRY.refused.npz`, which no solver reads, and
it stands on `signoff/pending` with its error. A table with an entry that is not finite is refused as
well. Every geometry of the ci sample passes.

Interpolation is tricubic Hermite with analytic derivatives. I_d at Vds = 0 is a table of its own,
and the rest of I_d is divided by (1 - exp(-Vds/phi_t)) and compressed with asinh against 1e-18 A. At
Vds = 0 that ratio is a limit, which we take as the mean of two sweeps at -0.5 mV and +0.5 mV. I_d at
Vds = 0 and I_b change sign inside the span and are compressed against 1 fA. I_g crosses zero with a
slope of tens of fA per mV on IHP, and is compressed against 1 pA, so that the crossing stays on the
linear part of asinh. An evaluation outside the span is an error.

The held-out check (`python -m fadeage.device.heldout`) compares the tables with ngspice at the points of
two lists, `tests/cases/held_out_bias.toml`, placed by hand, and `tests/cases/held_out_bias_drawn.toml`,
drawn from a fixed seed before any result on it was seen. No grid was chosen from either. At each point it
compares the currents and the capacitance matrix, dQ/dV plus R, with an operating point and four AC runs.
A value passes within 0.5% or the floor, 1 fA for a current and 1 aF for a capacitance. The specification
gives no capacitance floor, so that one is ours. A refused table's figures are reported and judge nothing.

### Model extract

A device session holds only the kit's two device types, yet loading sky130's combined library costs it
about 10 s of CPU for the models of every other device. The table, held-out and characterisation
sessions of sky130 therefore load an extract of the model section, which `fadeage/spice/extract.py` writes at run time to
`build/models/sky130/SECTION.spice`. It is never committed. The extract follows the includes of the
section and keeps, in their order and with their text, every parameter and option statement and the
subcircuits and models of the two device types with whatever those name. A line it cannot place fails
the extract. `extract` under `[models]` in `kits/KIT.toml` says whether a kit's device sessions may use
one. IHP loads its models in well under a second and does not. The Monte Carlo runs and signoff always
load the whole file.

The header of an extract lists the files it was read from and a hash of their contents. A session that
finds the hash out of date writes the extract again, under a temporary name that it then renames, so
workers that start together never read half a file.

`tests/test_extract.py` allows the extract. It runs one deck in sections tt and tt_mm, the latter with a
fixed seed, once with the whole library and once with the extract, and requires every vector of the raw
files to be bit-identical. The deck holds DC sweeps and an AC point of one n-type and one p-type device
biased as the tables bias them, and a transient of inv_4 from our netlist writer. The tt_mm transient
must also differ from the tt one, or the test could not tell the mismatch draws apart. We measured these
CPU times with other jobs running on the machine, so they vary:

| Session | Whole file | Extract |
|---|---|---|
| models loaded, one device of each type at an operating point | 8.4 to 9.9 s | 0.2 s |
| first table session of the n-type device of inv_4 | 31 and 39 s | 21 and 24 s |
| held-out session of two points | 9.6 s | 0.13 s |

## Subthreshold fit and supply points

The supplies come from our own fit of each kit's devices (`python -m fadeage.fit`, `fadeage/fit/`,
`fadeage/spice/decks/fit.sp`), after Subthreshold Operated CMOS Analytic Model, Section II. One device
of each type with the cells' geometry, given under `[fit]` in the kit file, is swept in Vgs from 0 to
the nominal supply in 1 mV steps at 25 C and at 75 C, the ageing temperature of the default profile.

| Figure | Sweep | Fit range |
|---|---|---|
| Vt and mu*Cox | sqrt(I_d) against Vgs at Vds = the nominal supply, equation (1) | where the local slope of sqrt(I_d) is within 10% of its largest value |
| n and the prefactor, first fit | ln I_d against Vgs at the nominal Vds, equation (2) | where the local slope of ln I_d is within 10% of its largest value |
| n and the prefactor, second fit | ln I_d at Vds = the middle subthreshold supply | from the lowest to the highest subthreshold supply |
| I0 | the current that equation (2) gives at Vgs = Vt, and the value of equation (3) beside it | |

The first fit describes the devices below the supplies the cells run at, so the second one serves the
closed-form comparison (design review DR24). The first session sweeps at the nominal Vds and gives the
supplies, and a second session sweeps at the middle supply they give. The supply window is equation
(5), Vt - 4.6 n phi_t < VDD < Vt, for one equivalent device with the mean Vt and the mean n of the two
types at 25 C. The three subthreshold supplies lie at a quarter, a half and three quarters of it, and
the near-threshold supply at the larger Vt plus 0.1 V, each rounded to 10 mV.

`python -m fadeage.fit` writes `kits/KIT.supplies.toml`, a generated file that says so in its first
line, with the rounded and the unrounded supplies and the windows, and `build/fit/KIT.json` with every
fit. `make fit` (part of `make test` and `make all`) fits afresh and holds the committed file to the
fit within 1 mV in every unrounded value, and `tests/test_fit.py` checks the rounding on its own. The
IHP near-threshold supply comes out 4 uV above a rounding edge, at 0.525004 V (design review DR27).

`reports/KIT.md` gives every figure of the fit and two comparisons that are reported and not gated
(`fadeage/fit/closed_form.py`, `fadeage/fit/extrapolation.py`). The first holds each measured delay at
the smallest slew of its table, the point nearest a step input, against equation (20) of the same
document, Section IV. A falling output takes the n-type figures and a rising one the p-type ones, each
with the square-law Vt and the second fit's n and I0, and I0 is scaled by the width of the arc's
conducting network over the fitted device's width, fingers and parallel devices adding and a stack of k
dividing by k (design review DR23). C_L is the load plus the cell's own output capacitance, which we
take from the straight line of delay against load at the smallest slew: it reaches zero delay at minus
that capacitance. The
report also compares the slope of ln(delay) against VDD over the three subthreshold supplies with the
closed form's. The second comparison names, for every supply and temperature of the corners, which
models it extrapolates: the kit's, outside the supplies and temperatures of its shipped Liberty
corners, the fit's, outside a window or a fit range or at a temperature not fitted, and the device
tables', above their near-threshold supply. The report reads the fit from `build/fit/` and the supplies
from `kits/`, so `make fit` comes before `make report`, and before the unit tests, whose report cases
read the fit there.

## Scopes

The architecture sets two scopes. They write to separate folders, so that neither stands in for the
other.

| Scope | Command | Cells of each kit | Written to | Judged by |
|---|---|---|---|---|
| ci | `fadeage run --scope ci` (`make run`, part of `make test`) | inv_4, buf_8, nor2_2, nand3_1 | `build/` | `signoff/fadeage-KIT.toml` |
| full | `fadeage run --scope full` (`make full`, part of `make all`) | nand3_1, nor2_2, a21oi_1, mux2_1, inv_4, buf_8 | `build/full/` | `signoff/fadeage-KIT-full.toml` |

Both scopes run at 25 C, fresh. The ci scope runs the shipped supply (1.80 V and 1.20 V) and the
middle subthreshold supply (0.60 V and 0.31 V). The full scope adds the other two subthreshold
supplies and the near-threshold supply, five corners a kit. `--corners` picks among shipped, low and
near. A run of chosen cells, `fadeage run --cells inv_4`, writes under `build/cells/` and adds the cells'
names to the library's name, so that it is never taken for a scope's library. Everything not built
yet is listed in `signoff/pending`.

The architecture chose the ci sample so that ABC maps it (design review DR13). The mapping gate runs
Yosys on a 4-bit comparator and a 3-bit adder with every library written, first `synth -noabc` and
then one `abc -liberty` call that names `sta/run-abc` with `-exe`, so that ABC starts once per call
from its script file instead of answering Yosys on a pipe (B24). It fails a library unless every cell
of the result is a library cell and OpenSTA times a path through the mapped netlist with no warning or
error. A library that fails to map or to time fails the gate whatever `signoff/pending` says, so a ci
cell left out of a library fails CI here (DR20). A Yosys or OpenSTA run past the 120 s time-out is
killed and fails its library, `mapping.json` marks that library with `timed_out`, and the gate's last
line counts such runs.

## Timed paths

The path gate holds whole paths of our libraries to transistor-level runs. Each kit has its path designs
in `tests/cases/paths/KIT/`, gate-level Verilog with one input, one output and the side inputs tied to
a constant.

| Design | Path | Scopes |
|---|---|---|
| `chain6` | inv_4 and nand3_1 in turn, six stages, each nand3_1 entered on another pin with its side inputs high | ci, full |
| `fanout3` | nor2_2 and buf_8 in turn, five stages, with two more nor2_2 on the third stage's output | ci, full |
| `sidestates` | inv_4, a21oi_1 B1 with A1 and A2 low, the mux2_1 select with A0 low and A1 high, inv_4 | full |

`python -m fadeage.paths --scope ci` (`make paths`, part of `make test`) and `--scope full` (`make
paths-full`, part of `make all`) take every design whose cells the scope holds, at every corner of the
scope. `sta/paths.tcl` reads the corner's library and the design, sets the input transition to the
middle slew index of the first stage's arc and the endpoint load to the middle load index of the last
stage's arc, and reports the endpoint arrival rising and falling with each pin on the way. Our reader
of that report fails on any line it cannot read, on a missing path and on any Warning or Error.
OpenSTA also writes SDF with `write_sdf -digits 6`, and a second OpenSTA session reads the Verilog, the
library and that SDF and must report the same arrivals within 0.1%.

ngspice then runs the same path at transistor level from the netlist writer's cell netlists, with the
endpoint load and a straight ramp of the same transition at the input, once rising and once falling.
Each run lasts four OpenSTA arrivals past the ramp and is run again four times longer when the endpoint
has not crossed. Our measurement code takes the endpoint arrival from the input's threshold crossing,
and each stage's delay from its input's threshold to its output's. The gate holds the worst arrival
error to 10% of ngspice's arrival, per kit, corner and edge. Stage errors are reported and not gated,
because a stage's load is the next stage's input, whose capacitance changes along the swing. The
results go to `build/paths/paths.json` (`build/full/paths/` for the full scope), and `reports/KIT.md`
gives them for the full scope. The path gate never stands on `signoff/pending`, so a ci cell left out
of a library fails CI here.

## Solver

Our solver reads the same cell netlist that ngspice includes, replaces each transistor by its
geometry's tables and writes the cell's nodal equations in charge form. Supply ports and inputs are
fixed nodes, and the outputs and the cell's inner nodes are the unknowns. Each series gate source ties
its inner gate node to the node that drives it, less the threshold shift it holds, so gate current
and gate charge are booked to the driving node. Every terminal carries its table current plus dQ/dt
from the charge tables and R dV/dt from the remainder tables, as ngspice's transient integrates them.
The stimulus is the straight ramp and the load capacitor of our arc deck, and our own measurement code
gives the delay and the transition.

Integration is variable-step BDF2, started with backward Euler at time 0 and again at each ramp
corner, on which a step always lands. The local truncation error is the difference between the
predicted and the corrected charge of every node, and a step is kept when it is within 1e-3 of the
charge plus 1e-18 C. Newton stops when every update is within 1e-3 of the node voltage plus 1 uV and
every residual within 1e-3 of the branch currents at the node plus 1e-15 A. Twenty iterations without
that halve the step, twenty halvings in a row fail the point, and so do 200,000 steps. A failed point
is an error that names the cell, the arc, the supply, the slew and the load. Leakage is an operating
point per input state, found by Newton with source stepping, and the power of every source, the
supply ports and the input drivers, as in our leakage deck.

A symmetric instance takes its lower channel terminal as the source, so its charges change tables
where Vds crosses zero. The least-squares potential gives its drain and source different charges
there, so the exchanged side adds that difference, a function of Vgs and Vbs, to one terminal, takes
it from the other and takes its gradient out of the remainder. The charges then meet at Vds = 0 and
the capacitance dQ/dV + R is unchanged (design review B25). The solver never reads refused tables, and
their refusal is the error of every point that needs them.

`python -m fadeage.solver --scope ci` (`make solver`, part of `make test`) is the solver gate. The
unseen points in `tests/cases/unseen_points.toml`, written by `tests/cases/unseen_points.py`, give each
output edge of every timing group of the ci sample one point near the middle low supply and one near
the near-threshold supply. Their supplies lie midway between gate voltages of both table lattices, and
their slews and loads lie between Liberty index points. ngspice runs our arc and leakage decks at the
same points, and the gate holds the solver to it:

| Figure | Bound |
|---|---|
| delay and transition, every point | 5% or 2 ps, whichever is larger |
| leakage, every input state | 5% or 10 fA per cell at the supply, whichever is larger |

A miss fails CI and never stands on `signoff/pending`. So does a point whose tables are refused, with
the refusal as its cause. The gate prints the worst figure of each kit
and the solver's CPU time against ngspice's on the same points, which is a benchmark and not a gate.
The ngspice side loads the model extract, which `tests/test_extract.py` allows. The results go to
`build/solver/solver.json`, and `make solver-full`, part of `make all`, runs the same points on the
full scope's tables for `reports/KIT.md`.

## On a fresh machine

The machine needs ngspice 45, OpenSTA (`sta`), Yosys, Icarus Verilog and `signoff` on PATH, Python 3.11,
and `PDK_ROOT` naming the folder that holds sky130A and ihp-sg13g2.

The main job runs the full scope of both kits, builds the device tables, maps the small design onto
its libraries, times the path designs, runs the solver gate on the full scope's tables, writes
`reports/KIT.md` and runs signoff on both full configurations:

    make all

Every part after the characterisation runs even when an earlier one fails, and `make all` then fails
naming the parts that did. On this machine, `make all` on a fresh clone of commit 45ce25f under
`taskset -c 2-7` (six cores), while other ngspice runs shared those cores, characterised five corners
a kit in 42.7 min with the near-threshold transients. The fit took 1 s, the device tables with their
held-out check 5.0 min, the mapping 4 s, the timed paths 32 s, the solver gate 41 s, the reports 18 s
and signoff 49 s. The solver gate, the reports and signoff ran again at commit aadb51d, which holds
the unseen points of the ci samples now in `liberty/`. The sky130 full configuration gave SIGNOFF PASS, and the IHP one
SIGNOFF OPEN with every open item on `signoff/pending`. The mapping and the timed paths fail at IHP
0.27 V, whose library lacks inv_4: ABC stops with a segmentation fault
on it, and chain6 and sidestates cannot be built (design review B29). `build/full/parts.txt` keeps the
seconds of each part and `build/full/timing.md` the ngspice time of each cell and corner.
`reports/device_tables.md` is that run's report of the device tables, copied from
`build/full/tables/tables.md`, which `fadeage tables` writes.

When a table misses its bound, `fadeage run` ends by printing the `signoff/pending` row of the cell it
left out, and the same row stands in `build/liberty/KIT/LIBRARY.left_out` (`build/full/liberty/KIT/` for
the full scope). Signoff fails on a missing cell until that row is on the list. `make pending` prints
the list and fails on any row that holds an accuracy figure open.

The tests build the ci sample and its device tables, run pytest, run the mapping gate and the path
gate on the ci libraries, run the solver gate, run `signoff run` on both ci configurations and print
the pending list:

    make test

Under `taskset -c 0,1`, `.ci/run` on a clean clone of commit 0b54118 passed in 19 min. The set-up took
under a minute, the characterisation with the near-threshold transients 9.7 min, the fit 2 s, the device
tables 4.6 min, pytest 2.4 min, the mapping 1 s, the timed paths 15 s, signoff 50 s and the solver gate
51 s. The device tables are past the architecture's four minutes and pytest past its two, and both stand
on `signoff/pending`. The transient edges of the sky130 geometries (B26) take most of the device tables'
time, and the converged reference runs of the accuracy tests take most of pytest's.

`.ci/run` installs what the tests need and then runs `make test`.

## Sign-off

`signoff` is a tool the project needs. It re-simulates our Liberty against ngspice and judges it.
`signoff/fadeage-sky130.toml` and `signoff/fadeage-ihp-sg13g2.toml` configure it for the ci libraries
of the two kits, and `signoff/fadeage-sky130-full.toml` and `signoff/fadeage-ihp-sg13g2-full.toml` for
the full scope's. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands on `signoff/pending` with its reason, and no release is cut while that
list holds a row. Every configuration gives signoff our input edge, a straight ramp, at 101 points, so
that its re-simulation steps finely along slow ramps.

The locked ci limits list the four cells of the ci sample, and the full configurations list all six,
so signoff checks every cell that a library holds. The full configurations list all five corners of
their kit.

signoff re-simulates points between the index points that our own grid check does not run. Where it
finds a table past its bound that our checks passed, the cell goes into `signoff/left_out.toml` with
signoff's figures, the Liberty writer leaves it out of that corner's library, and the row stands on
`signoff/pending` until a finer grid passes it. signoff accepts no pending row for an accuracy miss of
a cell that the library still holds. No cell stands there today. The sky130 inv_4 at 0.64 V did until
the grid check of design review B31: its fall transition at signoff's point, a slew of 128 ns and 84
fF, read 5.1% above ngspice and now reads 3.0% above a converged run of our arc deck.

Both ci configurations carry the planted fault "charge table scaled by 1000" as a `[[fault]]`.
signoff applies `tests/faults/charge_scale.patch` to a copy of the project and runs `make
charge-fault`, which solves inv_4 at the slowest slew and largest load of the middle-supply library.
The patched solver completes there, and its delay misses ngspice's.

The Liberty samples in `liberty/` are ci-scope files that `make samples` copies from the build. Each
says in its header which command generated it, and signoff's rebuilt check compares them with the files
the tests have just built.

## Running on a Dask cluster

`fadeage run --scheduler ADDRESS`, or `make full SCHEDULER=ADDRESS`, sends the same ngspice jobs to a
Dask scheduler instead of the local process pool. We start a scheduler and its workers from the
project's virtual environment, with one thread a worker process, since every ngspice run uses one:

    .venv/bin/dask scheduler --no-dashboard
    .venv/bin/dask worker tcp://HOST:8786 --nthreads 1 --nworkers 4

Every worker needs the project checkout at the same path as the machine that runs `fadeage`, with its
virtual environment installed and `PDK_ROOT` naming the same kit folder. The workers import fadeage
from that checkout, and their decks include the netlists that `fadeage run` writes under `build/` by
absolute path, so workers on other machines need that folder on a shared file system. With the workers
running, we start the full scope:

    fadeage run --scope full --scheduler tcp://HOST:8786

fadeage waits up to 15 s for the scheduler and up to 15 s more for its first worker. If either does not
come, it stops with one line that names the address, and a lost scheduler fails the run the same way.
An IHP inv_4 run through a scheduler and two workers gave a library equal to the local pool's apart
from the command line in its header.

## Packages

The Python packages are numpy, scipy, matplotlib, pillow, liberty-parser and distributed (for Dask),
with pytest for the tests. All of them are installed from PyPI into `.venv` by `make venv`.
