..
   ===========================================================================
    design_review.rst  Findings of the plan review and their fixes
   ===========================================================================

===================
UFTEX design review
===================

1 Review
========

The plan of UFTEX was reviewed before any design work by reviewers who had
no part in it and were given only the requirements and the plan. They worked
concrete cases through it and reported only faults that they could show with
a failing case, most of them from short ngspice runs on sky130A at tt. A fault
found more than once is entered once. The plan was changed as each fix says,
and the section numbers given with a fix are those of the architecture. These
findings are DR1 to DR8.

A second review read the requirements and the plan only, and nothing was
simulated for it. Its three cases concern the regression diff. Each was
traced through the plan and holds for it. The diff is not built yet, so each
adopted rule is carried by a row of signoff/pending and no run covers it yet.
These findings are R2-1 to R2-3.

A third review read the requirements, the whole plan and the change that the
measurements of the landed bench made to it (the device definitions of
sections 3.3 to 3.5, the stamps of section 14 and the edge start of sections
6.2 and 8.2). It worked cases through the change with short ngspice runs on
all five devices and five corners. These findings are DR9 to DR12, and DR12
is rated low.

Every finding except DR12 is rated high, because left in the plan it would
fail a clean build or CI, or leave a required check or comparison without a
correct result. A finding whose part is not built yet names the row of
signoff/pending that carries it.

2 First review
==============

2.1 DR1 Residual bound of the Vth fit
-------------------------------------

Threshold voltage is fitted over temperature with the form of equation 1.7 of
*Advanced DC and RF electrical characterisation of passive and active
components in 28nm-FDSOI technology at cryogenic temperature* (section
1.2.1.3), and the planned 3 mV residual bound fails as the following table
shows.

.. list-table::
   :widths: 18 82

   * - Identifier
     - DR1
   * - Failing case
     - nfet_01v8 (0.65/0.15) on the linear sweep (Vds = 50 mV, 5 mV steps)
       at the eight qualified temperatures. Vth_le falls from 791.3 mV to
       673.4 mV while its slope weakens from -0.84 mV/K to -0.59 mV/K, which
       is the opposite curvature to that of the fitted form. The largest
       residual is 6.1 mV for Vth_le and 6.5 mV to 7.9 mV for Vth_sd, and 8
       of 10 such fits over the five devices exceed 3 mV (pfet_01v8 reaches
       10.1 mV). The same data mirrored about 25 C fits better (1.2 mV), so
       the residual cannot detect a flipped slope.
   * - Severity
     - High
   * - Fix
     - The residual is a reported figure whose bound is measured per device
       and method on the clean tt run. A reversed trend is caught by the sign
       of dVth/dT, by a Neff window of 1e15 to 1e20 cm^-3 (clean devices give
       2.2e15 to 1.8e19, a mirrored trend 7.8e21 and above) and by the
       baseline diff (section 3.5).
   * - Covered by
     - check_trend in src/device/fit.cpp with unit tests Fit.* and
       DeviceFit.*; the faults vth_slope_sign and tnom_only of
       signoff/uftex.toml; residual bounds in config/default.toml with their
       measurements in doc/devices.rst. Both faults also move the CI figures
       against tests/cases/baseline/figures.csv (tests/faults/caught_twice.sh).

2.2 DR2 Miller overshoot outside the table grid
-----------------------------------------------

The device tables were planned with a grid that a fast edge on a small load
leaves, as the following table shows.

.. list-table::
   :widths: 18 82

   * - Identifier
     - DR2
   * - Failing case
     - svt inverter with the planned diffusion at 1.95 V, driven by a 10 ps
       input (20% to 80%) into 0.5 fF. The output overshoots to 2.21 V and
       undershoots to -0.18 V. The nfet then sees Vds = 2.21 V, past the
       2.2 V edge, and the pfet after its drain and source are exchanged sees
       Vbs = +0.26 V, past the +0.2 V plane. A point of the unseen kind
       (1.89 V, 14 ps, 0.8 fF) still overshoots by 0.21 V. An off-grid point
       is an error, so the accuracy gate would fail a clean build.
   * - Severity
     - High
   * - Fix
     - The grid covers Vds from 0 V to 2.6 V, Vgs from -2.6 V to 2.6 V and
       Vbs from -2.6 V to +0.6 V (section 5.1). A solver test at 1.95 V with
       the smallest slew and load must stay inside the grid.
   * - Covered by
     - the table grid (src/table/sweep.cpp) with unit test
       TableGrid.CoversTheOvershootOfDr2, and the cross-check
       SolverCrosscheck.SvtInverterStaysInsideTheGridAtTheHighestSupply
       (2.212 V and -0.173 V at 1.95 V, 0.010 ns and 0.0005 pF)

