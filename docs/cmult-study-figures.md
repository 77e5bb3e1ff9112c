# Multiplier study figures

This page is written by `benches/study/run.tcl` (`make study`) at commit 2f4cf20. The filter resistance is 20 Mohm and the base capacitance 15 pF. A margin in UT is a voltage over the thermal voltage of its corner, and the plan asks for 4.

## follower sense with common-mode loops and a folded third OTA (`cmult`)

| Setting | IB1 (nA) | IB2 (nA) | IB3 (nA) |
|---|---|---|---|
| lowest | 0.021 | 0.2 | 5 |
| middle | 0.14 | 0.2 | 5 |
| highest | 0.92 | 0.2 | 5 |

DC shift at the lowest setting over 40 mismatch samples, with 2R from X to REF:

| Corner | X less REF mean (mV) | sigma (mV) | 3 sigma span (mV) | worst (mV) | stage 1 span (mV) | stage 2 span (mV) | 2 UT (mV) | copy ratio worst error | junction ratio |
|---|---|---|---|---|---|---|---|---|---|
| ff_085C_0v72 | -0.267 | 6.13 | 18.7 | 22.7 | 2.45 | 4.52 | 61.7 | 0.0432 | 0 |
| ff_085C_0v88 | -0.809 | 6.33 | 19.8 | 23.8 | 2.43 | 4.54 | 61.7 | 0.0434 | 0 |
| ss_085C_0v72 | 0.0887 | 6.2 | 18.7 | 22 | 2.81 | 4.67 | 61.7 | 0.0425 | 0 |
| fs_085C_0v72 | 0.18 | 6.28 | 19 | 22 | 2.95 | 4.7 | 61.7 | 0.0471 | 0 |

Least voltage across a current source, pair or tail, in UT:

| Corner | Setting | REF offset (mV) | Least | Where |
|---|---|---|---|---|
| ff_085C_0v72 | lowest | -50 | 1.86 | sense_follower |
| ff_085C_0v72 | lowest | 0 | 1.84 | sense_follower |
| ff_085C_0v72 | lowest | 50 | 1.83 | sense_follower |
| ff_085C_0v88 | lowest | -50 | 1.9 | sense_follower |
| ff_085C_0v88 | lowest | 0 | 1.89 | sense_follower |
| ff_085C_0v88 | lowest | 50 | 1.87 | sense_follower |
| ss_085C_0v72 | lowest | -50 | 3.88 | sense_follower |
| ss_085C_0v72 | lowest | 0 | 3.85 | sense_follower |
| ss_085C_0v72 | lowest | 50 | 3.79 | sense_follower |
| fs_085C_0v72 | lowest | -50 | 4 | gain_pair |
| fs_085C_0v72 | lowest | 0 | 3.79 | gain_pair |
| fs_085C_0v72 | lowest | 50 | 3.25 | gain_pair |
| ss_n40C_0v72 | highest | -50 | 1.83 | sense_sink |
| ss_n40C_0v72 | highest | 0 | 4.1 | sense_sink |
| ss_n40C_0v72 | highest | 50 | 5.58 | out_tail |
| fs_n40C_0v72 | highest | -50 | 1.53 | sense_sink |
| fs_n40C_0v72 | highest | 0 | 3.71 | sense_sink |
| fs_n40C_0v72 | highest | 50 | 4.82 | out_tail |

Voltage across every current source, pair and tail at the highest setting, in mV:

