# Design review

This table follows every finding against the plan to the test or run that covers it. Where the part that carries a finding is not built yet, the table names that part, and `signoff/pending` holds a row for it until it is.

## First review

| ID | Finding | Covered by |
|---|---|---|
| R1 | k cannot be read from the phase of Z at X while a DC-path resistor sits in parallel | The proof bench (`benches/proof`, `susize/lib/proof.tcl`) reads k from the admittance, C_eq = Im(1/Z)/ω, at a tenth of Gm1/(2π·C) or below. `tests/proof.test` compares that reading with a hand calculation on an ideal network, a capacitor C·(1+k) in series with 1/(Gm1·(1+k)) and a parallel resistor (`admittance-hand`), and refuses a reading asked for just above a tenth (`admittance-above`). `signoff run signoff/lowpass.toml` at commit 92aef1e judges `k_prediction` on the extracted multiplier at every corner and bias set: k_ratio 0.891 to 1.125 over 63 values (`docs/cmult-layout.md`). |
| R2 | A DTMOS slope factor checked against ID/(gm·UT) fails a correct fit by 27 % | `tests/devices.test` compares the ID/(gm·UT) of each fitted EKV curve at 1 nA with ID/((gm + gmbs)·UT) from `.op` for the DTMOS variants, and with ID/(gm·UT) for the rail variants, at tt_027C_0v80, ff_085C_0v88 and ss_n40C_0v72 (`check-CORNER-VARIANT`, within 10 %). `check-dtmos-body-on-rail` applies `tests/faults/dtmos_body_on_rail.patch` to a copy of susize, sweeps and fits that copy, and requires the comparison to fail. `check-dtmos-needs-gmbs` requires a correct DTMOS fit to miss ID/(gm·UT) alone. In `models/sky130A.fits.tcl` the W 4 / L 0.35 nfet has n = 1.13 as DTMOS and 1.40 with its body on the rail at tt_027C_0v80. |
| R3 | Noise judged at the highest setting hides a 40 Hz setting that is about 1.2 times noisier | `susize size lowpass` writes the filter's three settings to `designs/lowpass/bias.spice`, the middle one placed at 40 Hz at tt_027C_0v80, and judges the predicted input noise from 0.5 to 40 Hz at that setting at every −40 °C corner (`noise_uvrms`, 246 uVrms at ss_n40C_0v72, a listed miss, `docs/lowpass-study.md`). `tests/lowpass.test` (`noise-ngspice`) compares that prediction with an ngspice `.noise` of the filter's schematic at tt_027C_0v80, within 3 dB, and shows that dropping one multiplier or doubling the power misses. `input_uvrms` at the 40 Hz and the highest setting waits for the noise bench (`unbuilt:bench:noise`). |
| R4 | Views written in place let a stale commit pass `[[rebuilt]]`, and sign-off ran twice | Every Makefile target writes under `build/`, and `make update` is the only step that copies to committed views. `.ci/run` fails when `make` or `make test` changes any file in the work tree, and it calls `signoff run` once. `[[rebuilt]]` entries compare the committed fits (`models/sky130A.fits.tcl`) and the multiplier's sizes and bias sets (`designs/cmult/sizes.tcl`, `designs/cmult/bias.tcl`) with the ones that `make` writes under `build/`. |
| R5 | `tail_quarter` escapes when one width drives both devices of the tail mirror | The `mirror` leaf takes separate entries for the reference and the output device (`w_ref` with `nf_ref`, and `w_out` with `nf_out`, in fingers of one width `w_finger`), and both its schematic template and its layout follow each one. Finger counts must be even, because neighbouring fingers share their drains. The multiplier keeps the same rule: its third bias reference (`w_bias3`, `l_bias3`) and the third OTA's tail (`w_tail`, `l_tail`) are separate entries. The `[[fault]]` `tail_quarter` (`tests/faults/tail_quarter.patch`) makes the multiplier's sizing write the tail at a quarter of its width, and `signoff run` shows `fc_lowest` caught on the schematic at every corner (4.7 to 8.2 Hz against 2 Hz, at commit 7c03db9). `tests/lowpass.test` (`tail-quarter-applies`) applies the patch to a copy. |
| L1 | The DTMOS source-body junction current was missing from the model | Measured at the device level by `make review` (`dtmos_gate`, table below). The fits give the gate current of every DTMOS variant at 1 nA and its slope (`ij_1n`, `gj_1n`), which `tests/devices.test` compares with the gate current of an `.op` and its slope over ±1 mV at tt_027C_0v80 and ff_085C_0v88. `susize predict` adds the junction conductance of the gates that each stage output drives to Ro1 and Ro2, which is none in the chosen circuit, whose second and third pairs have their bodies on their sources. The junctions that stay are in the folded third OTA: the DTMOS cascodes' source junctions, which take a share of the folded current and load the pair's drains, and the forward junctions of the sources' well NW, which the clamp's feed carries. `tests/model.test` checks each by hand (`fold-clamp`, `fold-folded`, `k-hand`), and `susize size cmult` bounds them by `junction_ratio`, 0.093 at sf_085C_0v72 against 0.1. The `dtmos_pair` template carries the drain and source areas and perimeters of its layout. |
| L2 | No headroom at ss, −40 °C and 0.72 V, and mismatch sampled only at typical | `susize size cmult` checks `headroom_ut` and `stack_ut`, at least 4·UT across every sink, pair, source and feed, at every corner and bias set with REF at its level and 50 mV above and below it (`tests/size.test`, `limit-headroom_ut`, `limit-stack_ut`, `worst-min-both-orders`). The operating bench (`benches/operating`, `tests/operating.test`) judges every stack in ngspice at 147 points, seven a corner. Neither is met after three recorded searches: the model's least figure is 1.98·UT at the first OTA's sink (fs_n40C_0v72, highest, REF 50 mV low), and ngspice finds 76 failures at 55 points, all in the first and second OTAs, the least 1.93·UT at the second pair (sf_085C_0v88, highest) (`size:cmult:headroom_ut`, `size:cmult:stack_ut`, `miss:tests:operating-pass`; `docs/cmult-sizing.md`, "The stack searches"). The proof's mismatch rows `x_shift_mismatch` and `k_prediction_mismatch` run 40 fixed-seed samples at tt_027C_0v80, ss_n40C_0v72 and ff_085C_0v72, the corners of the locked mismatch rows; the locked rows stay pending until the tune bench exists. |
| L3 | One ngspice start a sweep point does not fit CI | `susize sweep` runs one ngspice session a corner that holds all 32 variants, 21 starts in all, in a pool of `nproc` workers. `tests/sweep.test` checks that the deck holds every variant and its noise run (`devices-count`, `deck-noise`). `docs/benchmarks.md` gives the times at 2 and at `nproc` workers and the ratio against one start a corner and variant. |
| B1 | A 1/x stopband floor overspent Gm1 | `susize size lowpass` takes fc, the peaking and the stopband from the full response with both multipliers' admittances, C1's at twice the base capacitance, and R at each corner's temperature (`susize::filter::figures`, `susize::lowpass::response`). `tests/filter.test` (`ideal-ngspice-figures`) compares fc, peaking and stopband of two ideal multiplied capacitors with an ngspice AC of the same Sallen-Key, and a factor of √2 in ω0, a missing zero and C1 and C2 swapped miss all three. The tune bench (`benches/tune`) judges `stopband` on the schematic at every corner: it is missed, 7.81 dB at sf_085C_0v88 with R at its nominal value, because k falls away above the second OTA's pole, not because of a 1/x floor (`docs/lowpass-study.md`). |
| B2 | The second OTA's input noise was left out | `susize predict` sums every OTA's noise through its own transfer, the second pair's input noise divided by Ro1 and multiplied by k among them (`tests/model.test`, `noise-hand`, every source by hand at one point). `noise_prediction` compares the predicted input noise of the first-order low-pass with ngspice's on the extracted multiplier and is met at every corner and bias set, −2.55 to −0.79 dB (`signoff run signoff/lowpass.toml` at commit 92aef1e). `susize size lowpass` sums both multipliers' noise through the filter, the second OTAs' included, and finds the second OTAs' pair and loads the largest share (162 uVrms each of 246 at ss_n40C_0v72). Their area is still set by the DC shift, and the study shows why no bias or area of this second OTA alone brings the filter under 100 uVrms (`docs/lowpass-study.md`, `size:lowpass:noise_uvrms`). |
| B3 | The DAC's configuration was missing from CI | Not built yet. `signoff/cdac.toml` joins `.ci/run` with the DAC (`unbuilt:config:cdac`). |

