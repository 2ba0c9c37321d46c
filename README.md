<!--
  ============================================================================
   README.md  UFTEX temperature regression bench
  ============================================================================
-->
# UFTEX

UFTEX is a temperature regression bench for the sky130 process. It runs the kit's device models of five transistor flavours in ngspice from -40 C to 125 C, builds current and charge tables from them, runs its own table-model transient solver on the project cells, and characterises the cells (svt and lvt flavour pairs) in ngspice, so that a library or timing engineer can see which devices and cells moved with temperature when the model files, the ngspice options or the corner set change. It writes one NLDM Liberty per corner and temperature from its own ngspice runs, with the header (units, thresholds, slew derate, voltage map and operating conditions) read from the shipped sky130_fd_sc_hd library of the same process corner.

The bench is one C++17 program, `uftex`, driven by a Makefile. Each job is one process with one libngspice session that loads the model library once, and `make -j` runs the jobs side by side.

## 1. Commands

The two commands below do all of the set-up on a fresh machine of the project's kind once the packages of section 3 are installed (`.ci/run` installs them).

| Command | What it does |
|---|---|
| `make` | Builds `uftex` and runs the main job on the embedded default, config/default.toml, into build/default/: device sweeps and fits, device tables with their checks, the solver study, the unseen-point gate, the inversion supplies and the cell libraries |
| `make check` | Runs the unit tests, the CI sample (config/ci.toml, into build/ci/) with its cross-checks, and `signoff run` on every configuration directly under signoff/; prints signoff/pending first and a closing `N passed, N failed` line, in which a skipped test counts as failed |

`make release-check` runs `make` and then `signoff run --release` on every configuration under signoff/release/, and writes the verdicts to reports/release-check.md.

`uftex diff A B` compares two runs figure by figure (doc/diff.rst). A and B are configurations, which make runs into build/STEM with the value checks flagged, or figure files. It prints every figure that moved beyond its tolerance in config/tolerances.toml, or that is added, removed or flagged, with its name, both corners, both values, the change and the tolerance, and exits with 0 when nothing moved, 1 when something moved and 2 when a run or an input failed. For example `build/cmake/uftex diff config/ci.toml config/variants/ci_ff.toml`. `make check` diffs the CI sample's figures against tests/cases/baseline/figures.csv, which tests/cases/baseline/generate.sh writes, and fails on any change.

A run's outputs are listed in the following table.

