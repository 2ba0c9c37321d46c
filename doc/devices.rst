..
   ===========================================================================
    devices.rst  Device sweeps, extraction and temperature fits
   ===========================================================================

=============================
UFTEX device temperature data
=============================

1 Sweeps
========

Each flavour is swept at one geometry in one libngspice session a corner, with
the temperature set by ``option temp`` before every analysis. The deck
(spice/device_sweep.sp) drives drain, gate, source and bulk from sources of
their own, with source and bulk at 0 V, so that the channel current is read at
the source and the drain-bulk junction current at the bulk. A p-channel device
gets every voltage with the opposite sign, so its figures are magnitudes.
Every result passes through the cache of raw vectors.

The sweeps of each temperature are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Fixed
     - Swept
     - Step
   * - Id-Vgs linear
     - \|Vds\| = 50 mV
     - \|Vgs\| -1.8 V to VDD
     - 5 mV
   * - Id-Vgs saturation
     - \|Vds\| = VDD
     - \|Vgs\| -1.8 V to VDD
     - 5 mV
   * - Id-Vds
     - \|Vgs\| = 1/3, 1/2, 2/3, 5/6 and 1 of VDD
     - \|Vds\| 0 to VDD
     - 10 mV
   * - Cgg-Vgs
     - Vds = 0, 10 mV AC on the gate at 100 MHz
     - \|Vgs\| -0.5 V to VDD
     - 5 mV

The devices and geometries are those of config/default.toml (nfet_01v8 and
nfet_01v8_lvt at 0.65/0.15, pfet_01v8 and pfet_01v8_hvt at 1.00/0.15,
nfet_g5v0d10v5 at 1.00/0.50 and 5 V), with ad = as = 0.29 W and
pd = ps = 2 (W + 0.29).

2 Extraction
============

Four threshold voltages are taken at every temperature, so that the methods
can be compared as the cryogenic FD-SOI thesis compares them (*Advanced DC and
RF electrical characterisation of passive and active components in 28nm-FDSOI
technology at cryogenic temperature*, section 4.2). Every figure of the linear
sweep is taken on the source current.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Symbol
     - Method
   * - Vth_cc
     - Constant current Id = s Ispec on the linear sweep, with
       Ispec = 2 n Ut\ :sup:`2` beta, n = SS / (Ut ln 10) and beta from the
       Y-function slope squared over Vds (thesis, section 4.2.2, equations 4.4
       to 4.6). The share s is 0.608 in saturation. At 50 mV the thesis notes
       that the criterion must be adapted, so s is 0.608 less the reverse
       current of the drain end, whose charge follows from the charge-based EKV
       relation 2 (q_s - q_d) + ln(q_s / q_d) = Vds / Ut. This gives s = 0.48
       at 25 C.
   * - Vth_sd
     - Maximum of d2Id/dVgs2 on the linear sweep (thesis, section 4.2.2.1).
   * - Vth_cd
     - Maximum of dCgg/dVgs, with Cgg = \|Im(Ig)\| / (2 pi f Vac) (thesis,
       section 4.2.2.2, equations 4.7 and 4.8). On these models it marks the
       threshold of the charge equations (section 6).
   * - Vth_le
     - Zero-current intercept of the tangent at maximum gm on the linear sweep
       (*Hot-carrier stress and scalable cryogenic SPICE models of 32 nm SOI
       nFETs*, section 3.4), with no Vds/2 term.

Derivatives use a centred five-point stencil, and each maximum is refined by a
parabola through its three highest samples. The stencil of Vth_sd always spans
samples about 5 mV apart, so that a finer sweep gives the same value. A
maximum on the first or last usable sample stops the step.

SS is the least dVgs/dlog10(Id) on the linear sweep over a window of currents.
The window starts at the larger of ten times the current at the first gate
bias (Vgs = -1.8 V) and the current floor of section 3, and it ends at
Id(Vth_cc) / 1000, which keeps it out of moderate inversion. The start is the
floor on every device, corner and temperature of the runs in section 7. Vth_cc
needs n from SS, so the two are taken again until the top of the window moves
by less than 0.1%. Each sample takes the largest local swing of itself and its
two neighbours before the least is found, because one sample's convergence
error at reltol 1e-3 pulls the stencil at two samples (a batch run of
nfet_g5v0d10v5 at -40 C showed 107.3 mV/dec there against 110.4 mV/dec on both
sides). A least value on the first or last sample of the window stands only
where the swing changes by less than 2% over the decade inside that edge,
because the swing is flat there. Otherwise, and for a window that leaves the
sweep, the step stops with the device and temperature.

