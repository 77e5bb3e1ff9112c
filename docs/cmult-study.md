# Capacitor multiplier study

The multiplier turns the base capacitor C between X and Y into C·(1 + k) seen from X, with k set by the ratio of the third to the first bias current. This study tried hand-sized circuits on the corners that limit them, before any sizing code encodes one. The first choice (`cmult_mirror`) keeps its multiplication factor at every corner run and meets every check of the plan's table except the 4·UT margin of a few stacks. Once sized, its third OTA's stack lost most of the multiplication at the hot corners at 0.72 V, and the chosen circuit (`cmult`) folds that OTA (below). The circuit of the plan loses its multiplication at the lowest setting at 85 °C.

Every figure of the first sections below comes from `make study` at commit 9f64c29, when the first choice was named `cmult`, unless it says otherwise. That command writes the full tables to [the study figures](cmult-study-figures.md). The filter resistance R is 20 Mohm and C is 15 pF, C2's base capacitor. The DC-shift runs put 2R from X to REF, as C2's multiplier sees in the filter.

## The first choice

Only nfets carry the currents that scale with the setting, because at 85 °C every low-threshold pfet carries 0.6 to 5 nA a square at VGS = 0 (`models/sky130A.fits.tcl`, ff_085C_0v88 and fs_085C_0v72), far above the 11 pA a branch of the lowest setting. The nfets carry 12 to 35 pA a square at VGS = 0 at the same corners.

| Block | Template | Devices | Bias |
|---|---|---|---|
| First OTA | `ota_sense` | A DTMOS nfet follower from REF holds Y through 1/Gm1. Its drain current crosses an nfet load from VDD, so the capacitor current appears as a voltage at the load. A replica follower, sink and load give the other output. | IB1, half in each branch |
| First OTA's common mode | `ota_sense`, `cm_amp` | A replica load, denser than the loads by 18 at the same current, and an amplifier that drives the loads' gates until the replica sits at REF. The loads' common mode then sits about 3 n·UT above REF. At the cold corners the amplifier reaches VDD and the loads act as plain diodes. | IB1 for the replica, IB2 for the amplifier |
| Second OTA | `ota_gain` | An nfet pair with its bodies on its common source, into nfet loads from VDD with their own common-mode loop, 95 times denser in its replica. | IB2, fixed |
| Third OTA | `ota_out` | An nfet pair with its bodies on its common source, into DTMOS pfet mirrors, each mirror in one well tied to its gate, and an nfet mirror for a push-pull output at X. | IB3, fixed |
| Bias references | `cmult` | nfet diodes at each IB pin, returning the pin current to VSS. | |

Because the second and third OTAs' pairs have their bodies on their sources, no junction sits on the first and second OTAs' outputs, so IB2 need not scale with the setting. The DTMOS follower's junction current flows from REF into Y and on into the sink, and never through C.

The sizes are in `designs/cmult/study-sizes.tcl`, and the bias sets in `designs/cmult/study.tcl`:

| Setting | IB1 (nA) | IB2 (nA) | IB3 (nA) | k at tt_027C_0v80 | fc = 1/(2π·k·R·C) (Hz) |
|---|---|---|---|---|---|
| lowest | 0.021 | 0.2 | 5 | 226 | 2.35 |
| middle | 0.14 | 0.2 | 5 | 35 | 15.1 |
| highest | 0.92 | 0.2 | 5 | 5.66 | 93.7 |

## Candidates against the plan's checks

The plan's candidate is the circuit of the plan's multiplier section: DTMOS nfet pairs, DTMOS pfet diodes and mirrors with each mirror in one well, diode-connected loads, and IB1 and IB2 scaled with the setting (`ota_sense_plan`, `ota_gain_plan`, `ota_out_plan`, `cmult_plan`). Both candidates run the same bias currents and the same corners.

