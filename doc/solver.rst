..
   ===========================================================================
    solver.rst  Table-model transient solver
   ===========================================================================

=================================
UFTEX table-model solver
=================================

1 Circuit
=========

The solver runs one input edge of a project cell on the device tables. It
reads the cell's own netlist (cells/CELL.sp), the same file that the
characterisation bench includes, and builds a circuit whose unknowns are the
output node and every internal stack node. Each transistor takes its
channel current, the currents of its drain and source junctions to the bulk
(gmin included) and its four terminal charges from the tables of its device
at the run's temperature, so the solver and the bench differ only in the
device model. The junctions matter where a stack node is held by leakage
alone, as section 5.2 shows.

The netlist reader takes the ``.subckt`` of the cell and its ``XM`` lines
(``XMNAME drain gate source bulk MODEL w= l= ad= as= pd= ps= m=``), with
``+`` continuation lines and ``$`` comments. The model name selects the table
device through the ``model`` key of the configured devices (for example
sky130_fd_pr__nfet_01v8 selects nfet_01v8). ``w`` and ``l`` must equal the
device geometry of the tables, and ``ad``, ``as``, ``pd`` and ``ps`` must equal
the diffusion of the device sweeps (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)).
The multiplier ``m`` must be a positive integer and scales current, charges
and their slopes. An unknown model, a transistor with fewer than four ports,
a geometry that no table has, another element kind and a value that is not a
plain number stop the run with the file and line.

The ports are classed as the bench classes them, as the following table
shows.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Port
     - Circuit
   * - VPWR, VPB
     - Ideal source at the supply
   * - VGND, VNB
     - Ideal ground
   * - Switching input
     - Straight ramp from rail to rail over ``ramp_time`` of the
       characterisation code, which is the slew times slew_derate_from_library
       divided by the 20% to 80% span of the kit header (slew / 0.6 for
       sky130_fd_sc_hd), starting at t = 0
   * - Side inputs
     - Held at the level of the side state
   * - Y or X
     - Unknown, loaded by a linear capacitor to ground
   * - Other nodes
     - Unknown

A p-channel table holds the mirror of its device, so the terminal voltages are
negated on the way in and the current and charges on the way out, while the
slopes keep their sign. A negative Vds exchanges drain and source inside the
table lookup, which returns the slopes in the caller's frame.

2 Integration
=============

Kirchhoff's current law is written on the charges of the unknown nodes. A
step of size h from the state v_prev solves

  F(v) = Q(v) - Q(v_prev) + h (a I(v) + (1 - a) I(v_prev)) = 0

where Q is the charge and I the current from each node into the elements,
with a = 1/2 for a trapezoidal step and a = 1 for the backward Euler step
that follows t = 0 and the end of the ramp. Newton iteration solves F on a
dense LU with partial pivoting of dQ/dv + a h dI/dv, whose entries are the
exact partial derivatives of the interpolated tables (the Lookup slopes along
Vgs, Vds and Vbs, mapped to the four terminal voltages). The first guess of
each step is the linear extrapolation of the last two states.

Up to eight unknowns the LU is the solver's own (src/solver/small_lu.cpp),
because Eigen's per-call overhead outweighs the factorisation of a system of
one or two nodes. It follows the arithmetic of Eigen's PartialPivLU at those
sizes, so its solutions equal Eigen's to the last bit, which the unit test
``SmallLu.EqualsEigenToTheLastBitAtEverySize`` checks on 200 random systems of
each size. Larger circuits and the DC solution use Eigen's PartialPivLU.

The constants of the iteration are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 44 20 36

   * - Constant
     - Value
     - Use
   * - Voltage update
     - 1 uV
     - Every node, to accept an iteration
   * - Charge residual
     - 1e-18 C
     - Every node, to accept an iteration
   * - Newton iterations a step
     - 40
     - Then the step is halved
   * - Halvings a step (halving_limit)
     - 12
     - Then the run fails
   * - Steps a run
     - 20000
     - Then the run ends
   * - DC current residual
     - 1e-15 A
     - Every node, with the 1 uV update
   * - DC Newton iterations
     - 200
     - From each rail
   * - DC update limit
     - 0.1 V
     - Damping of each DC iteration

