Design review
=============

This page holds the findings of the reviews of our plan. Each row names a case that failed, its severity,
the fix we made in the design and the test or run that covers it. Where the part a row concerns is not
built yet, the row names the step that will cover it, and the row stands on signoff/pending until that
step lands.

The first, second and third review tables hold rows DR1 to DR27 of the Design review of the architecture,
but for DR25 and DR26, which come with the ageing step and stand on signoff/pending until it lands.
The figures in the first table come from the small ngspice, OpenSTA and numpy probes that the first round
ran on the plan. Those in the second come from the first CI run, a rerun with a shorter slew axis and
small ngspice, Yosys and numpy probes, and those in the third from the probes of its round. Cases R1 to
R5 were filed against the plan as an issue, B1 to B5 came up while we built the first cells, B6 to B10
while we added the other four cells, the scopes and the mapping gate, B11 to B14 while we built the
device tables, B15 to B22 while we rebuilt their charges with a remainder and the loop check, B23
and B24 while we built the timed paths and mended the mapping gate, B25 while we built the solver and
B26 while we made the sky130 tables pass the loop check, B27 to B29 while the full scope took the
five supplies of the fit, and B30 to B32 from three issues on table accuracy between index points.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 29 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR1
     - The sky130 inv_4 at the shipped corner with a 1.5 ns slew and 0.5 fF crosses 50% 86 ps before its
       input, and at 0.32 V the IHP nand3_1 crosses 12.7 us early at the largest slew. A search for the
       first output crossing after the input's midpoint finds none, so the point fails and no library is
       written.
     - high
     - We take the first output crossing in the expected direction after the input ramp starts, past any
       feedthrough excursion, and keep negative delays. LVF sigma is interpolated in time units and never
       as a ratio to the delay.
     - tests/test_measure.py on synthetic waveforms (negative delay, feedthrough overshoot, no crossing
       fails). The shipped-corner and low-supply libraries that CI builds, which signoff's arcs check
       re-simulates.
   * - DR2
     - Two IHP runs with the same ``set rndseed=7`` drew delvto of 0.91 mV and 9.07 mV, because mismatch
       is drawn when the deck is parsed. Monte Carlo would not repeat, and a planted fault that only
       reuses a rndseed would change nothing.
     - high
     - Sample i carries ``.options seed=BASE+i`` in its own deck.
     - Not built yet; the Monte Carlo step, whose test runs one sample deck twice and expects identical
       draws. The row stands on signoff/pending.
   * - DR3
     - In the sky130 nand3_1 at 0.60 V, arc B to Y, the stacked n-type devices sit near Vbs = -0.45 V,
       and near -0.65 V at 0.85 V. A body axis ending at -0.26 V makes the solver refuse every stacked
       arc.
     - medium
     - The body axis spans -1.3 Vmax to +0.3 Vmax for n-type devices and its mirror image for p-type
       devices.
     - tests/test_tables.py keeps every node voltage that the ci sample reaches at the near-threshold
       supply inside its geometry's written tables, and asks for the tables of every geometry of the ci
       sample, which all pass the loop check since B26.
   * - DR4
     - With every pin at probability 0.5 the nand3 stress ratios are the same in any pin order, so code
       that reads probabilities in port order instead of from the pin at each stack position would pass.
     - medium
     - Stress tests use A = 0.9, B = 0.5 and C = 0.2 in both orders. From top to bottom they give
       (0.09, 0.11, 0.20) with A at the top and (0.09, 0.46, 0.90) with the order reversed.
     - Not built yet; the ageing step, whose test checks the nand3 stress table in both input orders. The
       row stands on signoff/pending.
   * - DR5
     - OpenSTA 3.1 warns on each LVF group that names an ``ocv_table_template``, so signoff's liberty
       check fails every library that carries LVF.
     - medium
     - The ``ocv_sigma_*`` groups name an ``lu_table_template``, which OpenSTA reads without a warning.
     - Not built yet; the LVF step, covered by signoff's liberty check on every LVF library in CI. The row
       stands on signoff/pending.
   * - DR6
     - Taking the ci LVF sub-grid from the batched solver would cost about 23 minutes on 2 cores against
       7 planned. ngspice solved the same 50 mismatched copies in 0.47 s after its model parse.
     - high
     - LVF sigma comes from the per-sample ngspice decks, whose transients fill every one of the seven
       load copies, at the slew indices that the midpoint rule on sigma picks (DR15). The solver replays
       those samples only at the gated points. We measure the solver's speed against ngspice and never
       assume it.
     - Not built yet; the LVF step, covered by the minutes per part in each closing note and by the sigma
       gate. The row stands on signoff/pending.
   * - DR7
     - IHP draws l per instance with a 2 nm sigma that does not shrink with area. An lv_nmos 2 nm longer
       carries 5.9% more current through halo roll-off where l/l' predicts 1.5% less, and the resulting
       error fails the sigma gate at 35 to 51% of points.
     - high
     - IHP tables carry a length axis at -4, -2, 0, +2 and +4 sigma, and each sample interpolates its own
       length.
     - tests/test_heldout.py holds the IHP inv_4 lv_pmos and the lv_nmos of XN0, each 3 nm longer than
       nominal, to ngspice within 1% at 0.31 V, and both held-out lists put IHP lengths between the axis
       points.
   * - DR8
     - signoff parses the models afresh for each check round (8.6 s per sky130 parse) and runs each fault
       on a clean and a patched copy. A draw fault that reruns 50 decks and a charge fault that rebuilds a
       table session would cost over 1,300 core-seconds.
     - medium
     - The draw fault reruns at most five sample decks and the charge fault scales a table after it is
       loaded. Each fault test is tied to its configuration's kit and stays under 60 s.
     - Not built yet; the planted faults, covered by their [[fault]] entries and the CI minutes per part.
       The row stands on signoff/pending.
   * - DR9
     - The sky130 inv_4 at 0.85 V with a 3.7 ps slew and 0.5 fF peaks at 1.33 V and dips to -0.45 V,
       outside the planned span. The solver would stop at that Liberty corner and in aged runs at 0.60 V.
     - high
     - Every ngspice transient records each node's extremes. The table span is their union at the kit's
       low supplies, fresh, aged and in every sample, widened by 0.1 Vmax, so the tables are built after
       those runs.
     - tests/test_solver.py solves every edge of every ci cell at the near-threshold supply at its
       recorded fastest slew and smallest load, on both kits since B26.
   * - DR10
     - With its charges scaled by 1000, inv_4 at 0.60 V dips to -0.30 V, outside the span. The planted
       charge fault would then end in a span error, which is a crash and not a catch.
     - high
     - The charge fault's test runs at the slowest slew and largest load, where the stretched run stays
       inside the tables. It checks that the patched solver completes and then compares the delay.
     - The charge_scale [[fault]] of both ci configurations runs tests/test_charge_fault.py on inv_4 at
       the slowest slew and largest load of the middle-supply library. On IHP the patched solver
       completes, with a rising delay of 9.47 us against ngspice's 2.57 us, and on sky130 with 27.9 us
       against 6.52 us.
   * - DR11
     - Junction and gate currents keep I_d nonzero at Vds = 0 when Vbs is not zero (1.1e-14 A for a
       sky130 nfet at Vbs = -0.85 V), and I_d turns negative at small Vds for Vbs of 0.1 V and above. The
       planned logarithm of I_d/(1 - exp(-Vds/phi_t)) is then infinite or NaN at rest and at every leakage
       point.
     - high
     - I_d(Vgs, 0, Vbs) is a table of its own, and the remainder is compressed with asinh against a
       1e-18 A reference. A table with any non-finite entry is refused.
     - tests/test_tables.py refuses a table holding a NaN. tests/test_heldout.py holds the held-out
       points of both lists at Vds under 2 mV and nonzero Vbs to 0.5% or 1 fA, and their capacitances to
       0.5% or 1 aF. They pass on IHP. On the sky130 nfet they stand as expected failures (B13, B18), and
       the nfet's held-out misses stand on signoff/pending.
   * - DR12
     - sky130 delvto mismatch carries a geometry factor (2.99 at W = 0.65 um, 4.15 at 0.42 um), so pooling
       every n-type instance against one kit sigma fails the 99.9% window on a clean run. Pooled across
       instances, a reused draw still leaves 31 distinct values and is caught only by chance.
     - medium
     - Each instance's draws are normalised by its own model sigma. The variance is taken across samples
       within each instance before pooling per device type, so a reused draw gives exactly zero.
     - Not built yet; the Monte Carlo step, with the drawn-mismatch gate and the reused-draw [[fault]]
       entry. The row stands on signoff/pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 29 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR13
     - ``synth; abc -liberty`` stops on a library of two cell classes, so Yosys could never map the ci
       libraries of inv_4 and nand3_1. On subsets of the shipped sg13g2 library ABC also crashed or failed
       with three cells and with four cells that held no buffer. It mapped with inv_4, buf_8, nor2_2 and
       nand3_1.
     - high
     - The ci sample is inv_4, buf_8, nor2_2 and nand3_1 of each kit, which ABC maps (B7 found a smaller set).
     - The mapping gate (``make mapping``) on every ci library in CI, and tests/test_mapping.py on a
       library with one cell removed. The sky130 library at 0.60 V still fails, as B9 explains.
   * - DR14
     - The revised budget took its cut from an average of 8 CPU-minutes per cell-corner, but in the first
       CI run the four low-supply cell-corners took 2853 s against 1011 s for the four shipped ones. With
       the planned mix of corners, characterisation alone came to 56 minutes on 2 cores. Under
       ``taskset -c 0,1`` the pool still started 8 workers, and wall time on the shared host overstated CPU
       time (72 s against 23 s in one session).
     - high
     - Aged libraries move from the ci scope to the full scope. The pool takes its size from
       ``os.sched_getaffinity``, and every ngspice run records its CPU time. The budget is rebuilt for 16
       cell-corners from measured levers.
     - The minutes per part under ``taskset -c 0,1`` in the closing note of every issue.
   * - DR15
     - For IHP inv_4 at 0.31 V and 50 fF, falling, sigma over 50 draws stays between 15.4 and 15.8 ns up
       to a 315 ns slew and climbs to 35.4 ns at the last slew, 1.15 us. Interpolating between the first,
       middle and last slew index writes 23.8 ns at 524 ns, where Monte Carlo gives 16.9 ns. Three load
       indices likewise give 3.99 ns at 5 fF where Monte Carlo gives 3.36 ns.
     - high
     - Every Monte Carlo transient fills all seven load copies, so sigma is measured at each load index.
       The slew axis starts at the first, middle and last index and gains a slew wherever a run at the
       midpoint of an interval differs from the interpolated sigma by more than 5% of that sigma.
     - Not built yet. The LVF step runs Monte Carlo at one slew index left out of the interpolation in
       every library, whose sigma must lie within 5%, and the sigma gate checks the rest. The row stands
       on signoff/pending.
   * - DR16
     - The tables held I_d and I_b only and inputs are fixed nodes, so the solver lost gate current. The
       IHP inv_4 at 0.31 V, 10 years aged, with A low draws 12.13 pA, 0.90 pA of it through the p-type
       gate, and the solver would read 7.4% low. Fresh at 0.53 V the gate carries 4.38 of 39.67 pA.
     - high
     - Each geometry also gets an I_g table. The solver books gate current to the node that drives the
       gate, so its leakage and that of ngspice both count every source.
     - Every geometry has an I_g table, compressed against 1 pA (B19). tests/test_heldout.py holds the
       gate current of the IHP inv_4 lv_pmos at 0.31 V, input low and high, to ngspice within 0.5% or
       1 fA. The solver gate holds its leakage of every state at the unseen points to ngspice's within 5%
       or 10 fA per cell, and tests/test_solver.py sums one nand3_1 state by hand from the tables.
   * - DR17
     - The sigma gate's floor at the solver's time resolution widened the bound of 5% of the nominal delay
       wherever the delay is small. For IHP nand3_1, A rising, at 0.31 V, the last slew and 1 fF, the delay
       is about -4 ns, so 5% of it is 0.2 ns while sigma is tens of ns, and only the floor would pass the
       point.
     - medium
     - We drop the floor. An arc that misses the sigma gate leaves the library and stands on
       signoff/pending with its error.
     - Not built yet. The sigma gate covers it once the solver replays the Monte Carlo samples. The row
       stands on signoff/pending.

