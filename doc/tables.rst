..
   ===========================================================================
    tables.rst  Device tables of current and charge
   ===========================================================================

=========================
UFTEX device tables
=========================

1 Content
=========

The solver reads one table a device, corner and temperature, for
nfet_01v8, nfet_01v8_lvt and pfet_01v8 at their unit geometries. Each grid
point holds the channel current Id from drain to source and the four
terminal charges qg, qd, qs and qb. Each table also holds the current of the
drain junction against its reverse voltage Vdb, with gmin across it, which
the solver places at the drain and at the source of every transistor. A
p-channel device is stored as its mirror, with every voltage, current and
charge negated, so that all three tables read as n-channel devices.

The two currents are taken from the drain terminal, which carries both. The
junction is swept alone, with drain, gate and source at 0 V and the bulk
stepped so that Vdb covers Vds - Vbs of the whole grid (-0.6 V to 5.2 V in
5 mV steps). Id at every grid point is the drain terminal current less the
junction current at its Vds - Vbs. The junction must be modelled on its own,
because it sets the level of a stack node that only leakage holds. In the
NAND2 with A high and B low, gmin across the two junctions of the stack node
carries 2.8 pA of the 3.0 pA that holds it at 1.8 V and 31 C.

The charges are built from three parts of the model.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Part
     - Source
   * - Intrinsic charges
     - The BSIM4 instance's qg, qd, qs and qb from the DC sweep. They must
       balance to 0.1% at every point, or the job stops. ngspice reports
       them for a p-channel instance in the n-channel sense already.
   * - Overlap charges
     - The instance's qg leaves them out: for nfet_01v8 at Vgs = 1.8 V,
       Vds = 0 and 25 C, dqg/dVgs is 0.664 fF while cgg + cgso + cgdo is
       0.985 fF, the value that AC and a transient charge measurement give.
       They are integrated from 0 V over the instance's cgso(Vgs),
       cgdo(Vgd) and cgbo(Vgb), which are bias dependent for nfet_01v8_lvt
       and pfet_01v8, and added to qg with the opposite sign on qs, qd and
       qb.
   * - Junction charges
     - Integrated from 0 V over capbd against the reverse junction voltage,
       sampled on the Vgs = -0.3 V row, where almost no current flows
       through the body resistor network, and added to qd and qs with the
       opposite sign on qb. The source junction is drawn like the drain
       junction and takes its finer samples, after its own samples are
       checked against them to 0.1%.

The channel current on the Vds = 0 line is held at zero. The junction
current there is held by the junction curve (54 nA for nfet_01v8 at
Vbs = +0.6 V and 25 C).

2 Grid
======

The grid is that of the design review's fix of DR2, with points added where
the table checks needed them, as the following table shows.

.. list-table::
   :header-rows: 1

   * - Axis
     - Range
     - Steps
     - Points
   * - Vds
     - 0 V to 2.6 V
     - 5 mV to 0.2 V, then 20 mV
     - 161
   * - Vgs
     - -2.6 V to 2.6 V
     - 100 mV to -0.3 V, then 20 mV
     - 169
   * - Vbs
     - -2.6 V to +0.6 V
     - 0.2 V to 0 V, then 0.1 V
     - 20

With 20 mV steps from Vds = 0, linear interpolation along Vds missed the 1%
check by 2.6% near threshold at Vds = 31 mV, where Id bends within a few
thermal voltages. With 0.2 V planes in forward body bias, the log
interpolation between planes missed it by 1.5% for nfet_01v8_lvt and
pfet_01v8 at Vbs = 0.46 V. Both figures come from the CI sample before the
points were added.

Tables are built at the qualified temperatures and the midpoints between
them, at most 12.5 K apart. The CI sample builds two adjacent ones, 25 C and
37.5 C, which bracket 31 C.

3 Lookup
========

