..
   ===========================================================================
    diff.rst  Regression diff of two runs, figure by figure
   ===========================================================================

=========================
UFTEX regression diff
=========================

1 Figure file
=============

Every run writes one figure file, build/NAME/figures.csv, which ``uftex
figures`` collects from the outputs of the steps. Its columns are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Column
     - Content
   * - name
     - Path-like name without the corner, for example
       ``cell/uftex__nand2_svt/1.8V/T=25/A->Y/fall/delay@s=0.1;c=0.005``
   * - corner
     - Process corner of the run (tt, ff, ss, sf, fs), or the shipped corner
       of a kit cell (tt_025C_1v80)
   * - value
     - Number with ten significant digits, or the token below_floor for a
       current under the extraction floor
   * - unit
     - Fixed per kind (V, mV/dec, A, mV/K, cm^-3, ns, pF, nW, 1/K)
   * - temperature
     - C, empty for a figure over the range (a fit, a root)
   * - extrapolated
     - yes outside -40 C to 125 C
   * - flagged
     - yes on a figure whose value check failed in a diff run (section 5)
   * - run
     - The make run that wrote the file, with its commit

The figures of each step are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Step
     - Names
   * - Device sweeps
     - device/DEVICE/T=T/{vth_cc, vth_sd, vth_cd, vth_le, ss, ion, ioff,
       ijunction}
   * - Device fits
     - device/DEVICE/METHOD/{dvth_dt, neff, residual}, device/DEVICE/ss/dss_dt,
       device/DEVICE/ion/dion_dt
   * - Characterisation
     - cell/CELL/SUPPLYV/T=T/ARC/{rise,fall}/{delay,slew}@s=S;c=C at the
       comparison points, and leakage@WHEN, PIN/capacitance, max_capacitance,
       ARC/interpolation_error_of_bound
   * - Derate
     - derate/CELL/{cell_rise, rise_transition, cell_fall,
       fall_transition}/k_temp
   * - Unseen-point gate
     - gate/CELL/SUPPLYV/T=T/ARC/EDGE/SIDE/{solver,ngspice}/{delay,slew}@s=S;c=C
   * - Inversion
     - inversion/CELL/ARC/EDGE/ENGINE/{roots, root1 ..., difference@0.9V,
       difference@1.95V}
   * - Study
     - study/CELL/SUPPLYV/T=T/ARC/EDGE/{delay,slew}

A file that cannot be read, a short row, a value that is neither a number nor
a token, a mark other than yes or no and a name that occurs twice at one corner
all stop the reader with the file and line.

2 Comparison points
===================

The load index of a Liberty table ends at the cell's max_capacitance, which
every run measures, so a grid load is not a stable name (R2-3 of
doc/design_review.rst). Delay and slew figures are therefore read off each
arc's tables by bilinear interpolation at the comparison points of
``[liberty.comparison]``, which are the same in every run. The default points
are the slews 0.02, 0.1 and 0.5 ns and the loads 0.001, 0.005 and 0.02 pF. A
cell may name loads of its own under ``[liberty.comparison.cells]``. A point
outside the cell's grid stops the characterisation job, before any transient.

3 Diff
======

``uftex diff A B`` takes two configurations or two figure files. A
configuration is run by make into build/STEM with the value checks flagged
(section 5), so a run that is up to date is served from its outputs and every
ngspice run from the run's cache. Figures are matched on the name, and the
corner of A is mapped to the corner of B by the pairing below. The exit
statuses are given in the following table.

.. list-table::
   :header-rows: 1

   * - Status
     - Meaning
   * - 0
     - Nothing moved, and no figure is added, removed or flagged
   * - 1
     - At least one figure moved beyond its tolerance, or is added, removed
       or flagged
   * - 2
     - A run failed, or a figure file, the tolerances or the pairing could not
       be used

A corner that both runs hold pairs with itself. When one corner of each run is
left, the two are paired (tt of the default with ff of the ff variant). More
than one corner left on both sides stops the diff unless ``--pair X=Y`` names
the pairs. The kit cells keep their shipped corner names, so they pair with
themselves in a corner diff.

Every line names the change (moved, added, removed, flagged), the figure, both
corners, both values with the unit, and for a moved figure the change and the
tolerance with its kind. A figure at an extrapolated temperature carries the
word extrapolated on its line. ``--markdown FILE`` writes the section of
reports/diff.md, with the count of each kind and its largest moves.

