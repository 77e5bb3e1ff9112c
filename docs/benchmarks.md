# Benchmarks

This page is written by `scripts/benchmark.tcl` (`make benchmark`). The figures below come from one run at commit 5ac7891, on a machine where `nproc` gives 8.

## Device sweeps and fits

Each row runs the sweeps of all 21 corners of `signoff/lowpass.limits.toml` for the 32 device variants of `models/devices.tcl`. The fit runs in one process after the sweeps. The last row starts ngspice once for every corner and variant and runs no fit, so it is compared with the sweeps alone.

| Sessions | ngspice starts | Workers | Sweep (s) | Fit (s) | Sweep and fit (s) |
|---|---|---|---|---|---|
| one session a corner | 21 | 2 | 352.0 | 17.9 | 369.9 |
| one session a corner | 21 | 8 | 117.0 | 22.0 | 138.9 |
| one session a corner and variant | 672 | 8 | 493.4 | not run | |

With 8 workers, one session a corner and variant took 4.2 times as long as one session a corner.

## Filter sign-off

Each row runs `signoff run signoff/lowpass.toml -j WORKERS` after `make`. The run holds the leaf cells' DRC, LVS and extraction, the proof bench at 21 corners of three bias sets each, 120 single-set mismatch runs and the `factor_four` fault. The plan gives the filter's sign-off 30 minutes of CI on 2 cores.

| Workers | Sign-off (s) | Verdict |
|---|---|---|
| 2 | 253.0 | SIGNOFF OPEN |
| 8 | 63.4 | SIGNOFF OPEN |

## CI on 2 cores

This section is written by `scripts/ci-time.tcl`. It ran `.ci/run` on a clean clone of commit 0702281, pinned to cores 0 and 1 with `taskset` (so `nproc` gives 2), with an empty HOME. The whole run took 2566 s (42.8 min) and exited 0. The plan gives CI 60 minutes on 2 cores.

| Step | Started at (s) |
|---|---|
| make | 0 |
| make test | 628 |
| work tree unchanged by the build | 912 |
| signoff run signoff/lowpass.toml | 912 |
| open items in signoff/pending | 2566 |
| exit 0 | 2566 |

The sign-off's last line was `SIGNOFF OPEN lowpass (not signed off): 5 passed; open: spec; not applicable: lock, lef, goals`.
