# Filter design study

The filter is the unity-gain Sallen-Key of the plan, built from two copies of the sized capacitor multiplier and a folded output buffer. This page chooses its resistors, base capacitors, x1 and bias settings from susize's full response of the filter, and says where each budget of the specification stands. The model figures come from `susize size lowpass` at commit 93542e6, the candidates from `make lowpass-study` at commit 7c03db9 (`docs/lowpass-study-figures.md`), and the schematic figures from `signoff run signoff/lowpass.toml` at commit 7c03db9, unless a figure says otherwise. Commit 7c03db9 changes only the pending list of 93542e6.

## The design

| Quantity | Value | Where it is set |
|---|---|---|
| R, each of the two resistors | 20 Mohm at 27 °C, 50 `res_xhigh_po_0p35` segments of 54.26 um | `designs/cmult/targets.tcl` (R), `susize size lowpass` (segments) |
| C2, base capacitor to VREF's multiplier | 15 pF, 75 MIM units of 10 x 10 um | `designs/cmult/targets.tcl` |
| C1, base capacitor to VOUT's multiplier | 30 pF, 150 units | twice C2 |
| x1 = Gm1·k·R_T, least over the corners | 2.0 | `designs/cmult/targets.tcl` |
| Output buffer | folded OTA, DTMOS pair W 75.43 / L 1, tail 0.4·IB3 | `susize size lowpass` |

| Setting | IB1 | IB2 | IB3 | Placed for |
|---|---|---|---|---|
| lowest | 49.6 pA | 0.2 nA | 8.4 nA | fc = 2 Hz less 10 % (1.82 Hz) at its highest corner, sf_085C_0v72 |
| middle (40 Hz) | 1.69 nA | 0.2 nA | 8.4 nA | fc = 40 Hz at tt_027C_0v80 |
| highest | 2.07 nA | 0.2 nA | 8.4 nA | fc = 40 Hz plus 10 % (44 Hz) at its lowest corner, fs_n40C_0v88 |

The settings are placed from the −3 dB point of H = 1/(1 + 2·R_T·Y2 + R_T²·Y1·Y2), with both multipliers' full admittances and R_T, R at the corner's temperature. Tuning is by IB1 alone. IB3 is fixed and sets x1 together with R. The cut-off follows IB1/IB3, so IB1 and IB3 must come from one reference that holds their ratio, and the margins of fc_lowest and fc_highest at their worst corners are the whole allowance for that ratio's error. The settings are placed with typical resistors and capacitors. With both passives at the kit's corners (ss with low, ff with high), the lowest setting misses fc_lowest and the highest setting misses fc_highest, so the 2 to 40 Hz band holds with typical passives only.

## Choice of R, C and x1

IB3, the largest current of each multiplier, falls as x1/R at a fixed cut-off, while the DC shift at X grows with R, because every error current reaches B through 2R. The candidates below were sized whole (`susize size cmult`, then `susize size lowpass`) and are listed in full in `docs/lowpass-study-figures.md`.

| Candidate | R, C2, x1, IB2 | Supply (nA) | Shift (mV) | Peaking (dB) | Stopband (dB) | Noise (uVrms) | Area (um²) |
|---|---|---|---|---|---|---|---|
| committed | 20 Mohm, 15 pF, 2.0, 0.2 nA | 46.3 | 20.4 | 3.59 | 8.0 | 247 | 65,900 |
| second_1n | 20 Mohm, 15 pF, 2.0, 1 nA | 51.9 | 20.3 | 1.42 | 15.9 | 138 | 65,500 |
| second_2n | 20 Mohm, 15 pF, 2.0, 2 nA | 59.8 | 20.3 | 0.81 | 15.9 | 118 | 65,400 |
| x1_3 | 20 Mohm, 15 pF, 3.0, 0.2 nA | 71.7 | 28.9 | 8.39 | 7.0 | 362 | 251,700 |
| r30_x1_3 | 30 Mohm, 10 pF, 3.0, 1 nA | 53.1 | 28.7 | 5.25 | 7.8 | 198 | 255,600 |
| r30_x1_2.5 | 30 Mohm, 10 pF, 2.5, 0.5 nA | 41.5 | 24.0 | 4.36 | 6.4 | 214 | 144,100 |

The shift column is the multiplier's 3σ DC shift at X (limit 25 mV). The committed candidate is the only one that keeps the VDD current and the DC shift within their limits with the present areas. A larger x1 raises the noise and the peaking as well as the current, because the second OTA's noise and the multipliers' negative conductance above their poles both scale with it, and a larger R at the same x1 needs matched devices three to four times larger for the DC shift. R = 20 Mohm, C2 = 15 pF and x1 = 2 are therefore kept.

