# Filter design study figures

Written by scripts/lowpass-study.tcl at commit 7c03db9 from susize size cmult and susize size lowpass on each candidate, with the committed fits, the first row being the committed targets. Each figure is the worst over the 21 corners and the three settings, with its corner and setting.

| Candidate | R (Mohm) | C2 (pF) | x1 least | IB2 (nA) | stack_ut | shift_mv | filter_supply_na | fc_lowest_hz | fc_highest_hz | peaking_db | stopband_db | supply_na | noise_uvrms | area_um2 | buffer_stack_ut |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| committed | 20 | 15 | 2.0 | 0.2 | 1.971 (fs_n40C_0v72, highest) | 20.38 (fs_085C_0v72, highest) | 49.4 (fs_085C_0v88, highest) | 1.819 (sf_085C_0v72, lowest) | 44.04 (fs_n40C_0v88, highest) | 3.593 (fs_n40C_0v88, lowest) | 8.039 (sf_085C_0v72, highest) | 46.26 (fs_085C_0v88, highest) | 246.9 (fs_n40C_0v88, middle) | 6.586e+04 (tt_027C_0v80, -) | 4.02 (ss_085C_0v72, middle) |
| second_1n | 20 | 15 | 2.0 | 1.0 | 1.497 (ss_n40C_0v72, middle) | 20.3 (fs_n40C_0v88, highest) | 55.02 (fs_085C_0v88, highest) | 1.819 (sf_085C_0v72, lowest) | 43.98 (fs_n40C_0v88, highest) | 1.42 (fs_n40C_0v88, lowest) | 15.87 (sf_085C_0v72, lowest) | 51.88 (fs_085C_0v88, highest) | 138.1 (fs_n40C_0v88, middle) | 6.545e+04 (tt_027C_0v80, -) | 4.02 (ss_085C_0v72, middle) |
| second_2n | 20 | 15 | 2.0 | 2.0 | 0.7052 (fs_n40C_0v72, highest) | 20.3 (fs_n40C_0v88, highest) | 62.93 (fs_085C_0v88, highest) | 1.817 (sf_085C_0v72, lowest) | 44.01 (fs_n40C_0v88, highest) | 0.8089 (fs_n40C_0v88, lowest) | 15.92 (sf_085C_0v72, lowest) | 59.79 (fs_085C_0v88, highest) | 118.2 (fs_n40C_0v88, middle) | 6.535e+04 (tt_027C_0v80, -) | 4.02 (ss_085C_0v72, middle) |
| x1_3 | 20 | 15 | 3.0 | 0.2 | 1.137 (fs_n40C_0v72, highest) | 28.93 (fs_085C_0v72, highest) | 71.49 (fs_n40C_0v88, highest) | 1.818 (sf_085C_0v72, lowest) | 44.03 (fs_n40C_0v88, highest) | 8.387 (fs_n40C_0v88, lowest) | 7.035 (fs_085C_0v72, middle) | 71.69 (fs_n40C_0v88, highest) | 362.2 (fs_n40C_0v88, middle) | 2.517e+05 (tt_027C_0v80, -) | 3.599 (ss_085C_0v72, middle) |
| r30_x1_3 | 30 | 10 | 3.0 | 1.0 | 1.336 (fs_n40C_0v72, highest) | 28.66 (fs_085C_0v72, highest) | 56.19 (fs_085C_0v88, highest) | 1.817 (sf_085C_0v72, lowest) | 44.04 (fs_n40C_0v88, highest) | 5.246 (fs_n40C_0v88, lowest) | 7.797 (sf_085C_0v72, middle) | 53.05 (fs_085C_0v88, highest) | 197.6 (fs_n40C_0v88, middle) | 2.556e+05 (tt_027C_0v80, -) | 4.02 (ss_085C_0v72, middle) |
| r30_x1_2.5 | 30 | 10 | 2.5 | 0.5 | 2.135 (fs_n40C_0v72, highest) | 24.04 (fs_085C_0v72, highest) | 45.74 (fs_085C_0v88, highest) | 1.816 (sf_085C_0v72, lowest) | 44.04 (fs_n40C_0v88, highest) | 4.36 (fs_n40C_0v88, lowest) | 6.429 (sf_085C_0v72, middle) | 41.47 (fs_085C_0v88, highest) | 213.9 (fs_n40C_0v88, middle) | 1.441e+05 (tt_027C_0v80, -) | 4.177 (ss_085C_0v72, middle) |

## Second OTA bias

The committed design with IB2 moved at every setting alike and nothing re-sized. Each figure is the worst over the 21 corners, and the noise is that of the 40 Hz setting at ss_n40C_0v72.

| IB2 (nA) | peaking_db | stopband_db | supply_na | noise_uvrms |
|---|---|---|---|---|
| 0.2 | 3.59 | 8.0 | 46.3 | 246 |
| 1.0 | 1.39 | 15.7 | 52.7 | 132 |
| 2.0 | 0.79 | 15.9 | 60.7 | 112 |
| 4.0 | 0.40 | 15.9 | 76.7 | 101 |
