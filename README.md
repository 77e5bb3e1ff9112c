# susize

susize sizes weak-inversion analog blocks on the SkyWater SKY130 kit and proves the sizes on the blocks it sizes. It characterises the kit's low-threshold transistors in ngspice, fits a compact weak-inversion model at every corner of the specification, and sizes a block from the equations of its topology. The sizes drive both the SPICE schematics and the Magic Tcl procedures that draw the layout, so one set of numbers reaches the extracted netlist that is signed off.

The first block is a second-order Butterworth low-pass filter with capacitor multipliers for a nanowatt ECG/EEG channel, and the second is the capacitor DAC of that channel's SAR ADC. Today the repository holds the specification, the leaf cells that the blocks are built from, the limits-file reader, the device sweeps and fits at every corner, the multiplier's schematic with its folded third OTA and its study, the multiplier model and sizing, the multiplier's layout with the proof of that model against ngspice on its extracted netlist, and the filter's schematic with its output buffer, its sizing and its tune bench. What is not built or not met yet is listed in `signoff/pending`.

## Tools

You need these tools on your PATH. The versions are the ones the project is run with.

| Tool | Version | Used for |
|---|---|---|
| tclsh with tcllib | 8.6, tcllib 2.0 | susize and its tests (tcltest) |
| ngspice | 45 | device sweeps and benches |
| Magic | 8.3.629 | layout, extraction, LEF |
| netgen | 1.5 | LVS, called by `signoff` |
| OpenVAF | OpenVAF-reloaded | compiling the Verilog-A model (from Release 2) |
| signoff | installed | DRC, LVS, extraction, benches at every corner, faults |
| patch | GNU patch | applying the deliberate test bugs of `tests/faults/` to a copy of the project |
| SkyWater sky130A kit | under `$PDK_ROOT` | models (`libs.tech/combined/sky130.lib.spice`) and Magic's technology |

`PDK_ROOT` must name the folder that holds `sky130A`. Note that the OpenVAF on this machine is OpenVAF-reloaded, whose command is `openvaf`.

`signoff` is a required tool. It judges what the project has built and builds nothing itself. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Set-up

From a fresh clone, these two commands are the whole set-up:

```
make        # sweeps and fits the devices, then builds the views, all under build/
make test   # runs the project's tests; the last line is "N passed, N failed"
```

When you want the verdict, run `make signoff` (or `signoff run signoff/lowpass.toml`). It leaves its report in `build/signoff/lowpass/`.

| Target | What it does |
|---|---|
| `make` | Runs `make fits`, `make sizes` and `make views` |
| `make fits` | Sweeps the devices at every corner into `build/sweep/` and fits them into `build/models/sky130A.fits.tcl` |
| `make sizes` | Sizes the capacitor multiplier into `build/designs/cmult/` (`susize size cmult`) and the filter around it into `build/designs/lowpass/` (`susize size lowpass`) |
| `make views` | Writes `build/cells/CELL.spice` from the templates, and `build/mag/CELL.mag` from the leaf procedures and the tiler |
| `make test` | Builds the fits, the sizes and the schematics when they are missing or stale, then runs every `tests/*.test` file |
| `make signoff` | Runs `signoff run signoff/lowpass.toml` on the built views |
| `make update` | Copies the built fits over `models/sky130A.fits.tcl`, the multiplier's sizes and bias sets over `designs/cmult/` and the filter's sizes and bias settings over `designs/lowpass/` |
| `make review` | Runs the device decks behind the design review (`docs/review.md`), outside CI |
| `make benchmark` | Times the sweeps and fits and writes `docs/benchmarks.md`, outside CI |
| `make study` | Runs the multiplier study on the hand-sized schematics and writes `docs/cmult-study-figures.md`, outside CI |
| `make lowpass-study` | Sizes the candidates of the filter's design study and writes `docs/lowpass-study-figures.md`, outside CI |
| `make ci-time` | Runs `.ci/run` on a clean clone pinned to two cores and writes its section of `docs/benchmarks.md`, outside CI |
| `make layout-picture` | Writes the multiplier's GDS to `build/gds/cmult.gds` and draws it into `docs/cmult-layout.png` with KLayout, outside CI |
| `make clean` | Removes `build/` |

Every target writes only under `build/`, except `make update`, whose purpose is to replace committed views, and `make benchmark`, `make study`, `make lowpass-study`, `make ci-time` and `make layout-picture`, which rewrite their pages. The sweeps run as many ngspice sessions at once as `nproc` gives; set `WORKERS=N` to change that. CI (`.ci/run`) installs tcllib and patch when they are missing, runs `make`, `make test` and `signoff run signoff/lowpass.toml`, fails when the build changed a committed file, and prints `signoff/pending` last.

## Leaf cells

The blocks are tiled from four leaf cells. Each has a SPICE template under `cells/` and a Magic Tcl procedure under `layout/leaf/`, and both take the same size dict. The sizes for stand-alone sign-off are in `designs/leaf/sizes.tcl`. A template's `{key}` is filled from the dict (`{cell}` is the cell's name), and `susize cell CELL SIZES OUT` writes the schematic.

