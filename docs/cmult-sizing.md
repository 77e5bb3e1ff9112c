# Capacitor multiplier sizing

`susize size cmult` sizes the circuit that the multiplier study chose (`docs/cmult-study.md`) from the fitted device model, and `susize predict` gives the figures that the proof bench compares with ngspice. This page describes the model and the rules, and gives the result. Every figure below comes from `tclsh scripts/cmult-report.tcl tt_027C_0v80 ss_n40C_0v72 ff_085C_0v88`, `make sizes` or `signoff run signoff/lowpass.toml` at commit 58e01e6, unless it says otherwise.

## The model

The first OTA senses the capacitor current i at Y with a DTMOS follower whose gate and body sit on REF. Its source conductance is gm + gmbs, which the DTMOS fit gives as Gm1 = I1/(n·UT) with n near 1.14, and I1 = IB1/2. The current reaches the first output through the follower's drain, where the load, a stack of two nfets with their bodies on their own sources, has a conductance of I1/(n·UT). For mismatch and flicker noise the stack counts as one device of twice the length. The second OTA's pair turns the first output into a differential current, and the third OTA's pair, pfet mirrors and nfet mirror return the product to X. With each OTA's Gm taken as the current of one output over the differential input, and the third OTA's mirrors at a ratio of 1, the multiplication factor is that of the reference document "An Electronically Tunable Low Power Low Pass Filter Employing Capacitor Multiplier for Biomedical Applications", section 2:

k = 4·Ro1·Ro2·Gm2·Gm3

Ro1 is the parallel of the load's source conductance, its drain conductance from the fitted Early voltage and the junction conductance of the second pair's gates. Ro2 adds the second pair's own drain conductance. Because the second and third pairs have their bodies on their common sources, their gates carry no junction, and k ≈ c·IB3/IB1 with c = n_load1·n_load2/(n_pair2·n_pair3), near 1.

Two effects that the study did not see take their share of Gm3:

- The third OTA's pfet mirrors are DTMOS with each mirror's well on its gate, so both source junctions of a mirror feed its diode node. At sf_085C_0v72 they carry about half of the mirror's current. The output copies only the channel's share of a signal current, and of the DC current as well, which the nfet mirror and the VDD current follow.
- A pair whose drain keeps only a few UT adds I·e^(−VDS/UT)/(UT·(1 − e^(−VDS/UT))) of drain conductance to the node it drives. The model reads the drain voltages from its own operating point, which solves every stack from the EKV fits, the loops' replicas and the corner's supply.

The impedance at X is Z = (1 + sC/Gm1)/(sC·(1 + k(s))), where k(s) carries the poles of the first and second outputs, the pfet mirror diode and, for half of the current, the nfet mirror diode, each from the fitted capacitances. The gate, drain and well of a DTMOS mirror diode are one node, so its gate-drain and gate-body capacitances do not load it. The overlap capacitance scales with the width, the gate's own capacitances with the area. The cut-off of the first-order low-pass of R and the multiplier is fc = 1/(2π·k·R·C). The loop whose phase margin the sizing checks is R·k(s)·sC/(1 + sC/Gm1), the admittance that the multiplied current adds at X.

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

The sizes and bias sets are in `designs/cmult/sizes.tcl` and `designs/cmult/bias.tcl`. IB3 is 7.3 nA, IB2 0.2 nA, and IB1 is 31.4 pA, 200 pA and 1.25 nA for the lowest, middle and highest sets. The transistors' gate area is 7,050 um² against 2,045 um² for the study's hand sizes (`susize::study::areas` on `build/cells/cmult.spice`).

| Corner | Setting | k | fc (Hz) | Noise, 0.5 Hz to fc (uVrms) | VDD current (nA) |
|---|---|---|---|---|---|
| tt_027C_0v80 | lowest | 226 | 2.35 | 32.4 | 15.4 |
| tt_027C_0v80 | middle | 35.4 | 15.0 | 65.7 | 15.7 |
| tt_027C_0v80 | highest | 5.66 | 93.8 | 127 | 17.2 |
| ss_n40C_0v72 | lowest | 227 | 2.34 | 33.3 | 15.4 |
| ss_n40C_0v72 | middle | 35.6 | 14.9 | 64.0 | 15.7 |
| ss_n40C_0v72 | highest | 5.70 | 93.1 | 123 | 17.3 |
| ff_085C_0v88 | lowest | 198 | 2.68 | 29.3 | 15.4 |
| ff_085C_0v88 | middle | 30.1 | 17.6 | 61.3 | 15.7 |
| ff_085C_0v88 | highest | 4.51 | 118 | 115 | 17.2 |

The model's VDD current at tt_027C_0v80, highest, is 17.23 nA against 17.32 nA from an ngspice operating point of the sized schematic (`tests/model.test`, `supply-against-ngspice`).

Worst figure of each check over all corners and bias sets (`make sizes`):

| Check | Worst | Limit | Where |
|---|---|---|---|
| shift_mv | 26.03 mV | ≤ 25 | fs_n40C_0v72, highest |
| headroom_ut | 0.93·UT | ≥ 4·UT | first OTA's sink, fs_n40C_0v72, highest, REF 50 mV low |
| stack_ut | −0.74·UT | ≥ 4·UT | third pair, sf_085C_0v72, lowest, REF 50 mV high |
| stage_nut | 0.12 | ≤ 2 | second OTA's output, fs_n40C_0v72 |
| junction_ratio | 0.65 | ≤ 0.1 | third OTA's pfet mirror wells, sf_085C_0v72 |
| mirror_error | 0.025 | ≤ 0.05 | first bias reference diode, sf_085C_0v72, lowest |
| r_k_go1 | 0.037 | ≤ 0.05 | follower, ff_n40C_0v88 |
| margin_deg | 73.4° | ≥ 45° | loop, ff_n40C_0v88, middle |
| supply_na | 17.3 nA | ≤ 15 | VDD, fs_085C_0v72, highest |