The window was moved because the local swing of pfet_01v8 is not flat in weak
inversion (at -40 C it is 68 mV/dec at 10 fA and 132 mV/dec at 1 nA). A window
fixed at 100 pA x W/L and ending at Id(Vth_cc) / 10 landed on a different part
of that curve at each temperature. It gave 124.9, 141.6 and 150.9 mV/dec at
-40, 25 and 125 C, a swing that was not monotonic in T, and an n of 2.70, 2.39
and 1.91 that moved Vth_cc of pfet_01v8 by 35 mV to 45 mV.

The n that Vth_cc uses is the one of the least swing in weak inversion, as
equation 4.5 of the thesis defines Ispec on the weak-inversion slope factor.
It is constant in temperature on every device, which the table below gives
from ``make devices`` on config/default.toml (the run of reports/devices.md).

.. list-table::
   :header-rows: 1

   * - Device
     - n at -40 C
     - n at 25 C
     - n at 125 C
   * - nfet_01v8
     - 1.432
     - 1.432
     - 1.432
   * - nfet_01v8_lvt
     - 1.541
     - 1.541
     - 1.541
   * - pfet_01v8
     - 1.447
     - 1.446
     - 1.446
   * - pfet_01v8_hvt
     - 1.311
     - 1.310
     - 1.310
   * - nfet_g5v0d10v5
     - 2.386
     - 2.386
     - 2.386

Ion is \|Id\| at \|Vgs\| = \|Vds\| = VDD. Ioff is the source current at
Vgs = 0 and \|Vds\| = VDD, which is the channel leakage. Ijunction is the bulk
current at the same bias less gmin x \|Vdb\|, the drain-bulk junction current
without the conductance that ngspice places across the junction. The drain
current is not used for Ioff, because at -40 C it is 1.8 pA of gmin
(1e-12 S x 1.8 V) on nfet_01v8, against a source current of 2.8e-16 A.

3 Current floor
===============

A current figure under the floor of 3e-17 A (``extraction.current_floor``) is
written as below_floor in the CSV files and the figure file, and as "< 3e-17"
in the reports, never as a value, because its digits follow gmin. The floor is
the largest source current that a run with gmin 1e-10 S moves by more than 1%
against gmin 1e-12 S, over both Id-Vgs sweeps of the five devices at the ten
temperatures of the default run, rounded up.

The largest such current of each device is given in the following table. The
runs were ngspice 45 batch runs of the deck of section 1 at tt, with the
temperature set by ``option temp``.

.. list-table::
   :header-rows: 1

   * - Device
     - Largest current moved by more than 1% (A)
   * - nfet_01v8
     - 1.10e-17
   * - nfet_01v8_lvt
     - 1.11e-17
   * - pfet_01v8
     - 1.20e-17
   * - pfet_01v8_hvt
     - 1.74e-17
   * - nfet_g5v0d10v5
     - 2.94e-17

Below the floor are Ioff of pfet_01v8_hvt at -55 C to -15 C, and Ijunction of
nfet_01v8 and nfet_01v8_lvt at the lowest temperatures (reports/devices.md).
Ijunction of pfet_01v8 stays at 1.35 pA and that of pfet_01v8_hvt at 1.50 pA
from -55 C to 50 C. It is not gmin, because it is the same with gmin 1e-10 S.

4 Temperature fit and value checks
==================================

\|Vth\|(T) of each method is fitted over the qualified temperatures with the
form of equation 1.7 of the thesis (section 1.2.1.3),
V0 + 2 (kT/q) ln(Neff / ni(T)), with ni(T) from the Varshni band gap. ln Neff
enters linearly, so the fit is a straight line in
(2kT/q, \|Vth\| + (2kT/q) ln ni). A straight line in T is fitted as well. SS
and Ion get straight lines. Probe temperatures (-55 C and 150 C) are swept and
reported with the mark "extrapolated", and are never fitted.