2.3 DR3 Interpolation error of the device tables
------------------------------------------------

Linear interpolation of the drain current misses the 1% table check, and the
plan did not check interpolation between table temperatures, as the following
table shows.

.. list-table::
   :widths: 18 82

   * - Identifier
     - DR3
   * - Failing case
     - Id-Vgs at 1 mV steps compared with linear interpolation on a 20 mV
       grid, above 1 uA. The worst error at -40 C is 2.17% for nfet_01v8 and
       2.59% for nfet_01v8_lvt. It reaches 4.6% between 10 nA and 1 uA, 7.6%
       midway between the Vbs planes at 0 V and -0.2 V, and 8.1% for
       pfet_01v8 at -28 C between the -40 C and -15 C tables (4.1% in log).
   * - Severity
     - High
   * - Fix
     - The current is interpolated in log10 \|Id\| along Vgs, between Vbs
       planes and between temperatures, which leaves 0.52% and 0.85% on the
       first two. Tables are at most 12.5 K apart, and the check points lie
       off the Vbs planes and between table temperatures (sections 5.2 and
       5.3).
   * - Covered by
     - log lookup in src/table/table.cpp with the TableLookup unit tests,
       and the table checks of ``make tables`` at 200 points per device
       between planes and table temperatures (reports/tables.md)

2.4 DR4 Inversion supply of the mean of the arcs
------------------------------------------------

The inversion supply was planned on the mean of a cell's arcs, which has no
root on these cells, as the following table shows.

.. list-table::
   :widths: 18 82

   * - Identifier
     - DR4
   * - Failing case
     - Direct ngspice at tt and the reference condition (100 ps, 5 fF), with
       D = delay(125 C) - delay(-40 C). D of the mean of rise and fall is
       negative at every study supply (-4.4 ps for inv_svt, -3.8 ps for
       inv_lvt and -8.2 ps for nor2_svt at 1.95 V), and so is D of the rise
       arc. Only the fall arcs change sign, near 1.20 V for inv_svt
       (20.6 ps/V) and 1.08 V for inv_lvt (13.6 ps/V). A solver inside its 5%
       delay gate can move the mean by 6 ps and report a root where ngspice
       finds none, which a voltage bound cannot compare. An error of 1 ps in
       D moves a root by 50 mV to 75 mV, so a bound on the root derived from
       the error in D grows without limit on a shallow root.
   * - Severity
     - High
   * - Fix
     - Roots are found and compared per arc (section 7). Both engines must
       find the same number of roots, D must agree at every study supply
       within a bound in picoseconds, and roots with \|dD/dV\| of at least
       10 ps/V must agree within a voltage bound. Shallower roots are
       reported with their slope and listed.
   * - Covered by
     - roots per arc in src/solver/inversion.cpp with the unit tests
       InversionRoots.* and InversionGates.* (root counts in both orders, the
       D and root bounds just inside and outside), and the three gates on
       every arc of the six cells in the CI sample (doc/inversion.rst)

2.5 DR5 Corners built by CI and judged by sign-off
--------------------------------------------------

The signoff configurations named more corners than CI builds, as the
following table shows.

.. list-table::
   :widths: 18 82

   * - Identifier
     - DR5
   * - Failing case
     - The CI sample writes project libraries at -40 C, 25 C and 125 C and kit
       libraries at two corners, while the configurations listed 8 and 6
       corners. ``signoff run`` finds no library at nine corners and fails.
       Building every corner costs 52 min on 2 cores by the plan's own budget
       table, before sign-off, faults and STA, against a CI limit of 60 min.
   * - Severity
     - High
   * - Fix
     - The configurations directly under signoff/ name exactly the CI
       sample's corners. The whole set is judged by the configurations under
       signoff/release/ through ``make release-check``, and the result is
       recorded with its run (sections 13 and 15).
   * - Covered by
     - signoff/uftex.toml names only the CI sample's corners (tt at -40, 25
       and 125 C); release configurations: pending row
       mission:release-configs