An iteration is accepted when its own residual is within the charge tolerance
and the update that it gives is within the voltage tolerance. The update is
applied and the charges and currents are carried along it to first order,
which saves one table evaluation a step at an error below 1e-27 C.

The initial state of an edge is the DC solution at the first input level,
found by Newton on I(v) = 0 from every unknown at ground and, when that fails,
from every unknown at the supply. Each edge is a run of its own from that
state, as each edge of the characterisation bench starts from the operating
point of its own initial input vector. A run ends when the output has passed
99% of its swing from the DC level to the final rail. A run that ends at the
step limit is measured if the output has crossed its thresholds.

The following conditions stop a run with the cell, arc, input edge, side
state and point in the message, and never give a value:

* a bias outside the grid of any table at an accepted state, or a temperature
  outside the table temperatures;
* a step that does not converge after 12 halvings (the last failure, such as
  the table error of a Newton iterate, is given);
* an output that does not cross one of its thresholds;
* a DC solution that does not converge from either rail or has a singular
  Jacobian (a node without a DC path).

The tables are chosen once a run. At a table temperature the solver reads
that table. Between two table temperatures it blends the two tables at every
grid node once, Id in log form where both values are positive and linearly
otherwise, and the charges linearly, so each lookup reads one table. One
lookup of a transistor locates the grid cell once for its current and four
charges.

The table checks measure the lookup of the TableSet, which interpolates each
table first and then blends the two results. The two orders agree to rounding
wherever the log blend between temperatures commutes with the linear step
along Vds, which fails only in grid cells whose currents change sign or shape
between the two temperatures. The cross-check
``SolverCrosscheck.BlendedTablesFollowThePairLookup`` compares the blended
table with the TableSet pair at 20000 random points of each device at 31 C on
the CI tables, in both Vds directions, and bounds the Id error above 1 uA to
1e-5 and the charge error to 1e-12 of the largest charge. Its run at commit
4e8900c gave the largest errors in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Id above 1 uA
     - Id from 1 nA to 1 uA
     - Charges, share of the largest charge
   * - nfet_01v8
     - 1.9e-7
     - 3.4e-7
     - 3.8e-16
   * - nfet_01v8_lvt
     - 1.7e-7
     - 3.2e-7
     - 3.1e-16
   * - pfet_01v8
     - 4.3e-7
     - 2.2e-6
     - 4.3e-16

Id holds the channel current alone. The current of a forward-biased drain
junction, which is of the other sign, is in the junction curve, so the two
orders agree below 1 uA as well.

The junction curve is blended at its samples in the same way, in log form
where both currents are positive, and a set of one table reads it at the
position of the voltage on its evenly spaced axis. The unit test
``JunctionLookup.SetOfOneEqualsTheTableToTheLastBit`` checks that this equals
the lookup of the table at 4001 voltages.