Three value checks stop the step, naming the device, method and value:
dVth/dT of \|Vth\| must be negative in both fits, Neff must lie between 1e15
and 1e20 cm^-3, and the largest residual of the fit must not exceed its bound.
The form has a fixed curvature and the kit's Vth(T) bends the other way, so
residuals of several millivolts are normal. Each bound is set a quarter
above the largest residual over the five corners and the reltol, gmin and
model library variants of config/variants/, rounded up to 0.5 mV. The tnom
variant is left out, because it fails the sign check by design.

The residuals and the bounds set from them are given in the following table,
in millivolts. Each column is ``make devices`` on config/default.toml (tt) or
on the variant of that name, at commit bdffe55 of the corners branch. The ff
run fails the Neff check (section 7), and its residuals are those of the
slopes file that the failed step still writes.

.. list-table::
   :header-rows: 1

   * - Device and method
     - tt
     - ff
     - ss
     - sf
     - fs
     - reltol
     - gmin
     - models
     - Bound
   * - nfet_01v8 Vth_cc
     - 6.59
     - 6.71
     - 6.50
     - 6.67
     - 6.60
     - 6.59
     - 6.59
     - 6.47
     - 8.5
   * - nfet_01v8 Vth_sd
     - 7.87
     - 8.82
     - 7.68
     - 7.88
     - 7.86
     - 7.87
     - 7.87
     - 7.46
     - 11.5
   * - nfet_01v8 Vth_cd
     - 3.02
     - 3.05
     - 3.02
     - 3.03
     - 3.02
     - 3.02
     - 3.02
     - 3.00
     - 4.0
   * - nfet_01v8 Vth_le
     - 6.12
     - 6.64
     - 5.93
     - 6.10
     - 6.12
     - 6.12
     - 6.12
     - 5.42
     - 8.5
   * - nfet_01v8_lvt Vth_cc
     - 5.52
     - 5.57
     - 5.54
     - 5.44
     - 5.68
     - 5.52
     - 5.52
     - 5.65
     - 7.5
   * - nfet_01v8_lvt Vth_sd
     - 6.14
     - 6.42
     - 6.06
     - 6.29
     - 5.98
     - 6.14
     - 6.14
     - 5.79
     - 8.5
   * - nfet_01v8_lvt Vth_cd
     - 3.02
     - 2.95
     - 3.05
     - 2.84
     - 3.10
     - 3.02
     - 3.02
     - 2.99
     - 4.0
   * - nfet_01v8_lvt Vth_le
     - 5.81
     - 6.04
     - 5.73
     - 5.99
     - 5.62
     - 5.81
     - 5.81
     - 5.52
     - 8.0
   * - pfet_01v8 Vth_cc
     - 4.76
     - 4.58
     - 4.83
     - 5.06
     - 4.61
     - 4.76
     - 4.76
     - 4.82
     - 6.5
   * - pfet_01v8 Vth_sd
     - 4.49
     - 4.70
     - 4.30
     - 4.55
     - 4.40
     - 4.49
     - 4.49
     - 4.60
     - 6.0
   * - pfet_01v8 Vth_cd
     - 2.92
     - 2.86
     - 2.95
     - 2.96
     - 2.81
     - 2.92
     - 2.92
     - 2.92
     - 4.0
   * - pfet_01v8 Vth_le
     - 7.61
     - 9.63
     - 6.21
     - 6.47
     - 8.71
     - 7.61
     - 7.61
     - 8.84
     - 12.5
   * - pfet_01v8_hvt Vth_cc
     - 4.17
     - 3.33
     - 4.57
     - 4.54
     - 4.09
     - 4.17
     - 4.17
     - 3.40
     - 6.0
   * - pfet_01v8_hvt Vth_sd
     - 3.63
     - 3.54
     - 3.60
     - 3.71
     - 3.51
     - 3.63
     - 3.63
     - 3.14
     - 5.0
   * - pfet_01v8_hvt Vth_cd
     - 3.06
     - 3.07
     - 3.05
     - 3.07
     - 3.04
     - 3.06
     - 3.06
     - 3.03
     - 4.0
   * - pfet_01v8_hvt Vth_le
     - 5.71
     - 7.39
     - 4.77
     - 5.24
     - 6.36
     - 5.71
     - 5.71
     - 3.54
     - 9.5
   * - nfet_g5v0d10v5 Vth_cc
     - 1.30
     - 1.22
     - 1.38
     - 1.22
     - 1.39
     - 1.30
     - 1.30
     - 1.27
     - 2.0
   * - nfet_g5v0d10v5 Vth_sd
     - 2.18
     - 2.17
     - 2.19
     - 2.16
     - 2.19
     - 2.18
     - 2.18
     - 2.17
     - 3.0
   * - nfet_g5v0d10v5 Vth_cd
     - 2.87
     - 2.65
     - 3.00
     - 2.26
     - 3.07
     - 2.87
     - 2.87
     - 2.87
     - 4.0
   * - nfet_g5v0d10v5 Vth_le
     - 1.81
     - 1.79
     - 1.82
     - 1.77
     - 1.85
     - 1.81
     - 1.81
     - 1.76
     - 2.5

