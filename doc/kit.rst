..
   ===========================================================================
    kit.rst  Kit cells against the shipped sky130_fd_sc_hd tables
   ===========================================================================

=====================
UFTEX kit-cell check
=====================

1 Cells and corners
===================

Six cells of sky130_fd_sc_hd (inv_2, nand3_1, nor2_4, a21oi_1, mux2i_1 and
clkinv_8) are taken as plain netlists from the kit's own SPICE and
characterised by the flow of the project cells (doc/characterisation.rst,
section 9) at the six shipped corners of the following table. Their devices
are sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt, the bench's hvt
pair (nfet_01v8 with pfet_01v8_hvt), and the job stops on any other device.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature (C)
     - Supply (V)
   * - tt_025C_1v80
     - tt
     - 25
     - 1.80
   * - tt_100C_1v80
     - tt
     - 100
     - 1.80
   * - ss_n40C_1v60
     - ss
     - -40
     - 1.60
   * - ss_100C_1v60
     - ss
     - 100
     - 1.60
   * - ff_n40C_1v95
     - ff
     - -40
     - 1.95
   * - ff_100C_1v95
     - ff
     - 100
     - 1.95

signoff/kit.toml judges the CI sample (tt_025C_1v80) on every CI run, and
signoff/release/kit.toml all six corners in ``make release-check``. signoff's
reference check holds the median error of delay and slew against the kit's
tables to 25% at each corner, as plain netlists carry no parasitics. The
median is taken at the index points of the written library, with the kit's
tables interpolated there.

2 Results
=========

``make release-check`` at commit 9fd1ffa passed signoff/release/kit.toml at
all six corners (liberty 132 items, logic 36, reference 6, arcs 860). The S->Y
arc of sky130_fd_sc_hd__mux2i_1 at ss_n40C_1v60 is left out of that library,
because its centres miss the arcs bound by 1.17 times after refinement, and
stands on signoff/pending. The median error of each corner, from
``uftex kit-report`` on that run (reports/kit.md), is given in the following
table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Median (%)
     - Delay median (%)
     - Delay 90th percentile (%)
     - Slew median (%)
     - Slew 90th percentile (%)
   * - tt_025C_1v80
     - 8.61
     - 8.81
     - 24.69
     - 8.45
     - 20.87
   * - tt_100C_1v80
     - 9.11
     - 9.50
     - 24.71
     - 8.78
     - 21.42
   * - ss_n40C_1v60
     - 19.24
     - 19.23
     - 33.73
     - 19.28
     - 35.95
   * - ss_100C_1v60
     - 20.69
     - 22.11
     - 39.14
     - 19.31
     - 36.50
   * - ff_n40C_1v95
     - 10.95
     - 13.94
     - 61.12
     - 8.85
     - 24.01
   * - ff_100C_1v95
     - 11.22
     - 14.41
     - 47.83
     - 8.94
     - 25.84

The project's tables are faster than the kit's at the slow corners (signed
medians of -19% to -22% at ss). At the index points of the written library
this leaves 4.3% of room below the bound at ss_100C_1v60. The median moves
with the sample of points, and on the kit's own index points inside the
written range (slews up to 1.5 ns, loads up to the written max_capacitance)
the delay median at ss_100C_1v60 is above the bound. The worst single entries
are cell_fall entries at large input slews where the kit's delay is a few
picoseconds or negative (for example 106550% at ff_100C_1v95, nand3_1 B-Y,
37.2 ps against 0.035 ps), so the worst point says little about the model and
the median and 90th percentile are the figures to read.

3 Mapping and timed paths
=========================

Every kit-cell library that a run writes is used for a mapping in the same
way as the project libraries (doc/paths.rst), with its six cells as the family
``kit``. Yosys maps tests/cases/designs/adder4.v with sta/map.abc, whose
classic ``map`` command is needed here as well because the six cells hold no
buffer. A cell with an input that no arc times is kept out of the mapping
with ``-dont_use``, and the step log names it. STA would not time a path
through the missing arc, and ABC stops on such a cell with a failed
assertion. This holds sky130_fd_sc_hd__mux2i_1 out at ss_n40C_1v60, where
its S->Y arc is left out of the library. OpenSTA times the mapped netlist
with adder4.sdc, writes SDF and reads it back, with the checks of the project
libraries.

The longest sensitised path is simulated in ngspice on the kit's own
netlists, as the kit-cell jobs write them (build/NAME/runs/kit_CELL_CORNER/),
with the process section, temperature and supply of the library's kit corner.
The input vector is found with the cell functions of the library's
``function`` attributes, which the flow derived from ngspice operating
points. The STA path delay must agree with the simulated one within 10%.
The gate of each kit corner (build/NAME/paths/CORNER.csv) fails the run when
missed, and reports/paths.md lists family ``kit`` beside the project families.

The mapping of the CI sample (``make products CONFIG=config/ci.toml`` at
commit 7df0dbb) holds 49 cells: 24 inv_2, 15 nor2_4, 5 a21oi_1 and 5
nand3_1. ABC picks no mux2i_1 and no clkinv_8. OpenSTA lists 115 paths, and
the longest, a[0] to cout through 10 arcs, is sensitised. The results of
that run and of the six kit corners of the default run (``make kit
build/default/paths/CORNER.csv`` for each kit corner on config/default.toml
at commit 7df0dbb, reports/kit_paths.md) are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cells
     - Simulated path
     - Arcs
     - STA (ns)
     - ngspice (ns)
     - Error
   * - tt_025C_1v80
     - 49
     - a[0] rise to cout rise
     - 10
     - 0.80690
     - 0.78910
     - +2.26%
   * - tt_100C_1v80
     - 50
     - a[0] rise to s[3] fall
     - 9
     - 0.84768
     - 0.81553
     - +3.94%
   * - ss_n40C_1v60
     - 49
     - a[0] rise to cout rise
     - 10
     - 1.41440
     - 1.39165
     - +1.63%
   * - ss_100C_1v60
     - 50
     - a[0] rise to s[3] fall
     - 9
     - 1.32187
     - 1.27772
     - +3.46%
   * - ff_n40C_1v95
     - 49
     - a[0] rise to cout rise
     - 10
     - 0.59218
     - 0.58163
     - +1.81%
   * - ff_100C_1v95
     - 48
     - a[0] fall to s[3] fall
     - 10
     - 0.55991
     - 0.53567
     - +4.53%

The CI sample gave the same tt_025C_1v80 row. On every corner the simulated
path is the longest listed path, and STA is slower than ngspice by 1.6% to
4.5%. The mapping moves with the corner's delays (50 cells at 100 C, with 8
a21oi_1 and 4 nand3_1, and 48 at ff_100C_1v95), so the path differs between
corners. Halving the time step of the tt_025C_1v80 run (``uftex path-sim
--step-check yes`` on the CI sample at commit 9976616) moved the delay by
0.00065%.

The step adds one mapping, two OpenSTA runs and one ngspice transient a kit
corner. On the CI sample, timed alone on one core at commit 9976616, the
mapping and STA took 0.4 s and the path simulation 15.5 s wall, of which
about 7 s is the model load.

4 Budget
========

``bench/step.sh kit`` times ``make kit`` of the default run, the six cells at
the six corners in 36 jobs, from an empty build folder. At commit 9d8a17b on
eight otherwise idle cores it took 526 s wall and 3274 s of CPU, against the
budget of 12 min.
