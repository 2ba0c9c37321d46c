..
   ===========================================================================
    characterisation.rst  Cell characterisation by direct ngspice
   ===========================================================================

===============================
UFTEX cell characterisation
===============================

1 Method
========

Every Liberty value is measured by a direct ngspice transient or operating
point of the cell's own transistor netlist (cells/CELL.sp) with the kit's
combined model library. One job runs one cell at one corner and temperature
in one libngspice session, so the model library is loaded once a job. The
bench deck (spice/char_bench.sp with spice/char_cell.sp) holds that cell alone
with its own supply source, input sources and load, and every source and load
is set by ``alter`` before each analysis. The command sequence therefore fixes
the state of a result, and the result cache keys on it. A deck of the whole
family would solve the idle cells at every time step as well. The three lvt
cells at -40 C took 107 s of one core as three one-cell jobs against 211 s as
one family job (DR13 of doc/design_review.rst, section 5).

The thresholds, units and slew derate come from the header of the shipped
sky130_fd_sc_hd library of the same process corner (the sf and fs corners take
the tt header). The input is a straight ramp whose 20% to 80% time equals the
slew index times the slew derate. Each input edge of a point is a transient of
its own, run without ``uic`` from the DC operating point of its own initial
input vector, which the pwl source holds at t = 0. An edge never starts from the
state that an earlier edge left, because an internal stack node remembers that
edge. The node between the series pfets of uftex__nor2_svt sits at 0.37 V in
DC with B high but near 0.9 V just after the output has fallen, and the B rise
delay is about 4% shorter from the latter. The DC state is the one that a node
reaches after any idle time, and the slower of the two here.

The measured quantities are defined in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Quantity
     - Definition
   * - Function
     - DC operating point at every input vector. An output that is not within
       10% of a rail stops the job.
   * - Arcs
     - Every input that flips the output for some side state. Each delay and
       transition table holds the slowest sensitising side state, point by
       point.
   * - Delay, transition
     - 50% input to 50% output, and the 20% to 80% output time divided by the
       slew derate, by linear interpolation between time points.
   * - Internal energy
     - Supply energy over the edge window, less C V\ :sup:`2` of the load
       when the output rises. The mean over the sensitising side states.
   * - Pin capacitance
     - Charge delivered by the input source over the edge window divided by
       the supply, at the slew index nearest 0.1 ns and the smallest load.
       rise_capacitance is taken on the rising edge, fall_capacitance on the
       falling edge, and capacitance is their mean.
   * - Leakage
     - Supply power at the DC operating point of each input vector, with VPB
       tied to VPWR and VNB to ground. cell_leakage_power is the mean.
   * - max_capacitance
     - The load at which the slower output transition reaches
       default_max_transition (1.5 ns) with the last slew index at the input,
       over every arc, side state and temperature of the run, found by the
       secant method within 0.2%.
   * - Verilog delay
     - Bilinear lookup of cell_rise and cell_fall at the reference condition
       (0.1 ns, 0.005 pF) in the library at 25 C of the first corner.

2 Grid and transient window
===========================

The slew index starts with 9 points from 0.01 ns to 1.5 ns and the load index
with 9 points from 0.0005 pF to max_capacitance, both geometric. After the
grid is measured, the centre of every grid cell is simulated and compared with
bilinear interpolation of the four timing tables of each side state. An
interval whose centre is off by more than half the arcs bound (2.5% or 1 ps,
whichever is larger) is split at its geometric middle, for at most three
rounds and 16 points an axis. An arc whose worst centre still misses the arcs
bound after that splits only the intervals whose centre misses it, for up to
three more rounds and 24 points an axis, because the split of every interval
over half the bound fills a 16-point axis before it reaches a narrow bend
(uftex__inv_lvt A->Y at sf and -40 C went from 1.11 to 0.73 of the bound, make
on the CI sample at sf, commit 245411d). An arc that passes within three rounds
keeps its grid. Each arc therefore has its own grid.