## Second review

Each case below was first checked with the shortest simulation that the built parts allow. The multiplier and the filter do not exist yet, so the runs are single devices on the kit's combined models, made by `make review` (decks in `benches/review/`). The figures are from that command at the commit that added this section, and `tests/review.test` repeats the checks against a second simulation or a hand calculation.

| Run | Corner | Figure |
|---|---|---|
| `pfet_floor`, pfet_01v8_lvt W 0.42 / L 8, \|VDS\| = 0.4 V | ff, 85 °C | 87 pA at VGS = 0, so the ten-times rule asks for at least 0.87 nA. At 0.9 nA, VSG is 126 mV, gm/ID is 17.3 /V and the Early voltage is 28 V (28.3 V from the slope and from ID/gds alike). |
| `pfet_mismatch`, the same device at 0.9 nA, seeds 1 to 40 | ff_mm, 85 °C | Current spread of one device σ = 10.9 % (mean 0.89 nA). An earlier version of the deck drew its first sample at seed 0, which ngspice takes as a random seed, and gave 10.7 %. By hand, the kit's threshold mismatch of 10.89 mV·um over √(W·L) is 5.94 mV, and times gm/ID it gives 10.3 %. |
| `dtmos_gate`, nfet_01v8_lvt W 4 / L 0.35, body on gate, VDS = 0.4 V, ID = 1 nA, source and drain areas of the `dtmos_pair` layout | tt 27 / tt 85 / ss 85 / ff 85 / fs 85 / sf 85 °C | Gate current 0.74 / 19 / 36 / 9.3 / 46 / 6.5 pA, all of it the source-body and drain-body junction current. At ss and 85 °C it is 3.6 % of the drain current, near the 3.8 % of the first review. |