When a table is added to its TableSet, a copy is made that holds the five
quantities of each grid node together, with the log step ln(Id'/Id) to the
next Vgs point where both currents are positive. A lookup then reads eight
nodes of each table, and the only logarithms that it takes are those of the
blends between Vbs planes and between temperatures. Each axis carries a
bucket index (four buckets per grid interval on average) that gives the
interval of a voltage without a binary search, and the reciprocal width of
each interval. The result equals the lookup of the DeviceTable pair to the
last bit, the sign of a zero included, which the unit tests
``TableLookupAll.SetEqualsThePairToTheLastBit`` and
``TableLookupAll.SetOfOneEqualsTheTableToTheLastBit`` check over 3000 random
points, every grid value and its neighbours one unit in the last place away,
in both Vds directions.

3 Step rule
===========

The step is the smaller of two limits, and it grows by at most a factor of 2
a step.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Limit
     - Value
     - Applies
   * - Share of the ramp
     - 1/60
     - While the input ramps
   * - Largest node move a step
     - 1.5% of the supply
     - Every step, every unknown node

The next step is the last one scaled by the ratio of the allowed move to the
largest move of the last step. A step that moves a node by more than twice
the allowed move is repeated shorter. Steps end exactly on the start and end
of the ramp. The first step is 1/60 of the ramp.

The rule was chosen by halving every step and measuring how far each delay
and transition moved, over 70 edges: every arc, side state and input edge of
uftex__inv_svt, uftex__nand2_svt and uftex__nor2_svt at seven points from
(0.010 ns, 0.0005 pF, 1.95 V) to (1.5 ns, 0.0005 pF, 0.90 V) and
(0.010 ns, 0.060 pF, 1.95 V), at 31 C. The candidates are compared in the
following table.

.. list-table::
   :header-rows: 1

   * - Ramp share
     - Node move
     - Worst move by halving
     - Steps an edge
   * - 1/60
     - 0.8%
     - 0.062%
     - 188
   * - 1/50
     - 1.0%
     - 0.088%
     - 153
   * - 1/60
     - 1.5%
     - 0.113%
     - 124
   * - 1/67
     - 2.0%
     - 0.105%
     - 112
   * - 1/33
     - 2.0%
     - 0.317%
     - 84
   * - 1/10
     - 1.0%
     - 0.784%
     - 126

The worst edges are those with the slowest input on the smallest load at the
lowest supply, where the transition moves most. The ramp share cannot be
traded for a smaller node move: at a tenth of the ramp the transition of such
an edge moves by 0.78% even with a 1% node move. The chosen rule (1/60, 1.5%)
leaves a factor of 1.8 to the 0.2% bound.

4 Measurements
==============

Delay and transition are measured on the solver's time points with the
measurement code of the characterisation bench and the thresholds of the kit
header: the delay from 50% of the input to 50% of the output, and the
transition from 20% to 80% of the output divided by the slew derate, each
crossing by linear interpolation between time points. The input is linear
between its breakpoints, which are time points, so its crossing is exact.

The truth table comes from the solver's DC solution at every input vector (an
output that is not within 10% of a rail stops the run), and the arcs from the
same arc search as the characterisation. For an arc and output edge, every
sensitising side state is run, and the delay and the transition are each the
greatest over the states, as the Liberty tables take them.

One edge is run from the command line by

  uftex solve --config F --build DIR --cell C --input A --edge rise|fall
  --slew NS --load PF --supply V --temp T [--side S] [--corner K]
  [--tables DIR]

where ``--edge`` is the output edge (as in cell_rise and cell_fall), ``--side``
names the side state as a condition on the other inputs (``!B``, ``A``), and
without it every sensitising side state is run and the slowest is printed.
Tables are read from DIR/tables/DEVICE/CORNER/T=t.bin unless ``--tables``
names another folder, and the corner is the configuration's first unless
``--corner`` is given.

5 Results
=========

The results of 5.1 and 5.2 come from the tables of ``make`` on config/ci.toml
(tables at 25 C and 37.5 C), at 31 C, with the solver of commit 4e8900c. The
ngspice reference is the characterisation bench with every edge from the DC
state of its own initial vector.

5.1 Step halving
----------------

The cross-check ``UFTEX_BUILD=build/ci build/cmake/uftex_crosscheck
--gtest_filter='SolverCrosscheck.*'`` halves every step at one point of each
cell, every arc, side state and output edge, and passes with the following
worst moves.

.. list-table::
   :header-rows: 1

   * - Cell
     - Point
     - Delay
     - Transition
   * - uftex__inv_svt
     - 1.5 ns, 0.0005 pF, 0.90 V
     - 0.015%
     - 0.100%
   * - uftex__nand2_svt
     - 0.010 ns, 0.0005 pF, 1.95 V
     - 0.004%
     - 0.029%
   * - uftex__nor2_svt
     - 1.5 ns, 0.0005 pF, 0.90 V
     - 0.015%
     - 0.113%
   * - uftex__inv_lvt
     - 1.5 ns, 0.0005 pF, 0.90 V
     - 0.019%
     - 0.117%
   * - uftex__nand2_lvt
     - 0.010 ns, 0.0005 pF, 1.95 V
     - 0.005%
     - 0.027%
   * - uftex__nor2_lvt
     - 1.5 ns, 0.0005 pF, 0.90 V
     - 0.022%
     - 0.113%

5.2 Agreement with ngspice
--------------------------

Every arc, side state and input edge of the three svt cells was run by both
engines at five points (0.010 ns, 0.0005 pF, 1.95 V), (0.037 ns, 0.0021 pF,
1.62 V), (0.1 ns, 0.005 pF, 1.8 V), (0.33 ns, 0.013 pF, 1.37 V) and
(1.1 ns, 0.031 pF, 1.03 V), 50 edges in all, with ``bench/step.sh solver
--family svt`` and the point's options, one model load a point. The worst
errors of each cell are listed in the following table, with the output edge.
Every worst error lies at the fastest point.