2.6 DR6 Characterisation budget
-------------------------------

The planned characterisation jobs do not fit the budget table, as the
following table shows.

.. list-table::
   :widths: 18 82

   * - Identifier
     - DR6
   * - Failing case
     - Transients in a 4.5 ns window take 0.107 s (inverter), 0.118 s
       (inv_2), 0.169 s (a21oi_1), 0.178 s (nand3_1), 0.304 s (mux2i_1),
       0.617 s (clkinv_8) and 0.666 s (nor2_4), and an inverter takes 0.44 s
       in a 16 ns window. With 81 points a table, one family needs about
       108 s a temperature. Two (family, corner) jobs then take 14.4 min even
       on 8 cores against a 5 min budget, and the kit cells take 42.7 min on
       2 cores for six corners against 20 min.
   * - Severity
     - High
   * - Fix
     - Jobs are one per family, corner and temperature and one per kit cell
       and corner, the transient window adapts to the expected delay and
       slew, the budget table is rebuilt from these costs, and the CI sample
       holds the kit cells at tt_025C_1v80 only (sections 8.2 and 15).
   * - Covered by
     - characterisation jobs are one per family, corner and temperature with
       an adaptive transient window (src/char/); kit cell jobs: pending row
       mission:kit-cells

2.7 DR7 Cache key without the session commands
----------------------------------------------

The planned cache key left out the commands sent to the session, so the tnom
fault would be served from the clean cache, as the following table shows.

.. list-table::
   :widths: 18 82

   * - Identifier
     - DR7
   * - Failing case
     - One deck, one options line and one set of included files give, for
       nfet_01v8 at Vgs = 0.6 V and Vds = 50 mV, 1.03e-8 A after
       ``option temp=-40``, 6.34e-8 A with no command and 2.86e-7 A after
       ``option temp=125``. The planned key holds none of these commands.
       signoff copies build/ with its cache into each fault's copy, and the
       tnom patch changes only the commands, so every result hits the cache
       and no figure moves. Note that ``option tnom=125`` returns the 27 C
       value, because the model cards set their own tnom of 30.
   * - Severity
     - High
   * - Fix
     - The cache holds raw vectors only, and its key covers the whole command
       sequence of each result (``option temp``, ``option tnom``, ``alter``
       values and the analysis line), so a changed deck or command misses by
       construction (section 3.2).
   * - Covered by
     - cache key covers the command sequence: unit tests Cache.* in
       tests/unit/test_cache.cpp, and the tnom_only fault of
       signoff/uftex.toml, whose sweeps miss the cache and rerun

2.8 DR8 Header for the sf and fs corners
----------------------------------------

The Liberty step stops on the two corners for which the kit ships no library,
as the following table shows.

.. list-table::
   :widths: 18 82

   * - Identifier
     - DR8
   * - Failing case
     - sky130_fd_sc_hd ships tt, ss and ff libraries only. The plan took the
       header from the shipped library of the same process corner and stopped
       without one, so ``uftex diff`` against the sf or fs variant exits with
       status 2 and two of the five corners of the requirements get no
       comparison.
   * - Severity
     - High
   * - Fix
     - sf and fs take the header of tt_025C_1v80, whose units, thresholds,
       slew derate, process and tree_type equal those of the shipped ss and
       ff libraries, and the library's header comment states the
       substitution (section 8.4). An sf run is tested end to end.
   * - Covered by
     - header reader: unit test KitHeader.* (sf takes the tt header); an sf
       run end to end: pending row mission:sf-run

3 Second review
===============

3.1 R2-1 Corner in the figure name
----------------------------------

A diff between two corners finds no common figure, because the corner is part
of every figure name, as the following table shows.