| Stack | ss n40C, REF -50 mV | ss n40C, REF 0 mV | ss n40C, REF 50 mV | fs n40C, REF -50 mV | fs n40C, REF 0 mV | fs n40C, REF 50 mV |
|---|---|---|---|---|---|---|
| sense_sink | 36.9 | 82.4 | 131 | 30.6 | 74.5 | 123 |
| sense_replica_sink | 36.9 | 82.4 | 131 | 30.6 | 74.5 | 123 |
| sense_loop_sink | 249 | 251 | 251 | 246 | 247 | 247 |
| sense_follower | 329 | 281 | 232 | 331 | 282 | 232 |
| sense_loop_tail | 95 | 143 | 191 | 89.8 | 138 | 187 |
| gain_tail | 118 | 115 | 115 | 105 | 99.6 | 99.1 |
| gain_pair | 325 | 341 | 344 | 333 | 350 | 352 |
| gain_loop_sink | 292 | 306 | 308 | 291 | 302 | 304 |
| gain_loop_tail | 102 | 144 | 191 | 96.4 | 139 | 187 |
| out_tail | 96.4 | 110 | 112 | 84 | 95.2 | 96.9 |
| out_pair | 511 | 497 | 495 | 525 | 514 | 512 |
| out_source | 112 | 113 | 113 | 110 | 111 | 111 |
| out_cascode | 219 | 219 | 198 | 209 | 209 | 199 |
| out_sink | 311 | 360 | 410 | 311 | 360 | 410 |
| bias_reference | 260 | 260 | 260 | 414 | 414 | 414 |
| bias_cascode | 152 | 152 | 152 | 332 | 332 | 332 |
| bias_well | 253 | 253 | 253 | 436 | 436 | 436 |
| gain_level | 442 | 456 | 458 | 438 | 449 | 451 |
| 4 UT | 80.4 | 80.4 | 80.4 | 80.4 | 80.4 | 80.4 |

gain_level is the second OTA's output level. The third OTA's input window is that level less the third tail's voltage plus 4 UT at its low edge, and plus the third pair's voltage less 4 UT at its high edge, so out_tail and out_pair give the level's distance to each edge.

Response at the three bias sets (k read at a tenth of Gm1/(2 pi C), fc = 1/(2 pi k R C)):

| Corner | Setting | k | fc (Hz) | loop peak | phase margin (deg) | R k go1 | settle ratio | VDD current (nA) |
|---|---|---|---|---|---|---|---|---|
| tt_027C_0v80 | lowest | 201 | 2.64 | 1.42 | 133 | 0.0036 | 0.00233 | 12.2 |
| tt_027C_0v80 | middle | 31.1 | 17.1 | 1.42 | 116 | 0.00361 | 0.00211 | 12.6 |
| tt_027C_0v80 | highest | 5.03 | 105 | 1.39 | 107 | 0.00361 | 0.0022 | 14.9 |
| ss_n40C_0v72 | lowest | 186 | 2.85 | 1.62 | 125 | 0.00409 | 0.00193 | 11 |
| ss_n40C_0v72 | middle | 29.2 | 18.2 | 1.64 | 103 | 0.00409 | 0.00174 | 11.3 |
| ss_n40C_0v72 | highest | 4.84 | 110 | 1.63 | 92.1 | 0.00409 | 0.00182 | 13.6 |
| ff_085C_0v88 | lowest | 175 | 3.04 | 1.18 | 147 | 0.0034 | 0.00287 | 13.3 |
| ff_085C_0v88 | middle | 28.8 | 18.5 | 1.14 | 140 | 0.00339 | 0.00279 | 13.7 |
| ff_085C_0v88 | highest | 4.52 | 117 | 1.08 | 141 | 0.00339 | 0.00301 | 16.1 |

Common mode of the first OTA's outputs less REF at the lowest setting, from the operating point and 400 ms after the start of a 1 ms ramp of the supply and the bias currents from zero:

| Corner | operating point (mV) | after the ramp (mV) |
|---|---|---|
| sf_n40C_0v72 | 71.4 | 73.7 |
| ss_n40C_0v72 | 78.1 | 82.1 |
| ff_085C_0v88 | 98.1 | 97.7 |

Checks of the plan's table. shift_mv is the largest 3 sigma span of X less REF, stack_ut the least stack margin in UT, stage_ut the largest 3 sigma span of a stage's differential output in UT (2 n UT with n taken as 1), and copy_error the largest error of the copy ratio.

| Check | Worst | Limit | Met |
|---|---|---|---|
| shift_mv | 19.8 | 25 | yes |
| stack_ut | 1.53 (sense_sink fs_n40C_0v72 highest -50.0) | 4 | no |
| junction_ratio | 0 | 0.1 | yes |
| stage_ut | 0.152 | 2 | yes |
| r_k_go1 | 0.00409 | 0.05 | yes |
| settle_ratio | 0.00301 | 0.1 | yes |
| copy_error | 0.0471 | 0.05 | yes |
| phase_margin_deg | 92.1 | 45 | yes |

