# Benchmarks

This page is written by `scripts/benchmark.tcl` (`make benchmark`). The figures below come from one run at commit 7c5334a with uncommitted changes, on a machine where `nproc` gives 8.

## Device sweeps and fits

Each row runs the sweeps of all 21 corners of `signoff/lowpass.limits.toml` for the 32 device variants of `models/devices.tcl`. The fit runs in one process after the sweeps. The last row starts ngspice once for every corner and variant and runs no fit, so it is compared with the sweeps alone.

| Sessions | ngspice starts | Workers | Sweep (s) | Fit (s) | Sweep and fit (s) |
|---|---|---|---|---|---|
| one session a corner | 21 | 2 | 62.1 | 15.8 | 78.0 |
| one session a corner | 21 | 8 | 16.1 | 16.0 | 32.1 |
| one session a corner and variant | 672 | 8 | 516.9 | not run | |

With 8 workers, one session a corner and variant took 32.0 times as long as one session a corner.

## Filter sign-off with the proof rows

`signoff run signoff/lowpass.toml` with the proof bench (21 corner runs of three bias sets, about 4 s each, and 120 single-set mismatch runs, about 1.3 s each) and the `factor_four` fault took 52 s on this machine with `nproc` workers (8) at commit 9db8a34. `signoff run signoff/lowpass.toml --only spec -j 2` took 128 s for the same 141 proof runs. The plan gives the filter's sign-off 30 minutes of CI on 2 cores.
