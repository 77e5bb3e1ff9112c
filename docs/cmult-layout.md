# Multiplier layout

The multiplier is laid out by the tiler in `layout/tile.tcl`, which reads each cell's built schematic, so the sizes that `susize size cmult` writes reach the layout through the same file that LVS compares it with. This page describes how a cell is tiled, gives the cells' sizes and the extracted figures, and lists what the layout does not do yet. The figures come from `signoff run signoff/lowpass.toml` at commit 92aef1e, and from `signoff sim signoff/lowpass.toml proof --schematic` at commit 2974763 for the schematic columns, unless a figure says otherwise.

![The multiplier layout, 267.6 by 161.3 um](cmult-layout.png)

The picture is drawn by `make layout-picture`. The base capacitor's 75 MIM units (blue) lie over the five lowest rows, which hold the pockets of isolated p-well and the widest substrate devices. The spines run up both sides.

## Tiling

The tiler flattens a cell to its transistors and MIM units, and draws each transistor as fingers of at most 10 um. Every finger has its own diffusion with 0.29 um source and drain ends, which are the junction areas that the templates give, and its gate contact above the diffusion. A finger's source, gate and drain are brought up on metal1 to three pins on a 0.9 um pitch at the row's top. Fingers are placed in rows of one well kind each:

| Row | Devices | Wells and taps |
|---|---|---|
| substrate | nfets with their body on VSS | p-tap along the row's foot, on metal1 to the VSS frame |
| pocket | nfets with any other body | one deep n-well a row with an n-well ring and separators on VDD, one isolated p-well pocket a body net, its p-tap along the pocket's foot and up one side |
| n-well | pfets | one n-well a body net, its n-tap along the well's foot and up one side |

Within a well group the fingers are ordered by width, so that matched devices of one size stay side by side and rows hold fingers of like width. Each group has a dummy gate at each end, a poly stripe of 0.5 um tied to the group's body tap, which is no device in the extracted netlist. Every finger sits on an island of diffusion with the same ends, so the dummies matter for the poly pattern only.

The pins reach metal3 tracks in a channel above their row on metal2 stubs. The tracks are assigned by the left-edge rule, 0.7 um apart. A net that reaches two rows, a port and the base capacitor's plates also take a metal4 spine on the side of the cell nearer their pins, and every port is labelled at the top of its spine. The channel between two rows with deep n-well is at least 5.6 um, so that the deep n-wells keep their spacing. The tiler packs the rows at 31 lengths around that of a square cell and keeps the smallest cell.

The multiplier's high-impedance nets (Y, the first OTA's outputs P1 and N1, the second OTA's outputs P2 and N2, and X) are shielded on VSS:

- a metal1 strip under each of their tracks, neighbouring strips abutting, joined to VSS through the plate under the net's spine (or through the frame, for a net without a spine);
- one metal1 plate under their spines on each side, joined to the metal1 frame on VSS along the cell's foot;
- a metal2 plane between the MIM bottom plates (Y) and the devices below them.

The base capacitor is tiled from the `mim_unit` leaf over the tallest rows, and rows are raised to 12.2 um where more room is needed. The units of a row abut, so their bottom plates form one metal3 plate, which runs to Y's spine. A via4 on each unit's top contact joins the tops on a metal5 strap to X's spine.

## Cells

| Cell | Devices | Rows | Size (um) | Area (um²) | Gate area (um²) | Wiring (fF) |
|---|---|---|---|---|---|---|
| `cm_amp` | 5 | 4 | 39.2 × 37.0 | 1,450 | 41 | 106 |
| `ota_sense` | 23 | 6 | 130.4 × 85.9 | 11,207 | 2,102 | 1,401 |
| `ota_gain` | 14 | 6 | 95.8 × 92.1 | 8,828 | 1,871 | 1,183 |
| `ota_out` | 31 | 10 | 112.7 × 119.1 | 13,420 | 4,338 | 1,159 |
| `fold_bias` | 17 | 5 | 103.6 × 43.8 | 4,537 | 964 | 385 |
| `cmult` | 97 and 75 MIM units | 11 | 267.6 × 161.3 | 43,166 | 9,729 | 7,385 |
| `buffer` | 18 | 7 | 107.6 × 85.7 | 9,224 | 2,407 | 680 |

Each cell is clean in `drc` and `lvs` and extracted by `pex` in that run. The gate area is the sum of W·L over the cell's transistors in its built schematic.

## Extracted against schematic

The proof bench gives these figures on the extracted `cmult` and on its schematic. The sets are the lowest, middle and highest of `designs/cmult/bias.tcl`.