| Case | Verdict | What was found | Rule for the part | Open as |
|---|---|---|---|---|
| 1. Mirror mismatch moves the output by far more than the headroom at the lowest setting | Holds for the plan. Not built yet. | A 1 mV threshold step is 2.5 % at 0.9 nA, but the kit's own mismatch gives σ = 10.9 % for one 0.42/8 pfet, about 15 % (135 pA) between a feedback output and its copy. With k·R ≈ 4.2 GΩ at 2 Hz that is about 0.6 V at A for one σ, against a 50 mV allowance. Bounding the stage gains does not help, because only the total k multiplies the copy error. | The sizing bounds the 3σ DC shift at A (k·ΔI·R) and at B (k·ΔI·2R) within 50 mV at every corner and setting. The copy path needs offset cancellation or its own DC feedback, shown at the lowest setting, ff, 85 °C on the `cmult` schematic before any layout. | Met by the study's circuit (below) |
| 2. The multiplier loop can oscillate while AC and noise benches pass | Holds for the plan. Not built yet. | Above Gm1/(2π·C) the loop X, C, OTA1 to OTA3 and back to X has a gain of about k·Gm1·R. At 0.9 nA Gm1 is about 22 nS, so the gain is about 90 with at least three poles. AC and noise analyses linearise an unstable circuit and still print k and noise. | The sizing computes the loop's phase margin from the fitted output resistances and capacitances. The proof bench adds a step at X through the filter's resistance at every bias set and corner, and fails when the ringing does not decay. | Met by the study's circuit (below) |
| 3. C1's multiplier referenced to VOUT feeds VOUT back into A at DC | Holds for the plan. Not built yet. | The Early voltage of the 0.42/8 pfet at 0.9 nA is 28 V rather than 10 V, so go1 ≈ 32 pS for one device and R·k·go1 ≈ 0.14. The DC gain is then off by +1.3 dB or −1.1 dB depending on the sign, outside the ±1 dB passband limit with a single device on Y. | The sizing and the response model include R·k·go1 with every device on the first OTA's feedback output. Cascode that output until `passband_gain` holds, or choose the grounded-capacitor fallback, before the multiplier is laid out. | Met by the study's circuit (below) |
| 4. The mismatch rows pass when mismatch has disabled a multiplier | Holds for the plan. Rows added. | The locked mismatch rows bound fc on one side only, so a dead multiplier passes them. | `signoff/lowpass.toml` adds `passband_gain_mismatch`, `peaking_mismatch`, `stopband_mismatch` and `output_level_mismatch` (VOUT − VREF within ±50 mV) over the same 40 samples and three corners. The tune bench prints gain, peaking and stopband at both settings, and the supply bench prints `vout_offset_mv`. | `lowpass:spec:*_mismatch` rows |
| 5. VREF draws DC current through the DTMOS gates | Holds for the plan. Not built yet. | One DTMOS gate at 1 nA draws up to 46 pA at 85 °C (fs). From a 0.5 GΩ divider that moves VREF by up to 23 mV for each gate. | The supply bench prints VREF's DC current at every corner and setting. The pin table and the datasheet give its greatest value and the source resistance it allows, and every bench feeds VREF through that resistance. | `unbuilt:rule:vref_current` |

## Multiplier study

The multiplier study (`docs/cmult-study.md`) ran the plan's circuit and a circuit whose scaled currents flow only in nfets, both hand-sized, with `make study` at commit 9f64c29. Its figures are in `docs/cmult-study-figures.md`, and the runs named below are its decks in `benches/study/`.

