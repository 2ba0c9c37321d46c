# Release check

Written by tests/release_check.sh (make release-check) on 2026-12-21 from the libraries of run make on config/default.toml at commit 9fd1ffa.
Each configuration under signoff/release/ was run whole with signoff run --release, and only SIGNOFF PASS is signed off.

## 1. Verdicts

The last line of each run is given in the following table.

| Configuration | Verdict |
|---|---|
| signoff/release/kit.toml | SIGNOFF PASS kit: 4 passed; not applicable: lock, spec, rebuilt, goals, faults |
| signoff/release/uftex.toml | SIGNOFF PASS uftex: 3 passed; not applicable: lock, reference, spec, rebuilt, goals, faults |

## 2. signoff/release/kit.toml

The check lines of the run are given below as signoff printed them, less the N/A line of the lock check,
which names a folder outside the project.

```
N/A   spec         the configuration has no [[spec]] row or [[bench]]
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  liberty      132 of 132 items passed, 4 s
        note: arcs that the library leaves out: sky130_fd_sc_hd__mux2i_1 (S rise to Y fall, S fall to Y fall and 2 more)
PASS  logic        36 of 36 items passed, 10 s
PASS  reference    6 of 6 items passed, 29 s
PASS  arcs         860 of 860 items passed, 31 s
        note: compared only roughly, so a tighter bound is the project's to prove: capacitance, leakage, energy
N/A   goals        no [[goal]] has a bound
N/A   faults       no [[fault]] is listed for this run
SIGNOFF PASS kit: 4 passed; not applicable: lock, spec, rebuilt, goals, faults
```

## 3. signoff/release/uftex.toml

The check lines of the run are given below as signoff printed them, less the N/A line of the lock check,
which names a folder outside the project.

```
N/A   spec         the configuration has no [[spec]] row or [[bench]]
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  liberty      182 of 182 items passed, 2 s
N/A   reference    corner tt_n40C_1v80 was not compared: the kit ships none of its cells at tt, 1.8 V, -40 C; corner tt_n15C_1v80 was not compared: the kit ships none of its cells at tt, 1.8 V, -15 C; corner tt_000C_1v80 was not compared: the kit ships none of its cells at tt, 1.8 V, 0 C; corner tt_025C_1v80 was not compared: the kit ships none of its cells at tt, 1.8 V, 25 C; corner tt_050C_1v80 was not compared: the kit ships none of its cells at tt, 1.8 V, 50 C; corner tt_075C_1v80 was not compared: the kit ships none of its cells at tt, 1.8 V, 75 C; corner tt_100C_1v80 was not compared: the kit ships none of its cells at tt, 1.8 V, 100 C; corner tt_125C_1v80 was not compared: the kit ships none of its cells at tt, 1.8 V, 125 C; no table was compared with the kit's
PASS  logic        96 of 96 items passed, 8 s
        note: run with the configured netlist: uftex__inv_svt, uftex__nand2_svt, uftex__nor2_svt, uftex__inv_lvt, uftex__nand2_lvt, uftex__nor2_lvt
PASS  arcs         928 of 928 items passed, 16 s
        note: compared only roughly, so a tighter bound is the project's to prove: capacitance, leakage, energy
N/A   goals        no [[goal]] has a bound
N/A   faults       no [[fault]] is listed for this run
SIGNOFF PASS uftex: 3 passed; not applicable: lock, reference, spec, rebuilt, goals, faults
```