An arc whose worst centre error still exceeds the arcs bound (5% or 2 ps)
after the last round is left out of the written library. The characterise step
records the worst centre error of every arc, as a share of the bound, in
char/CORNER/CELL.arcs. The liberty step leaves out the timing and
internal_power groups of each arc over the bound and names the arc with its
error in the library's header comment, and the verilog step leaves out its
specify path. A cell left without any arc is left out whole. The liberty step
stops with the arc's name and error until the arc stands on signoff/pending
under the key ``arc:CELL:PIN->Y:CORNER`` (for example
``arc:uftex__nor2_svt:B->Y:tt_025C_1v80``). The key does not start with the
name of a sign-off configuration, because sign-off takes a left-out arc only
under a key of the project's own.

The transient window of an edge is the ramp plus three times the expected
input-to-settled time plus 20 ps. The expected time is carried from the
neighbouring point, and the maximum time step is a fiftieth of the shorter of
the ramp and that time. An edge whose expected output transition, also carried
from the neighbouring point, is at least twice the ramp takes a fiftieth of
that transition instead, and its ramp is written as 40 straight pieces. ngspice
places a time point at every corner of the pieces, so the ramp keeps a fine
step while the long settling window does not. The supply energy needs the fine
ramp: with one straight ramp and the coarse step, the falling-output energy of
uftex__inv_lvt at 10 ps and 0.17 pF moves by 6%. A grid-cell centre is placed
at the value, rounded to nine digits, that a split of that interval adds, so a
split reuses the centre's run. An output that has not settled within 2% of its rail
at the end of an edge window doubles the expected time and reruns the point,
at most eight times, after which the job fails.

3 Results
=========

The figures below come from the run of ``make`` on config/default.toml at
commit 8a99eae (build/default, eight jobs on eight cores, 8 min 5 s). That
bench ran both edges of a point in one transient, so the second edge started
from the state that the first left. Section 5 gives how far the start from the
DC state moves each table of the CI sample.

The max_capacitance of each cell is given in the following table. The slowest
output transition is the rise at -40 C for every cell.

.. list-table::
   :header-rows: 1

   * - Cell
     - max_capacitance (pF)
     - Pin A capacitance at 25 C (pF)
     - Pin B capacitance at 25 C (pF)
   * - uftex__inv_svt
     - 0.1681
     - 0.002142
     - 
   * - uftex__nand2_svt
     - 0.1654
     - 0.002142
     - 0.002093
   * - uftex__nor2_svt
     - 0.0811
     - 0.002143
     - 0.002116

The delay at the reference condition (0.1 ns, 0.005 pF) over temperature is
given in the following table, as rise / fall in picoseconds. Rise delays fall
with temperature at 1.8 V and fall delays rise with it.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - inv A
     - nand2 A
     - nand2 B
     - nor2 A
     - nor2 B
   * - -40
     - 84.1 / 54.6
     - 87.2 / 70.7
     - 96.4 / 72.8
     - 128.1 / 56.5
     - 144.0 / 62.7
   * - -15
     - 81.2 / 55.3
     - 84.2 / 72.3
     - 93.4 / 74.5
     - 123.3 / 57.3
     - 138.5 / 63.9
   * - 0
     - 79.5 / 55.7
     - 82.5 / 73.3
     - 91.6 / 75.5
     - 120.6 / 57.7
     - 135.3 / 64.6
   * - 25
     - 76.6 / 56.1
     - 79.6 / 75.0
     - 88.6 / 77.2
     - 116.3 / 58.5
     - 130.2 / 66.0
   * - 50
     - 74.0 / 57.0
     - 76.9 / 76.7
     - 85.8 / 78.8
     - 112.4 / 59.3
     - 125.4 / 66.9
   * - 75
     - 70.9 / 57.2
     - 74.2 / 78.4
     - 82.9 / 80.4
     - 108.8 / 60.0
     - 120.9 / 68.0
   * - 100
     - 68.4 / 58.0
     - 71.7 / 80.1
     - 80.2 / 81.9
     - 105.4 / 60.9
     - 116.6 / 69.1
   * - 125
     - 66.0 / 58.8
     - 69.2 / 81.8
     - 77.6 / 83.5
     - 102.4 / 62.1
     - 112.5 / 70.2