.. list-table::
   :widths: 18 82

   * - Identifier
     - R2-1
   * - Failing case
     - ``uftex diff`` of the default configuration (tt) and the ff variant.
       Run A holds device/nfet_01v8/tt/T=-40/vth_sd and run B holds
       device/nfet_01v8/ff/T=-40/vth_sd, and the cell and inversion names
       carry the corner in the same way. No name occurs in both runs, so every
       tt figure is printed as removed and every ff figure as added, and no
       change is computed or held to its tolerance. Diff unit tests written
       with matching names still pass.
   * - Severity
     - High
   * - Fix
     - The corner is kept in a separate column of the figure file, and
       figures are matched on the name without it. Each diff line prints the
       corners of both runs.
   * - Covered by
     - unit tests CornerPairing.TtAgainstFfPairsTheFigureThatDiffersOnlyByCorner
       and CornerPairing.SeveralCornersLeftNeedGivenPairs; the variant diffs
       of reports/diff.md

3.2 R2-2 Value checks that abort a diff
---------------------------------------

A diff against a configuration that moves the threshold-voltage trend stops
before it reports anything, as the following table shows.

.. list-table::
   :widths: 18 82

   * - Identifier
     - R2-2
   * - Failing case
     - ``uftex diff`` of the default configuration and the tnom variant. In
       tnom mode the Vth slopes fall to zero, the sign check of dVth/dT fails
       the fit step, and the diff exits with status 2 without the moved
       figures, although the requirements name this comparison. A new model
       file can stop it the same way. The lowest clean Neff (2.2e15 cm^-3)
       is a factor of 2.2 above the window's lower edge, which is only
       2 (k/q) ln 2.2 = 0.14 mV/K of slope.
   * - Severity
     - High
   * - Fix
     - In a diff run a failed value check is recorded as a flagged figure and
       the run goes on, and the flag is printed with the moved figures. The
       check stays fatal in ``make`` and CI.
   * - Covered by
     - unit test FlaggedChecks.ReportFlagsTheFigureAndTheCheckTargetStops,
       Diff.FlaggedFigureIsPrintedEvenWhenItHoldsStill and the CHECKS cases
       of tests/shell/test_stamps.sh; the tnom variant diff of
       reports/diff.md

3.3 R2-3 Load values in the figure name
---------------------------------------

A change of drive strength renames the cell delay figures, so the diff does
not see the shift, as the following table shows.

.. list-table::
   :widths: 18 82

   * - Identifier
     - R2-3
   * - Failing case
     - The load index ends at max_capacitance, which each run measures, and
       the load value is part of the delay figure's name. The 9-point
       geometric series from 0.0005 pF to about 0.348 pF has its middle point
       at 0.0132 pF. A model file that weakens the drive by 5% lowers the
       maximum to about 0.331 pF and the middle point to 0.0129 pF. The old
       figure is printed as removed and the new one as added, with no change
       computed, where a delay shift of about 5% should be reported. Every
       load above the first moves the same way, and the comparison with the
       committed baseline has the same fault.
   * - Severity
     - High
   * - Fix
     - Delay and slew figures for the diff are taken at a fixed set of
       comparison loads per cell, held in the configuration, in both runs.
       The Liberty grid still follows max_capacitance.
   * - Covered by
     - unit test ComparisonPoints.DelayAtAFixedLoadMovesWhenMaxCapacitanceChanges
       and the [liberty.comparison] keys of config/default.toml

4 Third review
==============

4.1 DR9 SS edge rule on the clean run
-------------------------------------

The subthreshold swing window of the changed plan fails the clean tt run, as
the following table shows.

.. list-table::
   :widths: 18 82

   * - Identifier
     - DR9
   * - Failing case
     - With the window from ten times the current at Vgs = -0.6 V up to
       Id(Vth_cc) / 10, the least swing of pfet_01v8 lies on the low edge at 25
       C to 125 C (85.5 to 114.6 mV/dec), where the swing is flat (85.1 to 85.8
       mV/dec from 1e-19 A to 1e-14 A at 25 C), and that of nfet_g5v0d10v5 on
       the top edge from -40 C to 50 C. 10 of 40 qualified points fail, so CI
       fails and the two device faults stop on SS instead of on the sign check.
   * - Severity
     - High
   * - Fix
     - The window ends at Id(Vth_cc) / 1000. A least value on an edge stands
       where the swing changes by less than 2% over the decade inside that
       edge, and fails the step with the device and temperature otherwise
       (section 3.4). Each sample takes the largest swing of itself and its
       neighbours, so that one sample's convergence error cannot set the least
       value.
   * - Covered by
     - subthreshold_swing in src/device/extract.cpp with the unit tests
       Extract.SwingEdgeRuleJustPastAndInsideTwoPercent,
       Extract.SwingIgnoresOneSampleStep and
       DeviceSwing.Pfet25CLeastOnTheFlatBase and
       DeviceSwing.HighVoltageNfetMinus40CFlatUpToTheTop and
       DeviceSwing.PfetFf150CFromMinus1p8VLeastInside on kit sweeps; make
       devices on config/default.toml passes every qualified point
       (doc/devices.rst, section 2). The sweeps start at -1.8 V, so that the
       window of pfet_01v8 at ff (150 C) and fs (125 C) starts at the current
       floor and its least swing lies inside it (doc/devices.rst, section 7).