Within a Vbs plane, the channel current is interpolated in log10 \|Id\|
along Vgs and linearly along Vds. The planes and the two nearest table
temperatures are then combined in log form as well. Where a neighbour is zero
or negative (the Vds = 0 line), that step is linear. The junction current is
linear between its samples and is combined between temperatures as Id is.
The charges are linear in every axis. A negative Vds exchanges drain and
source, and a point outside the grid or the junction curve is an error, never
a clamp. The lookup returns the exact partial derivatives of the interpolant
for the solver's Jacobian.

4 Checks
========

Three checks run on every table set, and the step fails when any misses, as
the following table shows. The same run also reports the Id error of the
points below the gated band.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Check
     - Points
     - Bound
   * - Id against ngspice
     - 200 fixed points a device (seed 130 in config/default.toml), off the
       grid in Vgs and Vds, between Vbs planes and between table
       temperatures, against a direct operating point
     - 1% where \|Id\| is above 1 uA
   * - Id below 1 uA
     - The points of the Id check where \|Id\| lies above 1 nA and at most
       1 uA
     - None, the worst error and the number of points are reported
   * - Cgg
     - 10 points a table, in the middle of a Vgs interval, the derivative of
       the interpolated qg against Cgg by AC at the gate (10 mV at 100 MHz)
     - 2%
   * - table3D playback
     - The drain terminal current (Id and the junction) of the first table
       temperature written for the XSPICE table3D code model and run beside
       the transistor at the 200 points' voltages, in one DC sweep
     - 10% where \|Id\| is above 1 uA

The model's own cgg output is not the reference of the Cgg check, because it
holds the internal body nodes of the body resistor network fixed. For
nfet_01v8 at Vgs = 2.52 V, Vds = 2.08 V, Vbs = 0.4 V and 37.5 C it reads 3.2%
above dqg/dVgs and above Cgg by AC, which agree with each other.

table3D interpolates linearly, which on this grid leaves up to 2.6% along Vgs
and 7.6% between 0.2 V planes (design review, DR3), so its playback is held
to the sum of the two.

The code model reads its whole table file again at the start of every
analysis, which takes about 0.6 s for the 544,000 points of a table. The
playback deck therefore runs every point in one DC sweep of a source Vindex
from 0 to 199 in steps of 1. Three pwl sources map the index to the point's
Vds, Vgs and Vbs on the bias nodes, and voltage followers copy the bias nodes
to the transistor's terminals, which the table element reads as its inputs.
The bias nodes are read back, and a point whose node lies more than 1 nV from
its voltage fails the run. Under the HSPICE compatibility mode that the kit
needs, a DC sweep takes about twice the Newton iterations of the plain mode
(4.66 against 2.41 a point on one 17,520-point sweep of nfet_01v8 at
Vbs = -1 V). The worst playback error of
nfet_01v8 on config/ci.toml is 2.98247233% with one ``op`` a point and with
the sweep, and the default run repeats the playback figures of the earlier
report.

5 Results
=========

The figures below come from ``make`` on config/default.toml (tt, fifteen
table temperatures from -40 C to 125 C) at commit 4e8900c, whose report is
kept as reports/tables.md. The worst errors of each check are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - Id against ngspice
     - Id, 1 nA to 1 uA (points)
     - Cgg
     - table3D playback
   * - nfet_01v8
     - 0.285%
     - 1.79% (18)
     - 0.012%
     - 5.05%
   * - nfet_01v8_lvt
     - 0.310%
     - 1.01% (17)
     - 0.064%
     - 4.31%
   * - pfet_01v8
     - 0.623%
     - 2.35% (30)
     - 0.036%
     - 3.65%

The worst Id points are Vgs = 0.68 V, Vds = 2.51 V, Vbs = +0.34 V at 54.2 C
(nfet_01v8), Vgs = 0.86 V, Vds = 0.65 V, Vbs = -1.97 V at -31.7 C
(nfet_01v8_lvt) and Vgs = 0.93 V, Vds = 0.21 V, Vbs = +0.08 V at 8.3 C
(pfet_01v8). The worst playback points lie near threshold at -40 C, where
table3D interpolates a steep current linearly.

