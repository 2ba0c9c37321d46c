..
   ===========================================================================
    inversion.rst  Temperature-inversion supply of every arc
   ===========================================================================

==================================
UFTEX temperature-inversion supply
==================================

1 Definition
============

For every arc and output edge of the six project cells, D(V) is the delay at
125 C less the delay at -40 C at supply V, the two temperatures being the
ends of the qualified range. The delay is taken at the reference condition of
the Liberty step (0.1 ns input slew, 0.005 pF load) and is that of the slowest
sensitising side state, as in the Liberty tables. The inversion supply of an
arc is the supply at which D changes sign. It is found and reported per arc,
because the mean of the arcs has no root on these cells.

2 Search
========

D is taken at every study supply (0.90 V to 1.95 V in 50 mV steps). Each
interval whose ends differ in sign is bisected 12 times, which leaves a
bracket of 12.2 uV, and the root is the middle of the last bracket. A scan
supply where D is exactly zero is a root of its own. The slope dD/dV of a
root is the secant of D over the 50 mV scan interval that holds it, because
the last bracket is too narrow for a difference of two delays to resolve a
slope. An arc with several sign changes reports each root with its slope.
An arc without one reports "none in 0.90 V to 1.95 V" with D at both ends,
and never a voltage.

3 Engines
=========

The same search is run by two engines, each in a job of its own for every
family and corner.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Engine
     - Runs
   * - Solver
     - CellSolver on the device tables at exactly -40 C and 125 C, so that no
       temperature is interpolated. The arcs come from the solver's truth
       table at the nominal supply and -40 C.
   * - ngspice
     - The characterisation bench, one model load for the family, every edge
       from the DC operating point of its own initial input vector, with the
       temperature set by ``option temp`` and the supply by the bench's
       condition. Results pass through the cache. The window of each side
       state and temperature starts from the delay and transition of its
       previous edge, 1 ns for the first, and doubles until the output
       settles.

A run that fails at any supply, on the scan or in the bisection, fails its arc
with the engine, the arc and the supply named, and the job writes the other
arcs and exits with an error.

4 Gates
=======

The report job compares the engines arc by arc. Each of the three gates fails
the step, and so CI, when it is missed. They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 52 20

   * - Gate
     - Rule
     - Bound
   * - Root count
     - Both engines find the same number of roots on every arc and edge.
     - exact
   * - D
     - D of the solver within the bound of D of ngspice at every study
       supply. A supply that either engine lacks fails the arc.
     - 77 ps
   * - Root
     - Where ngspice finds a root with \|dD/dV\| of at least 10 ps/V, the
       solver's root, paired in supply order, lies within the bound.
     - 5 mV

A root with a shallower slope is listed in the report with its slope and is
not judged, because neither engine resolves its position. Neither the CI
sample nor the default run has one.

5 Measurements
==============