.. list-table::
   :header-rows: 1

   * - Cell
     - Edges
     - Worst delay error
     - Worst transition error
     - Median delay error
   * - uftex__inv_svt
     - 10
     - -1.04% (A->Y rise)
     - +2.03% (A->Y rise)
     - 0.18%
   * - uftex__nand2_svt
     - 20
     - -0.78% (A->Y rise)
     - +1.37% (A->Y rise)
     - 0.14%
   * - uftex__nor2_svt
     - 20
     - -0.49% (A->Y fall)
     - -1.26% (B->Y fall)
     - 0.15%

With A high and B low the NAND2 stack node is held by leakage alone, and gmin
across the two junctions on that node carries most of the current that holds
it. The solver carries the junction currents of every transistor with gmin
included, and its B->Y fall agrees with ngspice within 0.35% at every point
(-0.35% to +0.06%). The cross-check
``SolverCrosscheck.StackNodesStartAtTheNgspiceOperatingPoint`` compares the
DC level of the stack node of both NAND2 (A high, B low) and both NOR2 (A
low, B high) with the ngspice operating point at 1.8 V, at -40 C, 31 C and
125 C, and bounds the difference to 5 mV. Doubling gmin moves the ngspice
node of the NAND2 by 15.7 mV to 19.1 mV at -40 C and 31 C, where gmin carries
most of its current, so the bound catches a junction current that is off by
a factor of 2 there. The cross-check prints that move and fails when it is
not above the bound. Its run gave the levels in the following table.

.. list-table::
   :header-rows: 1

   * - Cell
     - -40 C, solver / ngspice
     - 31 C, solver / ngspice
     - 125 C, solver / ngspice
   * - uftex__nand2_svt
     - 1.3028 V / 1.3026 V
     - 1.4186 V / 1.4187 V
     - 1.4734 V / 1.4732 V
   * - uftex__nand2_lvt
     - 1.4245 V / 1.4244 V
     - 1.5575 V / 1.5575 V
     - 1.5838 V / 1.5837 V
   * - uftex__nor2_svt
     - 0.4169 V / 0.4170 V
     - 0.3681 V / 0.3683 V
     - 0.3866 V / 0.3866 V
   * - uftex__nor2_lvt
     - 0.4169 V / 0.4170 V
     - 0.3681 V / 0.3683 V
     - 0.3866 V / 0.3866 V

At 1.95 V with the 0.010 ns input and the 0.0005 pF load, the inverter's
output reaches 2.212 V after the rising input and -0.173 V after the falling
one, and both runs stay inside every table grid.

5.3 Speed
---------

The benchmark ``bench/step.sh solver`` (the program bench/solver_bench.cpp)
times every arc, side state and input edge of the six cells at one point
(0.037 ns, 0.0021 pF, 1.62 V, 31 C), off every grid, on the tables of ``make tables
CONFIG=config/ci.toml BUILD=build/ci``, with the solver and with the ngspice
characterisation bench, in one run. The following table lists what each time
holds.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Engine
     - Time of one edge
   * - Solver
     - Wall time of ``CellSolver::edge``: circuit, DC state, transient and
       measurement. The tables are loaded before the clock starts.
   * - ngspice
     - Half of the analysis time of the bench's two transients of an arc and
       side state, with the bench's own window and step. The model library
       is loaded by an operating point before the first timed run, and the
       bench writes into a fresh cache folder, so every edge is simulated.
       The window starts from the solver's delay and transition, and any
       retry is counted.

Each engine runs every edge of a family as a block, as it does in
characterisation. The solver of commit 627c6a4 and the unchanged solver of
commit 08149bb (its library linked to the same benchmark program) were run in
turn, seven times each, with ``taskset -c 0,1 bench/step.sh solver`` on 8
shared cores at load averages from 2.4 to 4.9. Every edge takes the same steps
and Newton iterations in both, about 120 steps and 260 iterations. The times
of all 20 edges are given in the following table.