| Case | Run | Figure | Open as |
|---|---|---|---|
| 1. DC shift at the lowest setting | `shift` at ff_085C_0v72, ff_085C_0v88, ss_085C_0v72 and fs_085C_0v72, 40 samples, 2R from X to REF | 3σ span of X less REF: 19.4 mV at most for the chosen circuit, within the 25 mV share of a multiplier, and 53.5 mV for the plan's. `susize size cmult` sizes the matched areas to 0.8 of 25 mV for the 3σ shift (`tests/model.test`, `mismatch-hand`; `tests/size.test`, `scale-grows-to-goal`) and reaches 20.4 mV at fs_085C_0v72. The proof's `x_shift_mismatch` row, 40 samples with 2R at tt_027C_0v80, ss_n40C_0v72 and ff_085C_0v72, gives −13.5 to 11.9 mV on the extracted multiplier (`signoff run signoff/lowpass.toml` at commit 92aef1e) | `x_shift_mismatch` |
| 2. The loop can oscillate unseen | `response` and `step` at tt_027C_0v80, ss_n40C_0v72 and ff_085C_0v88, three bias sets | Phase margin at the upper crossing 84° at least and settling ratio 0.0024 at most for the chosen circuit. The plan's falls to 23° at ss_n40C_0v72, highest. The sizing's `margin_deg` is at least 76.9° with R at each corner's temperature (`tests/model.test`, `margin-ideal-network`, against ngspice within 1°). The proof's `loop_settles` row gives `settle_ratio` 0.0031 at most over every corner and bias set on the extracted multiplier (`signoff run signoff/lowpass.toml` at commit 92aef1e); `tests/proof.test` checks the figure on a damped and a growing pole pair (`settle-damped`, `settle-growing`) | `loop_settles` |
| 3. DC feedback through C1's multiplier | `feedback`, X held at REF while REF moves by 10 mV, same corners and bias sets | R·k·go1 0.009 at most for the chosen circuit, 0.013 for the plan's. The chosen circuit's two sinks see the same move of REF, so their currents change together | |
| 6. The pfet window | `models/sky130A.fits.tcl` and `shift` | At 85 °C the low-threshold pfets carry 0.57 to 5.1 nA a square at VGS = 0, against 11 to 21 pA a branch at the lowest setting. The plan's copies then carry their leakage and its copy ratio is off by 39 %. The chosen circuit keeps pfets at fixed currents only, at 20 nA a square | |
| M1. The rule undercounted B | `shift` with 2R | The runs hold C2's multiplier to 25 mV with the 2R that it sees. The sizing's `shift_mv` and the proof's `x_shift_mv` both take 2R from X to REF. Over the same samples, `k_prediction_mismatch` gives k_ratio 0.843 to 1.062 on the extracted multiplier (`signoff run signoff/lowpass.toml` at commit 92aef1e), so no sample passes the shift row with its multiplication lost | `k_prediction_mismatch` |
| M2. The second OTA's gates swamp the first OTA's loads | `shift` | Junction conductance over load conductance 0.55 at ss_085C_0v72 for the plan's circuit. The chosen circuit's second and third pairs have their bodies on their sources, so no junction sits on a stage output. The sizing's `junction_ratio` also counts the folded third OTA's cascode and well junctions, 0.093 at sf_085C_0v72 for the sized circuit (L1 above) | |
| M3. Tuning by I1 alone brings the stacks to the limit | `headroom` at ss_n40C_0v72 and fs_n40C_0v72, highest, REF ±50 mV | Least margin 1.5·UT at the first OTA's sink with REF 50 mV low (fs_n40C_0v72) for the chosen circuit, 3.7·UT with REF at its level. The plan's third OTA's tail keeps 1.3·UT. For the sized circuit the model gives 1.98·UT at the same sink and corner after three searches, and ngspice 2.31·UT (`headroom_ut`, L2 above) | `size:cmult:headroom_ut` |
| M4. Fixed-current pfets face the same floor | `headroom` at the lowest and highest settings | The first choice's third-OTA pfets ran at ten times their floor at fs, 85 °C, but once sized its third pair fell into triode at sf_085C_0v72, lowest. In the folded circuit every pfet of the third OTA and its bias runs at 10.5 times its floor or more at the 85 °C corners, the floor taken with the well's forward bias (`floor_ratio`; `tests/size.test`, `floors-hand`), and the operating bench finds the third OTA and its bias at 4.24·UT or more at every point (`stack_ut`, `mirror_error`; L2 above) | `size:cmult:stack_ut`, `miss:tests:operating-pass` |