The cost of each job of that run is given in the following table. A point
was one transient with both edges, and the ngspice time is the time spent inside the
analysis commands of the session.

.. list-table::
   :header-rows: 1

   * - Job
     - Points
     - Wall (s)
     - In ngspice (s)
     - Wall a point (ms)
     - Worst centre error (share of bound)
   * - svt tt_n40C_1v80
     - 1676
     - 378.0
     - 361.5
     - 225.5
     - 0.48
   * - svt tt_n15C_1v80
     - 1647
     - 378.8
     - 363.5
     - 230.0
     - 0.49
   * - svt tt_000C_1v80
     - 1552
     - 366.2
     - 350.3
     - 235.9
     - 0.49
   * - svt tt_025C_1v80
     - 1483
     - 409.8
     - 393.8
     - 276.3
     - 0.49
   * - svt tt_050C_1v80
     - 1640
     - 424.0
     - 407.1
     - 258.5
     - 0.48
   * - svt tt_075C_1v80
     - 1553
     - 410.8
     - 394.6
     - 264.5
     - 0.48
   * - svt tt_100C_1v80
     - 1497
     - 411.3
     - 395.2
     - 274.8
     - 0.47
   * - svt tt_125C_1v80
     - 1728
     - 446.1
     - 429.3
     - 258.2
     - 0.48

About 96% of each job's time is spent in ngspice analyses, and the rest is
the model load (about 11 s), cache writes and measurement. The eight jobs ran
side by side on eight cores, so each ran slower than alone (the 25 C job took
104 s for 405 points alone, before the centre check was added).

4 Checks
========

Sign-off of the CI sample (tt at -40, 25 and 125 C) is ``signoff run
signoff/uftex.toml``, which simulates the delay and slew tables again on and
between grid points. The figures that it compares only roughly are checked by
the project's own second simulations in tests/crosscheck/, each at one point
with a separate ngspice deck and its own ``.meas`` lines, as the following
table shows.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Point
     - Limit
   * - rise_capacitance and fall_capacitance of inv A
     - 0.122 ns, 0.0005 pF, 25 C
     - 3%
   * - Leakage of nand2 when A&B
     - 25 C
     - 2%
   * - rise_power and fall_power of inv A
     - fourth slew, third load, 25 C
     - 5%
   * - cell_fall of nor2 B
     - one grid point, 25 C
     - 2%
   * - cell_rise of nor2 B from the DC state with B high (unit test of the
       bench, no library)
     - 0.1225 ns, 0.0005 pF, 25 C
     - 0.5%
   * - max_capacitance of inv and nor2
     - 1.5 ns input, each temperature
     - 1%
   * - Verilog specify delays of every arc
     - 0.1 ns, 0.005 pF, 25 C
     - 1e-6 relative

Note that rise and fall pin capacitance differ by only 0.02%, because both
edges move the same gate charge over a settled window, so no limit can tell a
swapped pair apart. The factor-of-two case is caught.

5 Edge start
============

The start of each edge from the DC state of its own initial vector (section 1)
replaced a bench that ran both edges of a point in one transient. Its effect
was measured on the CI sample, tt at -40, 25 and 125 C, with two runs.

* Before: ``make liberty`` on config/ci.toml at commit 0c3b85a (both edges in
  one transient).
* After: ``make products`` on config/ci.toml at commit c0b6098 (one transient
  an edge).

Both runs measured the same grids, except that max_capacitance of the inverter
moved by -0.005%, which moves the last load index of its tables by as much.
The largest change of each table, from before to after at the same index
point, is given in the following table. Delay and transition tables are
ranked by relative change and energy tables by absolute change, because some
energies lie near zero.

