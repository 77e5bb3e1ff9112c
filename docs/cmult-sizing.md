# Capacitor multiplier sizing

`susize size cmult` sizes the circuit that the multiplier study chose (`docs/cmult-study.md`) from the fitted device model, and `susize predict` gives the figures that the proof bench compares with ngspice. This page describes the model and the rules, and gives the result. Every figure below comes from `tclsh scripts/cmult-report.tcl tt_027C_0v80 ss_n40C_0v72 ff_085C_0v88`, `make sizes` or `signoff run signoff/lowpass.toml` at commit 6fe14b6, unless it says otherwise.

## The model

The first OTA senses the capacitor current i at Y with a DTMOS follower whose gate and body sit on REF, so its source conductance is Gm1 = I1/UT, with I1 = IB1/2. The current reaches the first output through the follower's drain, where the load, a stack of two nfets with their bodies on their own sources, has a conductance of I1/(n·UT). The second OTA's pair turns the first output into a differential current, and the third OTA's pair, pfet mirrors and nfet mirror return the product to X. With each OTA's Gm taken as the current of one output over the differential input, the multiplication factor is that of the reference document "An Electronically Tunable Low Power Low Pass Filter Employing Capacitor Multiplier for Biomedical Applications", section 2:

k = 4·Ro1·Ro2·Gm2·Gm3

Ro1 is the parallel of the load's source conductance, its drain conductance from the fitted Early voltage and the junction conductance of the second pair's gates. Ro2 adds the second pair's own drain conductance. Because the second and third pairs have their bodies on their common sources, their gates carry no junction, and k ≈ c·IB3/IB1 with c = n_load1·n_load2/(n_pair2·n_pair3), near 1.

Two effects that the study did not see take their share of Gm3:

- The third OTA's pfet mirrors are DTMOS with each mirror's well on its gate, so both source junctions of a mirror feed its diode node. At sf_085C_0v72 they carry about half of the mirror's current, and the output copies only the channel's share of a signal current.
- A pair whose drain keeps only a few UT adds I·e^(−VDS/UT)/(UT·(1 − e^(−VDS/UT))) of drain conductance to the node it drives. The model reads the drain voltages from its own operating point, which solves every stack from the EKV fits, the loops' replicas and the corner's supply.

The impedance at X is Z = (1 + sC/Gm1)/(sC·(1 + k(s))), where k(s) carries the poles of the first and second outputs, the pfet mirror diode and, for half of the current, the nfet mirror diode, each from the fitted capacitances. The cut-off of the first-order low-pass of R and the multiplier is fc = 1/(2π·k·R·C). The loop whose phase margin the sizing checks is R·k(s)·sC/(1 + sC/Gm1), the admittance that the multiplied current adds at X.

The input noise of that low-pass is 4kTR plus R² times the short-circuit noise current at X, integrated from 0.5 Hz to fc. The current sums every OTA through its own transfer: the sinks, loads and replica branch of the first OTA and the second OTA's loads times k, the second pair's input noise divided by Ro1 and times k, and the third pair and the mirrors directly. Each device's drain noise is st·gm + sf·gm²/f^ef from the fits, with the thermal coefficient taken at the device's current (below). The γ = 1/(2κ) of the plan would give the kit's thermal noise only at some currents, so the fitted coefficient is used instead.

## The rules

`designs/cmult/targets.tcl` holds the start sizes and the targets. The rules run twice, because new sizes move the bias a little.

| Rule | What it sets |
|---|---|
| IB3 | the least x1 = Gm1·k·R over the corners reaches 2, with k taken without the wells' share and the pairs' drain conductance, which the checks report |
| IB1 | the cut-off of each bias set at tt_027C_0v80 (2.35, 15 and 94 Hz) |
| First bias reference and sinks | 20 um devices, and the widest width that keeps the mirror error within half its limit at every corner |
| Matched devices | area grown until the 3σ DC shift meets 0.95 of its limit; width and length grow alike so that the current density stays, and a density device stops at the 20 um length bin |

## Result

The sizes and bias sets are in `designs/cmult/sizes.tcl` and `designs/cmult/bias.tcl`. IB3 is 6.4 nA, IB2 0.2 nA, and IB1 is 27.5 pA, 176 pA and 1.10 nA for the lowest, middle and highest sets. The transistors' gate area is 5,618 um² against 2,045 um² for the study's hand sizes.

| Corner | Setting | k | fc (Hz) | Noise, 0.5 Hz to fc (uVrms) | VDD current (nA) |
|---|---|---|---|---|---|
| tt_027C_0v80 | lowest | 226 | 2.35 | 29.1 | 13.6 |
| tt_027C_0v80 | middle | 35.3 | 15.0 | 59.3 | 13.9 |
| tt_027C_0v80 | highest | 5.64 | 94.0 | 113 | 15.3 |
| ss_n40C_0v72 | lowest | 227 | 2.33 | 30.2 | 13.6 |
| ss_n40C_0v72 | middle | 35.5 | 14.9 | 57.9 | 13.9 |
| ss_n40C_0v72 | highest | 5.68 | 93.4 | 109 | 15.3 |
| ff_085C_0v88 | lowest | 199 | 2.66 | 26.0 | 13.6 |
| ff_085C_0v88 | middle | 30.2 | 17.6 | 55.4 | 13.9 |
| ff_085C_0v88 | highest | 4.53 | 117 | 103 | 15.3 |