## R without its temperature coefficient

ngspice applies no temperature coefficient to the `res_xhigh_po` body, so every corner bench sees R at its 27 °C value. In silicon R is 1.172·R at −40 °C and 0.862·R at 85 °C. The sizing places the settings with R_T, so the filter in silicon is the one the model describes, while the benches read fc about 14 % low at 85 °C and about 13 % high at −40 °C. The two tuning rows bind at exactly those corners, fc_lowest at 85 °C and fc_highest at −40 °C, so the benches read both on the optimistic side there and on the pessimistic side at the opposite temperature.

| Setting, corner | Model, R_T | Model, R at 25 °C | Schematic | Schematic times the model's R_T ratio |
|---|---|---|---|---|
| lowest, sf_085C_0v72 | 1.819 Hz | 1.637 Hz | 1.763 Hz | 1.959 Hz |
| lowest, sf_085C_0v88 | 1.814 Hz | 1.633 Hz | 1.745 Hz | 1.939 Hz |
| lowest, fs_n40C_0v72 | 1.448 Hz | 1.633 Hz | 1.825 Hz | 1.618 Hz |
| highest, ss_n40C_0v88 | 44.09 Hz | 49.37 Hz | 47.85 Hz | 42.73 Hz |
| highest, sf_n40C_0v72 | 44.15 Hz | 49.44 Hz | 48.11 Hz | 42.96 Hz |
| highest, fs_085C_0v88 | 49.94 Hz | 45.14 Hz | 41.97 Hz | 46.44 Hz |

The last column estimates the filter in silicon: the schematic's cut-off times the ratio of the model's cut-off with R_T to that with R at 25 °C. The schematic reads fc 7 to 12 % above the model at the lowest setting and 3 to 7 % below it at the highest, so the 10 % margin of the sizing is mostly used. Both rows are met by the model with R_T at every corner, on the schematic at every corner, and in the estimate for silicon at every corner, the least margins being 1.96 Hz at sf_085C_0v72 against 2 Hz and 42.7 Hz at ss_n40C_0v88 against 40 Hz.

## Response

Each multiplied capacitor is C·(1 + k) in series with 1/(Gm1·(1 + k)) only below the multiplier's internal poles. The first OTA's output pole follows IB1 and sits 25 to 40 times above the cut-off, but the second OTA's output pole sits near 250 Hz at every setting, because IB2 is fixed at 0.2 nA and the third pair's gates are large for the DC shift. Past the two poles the phase of k passes 90°, and each multiplier's admittance takes a negative real part. C1's multiplier sits in the Sallen-Key's positive feedback, so the response rises above its passband at the lowest setting, by up to 3.6 dB in the model at 250 to 900 Hz, and the schematic shows the same. At the highest setting the cut-off is within a decade of the second pole, so k has fallen away at ten times the cut-off, and the stopband there is only the base capacitors' own low-pass and the zero at Gm1/C, 8 to 19 dB. At the lowest setting the stopband is set by x1, which the model holds at 2 at the hot corners, and reaches 15 to 25 dB.

| Row | Limit | Schematic, worst | Model, worst |
|---|---|---|---|
| fc_lowest | ≤ 2 Hz | 1.825 Hz, fs_n40C_0v72 | 1.819 Hz, sf_085C_0v72 |
| fc_highest | ≥ 40 Hz | 41.97 Hz, fs_085C_0v88 | 44.04 Hz, fs_n40C_0v88 |
| passband_gain | −1 to 1 dB | −0.25 dB, fs_085C_0v72, highest | −0.03 dB, sf_085C_0v72, highest |
| peaking | ≤ 1 dB | 3.74 dB, sf_n40C_0v88, lowest, at 398 Hz | 3.59 dB, fs_n40C_0v88, lowest |
| stopband | ≥ 20 dB | 7.81 dB, sf_085C_0v88, highest | 8.0 dB, sf_085C_0v72, highest |

The schematic figures come from the tune bench, so R is at its nominal value. With R at the corner's temperature, peaking and stopband both miss by more.

The 40 fixed-seed samples at tt_027C_0v80, ss_n40C_0v72 and ff_085C_0v72 give the following on the schematic, also with R at its nominal value.