.. list-table::
   :header-rows: 1
   :widths: 14 20 22 22 22

   * - Arc
     - Table
     - -40 C
     - 25 C
     - 125 C
   * - inv A
     - cell_rise
     - -0.02% (-0.08 ps)
     - -0.02% (-0.01 ps)
     - -0.02% (-0.05 ps)
   * - inv A
     - cell_fall
     - +0.02% (+0.03 ps)
     - 0.00% (0.00 ps)
     - 0.00% (-0.03 ps)
   * - inv A
     - rise_transition
     - -0.14% (-0.82 ps)
     - +0.18% (+0.09 ps)
     - +0.10% (+0.05 ps)
   * - inv A
     - fall_transition
     - +0.08% (+0.15 ps)
     - +0.02% (+0.01 ps)
     - -0.01% (-0.03 ps)
   * - inv A
     - rise_power
     - +0.002 fJ (+0.0%)
     - +0.002 fJ (+0.0%)
     - +0.002 fJ (+0.0%)
   * - inv A
     - fall_power
     - +0.001 fJ (+0.1%)
     - -0.001 fJ (-0.1%)
     - 0.000 fJ (0.0%)
   * - nand2 A
     - cell_rise
     - -0.02% (-0.06 ps)
     - -0.02% (-0.05 ps)
     - +0.08% (+0.01 ps)
   * - nand2 A
     - cell_fall
     - -0.01% (-0.00 ps)
     - -0.01% (-0.01 ps)
     - 0.00% (+0.01 ps)
   * - nand2 A
     - rise_transition
     - -0.09% (-0.09 ps)
     - +0.06% (+0.22 ps)
     - -0.09% (-0.31 ps)
   * - nand2 A
     - fall_transition
     - -0.01% (-0.02 ps)
     - 0.00% (+0.01 ps)
     - +0.02% (+0.02 ps)
   * - nand2 A
     - rise_power
     - +0.002 fJ (+0.0%)
     - +0.002 fJ (+0.0%)
     - +0.006 fJ (+0.1%)
   * - nand2 A
     - fall_power
     - +0.001 fJ (+0.4%)
     - 0.000 fJ (0.0%)
     - 0.000 fJ (0.0%)
   * - nand2 B
     - cell_rise
     - +0.13% (+0.38 ps)
     - +0.05% (+0.12 ps)
     - +0.22% (+0.06 ps)
   * - nand2 B
     - cell_fall
     - -0.02% (-0.02 ps)
     - +0.01% (+0.01 ps)
     - -0.01% (-0.02 ps)
   * - nand2 B
     - rise_transition
     - -0.15% (-0.38 ps)
     - +0.13% (+0.13 ps)
     - +0.15% (+0.38 ps)
   * - nand2 B
     - fall_transition
     - +0.02% (+0.01 ps)
     - +0.03% (+0.05 ps)
     - -0.05% (-0.13 ps)
   * - nand2 B
     - rise_power
     - +0.003 fJ (+0.0%)
     - +0.004 fJ (+0.0%)
     - +0.013 fJ (+0.1%)
   * - nand2 B
     - fall_power
     - +0.000 fJ (+0.1%)
     - 0.000 fJ (0.0%)
     - 0.000 fJ (0.0%)
   * - nor2 A
     - cell_rise
     - -0.02% (-0.05 ps)
     - +0.02% (+0.05 ps)
     - +0.02% (+0.05 ps)
   * - nor2 A
     - cell_fall
     - 0.00% (0.00 ps)
     - 0.00% (-0.01 ps)
     - 0.00% (-0.01 ps)
   * - nor2 A
     - rise_transition
     - -0.13% (-0.30 ps)
     - -0.06% (-0.17 ps)
     - -0.06% (-0.34 ps)
   * - nor2 A
     - fall_transition
     - -0.01% (-0.02 ps)
     - +0.01% (+0.02 ps)
     - 0.00% (-0.01 ps)
   * - nor2 A
     - rise_power
     - +0.002 fJ (+0.0%)
     - +0.001 fJ (+0.0%)
     - +0.003 fJ (+0.0%)
   * - nor2 A
     - fall_power
     - -0.002 fJ (-0.1%)
     - 0.000 fJ (0.0%)
     - -0.003 fJ (-0.4%)
   * - nor2 B
     - cell_rise
     - +7.02% (+3.46 ps)
     - +6.24% (+2.92 ps)
     - +4.17% (+1.84 ps)
   * - nor2 B
     - cell_fall
     - -0.17% (-0.15 ps)
     - -0.08% (-0.07 ps)
     - +0.03% (+0.01 ps)
   * - nor2 B
     - rise_transition
     - -4.94% (-4.33 ps)
     - -3.77% (-2.52 ps)
     - -1.48% (-0.82 ps)
   * - nor2 B
     - fall_transition
     - -0.13% (-0.08 ps)
     - -0.13% (-0.04 ps)
     - +0.07% (+0.02 ps)
   * - nor2 B
     - rise_power
     - +0.230 fJ (+2.6%)
     - +0.226 fJ (+2.4%)
     - +0.178 fJ (+1.8%)
   * - nor2 B
     - fall_power
     - -0.082 fJ (-5.5%)
     - -0.102 fJ (-5.8%)
     - -0.136 fJ (-6.3%)

