..
   ===========================================================================
    paths.rst  Synthesis mapping, STA and timed paths
   ===========================================================================

==================================
UFTEX mapping, STA and timed paths
==================================

1 Mapping
=========

Every qualified library that the bench writes is used to map a small design,
tests/cases/designs/adder4.v, a four-bit ripple-carry adder with carry in and
out. Yosys synthesises it and maps it with ``abc -liberty`` to the cells of one
family (sta/map.ys), and the cells of the other family are kept out with
``-dont_use``. ABC's default script for ``-liberty`` ends in the ``&nf``
mapper, which stops with "ABC failed with status B" because the project
libraries hold no buffer cell, so sta/map.abc uses the classic ``map`` command,
which needs none. The mapped netlist is written with ``-noexpr`` and must hold
only cells of that family. A generic gate, a cell of another family, an
``assign`` with an operator or a second module stops the step with the design
and library named. A cell with an input that no arc times, because its
missed arc was left out of the library, is kept out of the mapping. Each
kit-cell library is mapped as well, to its six cells as the family ``kit``,
and its results are given in doc/kit.rst, section 3.

2 Timing and SDF
================

OpenSTA reads the library, the mapped netlist and tests/cases/designs/adder4.sdc
(a virtual clock, input and output delays of 0, an input transition of 0.1 ns
and an output load of 0.005 pF, the Liberty flow's reference condition). It
lists every distinct path longest first (137 for adder4) and writes SDF, and a
second OpenSTA run reads the SDF back and lists the same paths. A warning or
error line in either log, an empty or missing log, a report that reaches
OpenSTA's path limits, or a path that the read-back does not repeat fails the
step. Each SDF IOPATH value on the paths must equal the arc delay that OpenSTA
reports, to the SDF's last printed digit. One arc of the path at 25 C equals a
bilinear lookup of four cell_rise values of its Liberty table, written out as
a hand calculation in the unit test StaPath.*.

3 Timed-path gate
=================

The longest listed path that an input vector sensitises is simulated in
ngspice at transistor level. The vector is found by evaluating the mapped
netlist with the functions of cells/CELL.v over every input vector in a fixed
order, and the first one in which a change of the start input moves every net
of the path with the path's own edges is taken. Every instance is replaced by
its netlist from cells/, so that each net carries its real fanout, the side
inputs are held at the vector's levels, the start input is driven by the ramp
of the constraint file (the characterisation bench's own straight ramp), and
each output carries the constraint file's load. The STA path delay must agree
with the simulated 50% to 50% delay within 10% on every family and library.
The gate fails the run when missed and never stands on signoff/pending.

The longest path of adder4 is false on every library (doc/design_review.rst,
DR14), so the simulated path is the longest sensitised one, and the report
gives the number of longer paths without a vector beside it.

4 Results
=========

The gate of the default run (``make`` on config/default.toml at commit
c1919af, reports/paths.md) passed on both families at the eight qualified
temperatures. The worst error of each family is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 22 26 14 14 14

   * - Family
     - Library
     - Simulated path
     - STA (ns)
     - ngspice (ns)
     - Error
   * - svt
     - uftex__tt_125C_1v80
     - b[0] rise to s[3] fall
     - 0.66748
     - 0.63399
     - +5.28%
   * - lvt
     - uftex__tt_125C_1v80
     - b[0] fall to s[3] rise
     - 0.58978
     - 0.57075
     - +3.33%

Every simulated path has 11 arcs, and STA is slower than ngspice on every
library, by 2.0% to 5.3% in svt and 2.9% to 3.3% in lvt. Two to six longer
listed paths had no sensitising vector on each library. Halving the time step
of the path simulation (``uftex path-sim --step-check yes`` on the six CI sample
libraries and families, at commit 4e8b8f3) moved the delay by at most 0.0031%,
against the 0.5% that the option allows.