4.2 DR10 Residual bound measured on tt only
-------------------------------------------

A residual bound measured on tt fails a clean run at another corner, as the
following table shows.

.. list-table::
   :widths: 18 82

   * - Identifier
     - DR10
   * - Failing case
     - pfet_01v8 Vth_le residual 10.05 mV at ff against its 10.0 mV bound (7.62
       mV at tt), and pfet_01v8_hvt 7.32 mV against 7.5 mV. The ff variant
       stops in make and is a flagged figure in a diff.
   * - Severity
     - High
   * - Fix
     - Each bound is set a quarter above the largest residual over the five
       corners and the reltol, gmin and model library variants, rounded up to
       0.5 mV, with the measurements in doc/devices.rst (section 4). A residual
       over its bound fails the value check in every mode (section 3.5).
   * - Covered by
     - check_residual in src/device/fit.cpp with the unit tests
       DeviceFit.ResidualJustOverItsBoundFails (0.99 and 1.01 times the bound)
       and DeviceFit.ResidualCheckAtTheBound; the bounds of config/default.toml
       from make devices on config/default.toml and config/variants/
       (doc/devices.rst, section 4). In a diff run the failed residual is the
       flagged figure device/DEVICE/METHOD/residual (doc/diff.rst).

4.3 DR11 Ioff and the window base at the gmin level
---------------------------------------------------

Ioff and the base of the swing window follow gmin at attoampere levels, as
the following table shows.

.. list-table::
   :widths: 18 82

   * - Identifier
     - DR11
   * - Failing case
     - gmin 1e-12 S to 1e-10 S moves the source-current Ioff of pfet_01v8_hvt
       at -40 C from 2.24e-19 A to 3.38e-19 A (+51%) and puts a flat 3.1e-21 A
       floor under nfet_01v8 at Vgs = -0.6 V, which moves the window base. The
       gmin diff would report leakage that did not move. The bulk current at
       -40 C is exactly gmin x 1.8 V.
   * - Severity
     - High
   * - Fix
     - Source and bulk get sources of their own, and Ioff is the source
       current. An absolute current floor of 3e-17 A, measured as the largest
       current that gmin 1e-10 S moves by more than 1%, is reported as below
       the floor wherever a current lies under it. The window base is the
       larger of ten times the current at the most negative gate bias and the
       floor, and the junction figure has gmin x \|Vdb\| taken off (section 3.4).
   * - Covered by
     - off_currents and settle_swing in src/device/sweep.cpp with the unit
       tests DeviceCurrents.* and DeviceCsv.BelowFloorReadsBackWithItsMark; the
       signed Ioff comparison of tests/crosscheck/device_crosscheck.cpp
       (Crosscheck.DeviceFigures*); the floor measurement in doc/devices.rst
       (section 3).

4.4 DR12 One stamp for all jobs
-------------------------------

A single stamp would rerun every job for a change that few of them read, as
the following table shows.

.. list-table::
   :widths: 18 82

   * - Identifier
     - DR12
   * - Failing case
     - A change of the study supplies, which only the study and inversion read,
       reruns 60 jobs (5 device, 3 table, 16 family, 36 kit), about 8 CPU
       minutes of model loads, for unchanged results.
   * - Severity
     - Low
   * - Fix
     - One stamp per step (build/stamps/STEP.stamp) holds only the resolved
       keys that the step reads and the digest of the model library and every
       file it includes, and is rewritten only when its text changes (section
       14).
   * - Covered by
     - src/config/stamp.cpp with the unit tests Stamp.* and JobRules.*, and
       ctest shell.stamps (tests/shell/test_stamps.sh), where make -n on the CI
       sample reruns exactly the steps whose keys change and nothing for
       supply.study.