The measurements below come from ``make`` on config/ci.toml at commit 4e8900c
(tables at -40, 25, 37.5 and 125 C, tt corner). The run of section 6 on
config/default.toml gives the same figures. The roots and the worst D error of
each arc and edge are given in the following table. Rise arcs have no root,
and their D at both scan ends is given instead.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc, edge
     - Solver root (V)
     - ngspice root (V)
     - Root error (mV)
     - dD/dV (ps/V)
     - Worst D error (ps)
   * - uftex__inv_svt
     - A->Y fall
     - 1.1965
     - 1.1962
     - +0.29
     - +25.8
     - -0.19 at 0.95 V
   * - uftex__inv_svt
     - A->Y rise
     - none
     - none (D -1131.2 ps to -14.4 ps)
     - 
     - 
     - -1.69 at 0.95 V
   * - uftex__nand2_svt
     - A->Y fall
     - 1.1055
     - 1.1052
     - +0.29
     - +121.9
     - -0.51 at 0.95 V
   * - uftex__nand2_svt
     - A->Y rise
     - none
     - none (D -1224.5 ps to -14.6 ps)
     - 
     - 
     - -1.85 at 0.95 V
   * - uftex__nand2_svt
     - B->Y fall
     - 1.0851
     - 1.0847
     - +0.35
     - +247.4
     - -0.56 at 0.95 V
   * - uftex__nand2_svt
     - B->Y rise
     - none
     - none (D -1345.0 ps to -14.7 ps)
     - 
     - 
     - -1.99 at 0.95 V
   * - uftex__nor2_svt
     - A->Y fall
     - 1.1486
     - 1.1481
     - +0.50
     - +45.7
     - -0.21 at 0.95 V
   * - uftex__nor2_svt
     - A->Y rise
     - none
     - none (D -5387.5 ps to -18.4 ps)
     - 
     - 
     - +13.16 at 0.90 V
   * - uftex__nor2_svt
     - B->Y fall
     - 1.0183
     - 1.0182
     - +0.09
     - +134.6
     - -0.17 at 0.95 V
   * - uftex__nor2_svt
     - B->Y rise
     - none
     - none (D -5896.0 ps to -25.6 ps)
     - 
     - 
     - +13.88 at 0.90 V
   * - uftex__inv_lvt
     - A->Y fall
     - 1.0830
     - 1.0822
     - +0.76
     - +13.8
     - -0.04 at 0.95 V
   * - uftex__inv_lvt
     - A->Y rise
     - none
     - none (D -1118.3 ps to -13.6 ps)
     - 
     - 
     - -1.70 at 0.95 V
   * - uftex__nand2_lvt
     - A->Y fall
     - 0.9380
     - 0.9377
     - +0.28
     - +288.8
     - -0.05 at 0.95 V
   * - uftex__nand2_lvt
     - A->Y rise
     - none
     - none (D -1214.1 ps to -13.9 ps)
     - 
     - 
     - -1.86 at 0.95 V
   * - uftex__nand2_lvt
     - B->Y fall
     - 0.9206
     - 0.9203
     - +0.23
     - +284.4
     - -0.04 at 0.95 V
   * - uftex__nand2_lvt
     - B->Y rise
     - none
     - none (D -1357.0 ps to -14.1 ps)
     - 
     - 
     - -1.97 at 0.95 V
   * - uftex__nor2_lvt
     - A->Y fall
     - 1.0195
     - 1.0190
     - +0.55
     - +24.0
     - -0.04 at 0.95 V
   * - uftex__nor2_lvt
     - A->Y rise
     - none
     - none (D -5277.9 ps to -17.2 ps)
     - 
     - 
     - +12.84 at 0.90 V
   * - uftex__nor2_lvt
     - B->Y fall
     - none
     - none (D +3.3 ps to +7.5 ps)
     - 
     - 
     - +0.04 at 1.45 V
   * - uftex__nor2_lvt
     - B->Y rise
     - none
     - none (D -5790.3 ps to -24.9 ps)
     - 
     - 
     - +13.55 at 0.90 V

Both engines find the same number of roots on every arc: one on every fall
arc except uftex__nor2_lvt B->Y, whose D stays positive from 0.90 V to
1.95 V, and none on any rise arc. Every root is steeper than 10 ps/V, the
shallowest being uftex__inv_lvt A->Y fall at 13.8 ps/V.

5.1 Bound on D
--------------

The largest D error over every arc and study supply is +13.88 ps, on
uftex__nor2_svt B->Y rise at 0.90 V, where the delay at -40 C is 6.34 ns and
the error is 0.22% of it (uftex__nor2_lvt B->Y rise gives +13.55 ps at the
same supply). The bound, 77 ps, is the largest D error of the solver before
it carried the junction currents, rounded up to the next whole picosecond,
and it rests on no measured reason of its own. Both engines are
deterministic on a given build (fixed steps, cached ngspice results), so no
margin for run-to-run spread is added.

