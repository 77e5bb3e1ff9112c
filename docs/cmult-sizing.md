# Capacitor multiplier sizing

`susize size cmult` sizes the circuit that the multiplier study chose (`docs/cmult-study.md`) from the fitted device model, and `susize predict` gives the figures that the proof bench compares with ngspice. The third OTA is folded, so that its pair's drains sit a few UT below VDD instead of a pfet VSG below it. This page describes the model and the rules, the three searches that chose the stack sizes, and the result. Its figures come from `make sizes`, `tclsh benches/operating/run.tcl` and `signoff run signoff/lowpass.toml` at commit 2f4cf20, unless a figure says otherwise.

## The circuit

| Block | Template | Devices | Bias |
|---|---|---|---|
| First OTA | `ota_sense`, `cm_amp` | A DTMOS nfet follower from REF holds Y through 1/Gm1, and nfet loads from VDD turn its drain current into the first output. A replica branch gives the other output, and a loop holds the loads' common mode above REF. | IB1, IB2 for the loop |
| Second OTA | `ota_gain`, `cm_amp` | An nfet pair, two devices in series a side with every body on the common source, into nfet loads from VDD with their own common-mode loop. | IB2 |
| Third OTA | `ota_out` | An nfet pair like the second. Each drain has a pfet current source from VDD, two units of four devices in series in parallel, in the n-well NW. DTMOS pfet cascodes fold the first side into an nfet mirror that sinks from X, and the second side into X. | IB3 |
| Fold bias | `fold_bias` | The sources' reference diode (two units in series, so each side carries four times its feed), a weak top stack of four devices in NW over a DTMOS diode that sets the cascodes' gate PC, and a DTMOS clamp diode that holds NW. Each is fed by an nfet copy of IB3. | IB3 |

The current sources sit in a well whose forward bias is the clamp's VSG at a small feed. In the cold that bias reaches 0.45 to 0.48 V and lowers the sources' VSG as a DTMOS connection would, so the reference's feed keeps about 10·UT at sf_n40C_0v72, where a pfet with its body on VDD at the same density needs 0.67 V of its 0.72 V. At 85 °C the clamp's VSG falls to 0.06 to 0.26 V, and the well's junctions draw their current from VDD into NW and out through the clamp's feed, never from the sources' drains. Their current is bounded by that feed. The cascodes are DTMOS, so their source junctions take a share of the folded current at the hot corners, which the junction check bounds.

Note that the kit's models hold no vertical pnp, so the forward-biased source junctions inject no collector current into the substrate in simulation. In silicon that current is the well's junction current, at most the clamp's feed of about 1.2 nA, times the pnp's gain, and it flows from VDD to VSS.

## The model

The first and second OTAs are modelled as before. The follower's source conductance is gm + gmbs, which the DTMOS fit gives as Gm1 = I1/(n·UT). Ro1 is the parallel of the first load's source and drain conductance, and Ro2 adds the second pair's own drain conductance and its conductance short of saturation. The model now solves the follower, the second pair and the third pair at their own drain-source voltage, from the operating point of the stages around them.

A well-biased pfet takes the rail fit driven by VSG + g·V_f, where V_f is the well's forward bias and g = (VSG_rail − VSG_DTMOS)/VSG_DTMOS at 10 nA of the nearest variant, so that at V_f = VSG it gives the DTMOS current there. Where the DTMOS VSG at 10 nA is below 50 mV (the fast hot corners), g is the ratio of the slope factors less one. Its current at VGS = 0, the floor, grows by exp(g·V_f/(n·UT)).