Of the 64, 56 and 62 points below 1 uA, 18, 17 and 30 lie above 1 nA, and
the rest carry leakage currents that no check judges. Their errors of up to
2.35% exceed the 1% bound of the gated band, so they stay a reported figure.
The worst point of nfet_01v8 is Vgs = 0.55 V, Vds = 2.35 V, Vbs = -0.10 V at
-12.5 C, and that of pfet_01v8 is Vgs = 0.31 V, Vds = 0.60 V, Vbs = +0.56 V
at -31.7 C, in forward body bias between the 0.5 V and 0.6 V planes.

6 Run time
==========

The step runs one table job a device and table temperature, each in a
session of its own, then one check job a device. The cost
of each part is given in the following table. It was measured with a timer
around each libngspice call in runs of nfet_01v8 on config/ci.toml, and in
the default run below, on the shared eight-core machine at load averages of
5 to 20.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Cost
     - Cause
   * - Model library load
     - 7 s a session, about 20 s for a second deck in the same process
     - ngspice parse of the combined kit library
   * - Table sweeps, one temperature
     - 21 s to 25 s
     - 544,180 DC points at 4.7 Newton iterations each under the HSPICE
       compatibility mode, about twice as many as without it
   * - Junction sweep, one temperature
     - not timed on its own
     - 1,161 DC points of the bulk, from commit da1540c
   * - Id and Cgg checks
     - under 0.1 s
     - 200 operating points and 150 AC analyses
   * - table3D playback, before commit 60dee07
     - 126 s
     - 200 operating points, each of which read the table file again
   * - table3D playback, from commit 60dee07
     - 0.8 s
     - one DC sweep, one read of the table file

The step was timed on an empty build folder with ``make -j 8``, as
``bench/step.sh tables`` runs it, as the following table shows. The load
average is the range of the one-minute figure sampled during the run, and
the wall time moves with the load that other work puts on the shared
machine.

.. list-table::
   :header-rows: 1
   :widths: 34 36 14 16

   * - Run
     - Code
     - Load
     - Wall time
   * - ``bench/step.sh tables``
     - commit 0c3b85a, one ``op`` a playback point
     - 4.0 to 6.0
     - 412.1 s
   * - ``bench/step.sh tables``
     - commit 60dee07
     - 5.2 to 5.9
     - 309.4 s
   * - ``make tables`` of section 5
     - commit 60dee07
     - 5.4 to 9.7
     - 388.1 s
   * - ``bench/step.sh tables``
     - the playback sweep of commit 60dee07, before its report changes
     - 8.1 to 12.7
     - 527.9 s

With one job a device the budget of 6 min was met on a lightly loaded machine
and missed under the loads that are usual here. In the run of
section 5 the table jobs ended after 342 s to 355 s, and the check jobs took
33 s to 35 s, most of it in the two library loads of the check deck and the
playback deck. Each table job runs its fifteen temperatures in series on one
core, while five of the eight cores stay idle.

``uftex tables --temp T`` builds one table temperature, so that a job a
device and table temperature can spread the sweeps over every core. A
makefile written outside the project with 45 such jobs and the same check
and report jobs took 265.6 s with ``make -j 8`` on an empty build folder, at
a load average of 2.5 to 12.5 that includes its own jobs, and wrote table
files and check summaries identical to those of the run of section 5. From
commit 8c38e6f the job rules split the tables in the same way. One
``bench/step.sh tables`` run of that commit took 622.2 s at a load average
of 10 to 14 from other work, with 1378 s of CPU time in all, which is about
170 s of sweeps a core on eight idle cores before the check jobs. On a quiet
machine (load average 0.9 before the run) ``bench/step.sh tables`` of commit
27f9a74, with the probe tables of the study, 17 temperatures and 51 table
jobs, took 235.2 s of wall time and 1447 s of CPU time, inside the budget of
6 min.