| Check | Limit | Plan's candidate | Chosen circuit |
|---|---|---|---|
| 3σ span of X less REF, lowest setting, 85 °C corners | ≤ 25 mV | 53.5 mV (fs_085C_0v72) | 19.4 mV (ff_085C_0v88) |
| Least stack margin, lowest setting at 85 °C | ≥ 4·UT | 0.08·UT, second OTA's pair (ss_085C_0v72) | 1.8·UT, the follower (ff_085C_0v72) |
| Least stack margin, highest setting at −40 °C, 0.72 V, REF ±50 mV | ≥ 4·UT | 1.3·UT, third OTA's tail (ss_n40C_0v72) | 1.5·UT, the first OTA's sink with REF 50 mV down (fs_n40C_0v72) |
| Same, REF at its level | ≥ 4·UT | 1.3·UT | 3.7·UT, the first OTA's sink (fs_n40C_0v72) |
| 3σ span of each stage's differential output | ≤ 2·UT | 0.25·UT | 0.14·UT |
| Junction conductance on a stage output over its load conductance | ≤ 0.1 | 0.55 (ss_085C_0v72) | 0, no junction on a stage output |
| R·k·go1 | ≤ 0.05 | 0.013 | 0.009 |
| Loop phase margin at the upper crossing | ≥ 45° | 23° (ss_n40C_0v72, highest) | 84° (ss_n40C_0v72, highest) |
| Settling ratio after a current step through R | ≤ 0.1 | 0.005 | 0.0024 |
| Copy ratio error at the lowest setting, 85 °C | ≤ 5 % | 39 % | 4.7 % |
| k at the lowest setting, ff_085C_0v88 | | 0.24 | 205 |
| Largest VDD current, bias references excluded | 15 nA in the plan's budget | 23.3 nA | 15.4 nA |
| Gate area of the transistors | | 904 um² | 2,050 um² |
| MIM area of C | | 7,500 um² | 7,500 um² |

The loop phase margin is read from R times the admittance that the multiplied current adds at X. The response deck takes that admittance as the difference between the multiplier and a copy whose third OTA runs at 1 pA, so that the base capacitor and the parasitic capacitance at X drop out.

## Why the plan's candidate fails

At the lowest setting each branch of the first and second OTAs carries 11 to 21 pA. The DTMOS pfet diodes and copies are 4 um by 20 um. The fit of the 4 um by 8 um pfet at ff_085C_0v88 gives 0.57 nA a square at VGS = 0, about 115 pA for these devices, so the diodes sit at a few mV of VSG while the copies carry their leakage. The copy ratio is then off by 39 %, k falls to 0.24 at ff_085C_0v88, and the 3σ shift reaches 53.5 mV. The junction of the second OTA's DTMOS gates adds a conductance of 0.55 times the load's at ss_085C_0v72. At the highest setting at ss_n40C_0v72, the third OTA's tail keeps 1.3·UT and the loop's phase margin falls to 23°. Longer pfets lower the leakage only in proportion to their length, and at 11 pA a branch, with ten times margin over the 1.94 nA a square of the fit at fs_085C_0v72, they would need a W/L near 0.0006.

The plan names two variants of its circuit, a folded first OTA and a split of the tuning between IB1 and IB3. Neither was built, because neither takes the pfets out of the scaled path. A folded first OTA keeps pfet current sources on the pair's drains, and at 11 pA a branch they would carry their leakage as the plan's copies do. A split of the tuning keeps IB1 higher at the lowest setting, but there x1 = Gm1/(ω0·C2) grows in proportion to IB1. Raising the 11 pA of a branch to the 1.2 nA that a 4 um by 20 um pfet needs for ten times its leakage would raise x1, and the DC shift with it, about a hundredfold.

## What the sizing must encode