Only the arc that starts from a stack node moves by more than 0.25%. In the
NOR2, input B drives the pfet at the supply. After B has risen and the output
has fallen, the node between the series pfets drains through the A pfet only
slowly and stays near 0.9 V, while its DC level with B high is 0.37 V. The B
cell_rise grows by up to 7.0%, 6.2% and 4.2% at -40, 25 and 125 C, and its
rise_transition falls by up to 4.9%, both at the smallest load (0.5 fF), with
the largest delay change at the smallest slew (10 ps). At 25 C, 122.5 ps and
0.5 fF the new cell_rise is 83.35 ps, against 79.94 ps before, and a separate
ngspice deck started from the operating point gives 83.34 ps (unit test
Bench.Nor2RiseDelayStartsFromTheOperatingPoint, which fails by 5.1% on the old
bench). Pin capacitance moves by more than 0.03% only for NOR2 B on its
falling edge, by +0.75%, +0.62% and +0.23% at -40, 25 and 125 C. Leakage does
not change. At the reference condition (0.1 ns, 0.005 pF) the NOR2 B rise
delay becomes 146.7 ps, 132.5 ps and 113.3 ps at -40, 25 and 125 C, against
144.0 ps, 130.2 ps and 112.5 ps before, which are the values of section 3.

The energy of the NOR2 B edge that makes the output fall moves by about -0.1
fJ although that edge started from the DC state in both runs. The command
sequences of that edge differ only in the window, which follows the expected
time of the neighbouring point (now set by a slower rise edge), and the old
bench lengthened the windows of both edges when either had not settled. The
supply charge of this edge keeps growing after the output has settled. In a
separate deck at 25 C, 10 ps and 0.5 fF, it is 0.89 fC at 80 ps after the ramp
starts, 0.97 fC at 130 ps and 1.08 fC at 580 ps. The energy over the edge
window of this arc therefore depends on the window at fast slews, by 21% from
an 80 ps to a 580 ps window.

6 Leakage at the gmin floor
===========================

ngspice places gmin (1e-12 S in the default configuration) across every
junction, so an off device whose drain junction sees the full supply draws
1.8 pA, or 3.24 pW, through gmin alone. A leakage figure is at that floor when
a rerun at gmin 1e-15 gives less than a tenth of it. The reruns used the
characterise step on config/ci.toml with gmin set to 1e-15, and to 1e-10 as a
check, and a 2 x 2 start grid (commit c0b6098). The leakage is an operating
point and does not depend on the grid. Between the runs at 1e-12 S and 1e-10 S
each figure grew by 3.2 pW to 8.2 pW for every added 1e-12 S, so the gmin
part is linear in gmin.