The largest errors lie on the slow rise arcs at the lowest supplies, and
they are far wider than the error near any root. The NOR2 rise arcs reach
6.37 ps at 0.95 V, 0.40 ps at 1.00 V and 1.85 ps from 1.05 V up, and every
fall arc stays within 0.56 ps at every supply. A single bound in picoseconds
therefore does not guard the roots, which the root gate does.

5.2 Bound on the root
---------------------

The root bound is one figure for every arc, and it is set by the resolution
at which a supply is read, not by the errors that it judges. The
sky130_fd_sc_hd libraries on this machine name their supply corners to 10 mV
(1.28 V, 1.35 V, 1.40 V, 1.44 V, 1.56 V, 1.60 V, 1.65 V, 1.76 V, 1.80 V and
1.95 V), so an inversion supply is read to 10 mV as well. A reading at that
resolution is off by up to half a step, and the bound is that half step,
5 mV. The ngspice roots resolve it: the same ngspice jobs with reltol 1e-4
(config/variants/ci_reltol.toml, at commit 4e8900c) moved no root of the
table above out of its last bracket of 12.2 uV.

The largest root error is +0.76 mV, on uftex__inv_lvt A->Y fall, which
leaves a factor of 6.6 to the bound. The NAND2 B->Y fall arcs, whose stack
node is held by leakage alone with A high and B low, agree within 0.35 mV,
because the solver carries the junction currents and gmin that hold that
node (solver datasheet, section 5.2).

6 Jobs
======

The inversion is a step of the flow with a stamp of its own. The stamp reads
the keys ``cells``, ``families``, ``liberty.families``, ``liberty.reference``,
``models``, ``ngspice``, ``supply.nominal``, ``supply.study``,
``tables.devices``, ``tables.interpolation_span``, ``tables.temperatures``,
``temperatures.qualified`` and the devices of the tables. The jobs are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Job
     - Output
   * - ``uftex inversion --engine solver``, one a family and corner, after
       the table checks
     - build/inversion/CORNER/solver.FAMILY.csv, every supply run with both
       delays and D, and every root with its slope and last bracket
   * - ``uftex inversion --engine ngspice``, one a family and corner, one
       model load each
     - build/inversion/CORNER/ngspice.FAMILY.csv, as above
   * - ``uftex inversion-report``, one for the run, then gnuplot
     - build/inversion/inversion.csv, build/reports/inversion.md and
       build/reports/inversion.CELL.png, D against supply from both engines

The step was timed in ``make -j 4 inversion`` on config/default.toml at
commit 48c7989, from an empty cache, on tables at -40 C and 125 C copied from
the CI sample and with its table checks held by ``make -o``, because the
default tables at 17 temperatures were not built. It took 32.4 s of wall time.
The solver jobs took 2.4 s (svt) and 2.3 s (lvt), and the ngspice jobs 30.8 s
(svt, 577 analyses, 23.4 s in them) and 31.2 s (lvt, 554 analyses, 24.3 s).
Its results equal those of the CI sample line for line.

7 Tables of the CI sample
=========================

The CI sample holds tables at -40, 25, 37.5 and 125 C: the two at 25 C and
37.5 C bracket the unseen-point gate at 31 C, and the two at the ends serve
the inversion. Interpolation across 65 C or 87.5 C misses the 1% current
bound of the table checks (4.6% on nfet_01v8 at 3.3 C and 5.1% on
nfet_01v8_lvt at 66.7 C). The key ``tables.interpolation_span`` (12.5 C, the
step of the default tables) therefore bounds the interval that the solver may
interpolate across and the checks sample. A run at a temperature inside a
wider interval fails by name, and a checked table that ends no interval of
the span is checked at its own temperature instead. The default run, whose
checked tables are 12.5 C apart, is sampled as before. The CI sample's 200
check points are shared by -40 C, 125 C and the two temperatures between
25 C and 37.5 C, so the interval that the gate uses holds 100 of them.