The VDD limit is the plan's share of one multiplier in the filter's VDD current, bias references excluded.

Against the schematic in ngspice (`signoff run signoff/lowpass.toml`): k_ratio lies between 0.852 and 1.21 over 63 values, noise_error_db between −2.39 and 0.77 dB, and the settling ratio is at most 0.0065 (sf_085C_0v72). Over 40 mismatch samples at the lowest setting at tt_027C_0v80, ss_n40C_0v72 and ff_085C_0v72, X less REF lies between −16.4 and 10.6 mV and k_ratio between 0.79 and 1.04. With the thermal coefficient fitted at 1 nA alone, the predicted noise was 3.0 to 4.2 dB above the simulated at the lowest setting at every corner (commit d7f006a). A single-device run showed why: the kit's thermal noise is about 2.1 times 2qI at 0.1 to 1 nA but 0.6 to 0.9 times 2qI at 10 to 15 pA, the first OTA's current at the lowest setting. The fits now carry the coefficient at 10 pA and 100 pA (`st_10p`, `st_100p`), the model takes it by current, and `noise_prediction` is met on the schematic at every corner and bias set (`.ci/run` at the commit after 0206bea). The noise column above uses the coefficient by current.

Up to commit 5ac7891 the model took the follower's and the pfet mirror diodes' conductance as ID/UT, counted the DTMOS mirrors' gate-body capacitance on their own diode, let the mirrors and VDD carry the whole diode current, and counted the first OTA's loads as one device for mismatch and noise. With ID/UT, Gm1 came out about 14 % high, so IB3 was 6.4 nA and x1 fell short of 2 (the study's response run read about 1.8 at ff_085C_0v88). The corrected model raised IB3 to 7.3 nA, and with it the VDD current, the noise and the matched areas. The proof's figures moved little: k_ratio was 0.858 to 1.165, noise_error_db −2.36 to 0.60 dB and X less REF −14.7 to 9.9 mV.

## What is not met

The 4·UT stack and headroom checks are out of reach for this circuit at 0.72 V. The follower, the second pair and the third pair each need 4·UT across them, and their levels are set by REF and by the third OTA's pfet mirror from VDD, so the chain holds only when VDD/2 − VSG(pfet mirror) + VGS(follower) + VGS(second pair) + VGS(third pair) ≥ 12·UT. At the hot corners the scaled devices sit near or below their zero-VGS current, and the sum of the three stacks' voltages in the model's operating point is 5.1·UT at sf_085C_0v72, lowest, with REF at its level (4.9·UT for the sizes of commit 6fe14b6). The cold corners need the follower's VGS low for its sink, so the hot corners cannot be mended by raising it. Three sizings were tried: the study's hand sizes (least margin 1.19·UT in ngspice, `benches/operating`), a search that raises the least model margin over eight size choices (1.0·UT), and a search that lowers the summed shortfall (0.75·UT least). The searches are `tclsh scripts/stack-search.tcl least` and `tclsh scripts/stack-search.tcl deficit`.

The third OTA's DTMOS pfet mirrors lose about half of their current to their wells at sf_085C_0v72 (junction ratio 0.65). A shorter mirror lowers the wells' current but raises the mirror error at fs_085C_0v72, where the same devices sit near their zero-VGS current.

The 3σ shift passes its limit at the cold corners (26.03 mV at fs_n40C_0v72), where x1 is 3.0 rather than 2, because the third OTA's Gm grows as UT falls. The pfet mirrors and the first OTA's loads cannot grow past 20 um in the templates' two-device stacks without changing their density. The model's 3σ at tt_027C_0v80, lowest, 22.1 mV, is 1.36 times the 16.2 mV of the proof's 40 samples, whose extremes stay within ±16.4 mV.

The VDD current exceeds the plan's 15 nA share of a multiplier at the highest setting, by 2.3 nA, because IB3 must keep x1 at 2. Two multipliers and the 10 nA buffer of the plan's budget still fit within the specification's 50 nA.

Each unmet check is listed in `signoff/pending` as `size:cmult:CHECK`.

## Difference from the study's hand sizes

| Device | Study | Sized |
|---|---|---|
| First bias reference and sinks | 2 / 16 um, three in series | 1.52 / 20 um, three in series |
| First OTA's loads | 4 / 16 um | 5 / 20 um |
| Second pair | 16 / 4 um | 49.9 / 12.5 um |
| Second OTA's loads | 8 / 8 um | 20 / 20 um |
| Third pair | 8 / 4 um | 25 / 12.5 um |
| Third OTA's pfet mirrors | 4 / 16 um | 5 / 20 um |
| Third OTA's nfet mirror | 4 / 16 um | 31.2 / 20 um |
| IB3 | 5 nA | 7.3 nA |
| IB1, lowest to highest | 21 pA to 0.92 nA | 31.4 pA to 1.25 nA |

The follower, the replicas, the loop amplifiers and the base capacitor keep the study's sizes.