4 Tolerances
============

A figure moves when \|B - A\| > max(relative \|A\|, absolute). The kinds are
the patterns of config/kinds.toml, and the first that matches the name holds. A
figure of no kind, or in another unit than its kind, stops the diff.

Each tolerance is the spread of its kind between two default runs that differ
only in reltol (1e-3 in config/default.toml and 1e-4 in
config/variants/reltol.toml), with a quarter added and rounded up to two
significant digits. The CI sample was measured first, but its one kit corner
and few gate points under-read the spread of a full run: a diff of the two full
runs then moved 40 figures, by up to 8.5 times those tolerances (cell slews of
sky130_fd_sc_hd__mux2i_1 at ss_n40C_1v60, at commit 33ba55b). Figures under a tenth of the median \|A\| of their kind set
the absolute part and the others the relative part, so that a delay near zero
does not set the relative tolerance of every delay. config/write_tolerances.sh
runs both, measures the spread with ``uftex spread`` and writes
config/tolerances.toml, where each kind carries its measurement. No tolerance
is under 1e-8 relative, ten times the resolution of the ten digits that a
figure file holds.

The device figures do not move with reltol, because the sweeps are DC
analyses, and nor do the study figures, which the solver computes from the DC
tables. Their tolerances sit at that floor, and any other change of the models
or options moves them.

5 Flagged checks
================

Two kinds of check stop ``make`` but not a diff run. The device report checks
the fits (the sign of dVth/dT, the Neff window of 1e15 to 1e20 cm^-3 and the
residual bound), and the solver steps hold the solver to ngspice (the
unseen-point gate of 5% or 2 ps and the three inversion gates). Each step
writes every figure and a checks file with one line a failed check, and marks
the figure of each failed check as flagged, as the following table shows.

.. list-table::
   :header-rows: 1

   * - Check
     - Checks file
     - Flagged figure
   * - Sign of dVth/dT, Neff window, residual bound
     - devices/checks.CORNER.txt
     - device/DEVICE/METHOD/{dvth_dt, neff, residual}
   * - Unseen-point gate
     - gate/checks.CORNER.txt
     - gate/.../solver/{delay,slew}@... of the missed side state
   * - Inversion gates
     - inversion/checks.txt
     - inversion/CELL/ARC/EDGE/worst_difference

In ``make`` the target beside each checks file (devices/checks.CORNER.ok,
gate/checks.CORNER.ok, inversion/checks.ok) runs ``uftex checks``, which stops
the run with every failed check. A diff run (``make CHECKS=flag``, which
``uftex diff`` passes) leaves those targets out, so the run goes on and the
diff prints each flagged figure with the moved ones (R2-2 of
doc/design_review.rst). Because the targets are separate, a build folder that a
diff run has filled still stops a later ``make`` on the same checks.

6 Baseline
==========

tests/cases/baseline/figures.csv holds the figures of the CI sample, written
by tests/cases/baseline/generate.sh, which names its commit in the first line.
``make check`` diffs every CI run against it with the tolerances of
config/tolerances.toml and fails on any moved, added, removed or flagged
figure. A change that is meant to move a figure writes the baseline again in
the same commit.

Every planted fault of signoff/uftex.toml must also move the baseline, as the
following table shows.

.. list-table::
   :header-rows: 1

   * - Fault
     - Own check
     - Baseline diff
   * - vth_slope_sign
     - sign check of dVth/dT (value check failed)
     - tests/faults/caught_twice.sh device: the device report of the copy,
       then the diff
   * - tnom_only
     - sign check of dVth/dT
     - tests/faults/caught_twice.sh device
   * - lvt_tables
     - unseen-point gate (5% or 2 ps)
     - tests/faults/caught_twice.sh solver: the gate figures of the copy
   * - tt_to_ff
     - signoff arcs at tt_125C_1v80
     - second entry tt_to_ff_baseline: tests/faults/baseline_diff.sh after the
       125 C characterisation of the copy

caught_twice.sh fails, and so lets signoff count the fault as caught, only
when both the own check and the baseline diff catch it. The inversion step is
not rerun in the copy of lvt_tables, so its figures there are those of the
clean run.

7 Variants
==========