The figures of the CI sample that are at the floor, or have more than a tenth
of their value from gmin, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 14 10 20 20 20

   * - Cell
     - State
     - T (C)
     - Liberty, gmin 1e-12 (pW)
     - Rerun, gmin 1e-15 (pW)
     - Share of gmin
   * - inv
     - !A
     - -40
     - 3.241
     - 0.0038
     - 99.9%
   * - nand2
     - !A&!B
     - -40
     - 3.240
     - 0.0034
     - 99.9%
   * - nand2
     - !A&B
     - -40
     - 3.240
     - 0.0038
     - 99.9%
   * - nand2
     - A&!B
     - -40
     - 7.929
     - 0.0089
     - 99.9%
   * - nor2
     - !A&!B
     - -40
     - 6.481
     - 0.0075
     - 99.9%
   * - nor2
     - !A&B
     - -40
     - 8.640
     - 0.6088
     - 93.0%
   * - inv
     - !A
     - 25
     - 3.445
     - 0.2083
     - 94.0%
   * - nand2
     - !A&!B
     - 25
     - 3.334
     - 0.0227
     - 99.3%
   * - nand2
     - !A&B
     - 25
     - 3.445
     - 0.2083
     - 94.0%
   * - nand2
     - A&!B
     - 25
     - 8.458
     - 0.1676
     - 98.0%
   * - nor2
     - !A&!B
     - 25
     - 6.890
     - 0.4165
     - 94.0%
   * - inv
     - A
     - -40
     - 7.411
     - 4.1746
     - 43.7%
   * - nand2
     - A&B
     - -40
     - 14.823
     - 8.3491
     - 43.7%
   * - nor2
     - A&!B
     - -40
     - 7.411
     - 4.1746
     - 43.7%
   * - nor2
     - A&B
     - -40
     - 5.845
     - 2.4291
     - 58.4%
   * - nor2
     - A&B
     - 25
     - 10.869
     - 7.1613
     - 34.1%

Eleven figures are at the floor, the six at -40 C and the five at 25 C with a
share above 90%. In each of them an off device holds the full supply across
its drain junction while its channel leaks less than a picowatt. Their Liberty
values (3.2 pW to 8.6 pW) are the gmin current of one or two junctions and
say nothing about the devices. Five more states at -40 C and 25 C have 34% to
58% of their value from gmin. At 125 C no figure has more than 9.0% from gmin
(nand2 A&!B, 8.5 pW of 94.4 pW). The cell_leakage_power of each cell is the
mean over its states and carries the same shares. The leakage check of
tests/crosscheck (nand2 A&B at 25 C) judges a state with 0.6% from gmin.

7 Temperature derate
====================

Each cell of every written library carries a scaling_factors group with
k_temp_cell_rise, k_temp_cell_fall, k_temp_rise_transition and
k_temp_fall_transition, and names it with the cell attribute
``scaling_factors``. The characterise step writes the four table values of
every arc at the reference condition (0.1 ns, 0.005 pF) to
char/CORNER/CELL.reference, by bilinear lookup in the tables that it writes.
The derate step takes, for each cell and table kind, the arc that is slowest
at 25 C, and fits the line value(T) / value(25 C) = 1 + k (T - 25 C) by least
squares over the qualified temperatures. A cell without its values at one
temperature stops the step with its name.

Liberty applies the factor about the library's nom_temperature, so the
library at temperature T0 carries the same line as k / (1 + k (T0 - 25 C)).
Each library also holds an operating_conditions group for every other library
temperature, so that STA can select one with ``set_operating_conditions``.
The factor is fitted at the reference condition alone. At slow inputs with
light loads, where a delay is small or negative and follows the switching
threshold, the derated value fails to follow the cell's delay at the other
temperature, even between adjacent library temperatures, so timing at a
temperature uses the library of that temperature.
lib/derate.csv holds the measured ratio, the fitted ratio and the residual of
every cell, table kind and temperature, and reports/derate.md gives them with
the OpenSTA comparison. A cell with a large residual is shown there and kept
in the library, because the residual is the error of a linear derate and not
of the tables.

The factors and residuals of the default run are in reports/derate.md (``make``
on config/default.toml at commit c1919af). The largest residual over the
qualified temperatures is 1.32% in svt and 1.75% in lvt, both on the
rise_transition of the NOR2 at -40 C, and the largest on a delay is 0.87%
(uftex__nor2_svt cell_rise) and 1.17% (uftex__inv_lvt cell_fall), also at
-40 C. The line is fitted through 25 C, so the ends of the range carry the
curvature of value(T).