Third review
------------

Rows DR23, DR24 and DR27 concern the subthreshold fit and its closed-form comparison.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 29 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - DR18
     - Round a loop, the forward-minus-backward charge of a terminal is twice the loop integral of its
       remainder (3.42 aC against 1.69 aC from AC on the IHP lv_nmos). A check against the single loop
       integral misses by 1.7 aC and refuses every IHP n-type geometry. Loops with 0.5 ns legs aborted
       and still printed a partial charge.
     - medium
     - The tables predict twice the loop integral of R dV, legs last 1 ns, and a loop run whose log shows
       an abort, or whose transient ends early, fails. The held-out check compares capacitance matrices,
       dQ/dV plus R, with ngspice AC at its points.
     - tests/test_loops.py: the IHP lv_nmos w=0.74 um passes and a copy with its remainder zeroed fails;
       cases just inside and past 10% and 0.2 aC; a missing or garbled record, an aborted run and a run
       that ends early each fail. The loop check in the tables part of CI.
   * - DR19
     - A point whose tables are refused would leave the solver gate, an accuracy gate, with no points.
     - high
     - The unseen points are fixed per cell, and a point whose tables are refused fails the gate, with
       the refusal on the list as its cause.
     - The solver gate in CI (``python -m fadeage.solver``) and tests/test_solver.py, where a refused
       geometry's tables are the error.
   * - DR20
     - A ci cell left out of a library breaks the inv_4 and nand3_1 path and the ABC mapping, and a
       refused library on the list would skip the mapping gate.
     - medium
     - The path and mapping gates never stand on the list.
     - The mapping gate is built and never listed. The timed paths are not built yet; the timed-path step
       covers the rest, and the row stands on signoff/pending.
   * - DR21
     - ``write_sdf`` with three decimals moved a six-stage sky130 chain's arrivals by 0.26% and 0.16%,
       past the 0.1% read-back bound, with no warning.
     - medium
     - ``write_sdf -digits 6``.
     - Not built yet; the timed-path step and its SDF read-back test. The row stands on signoff/pending.
   * - DR22
     - One deck per Monte Carlo sample pays the sky130 model load 50 times, and sky130 alone would take 10
       to 14 minutes of CI.
     - medium
     - Pulse transients give both edges, fresh and aged runs share the deck, and the budget gives Monte
       Carlo 14 minutes.
     - Not built yet; the Monte Carlo step and the minutes per part of its closing note. The row stands on
       signoff/pending.
   * - DR23
     - The closed form uses I0 of one single-finger device for every cell and age. IHP at 0.31 V and
       100 fF: inv_1 measures 1.64 (fall) and 1.32 (rise) times the formula, inv_4 0.44 and 0.36.
     - medium
     - I0 is scaled per arc by the conducting network's width over the fitted device's, fingers and
       parallel devices adding and a stack of k dividing by k. Aged corners add each device's shift to
       Vt once the ageing step lands.
     - tests/test_closed_form.py checks the closed form at one point of inv_4 by hand, where a factor of
       2, a missing finger factor or a swapped edge shows, and the network widths of nand3_1 and nor2_2.
   * - DR24
     - The first fit of ln I_d lies below the supplies the cells run at, at the nominal Vds. On sky130 it
       ends at 0.546 V (n-type) and 0.43 V (p-type) against supplies of 0.56 to 0.64 V.
     - medium
     - A second fit of n and the prefactor at Vds equal to the middle supply, from the lowest to the
       highest subthreshold supply, serves the closed form. The report gives both fits, and the
       extrapolation table names a supply outside a type's fit range.
     - tests/test_fit.py on synthetic sweeps with both fits and on the real sweep by hand;
       tests/test_extrapolation.py on supplies just inside and just outside each range.
   * - DR27
     - A supply near a rounding edge flips its file names and the tables' top voltage with a small change
       of fit range. Our fit puts the IHP near-threshold supply at 0.525004 V, 4 uV above the edge, and a
       sweep in 2 mV steps gives 0.524997 V.
     - low
     - kits/KIT.supplies.toml keeps the unrounded values beside the rounded ones.
     - tests/test_fit.py holds the unrounded values to a fresh fit within 1 mV, with cases 0.9 mV and
       1.1 mV off, and checks the rounding on its own, 0.5249 V to 0.52 V and 0.525 V to 0.53 V among
       its cases. ``make fit`` holds the committed file to a fresh fit in CI.