- Every current that scales with the setting flows in nfets, each at ten times or more the zero-VGS current a square of its device at ff, 85 °C. The sinks are three 2 um by 16 um nfets in series for that reason.
- pfets carry only the fixed third-OTA currents, at ten times or more their zero-VGS current at fs, 85 °C.
- k ≈ c·IB3/IB1 with c between 0.95 (lowest) and 1.04 (highest) at tt_027C_0v80. Across the response corners k stays within −10 % and +0 % of its typical value at the lowest setting and within −7 % at the highest.
- The loop's peak is about x1/√2, where x1 = Gm1/(ω0·C2). It is 1.60 at tt_027C_0v80, 1.78 at ss_n40C_0v72 and 1.27 to 1.39 at ff_085C_0v88, so x1 falls to about 1.8 at the hot corner. The design study must raise R·IB3 by about 10 % to keep x1 at 2 there.
- The common-mode offset of a loop is n·UT·ln(r), where r is the density of the replica load over that of the loads: 18 in the first OTA and 95 in the second. Because it grows with UT, it gives the follower and the second pair most of their margin at the hot corners, where their VGS is near zero.
- The DC shift scales as √2·x1 times the offset at the second OTA's input. The loads (4 um by 32 um), sinks (2 um by 48 um), second pair (16 um by 4 um), its loads (8 um by 8 um) and the third OTA's mirrors (4 um by 32 um) reach 19.4 mV at 3σ. Smaller devices raise it in proportion to one over the square root of their area.
- The common-mode loops have a second DC solution with the loads off. ngspice's operating point found it at sf_n40C_0v72 while the sizes were being chosen, so the study decks give the loop nodes a `.nodeset` near 0.6 V. A ramp of the supply and the bias currents from zero reaches the intended state at the three start-up corners: the first OTA's common mode is 73.6 mV above REF 400 ms after the ramp at sf_n40C_0v72, against 71.4 mV from the operating point. No start-up circuit exists yet.

## Trade against area, current and noise

The third OTA takes 2·IB3, 10 nA of the 10.6 to 15.4 nA a multiplier draws, so the current follows IB3 = x1·2n·UT/(c·R·√2) and falls as R grows. C1's multiplier, with twice the base capacitance and the same k, needs twice IB1 and so twice the first OTA's current, but not more in the third OTA. The gate area of 2,050 um² is dominated by the long devices that the DC shift needs, and a layout with an isolated p-well for every nfet whose body is not on VSS will take several times that. The MIM of C2 and C1 together is 22,500 um². The noise of this circuit was not simulated in this study. Its sources are the sinks and loads of the first OTA, whose current noise the chain multiplies like the sensed current, and the second pair.

## What is not met

The 4·UT margin is not met at two ends of the bias span:

- At the lowest setting at ff, 85 °C, the follower keeps 1.8·UT. Its VGS is negative there because its 11 pA lie below its zero-VGS current, and a denser follower costs margin at the sink at −40 °C.
- At the highest setting at fs, −40 °C, 0.72 V, the first OTA's sink keeps 1.5·UT when REF is 50 mV low, which only C1's multiplier sees during the distortion test. With REF at its level it keeps 3.7·UT.

A current source at these margins loses part of its current (the factor 1 − e^(−V/UT) is 0.78 at 1.5·UT and 0.84 at 1.8·UT), and at ff_085C_0v88 the response run shows k 9 % below typical at the lowest setting. The response was not run at fs_n40C_0v72. While the sizes were chosen, a second loop offset larger by n·UT·ln 2 raised the second pair's margin at ff, 85 °C but left the third OTA's pair near 1·UT at sf, −40 °C. Those runs were made with decks that are not kept, and the trial was not kept either.

## The folded third OTA

The sized first choice lost most of its k at the hot corners at 0.72 V, because the follower, the second pair and the third pair stacked under the third OTA's pfet mirror diodes, which sit a pfet VSG below VDD (`docs/cmult-sizing.md` at commit 735118e; the proof bench gave k = 64.6 at sf_085C_0v72 against 216 at tt_027C_0v80). The chosen circuit, `cmult`, folds the third OTA. Its pair drains into pfet current sources from VDD, and DTMOS pfet cascodes fold the currents down, one side into an nfet mirror that sinks from X and the other into X. The pair's drains then sit a few UT below VDD. The first two OTAs are unchanged, except that the second pair is two devices in series a side.