The derate is checked by OpenSTA. It reads the 25 C library, selects the
operating_conditions of each other qualified temperature with
``set_operating_conditions`` and reports the arc of each fit at the reference
condition, and the same arc is reported from the library characterised at that
temperature. Every derated value must equal value(25 C) (1 + k (T - 25 C)) with
the factor read from the library within 0.1%, the library's factors must equal
those of lib/derate.csv, and any OpenSTA warning fails the check (tests/shell
test_derate_check.sh plants a doubled factor, a flipped sign and a missing
group). The difference between the derated and the characterised value is the
error of the linear derate and is reported, not gated. In the default run it is
largest on the NOR2's rise_transition at -40 C, -1.54 ps (-1.27%) in svt and
-1.98 ps (-1.68%) in lvt, and on a delay -0.91 ps (-0.81%, uftex__nor2_svt
cell_rise at 125 C) and -0.51 ps (-1.21%, uftex__inv_lvt cell_fall at -40 C).
Note that OpenSTA 3.1.0 reads an unknown attribute inside a scaling_factors
group without a warning and takes the factor as zero, so the check reads the
factors from the library itself and refuses any other name.

A library at a probe temperature (-55 C or 150 C) is written only when
``[liberty] probe_libraries`` is set. Its header comment then starts with
"Extrapolated", its derate rows are marked ``extrapolated`` and take no part
in the fit.

8 Release check
===============

``make release-check`` runs ``make`` on config/default.toml and then ``signoff
run --release`` on every configuration under signoff/release/. The project
cells' configuration, signoff/release/uftex.toml, judges both families at the
eight qualified temperatures at tt and 1.8 V. The verdicts and check lines go
to reports/release-check.md with the run that wrote the libraries. Only
SIGNOFF PASS is signed off.

``make release-check`` at commit c1919af ended in SIGNOFF PASS for the six
cells at the eight temperatures (liberty 182 items, logic 96, arcs 928). It
took 707 s on six cores (taskset -c 2-7) while CI ran on the other two. The
characterisation alone (``bench/step.sh liberty``, both families at eight
temperatures with the derate and its OpenSTA check) took 228 s wall and 1492 s
of CPU on eight otherwise idle cores at commit 9d8a17b, against the budget of
5 min. The same step took 1272 s on eight shared cores at commit b28dbe0,
before the time-step rule of section 2 and one job a cell (DR13).

9 Kit cells
===========

The sky130_fd_sc_hd cells of ``[kit] cells`` are characterised by the code of
sections 1 and 2 at every corner of ``[kit] corners``. One job runs one cell at
one corner, as the project cells run one job a cell since DR13, so the default
run has 36 kit jobs and the CI sample six (``make kit``). Each job reads the
cell's ``.subckt`` from the kit's SPICE in the PDK, writes it alone to its run
folder (build/runs/kit_CELL_CORNER/CELL.sp) and stops unless every device is a
sky130_fd_pr__nfet_01v8 or a sky130_fd_pr__pfet_01v8_hvt. No kit netlist is
kept in the repository.

The models section, temperature and supply are those of the corner's name, so
ss_n40C_1v60 runs section ss at -40 C and 1.60 V. The thresholds, units and
slew derate come from the kit library of that corner. max_capacitance is
found as in section 1, at that one temperature and supply, in the same session
as the tables. A cell that the kit's SPICE lacks, or a corner whose library
the kit does not ship, stops the job, and no other cell or corner is taken in
its place.

One library is written a corner, build/kit/lib/uftex_hd__CORNER.lib. The name
keeps the project's prefix so that it is never taken for the kit's own
library. The header is that of the kit library of the same corner, the cells
keep the kit's names, and every table, capacitance and power value comes from
the job's ngspice runs. The area of each cell is the SIZE of its macro in the
kit's LEF (width times height), because the liberty check of sign-off compares
it with the other views and ngspice gives none. This is stated in the header
comment. A kit library holds no scaling_factors group, because each corner
has one temperature. Missed arcs are left out and named as in section 2.

The cost of each job of ``make kit`` on config/ci.toml (commit ac37e30, two
jobs side by side on a shared machine, 5 min 5 s for the step) is given in the
following table.