.. list-table::
   :header-rows: 1

   * - Solver
     - Solver, ms an edge (min, median, max)
     - ngspice, ms an edge (min, median, max)
     - Ratio (min, median, max)
   * - Commit 08149bb
     - 0.675, 0.821, 1.114
     - 23.5, 34.0, 37.9
     - 29.0, 34.0, 54.2
   * - Commit 627c6a4
     - 0.344, 0.422, 0.482
     - 19.4, 30.8, 41.2
     - 56.5, 65.2, 97.6

The ratio of all 20 edges meets the 50 that the architecture sets in every run
of commit 627c6a4. The ratio of each cell in the same seven runs is given in
the following table. uftex__nand2_lvt misses 50 in most runs, because a NAND2
transient takes ngspice about as long as an inverter's while the solver
evaluates four transistors in place of two. The other NAND2 and both
inverters miss it in one run of the seven.

.. list-table::
   :header-rows: 1

   * - Cell
     - Edges
     - Ratio (min, median, max)
     - Runs below 50
   * - uftex__inv_svt
     - 2
     - 45.9, 75.4, 115.4
     - 1 of 7
   * - uftex__nand2_svt
     - 4
     - 35.1, 66.4, 84.9
     - 1 of 7
   * - uftex__nor2_svt
     - 4
     - 53.5, 93.5, 131.4
     - 0 of 7
   * - uftex__inv_lvt
     - 2
     - 48.8, 62.2, 107.4
     - 1 of 7
   * - uftex__nand2_lvt
     - 4
     - 39.1, 46.3, 89.2
     - 5 of 7
   * - uftex__nor2_lvt
     - 4
     - 55.3, 71.1, 115.6
     - 0 of 7

A single run on the shared machine is not a stable figure, because the
ngspice time of one run moves by a factor of up to 2 between runs. The
instruction counts of callgrind repeat exactly. The count of the 20 solver
edges of the point (``valgrind --tool=callgrind
--toggle-collect='*CellSolver::edge*' build/cmake/uftex_solver_bench --build
build/ci --engines solver``) is split in the following table.

.. list-table::
   :header-rows: 1

   * - Part
     - Commit 08149bb
     - Commit 627c6a4
   * - Table lookup, in the transient and the DC state
     - 54.1 M
     - 20.1 M
   * - Transistor and assembly around the lookup
     - 12.0 M
     - 8.3 M
   * - DC state outside its assembly
     - 1.1 M
     - 1.1 M
   * - Newton steps with their LU, step rule, measurement and the rest
     - 9.7 M
     - 4.4 M
   * - All
     - 77.0 M
     - 33.9 M

The lookup reads one node-blended table in place of two tables (section 2),
and its blends are written out without their zero terms, at the same bits.
The LU of up to eight unknowns is the solver's own, at the same bits as
Eigen's. The assembly skips the driven terminals and shares one response among
the elements, and the Newton step runs in plain loops on the raw storage of
its vectors, without allocations or Eigen's index checks. The step rule, the
Newton tolerances and the DC method are unchanged.

The solver's figures were compared with those of commit 08149bb by the sweep
``build/cmake/uftex_solver_sweep --build build/ci`` (bench/solver_sweep.cpp,
built against the library of each commit), which prints every digit of every
arc, side state and edge of the six cells at 4 supplies, 3 slews and 3 loads
at each of six temperatures, 4320 side states in all. At the table
temperatures (-40, 25, 37.5 and 125 C) every line is the same. At 28.3 C and
31 C, between the tables, the largest change of a delay is 3.1e-6 of its value
(8.4e-7 for delays above 1 ps) and 0.37 fs, that of a transition 6.8e-8 and
0.41 fs, and that of a DC node voltage 53 nV. On the CI sample, ``make gate
inversion`` gives the same gate report (the solver's figures in gate/tt.csv
move by at most 1.0e-8 of their value) and the same inversion figures, and
the regression diff of a full ``make products`` at commit 6a3d38f, whose
solver gives the same sweep, against tests/cases/baseline/figures.csv finds
none of the 2262 figures moved.