5 Results
=========

The figures below come from ``make devices`` on config/default.toml (tt,
eight qualified temperatures and two probes), whose report is kept as
reports/devices.md. The slopes at 25 C are given in the following table.

.. list-table::
   :header-rows: 1

   * - Device
     - dVth/dT cc (mV/K)
     - dVth/dT sd (mV/K)
     - dVth/dT cd (mV/K)
     - dVth/dT le (mV/K)
     - dSS/dT (mV/dec/K)
     - dIon/dT (%/K)
   * - nfet_01v8
     - -0.471
     - -0.675
     - -0.600
     - -0.695
     - 0.284
     - -0.139
   * - nfet_01v8_lvt
     - -0.365
     - -0.444
     - -0.809
     - -0.506
     - 0.306
     - -0.133
   * - pfet_01v8
     - -2.146
     - -2.232
     - -2.237
     - -2.052
     - 0.287
     - +0.098
   * - pfet_01v8_hvt
     - -1.932
     - -2.010
     - -1.939
     - -1.874
     - 0.260
     - +0.125
   * - nfet_g5v0d10v5
     - -1.037
     - -1.164
     - -1.014
     - -1.216
     - 0.474
     - -0.149

SS now rises steadily with temperature on every device. The Ion of both 1.8 V
p-channel devices rises with temperature at VDD, because their threshold falls
faster than their mobility does. This is the device-level cause of the rise
delays of the svt cells falling with temperature in doc/characterisation.rst.

Neff of pfet_01v8 lies between 1.33e15 and 3.89e15 cm^-3 over the four
methods, within a factor of 1.4 of the window's lower edge.

6 Capacitance threshold
=======================

Vth_cd lies 106 mV to 235 mV below the three current methods on the 1.8 V
devices and about 400 mV below on nfet_g5v0d10v5, while the cryogenic FD-SOI
thesis finds its methods within about 90 mV of each other (section 4.2.2.3,
tables 4.3 and 4.4). The offset belongs to the models. The sky130 cards use
capMod = 2, whose charge equations have a gate overdrive of their own, with
the transition placed at Vth + VOFFCV and widened by NOFF. Neither parameter
enters the drain current. The bins swept here carry VOFFCV between -0.107 V
and -0.410 V, so the maximum of dCgg/dVgs marks the threshold of the charge
model, about \|VOFFCV\| below that of the current model. The drain current
there is 3 to 70 times lower than at Vth_cc on the 1.8 V devices and 130 to
5400 times lower on nfet_g5v0d10v5. The extraction is kept as it is. VOFFCV
has no temperature term, so the offset changes by less than 3.5 mV from
-40 C to 125 C and moves dVth/dT of Vth_cd by less than 0.025 mV/K.

The deck does not contribute to the offset. The maximum moves by less than
0.01 mV between 1 MHz and 1 GHz, so the 50-ohm body network of the models
(rbodymod = 1) plays no part. The overlap, fringe and junction parts are flat
through the transition and move the maximum by at most 0.5 mV against the
model's own intrinsic cgg. dCgg/dVgs has a single maximum on every device.