| Cell | Leaf | Ports | Contents |
|---|---|---|---|
| `dtmos_pair` | `dtmos_pair` | G1 G2 D1 D2 S VDD | Two `nfet_01v8_lvt`, each in its own isolated p-well over deep n-well with its body tied to its gate, common source, n-well ring on VDD |
| `mirror_n`, `mirror_p` | `mirror` | IN OUT and VSS or VDD | `nfet_01v8_lvt` or `pfet_01v8_lvt` mirror with separate reference and output widths, and a dummy at each end |
| `mim_unit` | `mim_unit` | TOP BOT | One `cap_mim_m3_1`, both plates on metal4 |
| `res_segment` | `res_segment` | A B VSS | One `res_xhigh_po_0p35` segment with p-tap rows on VSS at both ends |

Each cell is listed in `signoff/lowpass.toml` and is checked for DRC, LVS and extraction by `signoff run`.

## Tiled cells

The multiplier's cells (`cm_amp`, `ota_sense`, `ota_gain`, `ota_out`, `fold_bias` and `cmult`) and the filter's output buffer (`buffer`) are laid out by the procedures in `layout/tile.tcl`, which Magic runs through `layout/assemble.tcl`. The tiler reads a cell's built schematic (`build/cells/CELL.spice` and the cells it instantiates), so every size reaches the layout from the same sizes file as the schematic, and writes `build/mag/CELL.mag`. Each transistor is drawn as fingers of at most 10 um, each on its own diffusion with the 0.29 um source and drain ends that the templates' junction areas assume. Fingers are placed in rows of one well kind each, with a dummy gate at each end of every well group:

| Row | Devices | Well and taps |
|---|---|---|
| substrate | nfets with their body on VSS | p-tap along the row's foot on VSS |
| pocket | nfets with any other body | isolated p-well pockets in one deep n-well a row, each pocket's p-tap on its body net, n-well ring and separators on VDD |
| n-well | pfets | one n-well a body net, its n-tap on that net |