The plan named two arrangements for the fold's pfets. With their bodies on VDD, a source at ten times its VGS = 0 current at fs_085C_0v72 (about 20 nA a square for W 4 um) needs 0.67 V of VSG at sf_n40C_0v72 (the W 4 / L 8 fit), so its reference diode's feed would keep 2.7·UT at 0.72 V, and a level shift cannot help, because the diode's gate itself sits there. With their wells on their gates (DTMOS), the source junctions at about 0.3 V of VSG take 40 % of the current at sf_085C_0v72. The chosen arrangement is a limited well bias: the sources, their reference and the cascode bias's top stack share one n-well NW, held by a DTMOS clamp diode from VDD at a feed of about 1.2 nA. NW's forward bias is the clamp's VSG: about 0.48 V at sf_n40C_0v72, which lowers the sources' VSG as a DTMOS connection does, and 0.06 to 0.26 V at 85 °C, where the well's junctions draw their current from VDD through NW into the clamp's feed and not from the sources. The cascode gate PC comes from a weak top stack in NW over a DTMOS diode at the cascodes' current density, which puts the sources' drains 4 to 8·UT below VDD at every corner.

The decks of `make study` at commit 2f4cf20 ran the folded circuit at the study's hand sizes (`designs/cmult/study-sizes.tcl`, the study's bias sets, IB3 5 nA), with the same corners as the other candidates. Its figures are in [the study figures](cmult-study-figures.md).

| Check | Limit | First choice (`cmult_mirror`) | Folded (`cmult`) |
|---|---|---|---|
| 3σ span of X less REF, lowest setting, 85 °C corners | ≤ 25 mV | 19.4 mV | 19.8 mV |
| Least stack margin, lowest setting at 85 °C | ≥ 4·UT | 1.8·UT, the follower | 1.8·UT, the follower (ff_085C_0v72); 3.25·UT, the second pair (fs_085C_0v72, REF 50 mV high) |
| Least stack margin, highest setting at −40 °C, REF ±50 mV | ≥ 4·UT | 1.5·UT, the first OTA's sink | 1.53·UT, the first OTA's sink (fs_n40C_0v72, REF 50 mV low) |
| Least margin of the third OTA and the fold bias, highest setting at −40 °C | ≥ 4·UT | | 4.2·UT, the third tail (fs_n40C_0v72, REF 50 mV low) |
| Loop phase margin at the upper crossing | ≥ 45° | 84° | 92° (ss_n40C_0v72, highest) |
| k at the lowest setting, tt_027C_0v80 and ff_085C_0v88 | | 226 and 205 | 201 and 175 |
| Largest VDD current, bias references excluded | | 15.4 nA | 16.1 nA |
| Gate area of the transistors | | 2,050 um² | 2,230 um² |

The hand-sized fold keeps the third OTA and its bias above 4·UT at the highest setting in the cold, where the study prints every stack; at the lowest setting at 85 °C the least stack is never one of them. It keeps k at 85 °C within 13 % of typical, where the sized first choice lost 70 %. The first OTA's follower at the hot corners and its sink in the cold with REF 50 mV low are as short as before, because the fold does not touch them. `docs/cmult-sizing.md` gives the sized circuit and the searches over its first two OTAs.

## Running the study

`make study` builds the study's cells under `build/study/cells/`, runs 84 ngspice sessions in a pool of `nproc` workers, one folder and one thread each under `build/study/run/`, and rewrites [the study figures](cmult-study-figures.md). It took 2 minutes on 8 cores. The decks are in `benches/study/`, and `designs/cmult/study.tcl` names the corners, the bias sets and the nodes that each candidate's figures read.
