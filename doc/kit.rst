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
tables to 25% at each corner, as plain netlists carry no parasitics.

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
medians of -19% to -22% at ss), which leaves 4.3% of room below the bound at
ss_100C_1v60. The worst single entries are cell_fall entries at large input
slews where the kit's delay is a few picoseconds or negative (for example
106550% at ff_100C_1v95, nand3_1 B-Y, 37.2 ps against 0.035 ps), so the worst
point says little about the model and the median and 90th percentile are the
figures to read.

3 Budget
========

``bench/step.sh kit`` times ``make kit`` of the default run, the six cells at
the six corners in 36 jobs, from an empty build folder. At commit 9d8a17b on
eight otherwise idle cores it took 526 s wall and 3274 s of CPU, against the
budget of 12 min.