The largest VDD current over the three bias sets and corners is 16.1 nA, the bias references excluded. The transistors' gate area sums to 2.23e+03 um2 and the base capacitor to 7.5e+03 um2 of MIM.

## follower sense with common-mode loops and a mirror third OTA (`cmult_mirror`)

| Setting | IB1 (nA) | IB2 (nA) | IB3 (nA) |
|---|---|---|---|
| lowest | 0.021 | 0.2 | 5 |
| middle | 0.14 | 0.2 | 5 |
| highest | 0.92 | 0.2 | 5 |

DC shift at the lowest setting over 40 mismatch samples, with 2R from X to REF:

| Corner | X less REF mean (mV) | sigma (mV) | 3 sigma span (mV) | worst (mV) | stage 1 span (mV) | stage 2 span (mV) | 2 UT (mV) | copy ratio worst error | junction ratio |
|---|---|---|---|---|---|---|---|---|---|
| ff_085C_0v72 | -1.93 | 5.92 | 19.7 | 15.3 | 2.45 | 4.52 | 61.7 | 0.0432 | 0 |
| ff_085C_0v88 | -3.05 | 6.09 | 21.3 | 16.8 | 2.43 | 4.54 | 61.7 | 0.0434 | 0 |
| ss_085C_0v72 | -1.12 | 4.76 | 15.4 | 11.4 | 2.81 | 4.67 | 61.7 | 0.0425 | 0 |
| fs_085C_0v72 | -1.09 | 6.13 | 19.5 | 14 | 2.95 | 4.7 | 61.7 | 0.0471 | 0 |

Least voltage across a current source, pair or tail, in UT:

| Corner | Setting | REF offset (mV) | Least | Where |
|---|---|---|---|---|
| ff_085C_0v72 | lowest | -50 | 1.86 | sense_follower |
| ff_085C_0v72 | lowest | 0 | 1.84 | sense_follower |
| ff_085C_0v72 | lowest | 50 | 1.83 | sense_follower |
| ff_085C_0v88 | lowest | -50 | 1.9 | sense_follower |
| ff_085C_0v88 | lowest | 0 | 1.89 | sense_follower |
| ff_085C_0v88 | lowest | 50 | 1.87 | sense_follower |
| ss_085C_0v72 | lowest | -50 | 3.88 | sense_follower |
| ss_085C_0v72 | lowest | 0 | 2.99 | out_pair |
| ss_085C_0v72 | lowest | 50 | 1.82 | out_pair |
| fs_085C_0v72 | lowest | -50 | 4 | gain_pair |
| fs_085C_0v72 | lowest | 0 | 3.79 | gain_pair |
| fs_085C_0v72 | lowest | 50 | 3.25 | gain_pair |
| ss_n40C_0v72 | highest | -50 | 1.83 | sense_sink |
| ss_n40C_0v72 | highest | 0 | 4.1 | sense_sink |
| ss_n40C_0v72 | highest | 50 | 5.7 | gain_tail |
| fs_n40C_0v72 | highest | -50 | 1.53 | sense_sink |
| fs_n40C_0v72 | highest | 0 | 3.71 | sense_sink |
| fs_n40C_0v72 | highest | 50 | 4.93 | gain_tail |

Voltage across every current source, pair and tail at the highest setting, in mV:

| Stack | ss n40C, REF -50 mV | ss n40C, REF 0 mV | ss n40C, REF 50 mV | fs n40C, REF -50 mV | fs n40C, REF 0 mV | fs n40C, REF 50 mV |
|---|---|---|---|---|---|---|
| sense_sink | 36.9 | 82.4 | 131 | 30.6 | 74.5 | 123 |
| sense_replica_sink | 36.9 | 82.4 | 131 | 30.6 | 74.5 | 123 |
| sense_loop_sink | 249 | 251 | 251 | 246 | 247 | 247 |
| sense_follower | 329 | 281 | 232 | 331 | 282 | 232 |
| sense_loop_tail | 95 | 143 | 191 | 89.8 | 138 | 187 |
| gain_tail | 118 | 115 | 115 | 105 | 99.6 | 99.1 |
| gain_pair | 325 | 341 | 344 | 333 | 350 | 352 |
| gain_loop_sink | 292 | 306 | 308 | 291 | 302 | 304 |
| gain_loop_tail | 102 | 144 | 191 | 96.4 | 139 | 187 |
| out_tail | 112 | 125 | 127 | 101 | 112 | 113 |
| out_pair | 158 | 144 | 142 | 332 | 320 | 318 |
| out_source | 408 | 359 | 310 | 408 | 359 | 310 |
| out_sink | 312 | 361 | 410 | 312 | 361 | 410 |
| out_mirror | 316 | 315 | 315 | 308 | 308 | 308 |
| gain_level | 442 | 456 | 458 | 438 | 449 | 451 |
| 4 UT | 80.4 | 80.4 | 80.4 | 80.4 | 80.4 | 80.4 |

gain_level is the second OTA's output level. The third OTA's input window is that level less the third tail's voltage plus 4 UT at its low edge, and plus the third pair's voltage less 4 UT at its high edge, so out_tail and out_pair give the level's distance to each edge.

Response at the three bias sets (k read at a tenth of Gm1/(2 pi C), fc = 1/(2 pi k R C)):

| Corner | Setting | k | fc (Hz) | loop peak | phase margin (deg) | R k go1 | settle ratio | VDD current (nA) |
|---|---|---|---|---|---|---|---|---|
| tt_027C_0v80 | lowest | 220 | 2.41 | 1.56 | 128 | 0.00802 | 0.00208 | 11.8 |
| tt_027C_0v80 | middle | 34 | 15.6 | 1.56 | 109 | 0.00802 | 0.00186 | 12.1 |
| tt_027C_0v80 | highest | 5.5 | 96.4 | 1.53 | 97.5 | 0.00802 | 0.00192 | 14.5 |
| ss_n40C_0v72 | lowest | 198 | 2.68 | 1.73 | 122 | 0.00869 | 0.00174 | 10.6 |
| ss_n40C_0v72 | middle | 31 | 17.1 | 1.75 | 98.8 | 0.00869 | 0.0016 | 10.9 |
| ss_n40C_0v72 | highest | 5.14 | 103 | 1.73 | 86.3 | 0.00869 | 0.00163 | 13.2 |
| ff_085C_0v88 | lowest | 195 | 2.72 | 1.33 | 138 | 0.00748 | 0.00245 | 12.7 |
| ff_085C_0v88 | middle | 32.2 | 16.5 | 1.28 | 127 | 0.00751 | 0.00236 | 13.1 |
| ff_085C_0v88 | highest | 5.06 | 105 | 1.21 | 122 | 0.00751 | 0.00256 | 15.4 |

Common mode of the first OTA's outputs less REF at the lowest setting, from the operating point and 400 ms after the start of a 1 ms ramp of the supply and the bias currents from zero:

| Corner | operating point (mV) | after the ramp (mV) |
|---|---|---|
| sf_n40C_0v72 | 71.4 | 73.5 |
| ss_n40C_0v72 | 78.1 | 82.3 |
| ff_085C_0v88 | 98.1 | 97.7 |

Checks of the plan's table. shift_mv is the largest 3 sigma span of X less REF, stack_ut the least stack margin in UT, stage_ut the largest 3 sigma span of a stage's differential output in UT (2 n UT with n taken as 1), and copy_error the largest error of the copy ratio.

| Check | Worst | Limit | Met |
|---|---|---|---|
| shift_mv | 21.3 | 25 | yes |
| stack_ut | 1.53 (sense_sink fs_n40C_0v72 highest -50.0) | 4 | no |
| junction_ratio | 0 | 0.1 | yes |
| stage_ut | 0.152 | 2 | yes |
| r_k_go1 | 0.00869 | 0.05 | yes |
| settle_ratio | 0.00256 | 0.1 | yes |
| copy_error | 0.0471 | 0.05 | yes |
| phase_margin_deg | 86.3 | 45 | yes |

