# Filter design study figures

Written by scripts/lowpass-study.tcl from susize size cmult and susize size lowpass on each candidate, with the committed fits. Each figure is the worst over the 21 corners and the three settings, with its corner and setting.

| Candidate | R (Mohm) | C2 (pF) | x1 least | IB2 (nA) | stack_ut | shift_mv | filter_supply_na | fc_lowest_hz | fc_highest_hz | peaking_db | stopband_db | supply_na | noise_uvrms | area_um2 | buffer_stack_ut |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| committed | 20 | 15 | 2.0 | 0.2 | 1.977 (fs_n40C_0v72, highest) | 20.4 (fs_085C_0v72, highest) | 49.37 (fs_085C_0v88, highest) | 1.816 (sf_085C_0v72, lowest) | 43.92 (fs_n40C_0v88, highest) | 3.598 (fs_n40C_0v88, lowest) | 8.08 (sf_085C_0v72, highest) | 46.23 (fs_085C_0v88, highest) | 246.9 (fs_n40C_0v88, middle) | 6.539e+04 (tt_027C_0v80, -) | 4.02 (ss_085C_0v72, middle) |
| second_1n | 20 | 15 | 2.0 | 1.0 | 1.497 (ss_n40C_0v72, middle) | 20.36 (fs_n40C_0v88, highest) | 55.02 (fs_085C_0v88, highest) | 1.82 (sf_085C_0v72, lowest) | 44 (fs_n40C_0v88, highest) | 1.421 (fs_n40C_0v88, lowest) | 15.89 (sf_085C_0v72, lowest) | 51.88 (fs_085C_0v88, highest) | 138.1 (fs_n40C_0v88, middle) | 6.495e+04 (tt_027C_0v80, -) | 4.02 (ss_085C_0v72, middle) |
| second_2n | 20 | 15 | 2.0 | 2.0 | 0.7052 (fs_n40C_0v72, highest) | 20.34 (fs_n40C_0v88, highest) | 62.93 (fs_085C_0v88, highest) | 1.817 (sf_085C_0v72, lowest) | 44.02 (fs_n40C_0v88, highest) | 0.8088 (fs_n40C_0v88, lowest) | 15.94 (sf_085C_0v72, lowest) | 59.79 (fs_085C_0v88, highest) | 118.2 (fs_n40C_0v88, middle) | 6.493e+04 (tt_027C_0v80, -) | 4.02 (ss_085C_0v72, middle) |
| x1_3 | 20 | 15 | 3.0 | 0.2 | 1.14 (fs_n40C_0v72, highest) | 28.96 (fs_085C_0v72, highest) | 71.66 (fs_n40C_0v88, highest) | 1.819 (sf_085C_0v72, lowest) | 43.96 (fs_n40C_0v88, highest) | 8.371 (fs_n40C_0v88, lowest) | 6.987 (fs_085C_0v72, middle) | 71.92 (fs_n40C_0v88, highest) | 362.1 (fs_n40C_0v88, middle) | 2.462e+05 (tt_027C_0v80, -) | 3.619 (ss_085C_0v72, middle) |
| r30_x1_3 | 30 | 10 | 3.0 | 1.0 | 1.348 (fs_n40C_0v72, highest) | 28.65 (fs_085C_0v72, highest) | 56.13 (fs_085C_0v88, highest) | 1.818 (sf_085C_0v72, lowest) | 43.93 (fs_n40C_0v88, highest) | 5.21 (fs_n40C_0v88, lowest) | 7.835 (sf_085C_0v72, middle) | 52.99 (fs_085C_0v88, highest) | 197.8 (fs_n40C_0v88, middle) | 2.507e+05 (tt_027C_0v80, -) | 4.02 (ss_085C_0v72, middle) |
| r30_x1_2.5 | 30 | 10 | 2.5 | 0.5 | 2.142 (fs_n40C_0v72, highest) | 24.04 (fs_085C_0v72, highest) | 45.71 (fs_085C_0v88, highest) | 1.817 (sf_085C_0v72, lowest) | 44.03 (fs_n40C_0v88, highest) | 4.296 (fs_n40C_0v88, lowest) | 6.478 (sf_085C_0v72, middle) | 41.44 (fs_085C_0v88, highest) | 213.8 (fs_n40C_0v88, middle) | 1.414e+05 (tt_027C_0v80, -) | 4.177 (ss_085C_0v72, middle) |

## Second OTA bias

The committed design with IB2 moved at every setting alike and nothing re-sized. Each figure is the worst over the 21 corners, and the noise is that of the 40 Hz setting at ss_n40C_0v72.

| IB2 (nA) | peaking_db | stopband_db | supply_na | noise_uvrms |
|---|---|---|---|---|
| 0.2 | 3.60 | 8.1 | 46.2 | 246 |
| 1.0 | 1.39 | 15.7 | 52.6 | 132 |
| 2.0 | 0.79 | 15.9 | 60.6 | 112 |
| 4.0 | 0.40 | 15.9 | 76.6 | 101 |