The solver of commit 4e8900c also carries the junction currents (section 1),
at the drain and source of every transistor whose terminal is not a rail.
Each junction is one linear lookup on an evenly spaced curve. The callgrind
count of the 20 solver edges of the point is 36.0 M at commit 6190c9d against
33.9 M without the junctions (commit 284f5e3), 6.2% more, and that of the four
edges of uftex__nand2_lvt alone 7.75 M against 7.33 M, 5.8% more, each on the
tables of its own commit. The solvers of commits 4e8900c and 284f5e3 were also
timed in turn, seven times each, with ``taskset -c 0,1`` on 8 shared cores
while other runs used cores 2 to 7.
The ratios are given in the following table. Their spread from run to run is
larger than the change, so the instruction count is the figure to compare.

.. list-table::
   :header-rows: 1

   * - Solver
     - All 20 edges, ratio (min, median, max)
     - uftex__nand2_lvt, ratio (min, median, max)
     - uftex__nand2_lvt, runs below 50
   * - Commit 284f5e3
     - 56.9, 69.7, 113.9
     - 25.5, 64.4, 116.9
     - 3 of 7
   * - Commit 4e8900c
     - 58.0, 82.3, 102.5
     - 47.9, 75.0, 136.4
     - 1 of 7

6 Unseen-point gate
===================

The gate compares the solver with direct ngspice runs at points that no table
and no Liberty grid sampled. The points are kept in
tests/cases/unseen_points.csv, which tests/cases/unseen_points.py writes. For
every cell of the svt and lvt families, every input and both output edges,
the list holds the points given in the following table, 14 for each arc and
edge and 280 in all.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Points
     - Values
   * - Temperatures at 1.8 V
     - -33, -20, 6, 31, 57, 81, 106 and 119 C, each between two table
       temperatures
   * - Supplies
     - 1.03, 1.37, 1.62 and 1.89 V, off the study supplies, at four of the
       temperatures above
   * - Highest supply
     - 1.95 V with the smallest slew (0.010 ns) and load (0.0005 pF), at
       -33 C and 119 C
   * - Slews and loads
     - Geometric midpoints of the Liberty grids (slews 0.0137 ns to 1.1 ns,
       loads from 0.0007 pF to 0.12 pF for the inverter and NAND2 and to
       0.06 pF for the NOR2, from the max_capacitance of the CI sample), each
       slew and each load once over the eight temperatures of an arc and edge

The CI sample runs the point at 31 C of every cell, arc and edge (20 points,
the rows of subset ci), because its only adjacent tables are at 25 C and
37.5 C (its tables at -40 C and 125 C serve the inversion alone). The
``[gate]`` keys ``points`` and ``subset`` of the configuration choose the list
and its rows, and ``subset = "full"`` runs every row.

At each point the solver runs every sensitising side state of the arc for the
output edge, and the characterisation bench runs the same edges in ngspice,
each from the DC operating point of its own initial input vector, with the
temperature set by ``option temp`` and the supply by the bench's condition.
The ngspice window is set from the solver's delay and transition and doubles
until the output settles, as in the characterisation. Every side state is
compared on its own, and the delay and the transition must each agree within
5% of the ngspice value or 2 ps, whichever is larger. A point that either
engine cannot run (outside a table grid, a temperature outside the tables, no
convergence, no crossing) fails the gate with its name, as does a list that is
missing, garbled or lacks a point for a cell, input and edge.

The gate is a step of the flow with a stamp of its own (the keys ``cells``,
``gate``, ``liberty.families``, ``families``, ``models``, ``ngspice``,
``tables.devices``, the devices of the tables and the table temperatures). Its
jobs are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Job
     - Output
   * - ``uftex gate``, one a family and corner, one model load each
     - build/gate/CORNER/FAMILY.csv, every side state with both values, the
       error and its share of the bound
   * - ``uftex gate-report``, one a corner
     - build/gate/CORNER.csv and build/gate/solver.CORNER.md, the worst error
       of each cell and arc and of each family with its point

The results of the gate are given in the following table, from ``make`` on
config/default.toml (tables at all 15 table temperatures, the whole list) and
on config/ci.toml (subset ci), both at commit 4e8900c. The worst is the error
with the greatest share of its bound, and reports/solver.md gives it for
every cell and arc.