| Path under the build folder | Content |
|---|---|
| devices/CORNER/DEVICE.csv | Vth by four methods, SS, Ion, Ioff (source current), Ijunction (drain-bulk current less gmin) and Cgg of one device at every temperature; a current under extraction.current_floor is written below_floor |
| devices/CORNER.csv, slopes.CORNER.csv, devices.CORNER.md | Per-corner table, temperature slopes and report |
| reports/vth.CORNER.png | Vth(T) of every device and method |
| tables/DEVICE/CORNER/T=T.bin | Channel current, charge and junction current table of one device at one temperature, with its grid and cache key; the probes are built when the study is enabled and are not checked |
| gate/CORNER.csv, gate/solver.CORNER.md | Unseen-point gate: solver against direct ngspice at every point of tests/cases/unseen_points.csv (the ci subset for the CI sample), with the worst error of each cell and arc; a miss fails the step, and reports/solver.md is the copy from make on config/default.toml |
| inversion/CORNER/ENGINE.FAMILY.csv, reports/inversion.md, reports/inversion.CELL.png | D = delay(125 C) - delay(-40 C) of every arc over the study supplies from the solver and from ngspice, the roots by bisection and the three inversion gates (a miss fails the step); the committed reports/inversion.md is the copy from make on config/default.toml |
| study/CORNER.csv | Solver delay and slew of every cell, arc, output edge and side state, and the slowest, at the reference condition over the study supplies and every qualified and probe temperature, with the extrapolation mark |
| reports/study.md, reports/study.CELL.png | D = delay(125 C) - delay(-40 C) at the end supplies, delay over temperature per cell, and a plot of delay against temperature with one curve per supply |
| tables/check.DEVICE.CORNER.csv, tables/tables.CORNER.md | Worst errors of the table checks, and their report |
| lib/uftex__CORNER.lib | NLDM Liberty, for example uftex__tt_025C_1v80.lib, with a scaling_factors temperature derate per cell and an operating_conditions group for every library temperature |
| lib/derate.csv, reports/derate.md | Measured ratio value(T) / value(25 C) of each cell and table kind at the reference condition, the fitted linear derate and its residual, with the extrapolation mark |
| char/CORNER/CELL.reference | Delay and transition of every arc at the reference condition, the input of the derate |
| lib/derate_sta.csv, sta/derate.CORNER.log | OpenSTA's value of each fitted arc from the 25 C library under the operating_conditions of every other qualified temperature and from that temperature's own library, with the difference; the OpenSTA log of the check |
| sta/LIBRARY/FAMILY/ | adder4 mapped by Yosys to one family (mapped.v), OpenSTA's paths longest first (path.csv), the SDF and its read-back, and the logs of both tools; the kit cells of a kit library are the family kit |
| paths/LIBRARY/FAMILY.csv, paths/CORNER.csv, reports/paths.md | Longest sensitised path of each mapping simulated at transistor level in ngspice against its STA delay, and the timed-path gate (10%) of each process corner and of each kit corner |
| verilog/CELL.v | Functional model with a specify block of the reference-condition delays |
| kit/lib/uftex_hd__CORNER.lib | The six sky130_fd_sc_hd kit cells of [kit] cells characterised from the kit's own netlists at a shipped corner of [kit] corners, with the kit library's header and cell names; every value is from the project's own ngspice runs and the area is the kit LEF's macro size |
| reports/kit.md, reports/kit/*.png | Kit-cell error against the kit's tables and against signoff's ngspice per corner and cell, with histograms (uftex kit-report on the signoff run of signoff/kit.toml, after make check and make release-check) |
| char/CORNER/CELL.figures.csv | Every figure of a cell, with the delay and slew of each arc at the comparison points of [liberty.comparison] |
| char/CORNER/CELL.arcs | Worst centre interpolation error of each arc as a share of the arcs bound; an arc above 1 is left out of the library and must stand on signoff/pending |
| char/CORNER/CELL.timing | Points, ngspice analyses, cache hits and times of one characterisation job (one cell at one corner and temperature) |
| figures.csv | Every figure of the run (name, corner, value, unit, temperature, extrapolation mark, flag of a failed value check, run), which the regression diff reads |
| devices/checks.CORNER.txt | The value checks of the device fits that failed; make stops on them, a diff run (CHECKS=flag) flags their figures |
| config.resolved.toml | The configuration after its base files were applied |
| stamps/STEP.stamp | Configuration keys that one step reads and the digest of the model files; rewritten only when they change, so that make reruns only that step |
| cache/ | Raw ngspice vectors keyed by deck, command sequence, ngspice version and included files |
| runs/JOB/log | Log of each job |

## 2. Sign-off

Sign-off is the machine's `signoff` command (read `signoff help`), configured in signoff/uftex.toml and signoff/kit.toml for the CI sample and in signoff/release/uftex.toml and signoff/release/kit.toml for every library of the default run. The project writes no check of its own for what that command judges. Only a last line of `SIGNOFF PASS` is signed off. Figures and parts that are not met or not built yet stand in signoff/pending, one row each with its reason, and `make check` prints that list.

## 3. Tools and packages

UFTEX needs the tools in the following table.

| Tool | Version | Source |
|---|---|---|
| ngspice and libngspice (with sharedspice.h) | 45 | machine image (/usr/local); Debian serves only 44.2, so `.ci/run` stops when 45 is missing |
| signoff | as installed | machine image; the project's sign-off |
| OpenSTA (`sta`) and Yosys | as installed | machine image |
| sky130A PDK with sky130_fd_sc_hd | as installed | $PDK_ROOT, /opt/pdk when unset |
| CMake, Ninja, g++, make, pkg-config | Debian 13 | apt |
| Eigen 3, toml++, GoogleTest, gnuplot | Debian 13 | apt (libeigen3-dev, libtomlplusplus-dev, libgtest-dev, gnuplot-nox) |

The build uses -O2 and never -march=native, because gcc 12.2 miscompiles under it on some hosts.

## 4. Layout

The repository is laid out as the following table shows.

| Path | Content |
|---|---|
| src/ngspice/ | Shared-library session, deck rendering, result cache |
| src/device/ | Device sweeps, Vth, SS, Ion and Ioff extraction, temperature fits |
| src/table/ | Device tables of current and charge, lookup, checks and table3D playback |
| src/solver/ | Cell netlist reader, table-model transient solver (Newton on trapezoidal charge steps), edge measurements |
| src/char/ | Function and arc finding, measurements, characterisation jobs |
| src/liberty/ | Kit header reader, table lookup, Liberty writer, temperature derate and its OpenSTA check |
| src/sta/ | Yosys mapping and OpenSTA timing of the test design, SDF read-back, path file |
| src/paths/ | Mapped-netlist reader, sensitising vectors, transistor-level path simulation and gate |
| src/kit/ | Kit-cell netlist and LEF readers, shipped corners of the kit, histogram statistics |
| src/config/ | TOML configuration with base files |
| src/regress/ | Figure files, tolerances, corner pairing, the regression diff and the pending list |
| src/report/ | Number formats shared by the Markdown reports |
| spice/ | Deck templates |
| sta/ | Yosys and ABC scripts, OpenSTA Tcl of the timing and of the derate check |
| cells/ | Project cell netlists and functional Verilog |
| config/ | Embedded default, the CI sample, the variants of the corners and options of the default run and of the CI sample (config/variants/), the figure kinds and their tolerances with the generator that measures them |
| signoff/ | signoff configurations of the CI sample (directly under signoff/) and of the release (signoff/release/), and the pending list |
| tests/unit/, tests/crosscheck/, tests/cases/, tests/fixtures/ | Unit tests, second-simulation checks on the CI sample, own inputs, inputs taken from elsewhere |
| doc/ | Device data (devices.rst), device tables (tables.rst), solver (solver.rst), inversion supply (inversion.rst), characterisation method and results (characterisation.rst), mapping, STA and timed paths (paths.rst), kit cells against the shipped tables (kit.rst), regression diff (diff.rst), design review table (design_review.rst) |
| reports/ | Reports of the runs that the documents quote |
| bench/ | Benchmarks of the budget of a step (devices, tables, liberty, kit) and of the solver against ngspice (solver) |
| tests/faults/ | Planted-fault patches and the scripts that rebuild and check one device or one library |