## Found while building the leaf cells

| Finding | Run | Rule for the part | Open as |
|---|---|---|---|
| ngspice applies no temperature coefficient to the kit's `res_xhigh_po` body, because the body's resistance is an expression of its voltages. A 40 um segment reads 294.8 kΩ at −40, 27 and 85 °C alike, while the model's own coefficients (tc1 = −2.47e-3/K with the 2 kΩ/sq sheet, tc2 = 2.7e-6/K², tnom 25 °C) give +17 % at −40 °C and −14 % at 85 °C. Every sign-off simulation of the filter therefore sees R flat over temperature. | `make review` (`res_temp` at tt, −40, 27 and 85 °C) | `susize size cmult` and the proof bench take R at each corner's temperature from the kit's coefficients (`susize::filter`, `tests/filter.test`), for x1, the loop, R·k·go1 and the filter's cut-off. The design study states that the corner benches see R flat (`docs/lowpass-study.md`, "R without its temperature coefficient"), and the datasheet must state it too. | `unbuilt:view:datasheet` |
| The locked corners set no `res` or `cap`, so the ±15 % spread of the resistor sheet (the kit's ll and hh libraries give 251 and 339 kΩ for the same segment) is never simulated in sign-off. | `res_segment` leaf check, ll and hh libraries | The corner crossings run the passives against the transistors (ss with low resistance and capacitance, ff with high). | `unbuilt:doc:crossings` |

## Review of the stack chain

The plan's section "The stack chain at 0.72 V" and its review (five findings, S1 to S5) led to the folded third OTA. Each finding is followed to its part below; the figures come from `make sizes` and `signoff run signoff/lowpass.toml` on the sizes of `docs/cmult-sizing.md`.

| ID | Finding | Covered by | Open as |
|---|---|---|---|
| S1 | The rows could not pass at 85 °C whatever the stacks, because R falls by 13 % there and the lowest setting was placed from typical | `susize size cmult` places every bias set from the filter's cut-off with R at each corner's temperature (`bias_sets`; `tests/size.test`, `bias-hand`, `bias-corners-warm-first`, `bias-corners-cold-first`), and checks `fc_filter_lowest_hz` and `fc_filter_highest_hz` at every corner. R_T takes the kit's coefficients (`susize::filter`; `tests/filter.test`, R at −40 and 85 °C by hand). The proof bench's rows `fc_filter_lowest` and `fc_filter_highest` give 1.466 to 1.773 Hz and 40.41 to 48.96 Hz on the extracted multiplier (`signoff run signoff/lowpass.toml` at commit 92aef1e), against 1.56 to 1.89 Hz and 43.2 to 52.2 Hz on the schematic; the MIM units' own plate capacitance lowers the cut-off by about 6 % (`docs/cmult-layout.md`) | `fc_filter_lowest`, `fc_filter_highest` |
| S2 | DTMOS pfets starve the fold at sf, 85 °C | The fold's sources sit in a well held by a clamp, not on their gates, so their junctions draw from VDD into the clamp's feed (`tests/model.test`, `fold-clamp`, `fold-sources`). `source_ratio` holds the sources at 1.5 times the pair's branch current or more: 1.60 at every corner. The cascodes are DTMOS, and `junction_ratio` bounds their junctions at 0.093 of the folded current at sf_085C_0v72 | |
| S3 | The folded sources' mismatch lands on X | `susize::model::mismatch` counts both sides' sources and the nfet mirror (`tests/model.test`, `mismatch-hand`), and the sizing grows the sources with the other matched devices to 832 um² a side. The 3σ shift is 20.4 mV at most, and `x_shift_mismatch` gives −13.5 to 11.9 mV over 120 samples on the extracted multiplier (`signoff run signoff/lowpass.toml` at commit 92aef1e) | `x_shift_mismatch` |
| S4 | The current budget is exceeded | The sizing checks `filter_supply_na`, two multipliers sharing one fold bias and the buffer's 10 nA, at every corner and setting: 49.4 nA at fs_085C_0v88, highest (`tests/size.test`, `limit-filter_supply_na`, `checks-supply-hand`). The operating bench prints every point's VDD current, and `operating-supply` compares one with the model. The design study chooses R = 20 Mohm with the VDD current among its candidates (`docs/lowpass-study.md`) | `unbuilt:bench:supply` |
| S5 | A row on ω0 is looser than the −3 dB point | The proof bench simulates C1's multiplier beside C2's and prints `fc_filter_hz` from both admittances (`tests/proof.test`; `tests/filter.test`, against an ngspice AC of the same Sallen-Key built from ideal elements) | as S1 |