Worst figure of each check over all corners and bias sets (`make sizes`):

| Check | Worst | Limit | Where |
|---|---|---|---|
| shift_mv | 25.01 mV | ≤ 25 | fs_n40C_0v72, highest |
| headroom_ut | 1.09·UT | ≥ 4·UT | first OTA's sink, fs_n40C_0v72, highest, REF 50 mV low |
| stack_ut | −0.75·UT | ≥ 4·UT | third pair, sf_085C_0v72, lowest, REF 50 mV high |
| stage_nut | 0.14 | ≤ 2 | second OTA's output, fs_n40C_0v72 |
| junction_ratio | 0.54 | ≤ 0.1 | third OTA's pfet mirror wells, sf_085C_0v72 |
| mirror_error | 0.030 | ≤ 0.05 | third OTA's pfet mirror diode, fs_085C_0v72, lowest |
| r_k_go1 | 0.032 | ≤ 0.05 | follower, ff_n40C_0v88 |
| margin_deg | 70.8° | ≥ 45° | loop, ss_n40C_0v88, middle |

Against the schematic in ngspice (`signoff run signoff/lowpass.toml`): k_ratio lies between 0.858 and 1.165 over 63 values, the settling ratio is at most 0.0057 (sf_085C_0v72), and over 40 mismatch samples at the lowest setting at tt_027C_0v80, ss_n40C_0v72 and ff_085C_0v72, X less REF lies between −14.7 and 9.9 mV and k_ratio between 0.79 and 1.04. With the thermal coefficient fitted at 1 nA alone, the predicted noise was 3.0 to 4.2 dB above the simulated at the lowest setting at every corner (commit d7f006a). A single-device run showed why: the kit's thermal noise is about 2.1 times 2qI at 0.1 to 1 nA but 0.6 to 0.9 times 2qI at 10 to 15 pA, the first OTA's current at the lowest setting. The fits now carry the coefficient at 10 pA and 100 pA (`st_10p`, `st_100p`), the model takes it by current, and `noise_prediction` is met on the schematic at every corner and bias set (`.ci/run` at the commit after 0206bea). The noise column above uses the coefficient by current; with the 1 nA coefficient the lowest setting read 40.8 uVrms at tt_027C_0v80 (commit d7f006a).

## What is not met

The 4·UT stack and headroom checks are out of reach for this circuit at 0.72 V. The follower, the second pair and the third pair each need 4·UT across them, and their levels are set by REF and by the third OTA's pfet mirror from VDD, so the chain holds only when VDD/2 − VSG(pfet mirror) + VGS(follower) + VGS(second pair) + VGS(third pair) ≥ 12·UT. At the hot corners the scaled devices sit near or below their zero-VGS current, and the model gives 4.2·UT for that sum at sf_085C_0v72, lowest, with REF at its level. The cold corners need the follower's VGS low for its sink, so the hot corners cannot be mended by raising it. Three sizings were tried: the study's hand sizes (least margin 1.19·UT in ngspice, `benches/operating`), a search that raises the least model margin over eight size choices (1.0·UT), and a search that lowers the summed shortfall (0.75·UT least). The searches are `tclsh scripts/stack-search.tcl least` and `tclsh scripts/stack-search.tcl deficit`.

The third OTA's DTMOS pfet mirrors lose about half of their current to their wells at sf_085C_0v72 (junction ratio 0.54). A shorter mirror lowers the wells' current but raises the mirror error at fs_085C_0v72, where the same devices sit near their zero-VGS current.

The 3σ shift reaches its limit at the cold corners, where x1 is 3.1 rather than 2, because the third OTA's Gm grows as UT falls. The pfet mirrors and the first OTA's loads cannot grow past 20 um in the templates' two-device stacks without changing their density. The model's σ was 1.33 times the study's 40-sample figure at ff_085C_0v88, and the proof's 40 samples stay within ±15 mV.

Each unmet check is listed in `signoff/pending` as `size:cmult:CHECK`.

## Difference from the study's hand sizes

| Device | Study | Sized |
|---|---|---|
| First bias reference and sinks | 2 / 16 um, three in series | 1.32 / 20 um, three in series |
| First OTA's loads | 4 / 16 um | 5 / 20 um |
| Second pair | 16 / 4 um | 41.4 / 10.4 um |
| Second OTA's loads | 8 / 8 um | 20 / 20 um |
| Third pair | 8 / 4 um | 20.7 / 10.4 um |
| Third OTA's pfet mirrors | 4 / 16 um | 5 / 20 um |
| Third OTA's nfet mirror | 4 / 16 um | 21.4 / 20 um |
| IB3 | 5 nA | 6.4 nA |
| IB1, lowest to highest | 21 pA to 0.92 nA | 27.5 pA to 1.10 nA |

The follower, the replicas, the loop amplifiers and the base capacitor keep the study's sizes.