.. list-table::
   :header-rows: 1

   * - Run
     - Family
     - Side states
     - Worst delay error
     - Worst transition error
   * - Whole list
     - svt
     - 140
     - -0.46% (-0.19 ps), 9% of the bound, uftex__nor2_svt B->Y rise,
       119 C, 1.95 V
     - +0.75% (+0.27 ps), 13%, uftex__nor2_svt B->Y rise, 119 C, 1.95 V
   * - Whole list
     - lvt
     - 140
     - +0.80% (+3.12 ps), 16%, uftex__nor2_lvt A->Y rise, -33 C, 1.03 V
     - +0.80% (+3.29 ps), 16%, uftex__nor2_lvt A->Y rise, -33 C, 1.03 V
   * - CI subset
     - svt
     - 10
     - -0.32% (-0.15 ps), 6%, uftex__inv_svt A->Y rise, 31 C
     - +0.31% (+0.11 ps), 6%, uftex__inv_svt A->Y rise, 31 C
   * - CI subset
     - lvt
     - 10
     - -0.27% (-0.12 ps), 5%, uftex__nor2_lvt A->Y rise, 31 C
     - +0.50% (+0.21 ps), 10%, uftex__nor2_lvt A->Y rise, 31 C

The largest relative error of the whole list is -1.07% (-0.14 ps, 7% of the
bound) on uftex__inv_lvt A->Y rise at 119 C, 1.95 V, 0.010 ns and
0.0005 pF, where the 2 ps floor applies. The NAND2 B->Y fall arcs stay within
0.37% (uftex__nand2_svt at -33 C and 1.95 V). From an empty cache each gate
job of the whole list took 24 s to 25 s of wall time for 140 points, of which
7.6 s to 9.2 s were spent in ngspice analyses and 0.3 s in the solver, and
each job of the CI sample 11 s to 14 s, most of it the model load (commit
185fa5f).

The planted fault tests/faults/lvt_tables.patch makes the solver read the
n-channel transistors of uftex__inv_lvt from the nfet_01v8 tables. The gate of
the CI sample then fails on uftex__inv_lvt A->Y fall at 31 C, 1.8 V,
0.313 ns and 0.00637 pF with a delay error of +53.09% (1062% of the bound)
and a transition error of +6.23% (125%), in ``signoff run signoff/uftex.toml
--only faults`` at commit 185fa5f and again in the CI run at commit afe7d36.

7 Study
=======

The study runs the solver at the reference condition (0.1 ns, 0.005 pF) for
every cell, arc, output edge and side state over the study supplies (0.90 V
to 1.95 V in 50 mV steps) and at every qualified and probe temperature. It
writes build/study/CORNER.csv, the study figures, build/reports/study.md and
one plot a cell of delay against temperature with one curve a supply. Rows at
-55 C and 150 C carry the mark "extrapolated". The probe tables are built only
when the study is enabled, and the table checks leave them out. The CI sample
disables the study, because its tables are at -40, 25, 37.5 and 125 C only.

The sign of D = delay(125 C) - delay(-40 C) on the study supplies is given in
the following table, from ``make tables study`` on config/default.toml
(commit 4e8900c, reports/study.md). The supply pair brackets the first sign
change on the 50 mV grid. The rise arcs keep D negative from 0.90 V to
1.95 V, and every fall arc but one changes sign once.

.. list-table::
   :header-rows: 1

   * - Cell
     - Fall arcs, D from 0.90 V to 1.95 V (ps)
     - Sign change
   * - uftex__inv_svt
     - A: -78.7 to +5.7
     - 1.15 V to 1.20 V
   * - uftex__inv_lvt
     - A: -9.2 to +6.0
     - 1.05 V to 1.10 V
   * - uftex__nand2_svt
     - A: -239.3 to +11.6, B: -248.0 to +10.4
     - A 1.10 V to 1.15 V, B 1.05 V to 1.10 V
   * - uftex__nand2_lvt
     - A: -12.1 to +10.9, B: -7.6 to +9.0
     - 0.90 V to 0.95 V for both
   * - uftex__nor2_svt
     - A: -82.0 to +6.2, B: -61.5 to +7.9
     - A 1.10 V to 1.15 V, B 1.00 V to 1.05 V
   * - uftex__nor2_lvt
     - A: -8.3 to +6.2, B: +3.2 to +7.6
     - A 1.00 V to 1.05 V, B none

The rise arcs at 0.90 V are slow (1.3 ns for the inverter and 5.8 ns for the
NOR2 at -40 C), and they dominate D there. The unseen-point gate goes down to
1.03 V only, so the solver has not been compared with ngspice at 0.90 V.