The figures come from ngspice 45 batch runs made for this comparison. Each
run used the netlist of spice/device_sweep.sp at tt with the options of
config/default.toml, drove the gate with 10 mV AC at Vds = 0 from
Vgs = -0.5 V to VDD in 5 mV steps, and took Cgg as \|Im(Ig)\| / (2 pi f Vac).
The comparison runs set VOFFCV to zero with ``altermod``, which leaves every
drain current unchanged. The values at 25 C are given in the following table,
in volts. Vth_cc, Vth_sd and Vth_le are those of the run before the swing
window of section 2 was moved, so Vth_cc of pfet_01v8 is 45 mV above its
present value.

.. list-table::
   :header-rows: 1

   * - Device
     - VOFFCV
     - Vth_cc
     - Vth_sd
     - Vth_le
     - Vth_cd
     - Vth_cd, VOFFCV = 0
   * - nfet_01v8
     - -0.173
     - 0.7556
     - 0.7715
     - 0.7639
     - 0.6294
     - 0.8008
   * - nfet_01v8_lvt
     - -0.170
     - 0.6841
     - 0.6844
     - 0.6768
     - 0.4987
     - 0.6664
   * - pfet_01v8
     - -0.107
     - 0.7841
     - 0.7589
     - 0.7685
     - 0.6532
     - 0.7595
   * - pfet_01v8_hvt
     - -0.138
     - 0.8802
     - 0.8820
     - 0.8877
     - 0.7492
     - 0.8854
   * - nfet_g5v0d10v5
     - -0.410
     - 0.8717
     - 0.8640
     - 0.8570
     - 0.4584
     - 0.8642

With VOFFCV set to zero, the four methods lie within 69 mV of each other at
-40 C, 25 C and 125 C on every device. The widest spread is that of
nfet_01v8_lvt at 125 C, whose Vth_cd falls by 0.81 mV/K against 0.36 to
0.51 mV/K for its current methods with or without VOFFCV. That difference was
not traced further. The order of the methods is not that of the thesis
either, because Vth_cd is the highest of the four on nfet_01v8 and the lowest
on nfet_01v8_lvt once VOFFCV is zero.

7 Process corners
=================

7.1 Swing window at ff and fs
-----------------------------

With the Id-Vgs sweeps starting at -0.6 V, the step stopped on pfet_01v8 at ff
and 150 C, where the least swing lay on the window base and the swing changed
by 3.2% over the decade inside it, and at fs and 125 C with 2.15%. The current
at the first gate bias is the channel current, because the linear sweep is read
at the source. In a batch run of the deck of section 1 at ff and 150 C, the
source current at Vgs = -0.6 V is 5.5e-13 A, the model's GIDL and GISL
currents there are below 1e-23 A, and the 4.3e-11 A of the drain junction
flows in the drain and bulk only. The base therefore sat on the channel
current itself. Below it the swing keeps falling, from 126 mV/dec at 5.5e-12 A
to a flat 124.1 mV/dec near 2e-15 A (Vgs = -0.9 V), and it rises again towards
the bottom of the sweep (125.8 mV/dec at 3e-17 A).

The sweeps now start at -1.8 V. The window base then lies at the current floor
of section 3 on every device, corner and temperature, and the least swing of
pfet_01v8 lies inside the window at both corners. The least swing of each
window start is given in the following table. It comes from ngspice 45 batch
runs of the five devices at each corner with the options of
config/default.toml, swept in 5 mV steps, with the window top taken at
Id(Vth_sd) / 1000 as in the first pass of the step.

.. list-table::
   :header-rows: 1

   * - Device, corner, T
     - From -0.6 V (mV/dec)
     - From -1.2 V (mV/dec)
     - From -1.8 V (mV/dec)
   * - pfet_01v8, ff, 125 C
     - 117.65, on the base (1.7%)
     - 116.73
     - 116.73
   * - pfet_01v8, ff, 150 C
     - 126.12, on the base (3.2%)
     - 124.10
     - 124.10
   * - pfet_01v8, fs, 125 C
     - 115.43, on the base (2.1%)
     - 114.23
     - 114.23
   * - pfet_01v8, fs, 150 C
     - 123.88, on the base (4.0%)
     - 121.44
     - 121.44