The fold is solved in turn: the clamp's VSG that carries its feed less every junction into NW (each stack's every diffusion taken at V_f), the reference's VSG, the cascode diode's VSG with the cascodes' junction current at its node, the top stack's drop at the current that passes it, and then the sources' current at their drop, the folded current IS − I3 less the cascode junction, and the cascode's source, until the sources' drop settles. The signal current of each pair drain splits between the cascode's source conductance and the losses there (the sources' and the pair's drain conductance and the cascode's junction), so

k = 4·Ro1·Ro2·Gm2·Gm3, Gm3 = (I3/(n·UT))/2 · T · (1 + r)/2,

with T the cascode's share and r the nfet mirror's ratio, which is 1. The poles are the two OTA outputs, each pair drain of the folded OTA and the nfet mirror diode, which acts on half of the current. The noise at X counts each side's sources and pair through T, the pair's noise split between the sides, and the nfet mirror. The 3σ DC shift counts the pair's offset, the two sides' sources and the nfet mirror.

The filter's cut-off is the −3 dB point of H = 1/(1 + 2·R_T·Y2 + R_T²·Y1·Y2), Y2 the model's admittance of the multiplier and Y1 that of the same multiplier with twice the base capacitance, over 0.01 Hz to 10 kHz at 50 points a decade. R_T is R with the kit's coefficients of the `res_xhigh_po` body at the corner's temperature (1.172·R at −40 °C and 0.862·R at 85 °C), which ngspice does not apply.

## The rules

`designs/cmult/targets.tcl` holds the start sizes, the sizes the searches chose, and the targets. The rules run twice, because new sizes move the bias a little.

| Rule | What it sets |
|---|---|
| IB3 | the least x1 = Gm1·k·R_T over the corners reaches 2, with k without the losses at the folded pair's drains |
| IB1 | the filter's cut-off at most 2 Hz less 10 % at the lowest setting's highest corner, at least 40 Hz plus 10 % at the highest setting's lowest corner, and 40 Hz at tt_027C_0v80 for the middle setting |
| First bias reference and sinks | 20 um devices, and the widest width that keeps the mirror error within half its limit at every corner |
| Matched devices | area grown until the 3σ DC shift meets 0.8 of its limit, current density kept; the sources stop at 20 um a device |
| Reference feed | the sources carry 1.6 times the third pair's branch current at tt_027C_0v80 |

The shift goal is 0.8 of the limit, because the proof's 40 samples reach about 3.5σ. At a goal of 0.95 one sample of the 120 at the three mismatch corners fell to −26.9 mV (ss_n40C_0v72, sample 36) against ±25 mV, where the model's 3σ was 23.8 mV.

## The stack searches

The folded third OTA and its bias keep 4·UT at every point. The first and second OTAs cannot, because the follower, the second pair and their loads trade the hot corners against the cold ones, as the plan's section "The stack chain at 0.72 V" found. `tclsh scripts/stack-search.tcl least|deficit SIZES BIAS ?ib2?` tries, at the area of each device, the second and third pairs' W/L (each a series pair), the first and second loads' W/L, the follower's width and length, the replica loads (the common-mode offsets r1 and r2), the top stack's length and the cascode feed (the cascode bias) and, with `ib2`, IB2 up to 0.4 nA. It keeps whatever raises its objective over every corner, the lowest and highest settings and REF at its level and 50 mV either side, in the model. Three searches were run on the sizes that `susize size cmult` wrote before `chosen` was set, at a shift goal of 0.95, with the `susize::filter` procedures of this commit.

| Search | Objective, start | Least stack | Summed shortfall below 4·UT | Kept |
|---|---|---|---|---|
| 1 | least, the sized circuit | 1.66·UT (first OTA's sink, fs_n40C_0v72, highest, REF 50 mV low, and the second pair 1.67·UT at sf_085C_0v72, highest) | 95.3·UT | follower 4/1 |
| 2 | deficit, the sized circuit | 0.89·UT (the sink) | 27.3·UT (the replica sink not yet probed) | follower 2/1, first loads at four times their density, second pair at an eighth of its W/L |
| 3 | least with IB2, the result of 2 | 2.05·UT (the sink) | 61.4·UT | follower 8/0.5, first loads at the density of 2; IB2 stayed at 0.2 nA |

The result of the third search is in `chosen`. With it the model's least stacks are:

| Stack | Model | ngspice (`benches/operating`) | Where (ngspice) |
|---|---|---|---|
| first OTA's sink and replica sink | 1.98·UT | 2.31·UT | fs_n40C_0v72, highest, REF 50 mV low |
| second pair | 2.31·UT | 1.93·UT | sf_085C_0v88, highest, REF 50 mV low |
| follower | 2.86·UT | 2.69·UT | sf_085C_0v72, lowest, REF 50 mV high |
| first loads | 3.21·UT | 3.43·UT | fs_085C_0v72, lowest, REF 50 mV high |
| second loads | 3.38·UT | 3.60·UT | fs_085C_0v72, highest, REF 50 mV high |
| second tail | 3.50·UT | 4.95·UT | fs_n40C_0v72, highest |
| third OTA and fold bias, least | 4.25·UT | 4.24·UT | third pair, sf_085C_0v72, highest, REF 50 mV high |

ngspice finds 76 failures at 55 of 147 points. The sink is short only with REF 50 mV low at the highest setting in the cold, which only C1's multiplier sees, during the distortion test. A wider follower lowers its VGS there but raises the follower's own need at the hot corners, and the follower's voltage at 85 °C, lowest setting, is set by the loads' common-mode offset, which the loads' own stack bounds from above at 0.72 V. The second pair's least margin is at the highest setting at the fast-nfet hot corners, where its VGS is near zero; a denser pair (search 2) lifts it and takes the second tail's margin in the cold. A higher IB2 lifts both, but each 0.1 nA costs 0.8 nA of the filter's VDD current, which is at 49.4 nA of 50. The multiplication holds regardless: `fc_filter_lowest` and `fc_filter_highest` are met at every corner on the schematic (below).

## Result

The sizes and bias sets are in `designs/cmult/sizes.tcl` and `designs/cmult/bias.tcl`. IB3 is 8.4 nA, IB2 0.2 nA, and IB1 is 49.5 pA, 1.69 nA and 2.06 nA for the lowest, middle and highest sets. The transistors' gate area is 9,370 um² and C2's MIM 7,500 um² (C1's is twice that), from `susize::study::areas` on `build/cells/cmult.spice`. The folded sources take 832 um² a side and their reference 832 um².

| Corner | Setting | k (model) | k (ngspice) | Filter cut-off (Hz, ngspice) | Noise, 0.5 Hz to 1/(2π·k·R·C), model (uVrms) |
|---|---|---|---|---|---|
| tt_027C_0v80 | lowest | 158.5 | 150.7 | 1.61 | 41.2 |
| tt_027C_0v80 | highest | 3.81 | 3.76 | 45.3 | 166 |
| sf_085C_0v72 | lowest | 137.3 | 136.5 | 1.89 | 37.7 |
| sf_085C_0v88 | lowest | 137.9 | 140.1 | 1.86 | 38.0 |
| ff_085C_0v72 | lowest | 149.1 | 144.9 | 1.82 | 39.1 |
| sf_n40C_0v88 | highest | 3.82 | 3.69 | 43.2 | 161 |
| ss_n40C_0v88 | highest | 3.83 | 3.65 | 43.3 | 161 |

The ngspice columns come from the proof bench in `signoff run signoff/lowpass.toml`. Over every corner the filter's cut-off lies between 1.56 and 1.89 Hz at the lowest setting and between 43.2 and 52.2 Hz at the highest. The middle setting, 40 Hz at tt_027C_0v80 in the model, gives 39.1 Hz there. Over the 40 mismatch samples at each of tt_027C_0v80, ss_n40C_0v72 and ff_085C_0v72, X less REF lies between −22.2 and 8.0 mV and k_ratio between 0.766 and 1.03.

Worst figure of each check over all corners and bias sets (`make sizes`):

| Check | Worst | Limit | Where |
|---|---|---|---|
| shift_mv | 20.4 mV | ≤ 25 | fs_085C_0v72, highest |
| headroom_ut | 1.98·UT | ≥ 4·UT | first OTA's sink, fs_n40C_0v72, highest, REF 50 mV low |
| stack_ut | 1.98·UT | ≥ 4·UT | the same |
| stage_nut | 0.11 | ≤ 2 | second OTA's output, fs_n40C_0v72 |
| junction_ratio | 0.093 | ≤ 0.1 | third OTA's cascodes, sf_085C_0v72 |
| mirror_error | 0.025 | ≤ 0.05 | first bias reference diode, sf_085C_0v72, lowest |
| r_k_go1 | 0.048 | ≤ 0.05 | follower, ff_n40C_0v72 |
| margin_deg | 76.9° | ≥ 45° | loop, fs_n40C_0v88, lowest |
| source_ratio | 1.60 | ≥ 1.5 | ff_085C_0v72 |
| floor_ratio | 10.5 | ≥ 10 | third OTA's cascode, fs_085C_0v72 |
| filter_supply_na | 49.4 nA | ≤ 50 | fs_085C_0v88, highest |
| fc_filter_lowest_hz | 1.82 Hz | ≤ 2 | sf_085C_0v72 |
| fc_filter_highest_hz | 43.9 Hz | ≥ 40 | fs_n40C_0v88 |

One multiplier with its own fold bias draws at most 23.3 nA from VDD in ngspice (ff_085C_0v88, highest, REF 50 mV high). The whole filter, two multipliers sharing one fold bias and the 10 nA of the output buffer, comes to 49.4 nA in the model at fs_085C_0v88, highest. The sources carry 1.6 times the third pair's branch current, 6.7 nA a side, which is most of it.

The model's k is 1 to 6 % above ngspice at the hot corners and 10 to 17 % above it in the cold (k_ratio 0.837 at fs_n40C_0v72, lowest). x1 = Gm1·k·R_T with the losses at the folded pair's drains falls to about 1.7 at sf_085C_0v72, because the cascodes' junctions there take 9 % of the folded current. The filter's design study must weigh that against the stopband.

## Later change of the IB3 mirrors

From commit 93542e6 every device that mirrors IB3 (the third bias reference, the third OTA's tail and the fold bias's three feeds) is drawn at twice the width and length of the figures above, at the same density, so that all of them share one length and a quarter of the tail's width is still a width the kit's models hold (the planted fault `tail_quarter`). The sizing's figures moved by less than 0.01·UT, 0.1 mV and 0.1 nA. The proof rows at commit 7c03db9 are given in `signoff/pending`.

## What is not met

The first and second OTAs' stacks above, after the three searches, listed as `size:cmult:stack_ut` and `size:cmult:headroom_ut`, and the operating bench's case `operating-pass`. Each row of `signoff/pending` gives its best figure.