| Row | Limit | Worst sample |
|---|---|---|
| fc_lowest_mismatch | ≤ 2 Hz | 1.901 Hz, ss_n40C_0v72, sample 28 |
| fc_highest_mismatch | ≥ 40 Hz | 41.79 Hz, ff_085C_0v72, sample 5 |
| passband_gain_mismatch | −1 to 1 dB | −0.254 dB, ff_085C_0v72, sample 27 |
| peaking_mismatch | ≤ 1 dB | 4.23 dB, ss_n40C_0v72, sample 5 |
| stopband_mismatch | ≥ 20 dB | 8.52 dB, ff_085C_0v72, sample 5 |
| fc_spread, fc_spread_lowest (stretch) | σ/mean ≤ 0.1 | 0.020 and 0.027 at tt_027C_0v80 |
| stopband_stretch | ≥ 30 dB | 7.81 dB, sf_085C_0v88, highest |

Raising IB2 moves the second pole up in proportion and takes the peaking under 1 dB at about 2 nA, but it costs about 4 nA of VDD current a nanoampere, and the stopband then stops at 16 dB, where x1 of 1.6 to 1.9 at the hot corners sets the floor (`docs/lowpass-study-figures.md`, "Second OTA bias"). Meeting 20 dB needs x1 of about 2.6 at 85 °C, which the candidates above show costs the noise, the current or the shift.

## Budgets

| Budget | Limit | Where it stands |
|---|---|---|
| VDD current, both settings, bias references excluded | 50 nA | 46.3 nA in the model at fs_085C_0v88, highest: 17.5 nA for each multiplier, 4.4 nA for the shared fold bias and 6.9 nA for the buffer. ngspice gives 44.7 nA at tt_027C_0v80, middle, against 44.9 nA in the model (`tests/lowpass.test`, `supply-ngspice`). Met. |
| Input noise, 0.5 to 40 Hz, 40 Hz setting, cold | 100 uVrms | 246 uVrms in the model at ss_n40C_0v72 (fs_n40C_0v88 is the worst -40 °C corner at 247 uVrms). ngspice gives 180 uVrms at tt_027C_0v80 against 213 uVrms in the model. Missed. |
| Area, MIM over the devices and resistors | 40,000 um² | 65,900 um² estimated: 28,200 um² of MIM units over 51,100 um² of devices (gate area 20,450 um² at a packing of 2.5) and 8,700 um² of resistors, plus 6,000 um² of guard ring and routing. Missed, until the layout gives the real figure. |

The noise at ss_n40C_0v72, 40 Hz setting, splits as follows (each source alone, in uVrms over 0.5 to 40 Hz).

| Source | Noise |
|---|---|
| second OTA pair | 162 |
| second OTA loads | 162 |
| first OTA loads | 54 |
| first OTA sense and replica sinks | 40 each |
| third OTA pair, sources and nfet mirror | 28, 17, 20 |
| output buffer | 10 |
| resistors | 6 |

The second OTA dominates. Its input noise vn2 reaches the input as x1/A1·vn2, with A1 the first OTA's voltage gain Gm1·Ro1, which the loads hold near 1 so that the stage keeps its DC level at every corner. The plan's 80 uVrms for the multipliers needs A1 of about 4 with the present second pair, or a second pair four times quieter, which at 0.2 nA takes both more current (its thermal part) and more area (its flicker part). The second OTA's loads are in the same position as its pair.

## Conclusion

With the multiplier as sized, the filter meets `fc_lowest`, `fc_highest` and `passband_gain` on the schematic at every corner, its VDD current is within 50 nA, and the buffer keeps 4·UT on every stack with VIN at VREF ±50 mV (least 4.02·UT, its cascode at ss_085C_0v72 with VIN 50 mV high). It misses `peaking`, `stopband`, the noise budget and the area budget, and the study shows that no choice of R, C2, x1 or IB2 within this multiplier meets them together. The misses come from the multiplier, its second OTA's pole and noise gain, not from the Sallen-Key, so the plan's fallback topology (a two-integrator loop with grounded multiplied capacitors) would carry them too, apart from the share that C1's positive feedback adds to the peaking. The next change is therefore to the multiplier: a first OTA with voltage gain ahead of the second, and a second OTA whose pole sits a decade above the highest setting's stopband frequency. The schematic also fails `supply_rejection`, for another reason. With the extracted multiplier and buffer cells, VDD ripple of a few kHz reaches VOUT unattenuated, because the n-well NW of the folded OTAs' current sources carries its capacitance to VSS and does not follow VDD there. Each miss is listed in `signoff/pending` with its worst figure.