.. list-table::
   :header-rows: 1

   * - Cell at tt_025C_1v80
     - max_capacitance (pF)
     - Points
     - Wall (s)
     - Worst centre error (share of bound)
   * - sky130_fd_sc_hd__inv_2
     - 0.2823
     - 554
     - 24.1
     - 0.47
   * - sky130_fd_sc_hd__nand3_1
     - 0.1391
     - 1060
     - 48.7
     - 0.41
   * - sky130_fd_sc_hd__nor2_4
     - 0.2812
     - 1050
     - 132.0
     - 0.41
   * - sky130_fd_sc_hd__a21oi_1
     - 0.0695
     - 2020
     - 109.4
     - 0.47
   * - sky130_fd_sc_hd__mux2i_1
     - 0.0686
     - 1918
     - 148.9
     - 0.48
   * - sky130_fd_sc_hd__clkinv_8
     - 1.6942
     - 445
     - 67.6
     - 0.44

``signoff run signoff/kit.toml`` on that library passed. The reference check
gave a median error of 8.61% over 9364 table entries against the kit's tables
(bound 25%), with sky130_fd_sc_hd__clkinv_8 furthest at a median of 17.5%, and
all 144 arcs items passed.

A second run took config/default.toml with ``[kit] corners`` set to
ss_n40C_1v60 alone (``make kit``, commit fbed323, 4 min 58 s on two jobs).
The S->Y arc of sky130_fd_sc_hd__mux2i_1 missed the arcs bound by 1.17 times
after refinement, so the liberty step stopped on it as section 2 requires.
With that arc left out under a row of a scratch pending list, the reference
check gave a median error of 19.24% over 4864 entries, with
sky130_fd_sc_hd__nor2_4 furthest at 22.7%. Every cell is faster than the
kit's tables there (median signed errors of -9% to -23%), which leaves little
room below the 25% bound at the slow corners.

``uftex kit-report`` reads models/reference.CORNER.csv of a signoff run of
the kit cells for each corner given, and the delay and slew items of the arcs
check in its report.json. It writes reports/kit.md under the build folder with
the median, the 90th percentile and the worst point of delay and slew error at
each corner and for each cell, and one histogram of each for every corner and
every cell in reports/kit/. The command runs gnuplot on each script itself and
fails unless every PNG is written. The error of a table entry is
``(own - kit) / |kit|`` with no floor, because the median of its magnitude
over a corner is signoff's kit_median_error figure, and reports/kit.md gives
both. A signoff
run without the arcs check (``--only``), a missing file or column, a garbled
number and a corner with no rows fail with the file and line. The arcs items
give the error of the tables against signoff's own ngspice run, taken against
the slowest side state.

``uftex kit-report`` at commit 3f559e7 read a whole run of signoff/kit.toml
(signoff 1.6c, SIGNOFF PASS) on the CI-sample library of commit ac37e30
(sha256 52e235dc04fa). Its figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - tt_025C_1v80
     - Median (%)
     - 90th percentile (%)
     - Worst (%)
   * - Delay, 4682 entries
     - 8.81
     - 24.69
     - -3266.66
   * - Slew, 4682 entries
     - 8.45
     - 20.87
     - -52.03
   * - Delay against signoff's ngspice, 52 items
     - 0.09
     - 1.08
     - -3.63
   * - Slew against signoff's ngspice, 52 items
     - 0.23
     - 0.60
     - -1.24

Delay and slew together give 8.61%, as signoff does. The worst delay entry is
sky130_fd_sc_hd__nor2_4 B-Y cell_fall at index 12 3, where the project gives
-6.276 ps and the kit 0.198 ps. All 39 delay entries beyond 100% are cell_fall
entries at index_1 positions 10 to 15 (counted from 0), where the kit's delay is a few
picoseconds or negative. The worst slew entry is the first point of
sky130_fd_sc_hd__clkinv_8 fall_transition (4.33 ps against 9.02 ps).
sky130_fd_sc_hd__clkinv_8 has the largest cell medians, 15.8% on delay and
18.4% on slew, both below the kit's values.