config/variants/ holds one configuration for each variant of the default run
(models, reltol, gmin, tnom, ff, ss, sf and fs) and the same variants of the CI
sample (ci_models.toml and so on). reports/diff.md is written by
tests/diff_report.sh, which diffs the CI sample against each CI-sample
variant. Its results are in section 8.

8 Results
=========

reports/diff.md holds the diff of the CI sample (config/ci.toml) against each
CI-sample variant, written by tests/diff_report.sh at commit 33ba55b with the tolerances of
the default run. Its
counts are given in the following table, where a figure flagged in the variant
is counted with its kind's moves as well.

.. list-table::
   :header-rows: 1

   * - Variant
     - Moved
     - Added
     - Removed
     - Flagged
     - Exit
   * - reltol (1e-4)
     - 1
     - 0
     - 0
     - 0
     - 1
   * - gmin (1e-10)
     - 505
     - 0
     - 0
     - 2
     - 1
   * - models (ngspice/sky130.lib.spice)
     - 2194
     - 0
     - 3
     - 0
     - 1
   * - tnom
     - 1847
     - 1293
     - 0
     - 41
     - 1
   * - ff
     - 1700
     - 0
     - 6
     - 2
     - 1
   * - ss
     - 1707
     - 3
     - 0
     - 2
     - 1
   * - sf
     - 1694
     - 0
     - 6
     - 4
     - 1
   * - fs
     - 1689
     - 3
     - 0
     - 1
     - 1

The reltol variant of the CI sample moves one figure: Neff of pfet_01v8_hvt
from Vth_cc, by 2.6e8 cm^-3 against the 2e8 that the default run's spread
sets, so neither sample's spread holds the other's in every kind. Every other
variant moves most figures of its kinds. The added and
removed figures are inversion roots: the tnom variant has no temperature
effect, so D is exactly zero at many scan supplies and each counts as a root,
and at ff, sf and with the other model library uftex__nand2_lvt no longer
inverts in 0.90 V to 1.95 V.

The flagged figures are the checks that stop ``make`` on the variant. The
CI-sample variants of the corners and of gmin were run again at commit
4e8900c, whose solver carries the junction currents of every transistor
(``make products`` with ``CHECKS=flag``). The flagged checks of both runs are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Variant
     - Flagged at commit 33ba55b
     - Flagged at commit 4e8900c
   * - ff
     - Neff of pfet_01v8 below 1e15 cm^-3: Vth_sd 8.87e14, Vth_cd 7.07e14
     - The same
   * - ss
     - Inversion D gate (77 ps) on the NOR2 B->Y rise arcs: -316 ps at 0.90 V
     - None
   * - sf
     - Inversion D gate on the NOR2 rise arcs: -695 ps (B->Y) and +153 ps (A->Y)
     - Inversion D gate on the four NOR2 rise arcs at 0.90 V: +148.6 ps to
       +168.2 ps
   * - fs
     - Inversion D gate on uftex__nand2_svt B->Y fall: -82.7 ps
     - None
   * - gmin
     - Inversion D gate on the NOR2 B->Y rise arcs: -154 ps
     - None
   * - tnom
     - The sign of dVth/dT, the Neff window and one residual bound on every
       device, because the model cards carry their own tnom
     - Not run

The D gate is absolute and was set on tt, where the NOR2 B->Y rise delay at
-40 C and 0.90 V is about 6.3 ns. At sf the D of the four NOR2 rise arcs at
0.90 V is -39 ns to -44 ns, and the solver's error is 0.38% of it. The sf
corner therefore stops ``make``
until the solver holds the gate there, which the pending row mission:corners
records. The sf libraries take the tt header of the kit
and say so in their header comment ("The kit ships no sf library, so that
header stands in"). Before the refinement of the missing intervals (section 2
of doc/characterisation.rst gives the rule), uftex__inv_lvt A->Y missed the arcs
bound at sf and -40 C by 1.11 times; it now holds 0.73 of it.

A diff of two figure files of the CI sample takes 0.03 s to 0.05 s and 10 MB
(three runs of ``uftex diff tests/cases/baseline/figures.csv
build/ci/figures.csv`` on eight shared cores). A diff of two configurations
whose runs are up to date takes 0.32 s, most of it make's own checks.

Only the CI-sample variants were diffed. The variants of the full default run
(config/variants/ff.toml and so on) run with ``make`` and ``uftex diff`` as
well, but were not run here.