Every terminal is brought up on metal1 to a pin at the row's top, and metal2 stubs take the pins to metal3 tracks in a channel above the row. A net that reaches two rows, a port and the base capacitor's plates run on metal4 spines at the cell's sides, and every port is labelled at the top of its spine. A metal1 plane on VSS runs under the tracks and spines of the multiplier's high-impedance nets (Y, the first and second OTAs' outputs and X). The base capacitor is tiled from `mim_unit` leaves over the tallest rows, its bottom plates joined on metal3 over a metal2 plane on VSS and its top plates joined on metal5. The tiler tries row lengths around that of a square cell and keeps the smallest cell. `docs/cmult-layout.md` gives the figures, and `make layout-picture` draws `docs/cmult-layout.png`.

## Device model

susize describes each low-threshold transistor by a weak-inversion fit at every corner of the specification. `susize sweep` runs one ngspice session a corner, each in its own folder under `build/sweep/run/` with one ngspice thread, and leaves `build/sweep/CORNER.raw`. `susize fit` reads those files and writes `build/models/sky130A.fits.tcl`, and `make update` copies it to the committed `models/sky130A.fits.tcl`. A `[[rebuilt]]` entry in `signoff/lowpass.toml` fails sign-off when the two differ.

```
susize sweep ?--limits FILE? ?--devices FILE? ?--out DIR? ?--workers N? ?--corner NAME ...?
susize fit ?--limits FILE? ?--devices FILE? ?--sweeps DIR? ?--out FILE?
```

The defaults are `signoff/lowpass.limits.toml`, `models/devices.tcl`, `build/sweep` and `build/models/sky130A.fits.tcl`. The corners and the kit come from the limits file. A kit other than `sky130`, a corner that the limits file does not name, a session that fails or does not converge, a raw file with fewer plots than expected or with a line that does not parse each stop the command with a message. `susize fit` deletes its output first and writes it only when every corner has been fitted.

`models/devices.tcl` lists the variants and the sweep conditions. Each of `nfet_01v8_lvt` and `pfet_01v8_lvt` is swept at W = 4 um with L = 0.35, 0.5, 1, 2, 4 and 8 um, and at W = 0.42 um with L = 2 and 8 um, once with its body on its rail and once as DTMOS with its body on its gate. A variant is named like `pfet_dtmos_w0p42_l8`. Each session runs:

| Sweep | Conditions | Gives |
|---|---|---|
| Transfer | \|VDS\| = 0.4 V, \|VGS\| from −0.6 to 0.9 V in 5 mV steps | the EKV fit, the current at VGS = 0, the gate voltage for 1 nA and 10 nA, gm at 1 nA, and the gate current of a DTMOS device |
| Output | gate held at the 1 nA and the 10 nA voltage, \|VDS\| from 0.1 to 0.8 V | the Early voltage at each current |
| Noise | 1 nA, 0.1 Hz to 10 kHz, 10 points a decade | the drain current noise spectrum |
| Thermal noise | 10 pA and 100 pA, 1 kHz to 100 kHz, 5 points a decade | the thermal level at low currents |
| Operating point | 1 nA, \|VDS\| = 0.4 V | the capacitances |
| Mismatch | 40 copies of every variant in the corner's mismatch section, \|VDS\| = 0.4 V, gate 0.1 V either side of the 1 nA voltage in 5 mV steps | `avt` and `sigma_id` |

After each sweep session, `susize sweep` runs a second session for the corner that loads its mismatch section of the combined library (`tt_mm`, `ss_mm`, `ff_mm`, `sf_mm` or `fs_mm`) at the corner's temperature. It holds 40 copies of every variant, and the kit draws an independent threshold mismatch for each copy from seed 1, which is set before the netlist is parsed. The session writes only each copy's gate voltage for 1 nA and its current at the nominal bias, to `build/sweep/CORNER.mismatch.raw`, and prints `mismatch 7/21 ss_n40C_0v72`.

The gate sweep is wider than the 0 to 0.6 V of the design range, because both ends are needed to bias every variant at 1 nA. In `models/sky130A.fits.tcl` (commit 7c5334a), the W 4 / L 0.35 pfet carries 318 nA at VGS = 0 at ff_085C_0v88 and needs VSG = −0.30 V for 1 nA, while the W 0.42 / L 8 pfet with its body on VDD needs 0.65 V for 1 nA and 0.77 V for 10 nA at sf_n40C_0v72.

The sweeps do not depend on the corner's supply, so two corners that differ only in VDD get equal fits (tt_n40C_0v72 and tt_n40C_0v88 are equal line for line in `models/sky130A.fits.tcl`). One session still runs for every corner, so that each fit is made at a corner that is signed off. `docs/benchmarks.md` gives the time of the sweeps and fits at 2 workers and at `nproc`. Each mismatch session needs about 0.8 GB, and nearly all of its time goes into expanding the kit's subcircuits for its 1,280 instances.

Each entry of the fits file holds these keys, in V, A and S:

| Key | Meaning |
|---|---|
| `ut` | thermal voltage kT/q at the corner's temperature |
| `n`, `kappa` | slope factor and its inverse |
| `vt0`, `ispec` | threshold and specific current a square (W/L) of the EKV interpolation ID = Ispec·(W/L)·[F(xf) − F(xr)], F(x) = ln²(1 + e^(x/2)) |
| `fit_rms` | rms error of ln(ID) over the fitted points |
| `i_vgs0` | drain current at VGS = 0 |
| `vgs_1n`, `vgs_10n` | gate voltage for 1 nA and 10 nA at \|VDS\| = 0.4 V |
| `va_1n`, `va_10n` | Early voltage, ID at 0.4 V over the slope of a straight line through the output sweep from 0.2 to 0.6 V |
| `gm_1n` | transconductance at 1 nA from the transfer sweep, which for DTMOS is gm + gmbs |
| `ij_1n`, `gj_1n` | DTMOS only: gate current at 1 nA, which is the source-body and drain-body junction current, and its slope |
| `st`, `sf`, `ef` | drain current noise S(f) = st·gm + sf·gm²/f^ef, so the input-referred noise is st/gm + sf/f^ef (sf in V² at 1 Hz) |
| `st_10p`, `st_100p` | the thermal coefficient `st` at 10 pA and 100 pA, fitted from 1 kHz to 100 kHz with the flicker part held at the 1 nA fit scaled by gm² |
| `cgg_1n` | gate capacitance at 1 nA in F, the intrinsic `cgg` plus the overlaps `cgso`, `cgdo` and `cgbo` |
| `cgs_1n`, `cgd_1n`, `cgb_1n` | parts of `cgg_1n` to source, drain and body, each its overlap less the intrinsic derivative of the gate charge |
| `cbd_1n`, `cbs_1n` | drain-body and source-body junction capacitances (`capbd`, `capbs`) |
| `avt` | standard deviation over the 40 copies of the gate voltage for 1 nA, times sqrt(W·L), in V·um |
| `sigma_id` | relative standard deviation of the copies' drain current at `vgs_1n` |

`susize fit` stops if a corner has no mismatch sweep, if a variant has other than 40 copies, or if two copies share a gate voltage (the kit would then not have drawn a mismatch for every instance). It also stops if the copies' mean gate voltage lies more than one standard deviation from `vgs_1n`, if the gate or a junction capacitance is not positive, or if the intrinsic gate capacitances do not sum to zero within 1 % of `cgg`. In `models/sky130A.fits.tcl`, `avt` of the devices with the body on the rail lies between 4.4 and 5.7 mV·um for the nfets and between 8.6 and 9.9 mV·um for the pfets at every corner. Each figure comes from 40 copies, so it carries a sampling error of about 11 %, and because the seed is fixed that error is the same at every corner. The W 4 / L 8 device has `cgg_1n` of 3.18 fF/um² (nfet) and 2.00 fF/um² (pfet) at tt_027C_0v80.

The EKV fit takes the points from 10 pA, or ten times the leakage floor when that is higher, up to 1 uA a square. The slope factor of the low-threshold pfets drifts over the decades below 10 pA. While the window was being chosen, a fit that reached down to ten times the leakage floor missed the operating point's ID/(gm·UT) at 1 nA by 17 % for the W 0.42 / L 2 pfet at ss_n40C_0v72, in the comparison that `tests/devices.test` makes, run over all 32 variants. With the window above, the same comparison stayed within 8 % at ss_n40C_0v72, sf_n40C_0v72, tt_027C_0v80, ff_085C_0v88 and fs_085C_0v72.

Two properties of the kit's models matter for the noise model. Their thermal noise at 1 nA is not the weak-inversion shot noise 2qID, which would make `st` equal to 4kT·n/2. In `models/sky130A.fits.tcl` at tt_027C_0v80, `st` lies between 1.15 and 1.34 times 4kT for the nfets with the body on the rail, where n/2 is 0.61 to 0.70, and between 0.45 and 0.58 times 4kT for the pfets, where n/2 is 0.77 to 0.84. Their flicker noise falls as 1/f^1.2 for the nfets and 1/f^0.88 for the pfets, so the fit keeps the exponent. The noise model must therefore take `st`, `sf` and `ef` from the fits rather than γ = n/2.

## Capacitor multiplier

The multiplier's schematic is drawn from templates under `cells/`: `ota_sense`, `ota_gain`, `ota_out`, `fold_bias` and `cm_amp` inside `cmult`, whose pins are X, REF, VDD, VSS and the bias inputs IB1 to IB3. The third OTA (`ota_out`) is folded. Its nfet pair drains into pfet current sources from VDD, whose n-well NW sits a forward bias below VDD, and DTMOS pfet cascodes fold each side down, one into an nfet mirror that sinks from X and the other into X directly. `fold_bias` holds the sources' reference diode, the cascode bias and the clamp that holds NW, each fed by an nfet copy of IB3. The earlier third OTA, which drove DTMOS pfet mirrors from the pair, is kept as `ota_out_mirror` in `cmult_mirror`, and the plan's first circuit as `ota_sense_plan`, `ota_gain_plan`, `ota_out_plan` and `cmult_plan`. Their hand sizes are in `designs/cmult/study-sizes.tcl`, and `susize cell CELL designs/cmult/study-sizes.tcl OUT` writes each one. `docs/cmult-study.md` explains the choice between them, and `make study` runs the decks of `benches/study/` that it rests on, with the corners, bias sets and probes of `designs/cmult/study.tcl`.

The two multipliers of the filter share one `fold_bias` and one set of bias references, so the sizing counts the fold's three feeds once in the filter's VDD current. `cmult` holds its own for the proof.

### Model and sizing

`susize size cmult` sizes the chosen circuit from the fits at every corner of the limits file and writes `build/designs/cmult/sizes.tcl` and `build/designs/cmult/bias.tcl`, which `make update` copies to `designs/cmult/` and two `[[rebuilt]]` entries compare. It reads its targets from `designs/cmult/targets.tcl`: the start sizes (the study's), the sizes chosen by the stack searches, the filter resistance R, the base capacitance C, the filter's cut-off targets, the least loop plateau x1 = Gm1·k·R, the fixed IB2, the REF swing, the sources' ratio to the third pair's branch current, the output buffer's share of the VDD current and the devices that the rules may change. It then

1. sets IB3 for the least x1 over the corners, with R at each corner's temperature, and IB1 of each bias set from the −3 dB point of the Sallen-Key built from two multipliers (below): the lowest set at 2 Hz less the margin at its highest corner, the highest at 40 Hz plus the margin at its lowest corner, and the middle set at 40 Hz at tt_027C_0v80,
2. gives the first bias reference and its sinks 20 um and the widest width that keeps the mirror error within half its limit at every corner,
3. grows the matched devices' area until the 3σ DC shift meets 0.8 of its limit, keeping each density device's current density, and gives the fold bias's reference the sources' unit,
4. widens the reference's feed until the sources carry their ratio of the third pair's branch current,
5. applies every check below at every corner and bias set, with REF at its level and 50 mV either side for the stacks, and prints each check's worst figure with its corner, setting and device.

R at a corner's temperature, R_T, takes the kit's temperature coefficients of the `res_xhigh_po` body (`susize::filter`), because ngspice applies none. The filter's cut-off is the first frequency at which H = 1/(1 + 2·R_T·Y2 + R_T²·Y1·Y2) falls 3 dB below its gain at 0.01 Hz, with Y2 the model's admittance of the multiplier at C and Y1 that of the same multiplier at 2C.

| Check | Limit |
|---|---|
| `shift_mv`: 3σ of X less REF with 2R from X to REF, plus k times the first OTA's input junction current | ≤ 25 mV |
| `headroom_ut`: voltage across the tail of each pair whose input sits on REF, REF 50 mV low | ≥ 4·UT |
| `stack_ut`: voltage across every current source, pair and tail, the fold bias's feeds included | ≥ 4·UT |
| `stage_nut`: 3σ of each stage's differential output over n·UT of the next pair | ≤ 2 |
| `junction_ratio`: at 85 °C, the DTMOS cascodes' junction current over the folded current, the cascode diode's over its feed, and the forward junctions of NW over the channel current of its devices | ≤ 0.1 |
| `mirror_error`: ratio error of the first bias mirror, the sources' reference diode and the nfet mirror diode, lowest setting | ≤ 0.05 |
| `r_k_go1`: R_T·k·go1 with go1 the follower's output conductance | ≤ 0.05 |
| `margin_deg`: phase margin of the loop R_T·k(s)·sC/(1 + sC/Gm1) at its last unity crossing | ≥ 45° |
| `source_ratio`: the folded sources' current over the third pair's branch current | ≥ 1.5 |
| `floor_ratio`: at 85 °C, the current density of every pfet of the folded OTA and its bias over its density at VGS = 0, with NW's forward bias | ≥ 10 |
| `filter_supply_na`: VDD current of two multipliers, their shared fold bias and the output buffer, bias references excluded | ≤ 50 nA |
| `fc_filter_lowest_hz`, `fc_filter_highest_hz`: the filter's cut-off at the lowest and the highest setting | ≤ 2 Hz, ≥ 40 Hz |

A check that misses its limit fails the command unless `signoff/pending` lists it as `size:cmult:CHECK`, and a listed check that is met fails it too, so that its row is removed. `make` passes `--pending signoff/pending`. `docs/cmult-sizing.md` describes the model, the three stack searches of `tclsh scripts/stack-search.tcl` and the figures.

`susize predict ?--fits FILE? ?--sizes FILE? ?--bias FILE? ?--corner NAME ...? ?--setting NAME ...?` prints, for each corner and bias set of the committed design, k = 4·Ro1·Ro2·Gm2·Gm3, the cut-off, the input noise of the low-pass of R and the multiplier from 0.5 Hz to that cut-off, the VDD current, x1, the phase margin, R·k·go1 and k·IB1/IB3. It also prints the reference document's own figures, recomputed, for comparison only. `tclsh scripts/cmult-report.tcl CORNER ...` prints the same figures with each check's worst row at the corners you name.

### Operating point

`tclsh benches/operating/run.tcl ?--sizes FILE? ?--bias FILE? ?--cells DIR? ?--out DIR? ?--workers N?` solves the sized multiplier with 2R from X to REF at every corner of the limits file, in one ngspice session a corner. Each session solves seven points. REF sits at its level at the middle bias set, and at its level and the swing of `designs/cmult/targets.tcl` below and above it at the lowest and highest sets. The defaults are `designs/cmult/sizes.tcl`, `designs/cmult/bias.tcl`, the cells in `build/cells` and the run folder `build/operating`. Before it runs, the bench checks that every cell netlist is the one that `susize cell` writes from the sizes and the templates under `cells/`.

The probes are read from `designs/cmult/probes.tcl`: the node guesses of the two common-mode loops, the two stages' differential outputs and the voltage across every current source, pair and tail, each an expression of node voltages.

| Stage | Stacks |
|---|---|
| First OTA | the sink under Y, the replica sink, the loop's sink and tail, the follower, and the loads (VDD less the higher of P1 and N1) |
| Second OTA | the tail, the pair, the loads, and the loop's sink and tail |
| Third OTA | the tail, the pair, the current sources (VDD less the higher of D1 and D2), the cascodes (the lesser of D1 less F1 and D2 less X) and the output sink (X) |
| Bias of the third OTA | the three nfet feeds (PB, PC and NW above VSS) |

| Check | Limit |
|---|---|
| Each stage's differential output, P1 less N1 and N2 less P2 | within ±2·UT |
| Every stack | ≥ 4·UT |

The bench prints one row a point, with the stage outputs, X less REF in mV, the VDD current in nA, every stack in UT and the point's least stack, and then the least point of each stack. The VDD current is all the current that VDD delivers, the fold's feeds included; the bias references take IB1 to IB3 from the testbench's current sources, so they are excluded, as in the model's VDD current. The bench fails when an operating point does not converge or comes from ngspice's transient fallback, a figure is missing, garbled or printed twice, a point's REF is not at its shift, ngspice indexes past the end of a vector, or a check misses its limit.

### Proof bench

The proof bench compares the multiplier that `signoff` hands over with the prediction of `susize::model` at the same corner. `signoff` runs `tclsh benches/proof/run.tcl` once for each corner and mismatch sample, with the schematic, and later the extracted netlist, in `$SIGNOFF_NETLIST`. The command predicts each bias set of `designs/cmult/bias.tcl` from `models/sky130A.fits.tcl` and `designs/cmult/sizes.tcl`, writes one ngspice deck that takes the bias sets in turn through `alterparam` and `reset`, and reads the raw files with `susize::proof`. A failed analysis or an unread file makes the command exit non-zero. The deck places R between an input source at REF's level and X, and drives X with 1 A of AC current and with a current step that moves X by 1 mV. It guides the common-mode loops, the first two OTAs' outputs and the fold's bias nets (PB, PC and NW) to the model's operating point of the first bias set with `.nodeset`. It holds currents to 1 fA (`abstol`), because with 0.1 fA the extracted netlist's operating point did not converge in one mismatch sample, and a run whose operating point comes from ngspice's transient fallback fails.

The bench also simulates C1's multiplier beside C2's in the same deck. Its subcircuit `cmult_c1` is derived from the netlist that `signoff` hands over by doubling every MIM device from X to Y (one line in the schematic, many in an extracted netlist) and every extracted capacitor between X and Y, most of which the MIM units' own plates and contacts give, and it has its own bias sources, DC-path resistor and 1 A AC source. An AC sweep from 0.01 Hz to 10 kHz at 50 points a decade gives each multiplier's admittance less the DC-path resistor, and `fc_filter_hz` is the filter's cut-off as defined above, with R_T from the corner's temperature.

| Figure | Analysis | Definition |
|---|---|---|
| `k_ratio` | AC at a tenth of Gm1/(2π·C), with Gm1 from the prediction | simulated over predicted k, where k = C_eq/C − 1 and C_eq = Im(1/Z)/ω |
| `noise_error_db` | `.noise` from the input source to X, 0.5 Hz to the predicted cut-off | 20·log10 of the simulated over the predicted rms input noise |
| `settle_ratio` | transient after the step | peak-to-peak of X in the last of ten time constants R·(1+k)·C, k simulated, over that in the first |
| `x_shift_mv` | operating point with 2R in place of R | X less REF in mV |
| `fc_filter_hz` | AC sweep of both multipliers | the −3 dB point of the Sallen-Key built from their admittances |

Each figure is printed once for each bias set, lowest first. A mismatch sample (a run with `SIGNOFF_SEED` set) is judged on `k_ratio` and `x_shift_mv` alone, so its deck leaves out C1's multiplier, the noise, the transient and the sweep, and it prints those two figures. In `signoff sim signoff/lowpass.toml proof --corner tt_027C_0v80 --samples 2`, run at the commit that made this change, the two samples took 2.3 and 2.8 s against 12.2 s for the corner's lowest set alone. A row with `at = {setting = 1}` runs the lowest set alone (2 is the middle set and 3 the highest), as the mismatch rows `x_shift_mismatch` and `k_prediction_mismatch` and the row `fc_filter_lowest` do; `fc_filter_highest` runs the highest set. The value must be a number, because `signoff` also writes it into `$SIGNOFF_HEADER` as a `.param`. `signoff sim signoff/lowpass.toml proof --schematic --corner tt_027C_0v80` prints the figures of one corner. The `[[fault]]` `factor_four` drops the 4 from k in a copy of the project, which the proof must catch.

## Low-pass filter

The filter (`cells/lowpass.spice`) is a unity-gain Sallen-Key low-pass with two equal resistors and two multiplied capacitors. C1 runs from the middle node A to its multiplier's Y, and that multiplier is referenced to VOUT. C2 runs from the buffer's input B to its multiplier's Y, referenced to VREF. Both multipliers are drawn from the multiplier's cells (`ota_sense`, `ota_gain`, `ota_out`), C1 with twice C2's MIM units. They share one set of bias references and one `fold_bias`, which also biases the output buffer. Each resistor is a chain of 50 `res_xhigh_po_0p35` segments (`res_chain`, with the segment cell `filter_segment`).

| Pin | Type | Description |
|---|---|---|
| VIN | input | signal, DC level at VREF |
| VOUT | output | buffer output, drives up to 1 pF |
| VREF | input | mid-rail reference, VDD/2, taken through 10 Mohm on the tune bench |
| VDD | supply | 0.72 to 0.88 V |
| VSS | ground | |
| IB1, IB2, IB3 | current input | bias reference currents, sourced into the pin and returned to VSS inside the block |

The cut-off follows IB1/IB3, so IB1 and IB3 must come from one reference that holds their ratio. The margins of `fc_lowest` and `fc_highest` at their worst corners (`docs/lowpass-study.md`) are the whole allowance for that ratio's error. The settings in `designs/lowpass/bias.spice` are fixed for typical resistors and capacitors. With both passives at the kit's corners (ss with low, ff with high), the lowest setting misses `fc_lowest` and the highest setting misses `fc_highest`, so the 2 to 40 Hz band holds with typical passives only.

### Output buffer

The buffer (`cells/buffer.spice`) is a folded OTA in unity gain. Its DTMOS nfet pair (each device in its own isolated p-well, its body on its gate) drains into one current-source unit a side in the well NW, gated by PB, and DTMOS cascodes at PC fold one side into an nfet mirror and the other into VOUT, as in the third OTA. Its tail is two devices beside the five of the third bias reference, so it carries 0.4·IB3. VOUT is the OTA's output node, so no compensation capacitor is needed, and the pair's drains sit a few UT below VDD whatever its VGS.

### Sizing

`susize size lowpass ?--targets FILE? ?--fits FILE? ?--limits FILE? ?--multiplier DIR? ?--out DIR? ?--pending FILE?` sizes the filter around the multiplier that `susize size cmult` wrote (`build/designs/cmult`). It writes `build/designs/lowpass/sizes.tcl`, with the filter's own cells, and `build/designs/lowpass/bias.spice`, which holds the three settings of IB1 to IB3 as `.param` lines (`ib1_lowest` to `ib3_highest`) and which every filter bench includes. `make update` copies both to `designs/lowpass/`, and two `[[rebuilt]]` entries compare them. The targets are in `designs/lowpass/targets.tcl`. The command

1. copies the third OTA's source unit, cascodes and mirror length into the buffer, scales the buffer's nfet mirror to the third OTA's current density, and widens the buffer's pair from its least area until its tail keeps 4·UT and the margin with VIN 50 mV below VREF at every corner,
2. sets each resistor segment's length from the kit's scalable equation of `res_xhigh_po` (two heads and the body over the effective width) so that 50 segments make R, and checks that C2's MIM units make C,
3. applies every check below at every corner and setting and prints each one's worst figure with its corner and setting.

The filter's response is that of the multiplier's sizing, H = 1/(1 + 2·R_T·Y2 + R_T²·Y1·Y2) with both multipliers' full admittances, on the tune bench's grid. The input noise sums both multipliers' short-circuit noise currents (C2's reaches the input as R_T·(2 + R_T·Y1), C1's as R_T), the resistors' 4kTR and the buffer's input noise (as D + R_T·Y1, with D the response's denominator).

| Check | Limit |
|---|---|
| `fc_lowest_hz`, `fc_highest_hz`: the −3 dB point below the gain at 0.01 Hz, lowest and highest setting | ≤ 2 Hz, ≥ 40 Hz |
| `gain_least_db`, `gain_most_db`: the gain at a tenth of the cut-off | ≥ −1 dB, ≤ 1 dB |
| `peaking_db`: the largest gain above the gain at 0.01 Hz, 0.01 Hz to 10 kHz | ≤ 1 dB |
| `stopband_db`: the attenuation at ten times the cut-off | ≥ 20 dB |
| `supply_na`: VDD current of both multipliers, the shared fold bias and the buffer | ≤ 50 nA |
| `noise_uvrms`: input noise from 0.5 to 40 Hz at the 40 Hz setting, at the −40 °C corners | ≤ 100 uVrms |
| `area_um2`: the larger of the MIM area and the devices and resistors beneath it, plus the guard ring and routing | ≤ 40,000 um² |
| `buffer_stack_ut`: the buffer's tail, pair, sources, cascodes and output sink, VIN at VREF and 50 mV either side | ≥ 4·UT |
| `buffer_source_ratio`: the buffer's sources over its pair's branch current | ≥ 1.5 |

The area is an estimate until the layout exists: the gate area of every device times a packing factor, the segments at their pitch, and the MIM units with their spacing, all from the targets. As for the multiplier, a check that misses its limit fails the command unless `signoff/pending` lists it, here as `size:lowpass:CHECK`, and a listed check that is met fails it too. `docs/lowpass-study.md` gives the design study and `make lowpass-study` sizes its candidates.

### Tune bench

`signoff` runs `tclsh benches/tune/run.tcl ?--bias FILE? ?--fits FILE? ?--sizes FILE? ?--multiplier FILE?` once for each corner and mismatch sample, with the `lowpass` netlist in `$SIGNOFF_NETLIST`. One ngspice deck takes the three settings of `designs/lowpass/bias.spice` in turn through `alterparam` and `reset`. VIN sits at VDD/2 with 1 V of AC, VREF is fed from VDD/2 through 10 Mohm, VOUT carries 1 pF, and an AC sweep runs from 0.01 Hz to 10 kHz at 50 points a decade. Both multipliers' common-mode loops, A, B and VOUT are guided to the model's operating point with `.nodeset`, and the deck runs with a gmin of 1e-14, because with 1e-15 one mismatch sample settled at a solution with nodes hundreds of volts away. A run whose VOUT sits more than 0.1 V from VREF at an operating point fails. The command reads each sweep with `susize::filter::read_tune` and prints:

| Figure | Setting | Definition |
|---|---|---|
| `fc_lowest_hz`, `fc_highest_hz` | lowest, highest | the first frequency at which the gain falls 3 dB below its value at 0.01 Hz |
| `gain_db` | each | the gain at a tenth of the cut-off |
| `peaking_db` | each | the largest gain above the gain at 0.01 Hz, zero when there is none |
| `stopband_db` | each | the gain at 0.01 Hz less the gain at ten times the cut-off |

`signoff sim signoff/lowpass.toml tune --schematic --corner tt_027C_0v80` prints one corner and its 40 mismatch samples. The `[[fault]]` `tail_quarter` makes the multiplier's sizing write the third OTA's tail devices at a quarter of their width, which `fc_lowest` must catch. Its build remakes the multiplier's cells alone, because the filter sizing's model finds no operating point for the fold's cascode bias with that tail and would stop the build.

## Specification

`signoff/lowpass.limits.toml` and `signoff/cdac.limits.toml` are the locked specification. They are copies that are never edited in this repository, and `signoff run` compares them with the locked originals. `susize corners signoff/lowpass.limits.toml` prints the 21 corners of the filter.

`signoff/lowpass.toml` includes the locked file and adds the project's own rows, such as the mismatch rows for gain, peaking, stopband and output level.

## Tests

`tclsh tests/all.tcl` (which `make test` calls) runs each `tests/*.test` file in its own tclsh and prints a line for every file and a last line `N passed, N failed`. Inputs that the project writes for its tests are kept in `tests/cases/`, and files taken from elsewhere in `tests/fixtures/`. A deliberate bug that a test plants is a patch under `tests/faults/`, which the test applies to a copy of the project.

| File | Tests |
|---|---|
| `bench.test` | the bench commands' option parser with defaults, a given key, an odd list, an unknown key and a key without dashes, and signoff's variables set, missing and empty |
| `fit.test` | the fit of a synthetic sweep of known parameters (written by `tests/cases/fit/synthetic.tcl`), each limit of the fit, and garbled or missing raw files and corners |
| `sweep.test` | the device list, the deck, the kit and ngspice failures, and a sweep that does not converge |
| `study.test` | the study's figure reader at and past each limit, and the study decks on ideal networks with a known k, phase margin, R·k·go1 and a damped and a growing step |
| `filter.test` | the xhigh_po coefficients read from the kit, and copies with the model line missing, a garbled number, a missing key or parameter, a missing file and the kit nokit, which must fail; R at −40 and 85 °C by hand; the response at one point by hand; the cut-off, peaking and stopband of two ideal multiplied capacitors against an ngspice AC of the same Sallen-Key, with a factor of √2 in ω0, a missing zero and C1 and C2 swapped shown to miss them; the cut-off just inside and past 3 dB, at the first crossing, and with a short, non-rising or garbled list, which must fail; the tune figures just past each limit of the tune rows, peaking and stopband picks in both orders, and the tune bench's raw files, good, written by ngspice, and missing, garbled, non-rising, short or too narrow, which must fail |
| `devices.test` | the fits of four variants at tt_027C_0v80, ff_085C_0v88 and ss_n40C_0v72 against a second ngspice run (the bias, the EKV current, the current at VGS = 0, gm/ID, the Early voltage, the junction current and its slope, and the noise at 1 Hz and 1 kHz), and a DTMOS sweep with its body left on the rail, which must fail |
| `model.test` | `susize predict` on synthetic fits against hand figures for k with the folded OTA's cascode share and the nfet mirror's ratio, Z, the cut-off, every noise source and the mismatch current into X; the fold's operating point by hand (the clamp and the well's junctions, the reference, the sources at their drop, the folded current, the cascode diode and the top stack); the well-biased device's current, floor, body gain and junction; the filter's resistance at −40 and 85 °C and its cut-off against the model's own impedance; R·k·go1 and the reported γ by hand; a pair's drain conductance short of saturation and the thermal coefficient by current, the integration of the noise, the phase margin against an ngspice AC of an ideal loop with the same poles, the device lookup, the EKV gate voltage and stack, the `factor_four` patch applied to a copy, and missing corners, bias sets, fits keys, supplies, a starved fold, a fold bias unlike its sources and garbled design files, which must fail |
| `operating.test` | the operating-point bench's judging at and just past 2·UT and 4·UT, the least stack with unequal values in both orders, shifted and unshifted points, the probes, targets and bias files, the cell hierarchy and a stale netlist, and corner logs with a missing corner, a missing or shifted point, a missing figure, a garbled value or VDD current, an index past a vector and a solution from ngspice's transient fallback, which must fail; the deck on an ideal network against hand figures, the bench on the sized multiplier at all 21 corners, and its VDD current at one point against the model's |
| `proof.test` | the proof bench's reading limit and a reading just past it, k from the admittance of an ideal multiplied capacitor, the settling of a damped and a growing pole pair, the noise integral of a 1/f density and of a resistor divider, a mismatch sample's run read from its shift and AC analyses alone, and one without the shift or with an unknown analysis, which must fail; the C1 derivation on the schematic and on an extracted-style netlist, with the X–Y wiring capacitors doubled and one of them garbled, its doubled admittance in ngspice, a netlist without a base capacitor, a hand-written run and copies of it with missing, garbled, short and failed outputs and filter sweeps, and a bench run that ngspice cannot finish |
| `lowpass.test` | the segment resistance against an ngspice `.op` of one segment and the kit's own value at 10 um, with twice the length and the drawn width shown to miss; the segment length round trip; the filter targets and garbled copies; the gate area of the buffer and of the whole filter against the built netlists; the filter's VDD current, input noise and the buffer's operating point against ngspice on the schematic at tt_027C_0v80, with one multiplier, no buffer, a dropped multiplier, doubled noise power and misread stacks shown to miss; and the `tail_quarter` patch applied to a copy |
| `tile.test` | the tiler's netlist reader with a missing file, a line it cannot read and a subcircuit without `.ends`; the flattening of two levels, and a kit device it does not draw, a width off the grid or not a number and an instance short of a port, which must fail; the fingers of a wide device and the row kind of each body; a device too narrow or too short; the track assignment at and 1 nm short of the track gap, in three orders, and an interval that ends before it starts or a net twice in a channel, which must fail; the pins of every built cell at least the stub pitch apart; a width changed in a schematic reaching the fingers; the multiplier's plan with all its MIM units and its spines, and a dummy gate at each end of every well group; a net with one pin; Magic drawing `cm_amp` with six ports and failing on a netlist it cannot read; metal1 found under the middle of every track of the second OTA's outputs and under none of its tail node's; and the `cap_short` patch applied to a copy of the tiler |
| `size.test` | every sizing check just inside and just past its limit, the worst row of each in both orders, the mirror error, the floors, the junction ratios and the filter's VDD current by hand, the bias sets against x1 and the filter's cut-offs with R at the corner's temperature, the floor-bound mirror, the area rule, the reference's feed and the tie of the source unit, the verdict against the pending list, and garbled targets, chosen sizes the cells do not have, fits without a corner of the limits file and a missing pending list, which must fail |

A case that fails is kept and listed in `signoff/pending` as `miss:tests:CASE`, which the runner does not count against CI, and a listed case that passes fails the run so that its row is removed.

## Open items

`signoff/pending` is the one list of what is not met or not built yet. Rows that `signoff` judges use its keys (`lowpass:spec:fc_lowest`). The project's own rows use `unbuilt:KIND:NAME` for a part of the plan that does not exist yet, `stretch:BLOCK:ROW` for a stretch row not met or not measured, and `miss:tests:CASE` for an own test case that fails. No release is cut while the list holds a row.