5 Findings of the build
=======================

The characterisation budget of section 15 was measured while the Liberty step
was built, and the plan's job size missed it. The change is entered here in
the form of the findings above.

5.1 DR13 One characterisation job a family
------------------------------------------

One job a family solves the idle cells at every time step, as the following
table shows.

.. list-table::
   :widths: 18 82

   * - Identifier
     - DR13
   * - Failing case
     - make liberty of the default run (both families at eight temperatures)
       took 1272 s on 8 cores shared with other work at commit b28dbe0, 5722
       s of CPU, against the budget of 5 min. The bench deck of a family holds
       its three cells, and every analysis solves all of them: an analysis of
       the inverter carries the eight transistors of the NAND2 and NOR2 as
       well. After a time-step change for slow outputs (doc/characterisation.rst,
       section 2), the lvt family at -40 C still
       took 211 s as one job, and the same cells took 107 s of one core as
       three one-cell jobs, with every delay and slew at the reference
       condition equal to nine digits.
   * - Severity
     - High
   * - Fix
     - One job a cell, corner and temperature (section 8.2), with a bench deck
       that holds that cell alone. The model library is then loaded three
       times a family and temperature instead of once (7 s to 8 s a load), and
       the max_capacitance job stays one a family.
   * - Covered by
     - bench/step.sh liberty (the budget), JobRules.* for the rules, and the
       signoff arcs check of every library.

5.2 DR14 The longest timed path is false
----------------------------------------

The longest path that STA reports cannot be simulated on the test design, as
the following table shows.

.. list-table::
   :widths: 18 82

   * - Identifier
     - DR14
   * - Failing case
     - adder4 mapped to either family of the CI sample's libraries. The
       longest path runs from a[0] or b[0] through the first stage's XOR into
       the carry chain. With a0 = 1 the first carry is b0 | cin, so
       sensitising the path through the XOR needs cin = 1, which holds that
       carry at 1, and no input vector moves the carry along it. The plan
       simulates the longest path of each mapped design, and with a single
       path listed the gate fails on every library for want of a vector.
   * - Severity
     - High
   * - Fix
     - OpenSTA lists every distinct path of the mapped design (137 for
       adder4, with a report that reaches its path limits rejected), and the
       gate simulates the longest path that an input vector sensitises. The
       number of longer listed paths without a vector and the longest STA
       delay are reported beside it (section 10). One edge pair is listed for
       each pin sequence, the worst, so a sequence whose worst edges are false
       but whose other edges could be sensitised is not simulated.
   * - Covered by
     - The unit tests of src/paths (vector finder, choice of the longest
       sensitised path) and src/sta (several paths in one report, report
       limits), and the timed-path gate of the CI sample.

5.3 DR15 A kit library with an untimed input
--------------------------------------------

The mapping of a kit library with a left-out arc stops in ABC, as the
following table shows.

.. list-table::
   :widths: 18 82

   * - Identifier
     - DR15
   * - Failing case
     - The kit library at ss_n40C_1v60 leaves out sky130_fd_sc_hd__mux2i_1
       S->Y, whose centres miss the arcs bound (pending row
       arc:sky130_fd_sc_hd__mux2i_1:S->Y:ss_n40C_1v60). The cell keeps its
       function and its other arcs, and ABC's map command asserts on a gate
       with an input that no arc times, so the mapping of that corner stops.
   * - Severity
     - Medium
   * - Fix
     - A cell with an input that no timing arc covers is kept out of the
       mapping, and the step log names it. The library itself is unchanged.
   * - Covered by
     - Unit test PathNetlist.CellsWithAnUntimedInputAreFound and the kit
       mapping of the six kit corners (doc/kit.rst, section 3).

5.4 DR16 Stack node without junction currents
---------------------------------------------

A stack node held by leakage started away from ngspice, as the following
table shows.

.. list-table::
   :header-rows: 1
   :widths: 40 10 25 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - NAND2 stack node at 1.639 V against 1.419 V in ngspice (1.8 V,
       31 C), B->Y fall root 25 mV off
     - Medium
     - Junction currents with gmin at drain and source
     - SolverCrosscheck.StackNodesStartAtTheNgspiceOperatingPoint, root gate