A start at -1.2 V reaches the same values, but leaves the base at up to
9e-17 A at 150 C, above the floor. From -1.8 V the largest first current of a linear
sweep is 9.3e-19 A (sf) over the eight device runs of sections 4 and 7.2, read
from their cached vectors, so ten times it stays under the floor of 3e-17 A.
The unit tests DeviceSwing.PfetFf150C* and DeviceSwing.PfetFs125C* keep both
sweeps (tests/cases/devices) and check that the window stops from -0.6 V and
holds the least value inside from -1.8 V.

The change at tt was measured by ``make devices`` on config/default.toml at
commit 2f2017f (sweeps from -0.6 V) and at commit bdffe55 (from -1.8 V). Of
the figures of each temperature only SS, n and Vth_cc move, on pfet_01v8 from
50 C up and on nfet_01v8_lvt from 75 C up. The largest change of every figure
kind is given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest change
     - Where
   * - Vth_cc
     - -0.86 mV (-0.37 mV in the qualified range)
     - pfet_01v8, 150 C (125 C)
   * - Vth_sd, Vth_cd, Vth_le
     - none
     - every device and temperature
   * - SS
     - -0.81 mV/dec (-0.36 mV/dec in the qualified range)
     - pfet_01v8, 150 C (125 C)
   * - n
     - -0.0097 (-0.0045 in the qualified range)
     - pfet_01v8, 150 C (125 C)
   * - Ion, Ioff, Ijunction, Cgg
     - none
     - every device and temperature
   * - dVth/dT of Vth_cc
     - -0.0018 mV/K (-2.1438 mV/K to -2.1456 mV/K)
     - pfet_01v8
   * - Neff of Vth_cc
     - -1.0% (2.284e15 cm^-3 to 2.260e15 cm^-3)
     - pfet_01v8
   * - dSS/dT
     - -0.0017 mV/dec/K (0.2884 to 0.2866)
     - pfet_01v8
   * - Largest residual of Vth_cc
     - -0.07 mV (4.84 mV to 4.76 mV)
     - pfet_01v8

A figure given as unchanged agrees in all nine written digits. Every residual
bound of section 4 comes out as before when its rule is applied to the new
runs.

7.2 Device runs at every corner
-------------------------------

Each corner was run by ``make -k -j 4 devices`` on config/default.toml and on
config/variants/ff.toml, ss.toml, sf.toml and fs.toml at commit bdffe55, on four
cores shared with other work. The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wall time (s)
     - Result
   * - tt
     - 18
     - pass
   * - ff
     - 14
     - The report stops on the Neff window of pfet_01v8 (Vth_sd
       8.676e14 cm^-3, Vth_cd 7.000e14 cm^-3)
   * - ss
     - 15
     - pass
   * - sf
     - 19
     - pass
   * - fs
     - 16
     - pass

The Neff check that stops ff is on Vth_sd and Vth_cd, which do not depend on
the swing window. They fall by 2.31 mV/K and 2.35 mV/K at 25 C, the steepest
of any corner, and the form of section 4 turns a steeper fall into a lower
Neff. The window of 1e15 to 1e20 cm^-3 is kept, so the ff run stands as a
failed value check. The Neff of pfet_01v8 at every corner is given in the
following table, in cm^-3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vth_cc
     - Vth_sd
     - Vth_cd
     - Vth_le
   * - tt
     - 2.26e15
     - 1.37e15
     - 1.33e15
     - 3.89e15
   * - ff
     - 1.53e15
     - 8.68e14
     - 7.00e14
     - 4.62e15
   * - ss
     - 3.08e15
     - 2.02e15
     - 2.27e15
     - 3.88e15
   * - sf
     - 2.05e15
     - 1.23e15
     - 1.34e15
     - 1.92e15
   * - fs
     - 2.41e15
     - 1.48e15
     - 1.30e15
     - 1.02e16

Every other device has a Neff of at least 2.6e15 cm^-3 at every corner.

7.3 CI sample at every corner
-----------------------------