Cases filed as an issue
-----------------------

Five cases, R1 to R5, were filed against the plan as an issue. Each case holds for the plan as
written, which we confirmed by reading the plan and with the small figures in its row. None of the five
parts is built yet, so each rule is carried in that part's row on signoff/pending, and the row here names
the step that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 29 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - With Monte Carlo at 0.5, 16 and 500 fF, sigma interpolated linearly in log load comes to 177 time
       units at 50 fF where sigma proportional to load gives 50, and to 339 instead of 158 at 158 fF.
       Subthreshold delay and its sigma scale with load, so the plan overstates sigma about threefold at
       50 fF.
     - high
     - Sigma is measured at every load index, so it is not interpolated in load at all (DR15). Along slew
       we interpolate it in time units, linearly and never in a logarithm. In every library a Monte Carlo
       run at one slew index left out of the interpolation must lie within 5% of the interpolated sigma.
     - Not built yet; the LVF step. The row stands on signoff/pending.
   * - R2
     - The solver leakage gate of 5% or 1 pA passes a solver that returns zero, because the subthreshold
       leakage we care about lies below 1 pA. The leakage runs of our build at 0.60 V give 0.024 to
       0.16 pA per input state for the sky130 inv_4 and nand3_1.
     - high
     - The gate keeps 5% and lowers its floor to 10 fA per cell.
     - Not built yet; the solver step. The row stands on signoff/pending.
   * - R3
     - Monte Carlo runs only at the low supplies, so the libraries at the shipped supply carry no LVF.
     - medium
     - The full scope runs Monte Carlo at the shipped supply for every age. A test checks that every
       full-scope library holds all its early and late sigma tables.
     - Not built yet; the Monte Carlo and LVF steps, full scope. The row stands on signoff/pending.
   * - R4
     - A sigma gate bounded by 5% of the nominal delay passes a solver that returns zero sigma, since a
       delay sigma of 3.5% is under 5%. It also fails an accurate solver wherever the delay crosses zero.
     - high
     - The solver sigma must lie within 5% of the ngspice sigma of the same draws and within 5% of the
       point's nominal delay, with no absolute floor (DR17). An arc that misses leaves the library and
       stands on signoff/pending with its error.
     - Not built yet; the solver and Monte Carlo steps. The row stands on signoff/pending.
   * - R5
     - Exchanging source and drain for negative Vds is wrong where the two diffusions differ. The n-type
       device of IHP sg13g2_inv_4 has ad = 5.624e-13 m^2 and as = 7.844e-13 m^2 in the kit netlist, so
       its junction charge depends on which terminal acts as drain.
     - medium
     - Tables cover both signs of Vds for every geometry whose source and drain areas or perimeters
       differ. The exchange serves symmetric instances only.
     - tests/test_heldout.py holds the capacitance matrices of IHP inv_4 XP0 (ad 8.512e-13, as 1.187e-12)
       and XN0 at Vds of +0.1 V and -0.1 V to ngspice, and the exchanged terminals miss.