The largest VDD current over the three bias sets and corners is 15.4 nA, the bias references excluded. The transistors' gate area sums to 2.05e+03 um2 and the base capacitor to 7.5e+03 um2 of MIM.

## the plan: DTMOS pairs and DTMOS pfet mirrors (`cmult_plan`)

| Setting | IB1 (nA) | IB2 (nA) | IB3 (nA) |
|---|---|---|---|
| lowest | 0.021 | 0.042 | 5 |
| middle | 0.14 | 0.28 | 5 |
| highest | 0.92 | 1.84 | 5 |

DC shift at the lowest setting over 40 mismatch samples, with 2R from X to REF:

| Corner | X less REF mean (mV) | sigma (mV) | 3 sigma span (mV) | worst (mV) | stage 1 span (mV) | stage 2 span (mV) | 2 UT (mV) | copy ratio worst error | junction ratio |
|---|---|---|---|---|---|---|---|---|---|
| ff_085C_0v72 | 0.585 | 14.9 | 45.2 | 39.6 | 7.16 | 1.59 | 61.7 | 0.365 | 0.016 |
| ff_085C_0v88 | -1.22 | 15.5 | 47.7 | 39.6 | 7.76 | 1.6 | 61.7 | 0.388 | 0.0158 |
| ss_085C_0v72 | 1.54 | 13 | 40.4 | 37.4 | 5.46 | 1.75 | 61.7 | 0.356 | 0.554 |
| fs_085C_0v72 | 1.91 | 17.2 | 53.5 | 50.6 | 6.01 | 1.08 | 61.7 | 0.35 | 0.00593 |

Least voltage across a current source, pair or tail, in UT:

| Corner | Setting | REF offset (mV) | Least | Where |
|---|---|---|---|---|
| ff_085C_0v72 | lowest | -50 | 0.271 | gain_pair |
| ff_085C_0v72 | lowest | 0 | 0.271 | gain_pair |
| ff_085C_0v72 | lowest | 50 | 0.271 | gain_pair |
| ff_085C_0v88 | lowest | -50 | 0.281 | gain_pair |
| ff_085C_0v88 | lowest | 0 | 0.281 | gain_pair |
| ff_085C_0v88 | lowest | 50 | 0.281 | gain_pair |
| ss_085C_0v72 | lowest | -50 | 0.0846 | gain_pair |
| ss_085C_0v72 | lowest | 0 | 0.0849 | gain_pair |
| ss_085C_0v72 | lowest | 50 | 0.0851 | gain_pair |
| fs_085C_0v72 | lowest | -50 | 1.05 | gain_pair |
| fs_085C_0v72 | lowest | 0 | 1.05 | gain_pair |
| fs_085C_0v72 | lowest | 50 | 1.05 | gain_pair |
| ss_n40C_0v72 | highest | -50 | 1.28 | out_tail |
| ss_n40C_0v72 | highest | 0 | 1.29 | out_tail |
| ss_n40C_0v72 | highest | 50 | 1.29 | out_tail |
| fs_n40C_0v72 | highest | -50 | 2.43 | sense_tail |
| fs_n40C_0v72 | highest | 0 | 4.79 | sense_tail |
| fs_n40C_0v72 | highest | 50 | 7.21 | sense_tail |

Voltage across every current source, pair and tail at the highest setting, in mV:

| Stack | ss n40C, REF -50 mV | ss n40C, REF 0 mV | ss n40C, REF 50 mV | fs n40C, REF -50 mV | fs n40C, REF 0 mV | fs n40C, REF 50 mV |
|---|---|---|---|---|---|---|
| sense_tail | 54.2 | 102 | 150 | 48.8 | 96.2 | 145 |
| sense_pair | 285 | 236 | 186 | 457 | 407 | 358 |
| sense_feedback_source | 409 | 360 | 310 | 409 | 360 | 310 |
| sense_feedback_sink | 311 | 360 | 410 | 311 | 360 | 410 |
| sense_copy_sink | 339 | 338 | 337 | 504 | 502 | 501 |
| sense_mirror | 351 | 350 | 349 | 344 | 342 | 342 |
| gain_tail | 66.6 | 64.9 | 64.1 | 221 | 219 | 218 |
| gain_pair | 250 | 252 | 253 | 257 | 260 | 260 |
| out_tail | 25.8 | 25.8 | 25.9 | 173 | 173 | 173 |
| out_pair | 234 | 234 | 234 | 257 | 258 | 258 |
| out_source | 409 | 358 | 307 | 410 | 358 | 306 |
| out_sink | 311 | 362 | 413 | 310 | 362 | 414 |
| out_mirror | 265 | 265 | 266 | 249 | 250 | 251 |
| gain_level | 317 | 317 | 317 | 479 | 479 | 479 |
| 4 UT | 80.4 | 80.4 | 80.4 | 80.4 | 80.4 | 80.4 |