| Corner | Set | k_ratio, schematic | k_ratio, extracted | noise_error_db, schematic | noise_error_db, extracted |
|---|---|---|---|---|---|
| tt_027C_0v80 | lowest | 0.953 | 1.003 | −1.08 | −1.40 |
| tt_027C_0v80 | middle | 0.993 | 1.050 | −1.77 | −1.82 |
| tt_027C_0v80 | highest | 0.990 | 1.048 | −1.83 | −1.91 |
| ss_n40C_0v72 | lowest | 0.865 | 0.909 | −2.00 | −2.37 |
| ss_n40C_0v72 | middle | 0.919 | 0.971 | −2.16 | −2.21 |
| ss_n40C_0v72 | highest | 0.917 | 0.968 | −2.19 | −2.26 |
| ff_085C_0v88 | lowest | 0.997 | 1.052 | −0.52 | −0.97 |
| ff_085C_0v88 | middle | 1.034 | 1.096 | −1.22 | −1.29 |
| ff_085C_0v88 | highest | 1.029 | 1.092 | −1.35 | −1.45 |

The extracted k is 5.1 to 6.2 % higher at every corner and set. Extraction puts 850 fF between X and Y beside the MIM devices, most of it the units' own plates and contacts (the `mim_unit` leaf alone extracts 14.2 fF, against 11.3 fF a unit here). That capacitance is multiplied with the base capacitor, so by hand k rises by C_XY/C·(1 + 1/k), which is 5.7 % for k near 200 at the lowest set and 6.6 % for k near 6 at the highest, with C taken as 15 pF. The proof bench doubles that capacitance with the MIM devices when it derives C1's multiplier, since C1's layout would hold twice the units.

The rows over every corner on the extracted netlist:

| Row | Figure | Extracted, worst | Where |
|---|---|---|---|
| `k_prediction` | k_ratio | 0.891 (0.891 to 1.125 over 63 values) | fs_n40C_0v72 |
| `noise_prediction` | noise_error_db | −2.55 dB (−2.55 to −0.79 dB) | fs_n40C_0v72 |
| `loop_settles` | settle_ratio | 0.0031 | sf_085C_0v72 |
| `x_shift_mismatch` | x_shift_mv, 120 samples | −13.5 mV (−13.5 to 11.9 mV) | ss_n40C_0v72, sample 13 |
| `k_prediction_mismatch` | k_ratio, 120 samples | 0.843 (0.843 to 1.062) | ss_n40C_0v72, sample 25 |
| `fc_filter_lowest` | fc_filter_hz, lowest set | 1.773 Hz (1.466 to 1.773 Hz) | sf_085C_0v72 |
| `fc_filter_highest` | fc_filter_hz, highest set | 40.41 Hz (40.41 to 48.96 Hz) | ss_n40C_0v88 |

`fc_filter_highest` keeps 1 % of margin, against 43.2 Hz on the schematic. The base capacitor's own plate capacitance lowers the cut-off by about 6 %, so the filter's bias settings will need to count it before the filter's layout is judged at its mismatch corners.

## Capacitance on X and Y

The capacitors below are summed from the extracted netlist of that run (`build/signoff/lowpass/netlists/cmult.spice`), the MIM devices left out.

| Net | Wiring capacitance | To the other plate | To VSS | Largest other |
|---|---|---|---|---|
| X | 1,047 fF | 850 fF | 163 fF | 6.0 fF to the third OTA's drain D1 |
| Y | 1,939 fF | 850 fF | 959 fF | 25.7 fF to IB1 |

Most of Y's capacitance to VSS is the metal2 plane under the MIM units. Without that plane, the layout of commit 811d9f1 put 37 fF between Y and P1 and 41 fF between Y and the third OTA's mirror gate (`signoff run signoff/lowpass.toml --only pex` at that commit). At Y the 959 fF to VSS takes about Cp/(x1·C), some 2 %, of the base capacitor's current at the cut-off.

## Area against the plan

The plan gives the whole filter 40,000 um², of which 20,000 um² for MIM and 8,000 um² for the deep n-well pockets and OTAs of both multipliers and the buffer. This one multiplier takes 43,166 um², and its transistors alone have 9,729 um² of gate area, more than the OTA budget of the whole filter, which the filter's design study already found (`docs/lowpass-study.md`). The MIM units take no area of their own. The cell is 22.5 % gate area: the rows take 104 um of the cell's 161 um height and the channels 56 um, and the spines and the frame 40 um of its 268 um width.

## Not done yet

- The tiler draws its own fingers in the style of the leaf cells and places neither the `dtmos_pair` nor the `mirror` leaf. The leaves fix one shared source, one gate net a device and drains at the cell's edge, which the series stacks and per-device body nets of the sized cells do not have.
- It draws one base capacitor a cell, and no resistor chain or guard ring, so the filter has no layout yet (`unbuilt:tool:tile` in `signoff/pending`).
- Series devices do not share diffusion, so each inner node of a stack takes a track.