Found while building the first cells
------------------------------------

Three cases came up while we characterised inv_4 and nand3_1 of both kits. The figures come from the
runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 29 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - B1
     - One transient holds loads from 0.5 fF to 0.5 pF, so its stop time follows the largest load while
       the smallest switches a thousand times sooner. In probe runs of the IHP nand3_1 at 0.31 V, 11.8 ns
       slew and 0.5 fF, a uniform step of an 8,000th of the run came out 23% off in slew, and a
       20,000th still 2.5% off in delay, against a run of 100,000 steps.
     - high
     - Every arc run carries eight pwl sources that drive only resistors, and ngspice lands a step on each
       of their breakpoints. These start at an eighth of the fastest expected output transition and grow
       by 5% a step. Along the input ramp the spacing stays within a 100th of the ramp, and around each
       copy's expected output edge within an eighth of its transition (B30). Each source's list holds at
       most 397 breakpoints, so that its control line stays within ngspice's argument limit.
     - tests/test_characterise.py on the breakpoint spacing, the windows and the longest lists;
       tests/test_steps.py; signoff's arcs check at a grid point of every table in CI.
   * - B2
     - signoff re-simulates with a two-point ramp and takes steps of up to a tenth of the ramp. For the
       sky130 nand3_1 at 0.60 V, A rising at a 116 us slew into 1.18 fF, it measured a delay of
       1.23 us where a probe run of one copy with steps of at most 0.1 us gives 2.44 us, and the arcs
       check failed.
     - high
     - Both configurations give signoff our own straight ramp at 101 points in ``[models] waveform``.
       The waveform is unchanged, and ngspice steps on every point, so the re-simulation resolves the
       ramp. A probe run with signoff's options and step and the 101-point ramp gave 2.44 us.
     - signoff's arcs check in CI on both low-supply libraries.
   * - B3
     - Where the delay changes sign inside a grid cell, a miss of 5% of a delay near zero is unreachable
       on any grid. At 0.60 V the sky130 nand3_1 kept missing along the zero-delay line after 25 points
       on each axis, and those cells took the points that other misses needed.
     - medium
     - Each table refines on its own, so a miss along the zero line takes points only from its own
       table. A missed cell's edge midpoints tell which axis needs a point. A table that still misses
       at 17 points an axis, or after twelve rounds, is not written: its cell leaves that corner's
       library and stands on signoff/pending with its worst measured error, which reports/KIT.md also
       lists. The slew axis ending at the slowest output transition and the kit's own load range keep
       most tables clear of the zero line.
     - tests/test_refine.py on a table that keeps missing; tests/test_characterise.py and
       tests/test_library.py on the cell left out and its pending row; the reports of the CI build.
   * - B4
     - ngspice 45 aborted one transient in about a thousand with a timestep too small, on a breakpoint
       long after the output had settled (sky130 nand3_1 at 1.80 V, 0.24 ns slew, at 2.00 ns with the
       step cut to 1.7e-23 s). The same run with any other largest step passed. When the aborted
       transient is a session's last analysis, ngspice also exits 1 and claims that no simulation ran.
     - medium
     - A transient whose raw file ends before its stop time, and whose abort ngspice reported, is run
       again in a new session with its largest step halved and its breakpoints moved, the first spacing
       0.9 of what it was. A sky130 a21oi_1 run at 1.80 V aborted again with the step halved alone.
       A second abort fails the point. Every arc
       session closes on an operating point, so its exit code reflects the commands.
     - tests/test_sessions.py on the recorded run, in the middle and at the end of a session, and
       on an abort that ngspice did not report.
   * - B5
     - Sessions that serve both fresh supplies of a cell, which halve the sky130 model loads, would merge
       the node extremes of the two supplies, so the shipped corner's overshoot would widen the span that
       the device tables take from the low supply. Runs also come back from the pool's workers as copies,
       so a run could not be matched to its corner by identity.
     - medium
     - Only netlists that are equal but for their comments, at one temperature, share a session. Each run
       carries its supply and the name of its corner, and comes back with its own node extremes. A shared
       session books its CPU time to each corner in proportion to its runs.
     - tests/test_sessions.py on one session at 1.20 V and 0.31 V against two, and on which netlists
       share; tests/test_characterise.py on a shared session through a process pool.
   * - B6
     - The slowest side state's transition jumps from point to point. In IHP a21oi_1 at 1.20 V, B1 to Y
       falling, the states A1 A2 = 00 and 10 differ by under 1 ps in delay (179.5 and 179.4 ps at 2.39
       ns and 2.05 fF) and by a quarter in transition (252 and 314 ps). Taking the transition of the
       slower state left the table 18.7% off between points on a 15x16 grid, and three mux2_1 tables
       missed by 8 to 16% the same way (a run of the four new cells at commit 8a247de).
     - high
     - Delay, transition and energy each take their largest value over the side states at every point,
       in the refinement and in the written tables alike.
     - tests/test_grid.py and tests/test_characterise.py on unequal states in both orders and on the
       a21oi_1 tie; tests/test_library.py on a mux2_1 record whose slowest state changes point by point.
   * - B7
     - The locked ci limits list inv_4 and nand3_1, while design review DR13 and the architecture's
       scopes put inv_4, buf_8, nor2_2 and nand3_1 in the ci sample. Signoff fails a library holding cells
       that its configuration does not list ("2 cells of the lib are not in library.cells, and so are
       unchecked"), and an included file's cell list cannot be extended. The mapping gate also showed
       that ABC maps the design onto inv_4, buf_8 and nor2_2 alone, so the four cells are not the
       smallest set that maps.
     - medium
     - None in the project, since the lock is the specification's. The ci libraries hold the four cells
       that the mapping gate needs. The lock now lists all four in the ci limits, and the pending rows
       that stood for the two unchecked cells are gone.
     - signoff's liberty and arcs checks on all four cells of both ci configurations in CI;
       tests/test_mapping.py keeps the library without nand3_1 as an expected failure.
   * - B8
     - A run of chosen cells (``--cells inv_4``) wrote its library under the name and path of the
       scope's library, and the ci and full scopes would have shared ngspice run folders and results.
     - medium
     - Each scope has its own root (``build/`` for ci, ``build/full/`` for full, ``build/cells/`` for
       chosen cells), its run folders carry the scope in their names, and a library of chosen cells adds
       their names to its own.
     - tests/test_scope.py.
   * - B9
     - sky130 inv_4 at 0.60 V missed its fall_transition bound on a 17x12 grid (+478 ps, 5.1% of 9427
       ps at 49.6 ns and 8.1 fF), so the ci library at 0.60 V held buf_8, nor2_2 and nand3_1 only, and
       ABC stopped on it with status B. The full library without inv_4 failed the same way.
     - high
     - B10 mends the miss, and the library maps.
     - The mapping gate in CI, and signoff's liberty and arcs checks on both 0.60 V libraries.
   * - B10
     - The growth rule added every halving that a cell's predicted error called for in one round. On
       the coarse first grids of inv_4 at 0.60 V the output transition's knee, which runs diagonally
       across four decades of slew, called for quarter points across the whole slew axis, including
       the straight part from 1.9 to 4.8 us. The axis reached 17 points after two rounds, and the one
       cell that later missed, at 32 to 67 ns, had no room for its point (B3, B9).
     - high
     - Each round adds only the midpoint of every cell and axis whose predicted error exceeds half the
       bound, as the architecture sets it, and the next round judges the grown grid afresh. In the ci
       scope every table of both kits then met the bound, with 3239 transients against 3488 before.
     - tests/test_refine.py on a table whose predicted miss once called for two halvings; the ci
       libraries that signoff re-simulates.

Found while building the device tables
--------------------------------------

The figures come from ``fadeage tables --scope ci`` under ``taskset -c 0,1`` and from small probes on the
geometry of IHP inv_4 XN0 with its charge steps halved and at other frequencies.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 29 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - B11
     - The AC capacitances of every IHP lv_nmos geometry of the ci sample are not the gradient of any
       set of terminal charges. Integrated along Vgs, then Vds, then Vbs and along the reverse order, the
       drain and source charges differ by 1.70 to 2.23% of the table's largest charge. For inv_4 XN0 the
       difference is 2.12%, at Vgs = 0.60 V, Vds = -0.35 V and Vbs = 0.2 V. Halving every charge step
       gives 2.03%, and 1 kHz, 1 MHz and 100 MHz give the same figure, so neither the grid nor the
       frequency is the cause. The PSP instance carries internal nodes (SI, GP and NOI), through which
       displacement current divides by bias-dependent conductances. The sky130 pfet_01v8_hvt table misses
       by 1.18%, on the body terminal with its junction 0.6 V forward, and halving its steps leaves
       1.10%. The IHP lv_pmos tables stay within 0.05 to 0.21%. The full scope adds two refusals, IHP
       lv_nmos w=0.55 um at 2.21% and sky130 pfet_01v8_hvt w=0.42 um at 1.34%, and over its wider span
       IHP lv_nmos w=0.74 um reaches 3.50%.
     - high
     - At first none, and such tables were refused. The two-path check has since gone: each row of
       charges is the least-squares potential of its row of capacitances and the rest is a remainder
       table, which the loop check (DR18) holds to ngspice's transient.
     - tests/test_tables.py on a conservative and a non-conservative synthetic table; the loop check in
       the tables part of CI.
   * - B12
     - With four copies of the device at each bias point, a session that also runs the DC sweeps
       evaluates every AC copy at every DC point. Loading the AC circuit into the same session instead
       costs a second sky130 model parse of about 25 s, against 6.5 s in batch mode.
     - medium
     - One instance for each channel length and charge-grid gate voltage serves both analyses. The DC
       sweeps step Vds and Vbs, with every gate offset by 0, 10, 20, 30 and 40 mV in turn, and the AC runs
       move the excitation from gate to drain to body through a source in series with each bias source.
       The source column of the capacitance matrix follows from the row sums, since a common shift of
       all four terminals moves no charge.
     - The tables part of CI, whose minutes the closing notes give.
   * - B13
     - The held-out check misses in two places. The gate current of every IHP lv_pmos changes sign near a
       mirrored Vgs of 28 mV with a slope of about 7.5 fA/mV, and compressed against 1 fA it bends too
       sharply within one 10 mV step for a cubic (inv_4 XP0 reads 8.2 fA against 16.5 fA). In the sky130
       nfet the drain junction and the channel cross within one 0.1 V step of the body axis, and I_d
       misses by up to 2.37% at 15 to 300 fA. Its Q_b misses by up to 0.94%, for the reason of B11.
     - medium
     - At first none, since a change of compression chosen then would have been tuned on the held-out
       list. A second list now stands beside it, and B19 changes the gate current's compression. The
       sky130 nfet still misses and stands on signoff/pending.
     - ``python -m fadeage.device.heldout`` on both lists in the tables part of CI and in ``make all``.
   * - B14
     - The near-threshold transients ran in the tables part in sessions of their own, a pilot pass and a
       fastest-slew pass of eight sessions each, and every sky130 session loaded the models again. They
       took 40 s and 56 s of that part's 4 minutes in two CI runs, which left the part at 203 s and 238 s.
     - medium
     - ``fadeage run`` runs them with its pilot and its first round, in the sessions of the same cells,
       since a fresh cell's netlist is the same at every supply. ``fadeage tables`` reads their extremes.
     - The minutes per part of CI in the closing notes.

Found while rebuilding the device charges
-----------------------------------------

The figures come from ``fadeage tables`` and ``python -m fadeage.device.heldout`` on both scopes, from a
probe of ngspice loop transients on the IHP lv_nmos w=0.74 um and the sky130 nfet w=0.65 um and pfet
w=1 um, and from small AC runs along single loops.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 29 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - B15
     - Loop legs that are straight ramps move the forward-minus-backward charge with leg length and step:
       the IHP lv_nmos square ranged from -3.340 to -3.427 aC against -3.329 aC from AC, and sky130's loops
       by up to 0.57 aC. ngspice restarts its step at every breakpoint, and inner nodes still move at the
       corners.
     - high
     - Each leg is half a cosine of 1 ns from a B source of time, so every corner is passed at rest. The
       difference then moved by at most 0.0008 aC on IHP and 0.005 aC on sky130 across 1, 2 and 4 ns legs
       and 1 and 5 ps steps.
     - tests/test_loops.py on the drive expressions, forward and backward, n-type and p-type.
   * - B16
     - Loops on the span's own corners run along the last cell of a table, whose node slopes come from one
       side. A cell of the IHP lv_nmos w=5.92 um (Vgs 0.2 to 0.3 V, Vds -0.2 to -0.15 V, Vbs -0.4 V) gave
       -0.87 aC of gate-row loop charge from its nodes where AC runs 5 mV apart give 7e-5 aC.
     - medium
     - Loop corners sit on the charge grid's outermost points inside the span, and the middle of each
       axis on its grid point nearest the middle.
     - tests/test_loops.py on the corners of a span and its quarters.
   * - B17
     - On a 50 mV charge grid the tables' loop charge of rows that ngspice keeps conservative is 0.07 to
       0.73 aC where ngspice gives under 0.001 aC. Along one loop of the IHP lv_nmos w=5.92 um (Vgs 0.2
       to 0.5 V, Vds -0.15 to 0.15 V, Vbs 0) the edge integrals of 50 mV samples miss AC runs 5 mV apart by
       -0.27 aC on one Vgs leg and 0.13 to 0.18 aC on the Vds legs, 0.014 aC with 25 mV samples and 3e-4 aC
       with 10 mV. Halving the charge steps of the lv_pmos w=1.12 um in Vgs and Vds took its worst loop
       error from 0.68 to 0.04 of the bound and its session from 19 to 58 s of CPU.
     - high
     - A geometry whose loops miss gets one more round, the loop round, and is judged again. The round
       halves the charge grid's Vgs and Vds steps inside the loops that miss, with at most twelve new gate
       voltages and twelve Vds planes, and takes first the intervals whose capacitances the refinement
       predicts worst. Its gate voltages are measured by the AC runs alone, so the current tables gain no
       point. In the ci sample it took the IHP lv_nmos w=5.92 um from 2.30 to 0.53 of its bound, the lv_pmos
       w=2.24 um from 2.20 to 0.93 and the lv_pmos w=8.96 um from 2.05 to 0.29, and all ten IHP geometries
       are written. With eight of each the lv_nmos stayed at 1.06. In trials on a grid with the Vbs axis
       half a step off 0 V, halving Vds alone left two of the three near 1.7, and halving Vgs alone made
       those two worse. Each summary reports how much of every row's remainder stays when the grid is
       coarsened, which tells the model's own remainder (the IHP n-type drain and source rows, 6 to 9)
       from quadrature error (their gate and body rows, 0.1 to 0.6).
     - The loop check in the tables part of CI; tests/test_loops.py on the points of the loop round and
       tests/test_table_refine.py on the sessions of its gate voltages.
   * - B18
     - sky130 junction capacitances step where a junction's bias crosses 0 V. C_bs of the nfet w=0.65 um
       at Vd = 0, Vg = 0.263 V jumps from -1.244e-16 F at Vb = -0.1 mV to -1.006e-16 F at 0 V, and the
       step moves with the current. In AC runs 1 mV apart at Vds = 0.95 V, the nfet's step in C_bb of
       2.4e-17 F lies at Vbs = 0 at Vgs = 0.2 V and at 16 mV at Vgs = 1.35 V. The tables' body and source
       rows then give -3.9 aC (nfet) and -15 aC (pfet w=1 um) round (Vgs, Vbs) loops where ngspice gives
       -0.04 aC, and their capacitances miss the held-out points by up to 33%. sky130's own AC gate and body
       rows also differ from its transient by 0.08 to 0.26 aC round such loops.
     - high
     - The charge grid's Vbs axis lies a quarter step below the multiples of its step, at -25 mV, 75 mV and
       so on, so that no node of the starting grid lies closer than 25 mV to Vbs = 0 or to the drain's
       diagonal Vds = Vbs. Half a step would put nodes on that diagonal at 50 and 150 mV, and it took the
       nfet only from 23.6 to 3.2 of its bound and the pfet from 92 to 10.5. What remains is the step inside
       its cell. A cell integrates a step with an error of the step times its distance from the cell's
       middle, and since the step moves with the gate, that error no longer cancels round a loop until the
       cells are as fine as the step's movement. Round the nfet's vbs hh loop it gives 0.73 aC with 100 mV
       cells, 0.31 aC with 10 mV and 0.07 aC with 5 mV. The refinement round therefore extrapolates C_bb
       from three nodes on either side to the middle of the Vbs cell around 0 V. Where the two values
       differ by more than 2% at the median line of the grid, it fills that cell with 20 planes 5 mV apart,
       none on 0 V. The median is 0.3 to 0.6% on the IHP geometries and 5% and 11% on the sky130 ones.
       The nfet w=0.65 um then passes at 0.78 and is written. The pfet w=1 um stays refused at 1.32, and
       in the full scope the nfet and pfet w=0.42 um at 1.56 and 1.06. Round these loops ngspice disagrees
       with itself. Round the pfet's vbs full loop, AC runs 1 mV apart, and 0.1 mV apart across the step,
       give -0.39 aC in the body row where the transient gives -0.16 aC, and -0.19 aC against 0 in the gate
       row, 1.13 and 0.95 of the bound. AC runs 1 mV apart give -0.31 aC against 0 in the gate row of the
       nfet w=0.42 um, 1.55 of the bound, and -0.21 aC against -0.01 aC in the body row of the pfet
       w=0.42 um, 0.99 of it. No grid of AC capacitances passes the first two. The written nfet w=0.65 um
       misses the held-out check on its currents (B13) and stands on signoff/pending for that.
     - tests/test_tables.py on the body axis of the charge grid and on zero charge at 0 V between nodes;
       tests/test_table_refine.py on the step's threshold and its planes; the loop check and both held-out
       lists in the tables part of CI. The DR11 tests in tests/test_heldout.py stand as expected failures
       on the sky130 nfet.
   * - B19
     - Compressed against 1 fA, the IHP lv_pmos gate current missed the held-out bound by 0.8 to 13% at
       its zero crossing on five geometries. Halving the tables' own Vgs step, 4 to 7% of their I_g values
       missed the bound against 1 fA and none against 1 pA.
     - medium
     - I_g is compressed against 1 pA, where its crossing stays on the linear part of asinh. The choice
       rests on that self-test and the placed list's misses of B13. The drawn list's results under 1 fA
       had been seen when it was made.
     - Both held-out lists in the tables part of CI, where every IHP I_g now passes.
   * - B20
     - The refinement's prediction judged I_d's two tables against I_d itself. Where they cancel, as in
       the sky130 nfet at Vbs = 0.6 V and Vds = 0.22 V (-7e-7 A at Vds = 0 against -1.2e-12 A), it asked
       for a resolution that no grid gives, and it flagged 110 to 146 of the 249 Vgs cells.
     - medium
     - Each of I_d's tables answers for its own share of the current.
     - tests/test_table_refine.py on a pair of tables that cancel.
   * - B21
     - With refinement limits of one gate offset, two Vds planes, one Vbs plane, one gate and three
       charge planes, the tables part took 4.3 minutes under ``taskset -c 0,1``, and 4.2 minutes with one
       gate and three charge planes. A gate offset alone costs a fifth of the DC sweeps.
     - medium
     - sky130's device sessions load the model extract (0.2 s instead of 8 to 10 s), and one round adds at
       most two Vds planes of the charge grid, in both scopes. Runs of the ci scope without a round, and
       with current-grid planes, a gate and a Vbs plane besides, refused the same geometries as this one,
       except that without a round two more IHP geometries missed their loops. The same round also fills
       the sky130 Vbs cell around 0 V with its junction planes (B18), and the loop round of B17 follows it
       where loops miss.
     - tests/test_table_refine.py runs a round on a small IHP grid and finds the values of one session on
       the grown grid; the minutes of the tables part in the closing note.
   * - B22
     - With TERM unset, as in a CI job started by ``env -i``, and TMPDIR a long path such as a pytest
       folder, Yosys and ABC hung on their pipe in every mapping run until the 120 s time-out.
     - high
     - Each mapping run gives Yosys a short TMPDIR of its own under /tmp.
     - tests/test_mapping.py maps a library with TERM unset into a folder deeper than 45 characters.
   * - B23
     - One timing group held every side state of a pin, with the slowest state's delay at each point. A
       path through a21oi_1 B1 with A1 = A2 = 0 then read 15.5% pessimistic against ngspice at sky130
       1.80 V, 11.5% at 0.60 V and 7.5% at IHP 1.20 V, because A1 = 1, A2 = 0 is 33 to 57% slower and
       OpenSTA carried its slower slew into the next stage. mux2_1 A0 read 10.7% at sky130 1.80 V.
     - high
     - A pin with several sensitising side states gets one timing group per state, each with its
       ``when`` and ``sdf_cond``, and no unconditional group. With constant side inputs OpenSTA takes
       the group of the state the constants set. In ``python -m fadeage.paths --scope full`` at commit
       478442d, on the full scope built at 2288e51, our ``sidestates`` path through a21oi_1 B1 with A1 = A2 =
       0 and the mux2_1 select read +2.3% and +4.9% at sky130 1.80 V,
       +1.0% and +3.0% at 0.60 V and +2.7% and +4.4% at IHP 1.20 V (endpoint rise and fall).
     - The ``sidestates`` path of the full scope in ``make all``; tests/test_paths.py on the B1 groups'
       ``when`` and their measured order; tests/test_new_cells.py and tests/test_library.py on the
       written groups.
   * - B24
     - Yosys 0.69 keeps one yosys-abc process and talks to it on a pipe. With TERM unset, yosys-abc's
       readline folds its echo of the ``source`` line once that line reaches 79 columns, which a TMPDIR
       of 36 characters or more gives. Yosys then read everything ABC wrote, its done marker included,
       and went on waiting on the pipe until the 120 s time-out. All 120 runs set up so hung, and a
       shorter TMPDIR, TERM=xterm or COLUMNS=400 avoided it. Why Yosys waits on a folded echo was not
       read in its source. B22's short TMPDIR kept the line short, and no run with it hung in these probes.
     - high
     - The gate runs ``synth -noabc`` and then one ``abc -liberty`` call that names ``sta/run-abc``
       with ``-exe``, so that Yosys starts ABC once per call on that call's script file, as strace
       showed. ``libcache -scl -disable`` makes ABC read our Liberty on every run. A time-out fails its
       library and is counted, and no pending row excuses a library.
     - tests/test_mapping.py maps a library with TERM unset and a pytest folder as TMPDIR; the count of
       timed-out runs in the mapping gate's last line in CI.
   * - B25
     - A symmetric instance takes its lower channel terminal as the source, so its charges switch tables
       where Vds crosses 0 V. There the least-squares potential's drain and source charges differ: the
       IHP lv_nmos w=0.74 um at Vgs = 0.525 V gives -2.550e-16 C and -2.510e-16 C. In the nand3_1 stack
       at 0.525 V the two inner nodes then rang by 3 mV with a period of four steps, and the truncation
       control cut the step to 2 ps. The C rising point took 2175 steps and two others passed the
       3000-step limit that the probe set.
     - high
     - The exchanged side adds the difference of the two charges at Vds = 0, a function of Vgs and Vbs,
       to one channel terminal, takes it from the other and takes its gradient out of the remainder.
       The charges then meet at Vds = 0, the charge sum stays zero and dQ/dV + R is unchanged. The same
       points took 55 to 102 steps.
     - tests/test_solver.py holds the charges equal on both sides of Vds = 0 and the capacitance
       unchanged at a negative Vds.
   * - B26
     - ngspice's AC capacitances of the sky130 BSIM4 instances are not the derivatives of the charges
       that its transient integrates. Round the pfet w=1 um's vbs full loop, AC runs 0.5 mV apart give
       -0.46 aC in the body row and -0.19 aC in the gate row, where the transient gives -0.16 aC and 0,
       1.5 times the bound in the body row. At one bias point of the pfet the AC capacitances differ from
       those of up and down ramps of a transient by up to 6e-4 of their value, and the loops sum that
       difference, so no grid of AC capacitances passes. The tables' Hermite quadrature added up to 0.39 aC more where the junction
       step moves with the gate inside a 5 mV cell.
     - high
     - A kit names in ``[tables] charge_edges`` how its charge-grid edges are integrated. On sky130 a
       transient drives every line of the grid up through its nodes and back down, one leg of half a
       cosine of 0.1 ns in 20 steps per edge. Both passes carry the same conduction charge over an edge,
       so half their difference is the edge integral of the capacitance, and these integrals replace the
       quadrature in the potential and the remainder. The node capacitances still come from AC. IHP keeps
       the quadrature. In ``fadeage tables --scope ci --kits sky130`` at 06bac1a the pfet w=1 um and the
       nfet w=0.65 um pass the loop check at 0.11 of the bound at worst. The two geometries took 561 s
       of ngspice CPU in all.
     - tests/test_edges.py reads synthetic runs of both device types with unequal edges, fails on a
       missing, non-finite or short run, and holds one edge of each sky130 device type to ngspice AC
       within 1e-4. The loop check in the tables part of CI and the sky130 points of the solver gate.
   * - B27
     - With the near-threshold supply a corner of the full scope, the plan that records its node extremes
       and the Liberty plan of the same cell shared one label, and the runs of both came back to one plan.
     - high
     - An extremes plan carries a role in its label, and a pass whose plans share a label fails before it
       runs.
     - tests/test_characterise.py runs a Liberty plan and an extremes plan of one corner and cell in one
       pass, and fails a pass of two plans with one label.
   * - B28
     - signoff re-simulates points between index points that our grid check does not run. In
       ``make all`` at commit 58f2e61 the sky130 inv_4 fall transition at 0.64 V, 128 ns and 84 fF read
       5.1% above ngspice, and signoff takes no pending row for a miss in a cell the library holds.
     - medium
     - signoff/left_out.toml lists such a cell with signoff's figures, the Liberty writer leaves it out of
       that corner's library, and its row stands on signoff/pending until a finer grid passes it.
     - tests/test_library.py leaves a listed cell out with its reason, keeps one listed at another corner,
       and fails on a garbled or missing list. signoff-full in ``make all``.
   * - B29
     - At IHP 0.27 V inv_4, nand3_1 and a21oi_1 miss their rise-delay bound on the 17-point grid where
       delays turn negative at slews of 7 to 19 us. ABC stops with a segmentation fault on that library,
       the only one of the ten that lacks inv_4, the one inverter of the full scope, and the timed paths
       through inv_4 cannot be built there. The sky130 inv_4 at 0.64 V came back with B31.
     - medium
     - None yet. The gates stand, and the corner passes once the cells come back. The cells stand on
       signoff/pending with their errors.
     - mapping-full and paths-full in ``make all``, which fail at that corner.
   * - B30
     - Along slow ramps breakpoints a 100th of the ramp apart crossed fast output edges and small delays
       coarsely: the IHP nand3_1 at 0.31 V read -21% at 9723 ns and 1 fF, the sky130 buf_8 +5.9%.
     - high
     - The step rule of ``fadeage/characterise/steps.py``, with a finer session for every load whose
       measured edge the grid missed.
     - tests/test_steps.py holds both points to a converged run.
   * - B31
     - The grid check ran one point a cell, at its centre, and passed cells within a hair of the bound.
       Long first intervals missed off the centre, up to 7.8% on the IHP nor2_2 at 1.20 V.
     - high
     - The check runs each cell at its intervals' log means, judges the arc's other measured points
       inside it, also after it passed, and keeps a tenth of the bound as margin.
     - tests/test_refine.py; tests/test_between_points.py on five such points.
   * - B32
     - The check judged cells only at their log means. Near a corner where a value falls steeply, the IHP
       nand3_1 at 0.31 V read -6.5% (9723 ns, 1.1 fF).
     - high
     - Cells also run at their predicted peak.
     - tests/test_between_points.py