gain_level is the second OTA's output level. The third OTA's input window is that level less the third tail's voltage plus 4 UT at its low edge, and plus the third pair's voltage less 4 UT at its high edge, so out_tail and out_pair give the level's distance to each edge.

Response at the three bias sets (k read at a tenth of Gm1/(2 pi C), fc = 1/(2 pi k R C)):

| Corner | Setting | k | fc (Hz) | loop peak | phase margin (deg) | R k go1 | settle ratio | VDD current (nA) |
|---|---|---|---|---|---|---|---|---|
| tt_027C_0v80 | lowest | 77.7 | 6.83 | 0.645 | no crossing | 0.00773 | 0.00536 | 10.7 |
| tt_027C_0v80 | middle | 34.1 | 15.6 | 1.74 | 67 | 0.00361 | 0.00154 | 12 |
| tt_027C_0v80 | highest | 7.41 | 71.6 | 2.3 | 27.7 | 0.00934 | 0.00108 | 20.5 |
| ss_n40C_0v72 | lowest | 216 | 2.46 | 1.95 | 62.5 | 0.00383 | 0.00156 | 9.21 |
| ss_n40C_0v72 | middle | 41.4 | 12.8 | 2.33 | 37.2 | 0.00831 | 0.00102 | 10.1 |
| ss_n40C_0v72 | highest | 6.86 | 77.3 | 2.35 | 22.8 | 0.0113 | 0.00108 | 15.6 |
| ff_085C_0v88 | lowest | 0.235 | 2.25e+03 | 0.0318 | no crossing | 0.0127 | 0.00018 | 12.9 |
| ff_085C_0v88 | middle | 1.48 | 358 | 0.0696 | no crossing | 0.0113 | 0.00526 | 14.3 |
| ff_085C_0v88 | highest | 3.7 | 143 | 1.02 | 155 | 0.000575 | 0.0031 | 23.3 |

Common mode of the first OTA's outputs less REF at the lowest setting, from the operating point and 400 ms after the start of a 1 ms ramp of the supply and the bias currents from zero:

| Corner | operating point (mV) | after the ramp (mV) |
|---|---|---|
| sf_n40C_0v72 | 33.6 | 33.6 |
| ss_n40C_0v72 | 74.3 | 74.3 |
| ff_085C_0v88 | 411 | 411 |

Checks of the plan's table. shift_mv is the largest 3 sigma span of X less REF, stack_ut the least stack margin in UT, stage_ut the largest 3 sigma span of a stage's differential output in UT (2 n UT with n taken as 1), and copy_error the largest error of the copy ratio.

| Check | Worst | Limit | Met |
|---|---|---|---|
| shift_mv | 53.5 | 25 | no |
| stack_ut | 0.0846 (gain_pair ss_085C_0v72 lowest -50.0) | 4 | no |
| junction_ratio | 0.554 | 0.1 | no |
| stage_ut | 0.251 | 2 | yes |
| r_k_go1 | 0.0127 | 0.05 | yes |
| settle_ratio | 0.00536 | 0.1 | yes |
| copy_error | 0.388 | 0.05 | no |
| phase_margin_deg | 22.8 | 45 | no |

The largest VDD current over the three bias sets and corners is 23.3 nA, the bias references excluded. The transistors' gate area sums to 904 um2 and the base capacitor to 7.5e+03 um2 of MIM.