The whole flow was run on the CI sample at each corner by
``make -k -j 4 products`` on a configuration with ``base`` set to
config/ci.toml and ``[models] corners`` set to the corner alone, at commit
bdffe55, which gave the wall times below. The configurations are kept as
config/variants/ci_CORNER.toml, and they were run again at commit 4e8900c with
``CHECKS=flag``, which gave the steps that stop in the table. The kit cells
stayed at their shipped tt_025C_1v80. At every corner every other step
passed, which covers the tables with their checks, the unseen-point gate
(every side state within its bound), the Liberty libraries at -40 C, 25 C and
125 C, the derate with its OpenSTA check, the timed-path gate (largest error
+6.37%, svt at ff and 125 C, commit bdffe55) and the kit library. The steps
that stop are given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wall time (s)
     - Step that stops
     - Message
   * - ff
     - 507
     - Device report
     - pfet_01v8 Neff on Vth_sd 8.866e14 cm^-3 and on Vth_cd 7.074e14 cm^-3,
       outside 1e15 to 1e20 cm^-3 (three qualified temperatures)
   * - ss
     - 474
     - None
     - 
   * - sf
     - 482
     - Inversion report
     - 4 misses of the D gate, on the A->Y and B->Y rise arcs of both NOR2
       cells at 0.90 V, from +148.63 ps to +168.23 ps against 77 ps
   * - fs
     - 488
     - None
     - 

The D bound of the inversion gate (doc/inversion.rst, section 5.1) is a fixed
77 ps. At sf the NOR2 rise arcs take 39 ns to 44 ns at -40 C and 0.90 V, and
the solver's D there lies 0.38% of it above that of ngspice. The
root count and root gates pass at every corner. The D bound is not widened,
so these stay misses of the gate.

At commit bdffe55, before the refinement of the missing intervals,
uftex__inv_lvt A->Y missed the arcs bound at sf and -40 C by 1.113 times. With
that arc on a scratch pending list given to ``uftex liberty --pending``, the
liberty step wrote uftex__sf_n40C_1v80 without uftex__inv_lvt, and the rest of
the sf flow ran (11 s). Two steps then stop on
that library. The derate check finds no cell_rise, rise_transition, cell_fall
or fall_transition of uftex__inv_lvt A->Y, and ABC cannot map the lvt family
without an inverter ("The current library is not available"). The five other
mappings of sf lie within 3.2% of ngspice.

The sf libraries take the header of sky130_fd_sc_hd__tt_025C_1v80 and say so
in their comment, for example in uftex__sf_025C_1v80.lib:

.. code-block:: text

   Units, thresholds, slew derate, voltage map, process and tree type are read from
   sky130_fd_sc_hd__tt_025C_1v80 of the installed sky130_fd_sc_hd.
   The kit ships no sf library, so that header stands in.

Their nom_voltage, voltage_map and operating_conditions give the 1.8 V of the
run, and nom_process is the 1.0 of that header.

8 Checks
========

The planted faults of this step are two [[fault]] entries of
signoff/uftex.toml. Each patch rebuilds the tool and redoes the sweeps of
nfet_01v8 on the CI sample, and the fits of that device must then fail with
"value check failed".

.. list-table::
   :header-rows: 1

   * - Fault
     - Effect on the CI sample
   * - vth_slope_sign (slope of the fit written with its sign flipped)
     - dVth/dT of every method reads positive
   * - tnom_only (temperature through ``option tnom`` alone)
     - Vth_sd, Vth_cd and Vth_le equal at every temperature, and Vth_cc rises
       because its criterion still follows Ut

Vth_le, Vth_sd, SS, Ion and Ioff of nfet_01v8 and pfet_01v8 at 25 C are
compared in tests/crosscheck with two batch decks of their own
(tests/crosscheck/device_nfet.sp and device_pfet.sp), run by ``ngspice -b``,
which take derivatives as differences between devices 10 mV apart and read
signed currents. The bounds are 2 mV for Vth_sd, 1 mV for Vth_le, 1% for SS,
0.5% for Ion and 0.2% for Ioff, each tight enough to catch a doubled gate
axis, a factor of 2 or a current read at the drain instead of the source.
