# Model records

The Verilog-A model (deveddy_va) swept where the transistors are too slow for CI. Made by `make records` on commit 00075f5, 2026-12-20 19:54 UTC, with the cards make model of the clean-clone CI run of 00075f5 (tt, ss_cold, ff_hot) and make model MC=1 on commit 6a72d68 (19 of the 24 seeds fitted). Each record is held against one transistor point of the signoff run of commit 00075f5, 2026-12-20; the error is the model's figure minus the transistors', in % of full scale.

| Record | Corner | Model | Unit | Transistor point | Transistors | Model there | Error (% FS) |
|---|---|---|---|---|---|---|---|
| INL over 41 steps, range A, code 8 | tt | 0.1239 | % FS | lin_a INL, five steps (error: worst of the five D) | 0.06659 | 0.09448 | -0.471 |
| D at +FS/2, range A, code 8 | tt | 0.4972 |  | lin_a D at +FS/2 | 0.4989 | 0.4972 | -0.169 |
| INL over 41 steps, range B, code 8 | tt | 0.5168 | % FS | lin_b INL, five steps (error: worst of the five D) | 0.1999 | 0.3845 | -0.365 |
| D at +FS/2, range B, code 8 | tt | 0.4962 |  | lin_b D at +FS/2 | 0.4967 | 0.4962 | -0.0525 |
| D at code 0, range A, +FS/2 | tt | 0.4989 |  | ratiometric D, range A, code 0 | 0.5014 | 0.4989 | -0.247 |
| D at code 5, range A, +FS/2 | tt | 0.4976 |  | ratiometric D, range A, code 5 | 0.5004 | 0.4976 | -0.28 |
| D over codes 0 to 15, range A, +FS/2, largest minus smallest | tt | 0.212 | % FS | none | none | none |  |
| 2 kHz tone of 7% on IBIAS, suppression in D, range A, code 8, +FS/2 (V(VOR) carries 4.35%) | tt | 47.83 | dB | ratiometric, range A, code 0 -> 5 (% FS) | 0.09942 | 0.1318 | 0.0324 |
| 2 kHz tone of 7% on IBIAS, suppression in D, range B, code 8, +FS/2 (V(VOR) carries 4.35%) | tt | 47.57 | dB | ratiometric, range B, code 0 -> 5 (% FS) | 0.1627 | 0.1355 | -0.0272 |
| INL over 41 steps, range A, code 8 | ss_cold | 0.15 | % FS | lin_a INL, five steps (error: worst of the five D) | 0.2107 | 0.1146 | 0.322 |
| D at +FS/2, range A, code 8 | ss_cold | 0.4976 |  | lin_a D at +FS/2 | 0.496 | 0.4976 | 0.16 |
| INL over 41 steps, range B, code 8 | ss_cold | 0.5289 | % FS | lin_b INL, five steps (error: worst of the five D) | 0.4344 | 0.3935 | 1.1 |
| D at +FS/2, range B, code 8 | ss_cold | 0.4997 |  | lin_b D at +FS/2 | 0.4938 | 0.4997 | 0.592 |
| D at code 0, range A, +FS/2 | ss_cold | 0.5014 |  | ratiometric D, range A, code 0 | 0.5076 | 0.5014 | -0.618 |
| D at code 5, range A, +FS/2 | ss_cold | 0.4985 |  | ratiometric D, range A, code 5 | 0.5003 | 0.4985 | -0.185 |
| D over codes 0 to 15, range A, +FS/2, largest minus smallest | ss_cold | 0.4751 | % FS | none | none | none |  |
| 2 kHz tone of 7% on IBIAS, suppression in D, range A, code 8, +FS/2 (V(VOR) carries 4.93%) | ss_cold | 41.93 | dB | ratiometric, range A, code 0 -> 5 (% FS) | 0.7268 | 0.294 | -0.433 |
| 2 kHz tone of 7% on IBIAS, suppression in D, range B, code 8, +FS/2 (V(VOR) carries 4.93%) | ss_cold | 41.86 | dB | ratiometric, range B, code 0 -> 5 (% FS) | 0.4939 | 0.2975 | -0.196 |
| INL over 41 steps, range A, code 8 | ff_hot | 0.0891 | % FS | lin_a INL, five steps (error: worst of the five D) | 0.1508 | 0.06768 | -0.507 |
| D at +FS/2, range A, code 8 | ff_hot | 0.5148 |  | lin_a D at +FS/2 | 0.5139 | 0.5148 | 0.0896 |
| INL over 41 steps, range B, code 8 | ff_hot | 0.4701 | % FS | lin_b INL, five steps (error: worst of the five D) | 0.259 | 0.3481 | -1.41 |
| D at +FS/2, range B, code 8 | ff_hot | 0.5108 |  | lin_b D at +FS/2 | 0.5115 | 0.5108 | -0.0741 |
| D at code 0, range A, +FS/2 | ff_hot | 0.5161 |  | ratiometric D, range A, code 0 | none | 0.5161 | none |
| D at code 5, range A, +FS/2 | ff_hot | 0.5151 |  | ratiometric D, range A, code 5 | none | 0.5151 | none |
| D over codes 0 to 15, range A, +FS/2, largest minus smallest | ff_hot | 0.1563 | % FS | none | none | none |  |
| 2 kHz tone of 7% on IBIAS, suppression in D, range A, code 8, +FS/2 (V(VOR) carries 3.88%) | ff_hot | 50 | dB | ratiometric, range A, code 0 -> 5 (% FS) | none | 0.09891 | none |
| 2 kHz tone of 7% on IBIAS, suppression in D, range B, code 8, +FS/2 (V(VOR) carries 3.88%) | ff_hot | 49.66 | dB | ratiometric, range B, code 0 -> 5 (% FS) | none | 0.102 | none |
| ratiometric, code 0 -> 5, +FS/2, seed 1, range A 0.489%, range B 0.211% | ff_hot | 0.4889 | % FS | residual, code 0, seed 1 (% FS) | -0.9041 | 0.7617 | 1.67 |
| ratiometric, code 0 -> 5, +FS/2, seed 2, range A 0.369%, range B 0.181% | ff_hot | 0.3691 | % FS | residual, code 0, seed 2 (% FS) | -8.72 | 0.6937 | 9.41 |
| ratiometric, code 0 -> 5, +FS/2, seed 3, range A 0.414%, range B 0.196% | ff_hot | 0.4145 | % FS | residual, code 0, seed 3 (% FS) | none | 0.3678 | none |
| ratiometric, code 0 -> 5, +FS/2, seed 6, range A 0.303%, range B 0.034% | ff_hot | 0.3027 | % FS | residual, code 0, seed 6 (% FS) | 0.4678 | -0.9995 | -1.47 |
| ratiometric, code 0 -> 5, +FS/2, seed 8, range A 0.182%, range B 0.041% | ff_hot | 0.1815 | % FS | residual, code 0, seed 8 (% FS) | 2.303 | -0.665 | -2.97 |
| ratiometric, code 0 -> 5, +FS/2, seed 1, range A 0.714%, range B 0.427% | ss_cold | 0.714 | % FS | residual, code 0, seed 1 (% FS) | -1.967 | 0.6562 | 2.62 |
| ratiometric, code 0 -> 5, +FS/2, seed 3, range A 0.648%, range B 0.410% | ss_cold | 0.6478 | % FS | residual, code 0, seed 3 (% FS) | -1.468 | 0.5754 | 2.04 |
| ratiometric, code 0 -> 5, +FS/2, seed 4, range A 0.131%, range B 0.134% | ss_cold | 0.1339 | % FS | residual, code 0, seed 4 (% FS) | none | -0.6331 | none |
| ratiometric, code 0 -> 5, +FS/2, seed 5, range A 0.492%, range B 0.330% | ss_cold | 0.4923 | % FS | residual, code 0, seed 5 (% FS) | -2.491 | 0.4589 | 2.95 |
| ratiometric, code 0 -> 5, +FS/2, seed 6, range A 0.161%, range B 0.294% | ss_cold | 0.2943 | % FS | residual, code 0, seed 6 (% FS) | -0.004971 | -1.107 | -1.1 |
| ratiometric, code 0 -> 5, +FS/2, seed 8, range A 0.051%, range B 0.233% | ss_cold | 0.2335 | % FS | residual, code 0, seed 8 (% FS) | 0.8023 | -0.5775 | -1.38 |
| ratiometric, code 0 -> 5, +FS/2, seed 1, range A 0.523%, range B 0.254% | tt | 0.5227 | % FS | residual, code 0, seed 1 (% FS) | -0.68 | 0.6993 | 1.38 |
| ratiometric, code 0 -> 5, +FS/2, seed 2, range A 0.363%, range B 0.184% | tt | 0.3633 | % FS | residual, code 0, seed 2 (% FS) | -2.637 | 0.4527 | 3.09 |
| ratiometric, code 0 -> 5, +FS/2, seed 3, range A 0.456%, range B 0.245% | tt | 0.456 | % FS | residual, code 0, seed 3 (% FS) | -1.653 | 0.5556 | 2.21 |
| ratiometric, code 0 -> 5, +FS/2, seed 4, range A 0.189%, range B 0.043% | tt | 0.1895 | % FS | residual, code 0, seed 4 (% FS) | none | -0.6269 | none |
| ratiometric, code 0 -> 5, +FS/2, seed 5, range A 0.313%, range B 0.175% | tt | 0.3129 | % FS | residual, code 0, seed 5 (% FS) | -1.212 | 0.3852 | 1.6 |
| ratiometric, code 0 -> 5, +FS/2, seed 6, range A 0.281%, range B 0.083% | tt | 0.2811 | % FS | residual, code 0, seed 6 (% FS) | 0.6725 | -0.9348 | -1.61 |
| ratiometric, code 0 -> 5, +FS/2, seed 7, range A 0.150%, range B 0.041% | tt | 0.1498 | % FS | residual, code 0, seed 7 (% FS) | -9.95 | -0.6587 | 9.29 |
| ratiometric, code 0 -> 5, +FS/2, seed 8, range A 0.157%, range B 0.085% | tt | 0.1566 | % FS | residual, code 0, seed 8 (% FS) | 2.012 | -0.6261 | -2.64 |

## Transfer, 41 steps, code 8

| dL / FS | D, range A tt | D, range B tt | D, range A ss_cold | D, range B ss_cold | D, range A ff_hot | D, range B ff_hot |
|---|---|---|---|---|---|---|
| -1.00 | -0.99592 | -1.00248 | -0.99577 | -1.00946 | -1.03192 | -1.03116 |
| -0.95 | -0.94602 | -0.95210 | -0.94583 | -0.95872 | -0.98027 | -0.97938 |
| -0.90 | -0.89613 | -0.90174 | -0.89591 | -0.90800 | -0.92863 | -0.92763 |
| -0.85 | -0.84624 | -0.85141 | -0.84599 | -0.85730 | -0.87699 | -0.87589 |
| -0.80 | -0.79637 | -0.80109 | -0.79608 | -0.80663 | -0.82535 | -0.82417 |
| -0.75 | -0.74650 | -0.75080 | -0.74619 | -0.75597 | -0.77373 | -0.77247 |
| -0.70 | -0.69665 | -0.70054 | -0.69631 | -0.70535 | -0.72211 | -0.72079 |
| -0.65 | -0.64680 | -0.65030 | -0.64643 | -0.65475 | -0.67049 | -0.66913 |
| -0.60 | -0.59696 | -0.60008 | -0.59657 | -0.60418 | -0.61888 | -0.61749 |
| -0.55 | -0.54713 | -0.54989 | -0.54672 | -0.55363 | -0.56728 | -0.56588 |
| -0.50 | -0.49731 | -0.49973 | -0.49687 | -0.50312 | -0.51568 | -0.51430 |
| -0.45 | -0.44749 | -0.44960 | -0.44704 | -0.45263 | -0.46409 | -0.46274 |
| -0.40 | -0.39769 | -0.39950 | -0.39722 | -0.40218 | -0.41251 | -0.41120 |
| -0.35 | -0.34789 | -0.34944 | -0.34742 | -0.35175 | -0.36093 | -0.35970 |
| -0.30 | -0.29811 | -0.29940 | -0.29762 | -0.30136 | -0.30936 | -0.30822 |
| -0.25 | -0.24833 | -0.24940 | -0.24783 | -0.25101 | -0.25780 | -0.25678 |
| -0.20 | -0.19856 | -0.19942 | -0.19805 | -0.20069 | -0.20624 | -0.20536 |
| -0.15 | -0.14880 | -0.14949 | -0.14829 | -0.15040 | -0.15469 | -0.15398 |
| -0.10 | -0.09905 | -0.09959 | -0.09854 | -0.10015 | -0.10315 | -0.10262 |
| -0.05 | -0.04931 | -0.04972 | -0.04879 | -0.04994 | -0.05161 | -0.05130 |
| +0.00 | 0.00042 | 0.00011 | 0.00094 | 0.00024 | -0.00008 | -0.00002 |
| +0.05 | 0.05014 | 0.04990 | 0.05066 | 0.05037 | 0.05144 | 0.05123 |
| +0.10 | 0.09985 | 0.09965 | 0.10036 | 0.10047 | 0.10296 | 0.10245 |
| +0.15 | 0.14956 | 0.14936 | 0.15006 | 0.15053 | 0.15447 | 0.15362 |
| +0.20 | 0.19925 | 0.19904 | 0.19975 | 0.20054 | 0.20597 | 0.20476 |
| +0.25 | 0.24894 | 0.24867 | 0.24942 | 0.25052 | 0.25747 | 0.25587 |
| +0.30 | 0.29861 | 0.29826 | 0.29908 | 0.30045 | 0.30896 | 0.30693 |
| +0.35 | 0.34828 | 0.34781 | 0.34873 | 0.35034 | 0.36044 | 0.35796 |
| +0.40 | 0.39793 | 0.39732 | 0.39837 | 0.40018 | 0.41191 | 0.40895 |
| +0.45 | 0.44758 | 0.44679 | 0.44800 | 0.44999 | 0.46338 | 0.45989 |
| +0.50 | 0.49721 | 0.49621 | 0.49762 | 0.49974 | 0.51484 | 0.51080 |
| +0.55 | 0.54684 | 0.54559 | 0.54722 | 0.54945 | 0.56629 | 0.56166 |
| +0.60 | 0.59646 | 0.59493 | 0.59681 | 0.59912 | 0.61773 | 0.61248 |
| +0.65 | 0.64606 | 0.64422 | 0.64639 | 0.64874 | 0.66917 | 0.66326 |
| +0.70 | 0.69566 | 0.69346 | 0.69596 | 0.69831 | 0.72060 | 0.71399 |
| +0.75 | 0.74525 | 0.74266 | 0.74552 | 0.74784 | 0.77202 | 0.76468 |
| +0.80 | 0.79482 | 0.79181 | 0.79506 | 0.79732 | 0.82344 | 0.81532 |
| +0.85 | 0.84439 | 0.84091 | 0.84460 | 0.84674 | 0.87484 | 0.86593 |
| +0.90 | 0.89395 | 0.88997 | 0.89412 | 0.89612 | 0.92624 | 0.91648 |
| +0.95 | 0.94350 | 0.93898 | 0.94363 | 0.94545 | 0.97763 | 0.96699 |
| +1.00 | 0.99303 | 0.98794 | 0.99312 | 0.99473 | 1.02902 | 1.01745 |

## D over the bias codes, range A, +FS/2

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 0.49891 | 0.50139 | 0.51610 |
| 1 | 0.49853 | 0.50053 | 0.51581 |
| 2 | 0.49822 | 0.49985 | 0.51558 |
| 3 | 0.49797 | 0.49929 | 0.51540 |
| 4 | 0.49776 | 0.49884 | 0.51524 |
| 5 | 0.49759 | 0.49845 | 0.51511 |
| 6 | 0.49744 | 0.49813 | 0.51501 |
| 7 | 0.49732 | 0.49785 | 0.51491 |
| 8 | 0.49721 | 0.49762 | 0.51484 |
| 9 | 0.49712 | 0.49741 | 0.51477 |
| 10 | 0.49704 | 0.49724 | 0.51472 |
| 11 | 0.49698 | 0.49708 | 0.51467 |
| 12 | 0.49692 | 0.49695 | 0.51463 |
| 13 | 0.49687 | 0.49683 | 0.51459 |
| 14 | 0.49683 | 0.49673 | 0.51456 |
| 15 | 0.49679 | 0.49664 | 0.51454 |

## Notes

- The tone is a 2 kHz sine of 7% on the 10 uA IBIAS source, like the 80 uA switched on 1.12 mA in "A 19.8-mW Eddy-Current Displacement Sensor Interface with Sub-Nanometer Resolution" (IEEE JSSC 2018, section IV.C), which reports 34 dB. Suppression is the tone in V(VOR) over the tone in D, each relative to its mean. No transistor run carries the tone, so each tone record is held against the nearest transistor figure, the ratiometric step from code 0 to 5.
- INL is the largest residual from the least-squares line, over its slope, in % of full scale.

## Failures

- seeded, ss_cold seed 2: no card (its fit failed in `make model MC=1`; build/model.seeded.log says why)
- seeded, ss_cold seed 7: no card (its fit failed in `make model MC=1`; build/model.seeded.log says why)
- seeded, ff_hot seed 4: no card (its fit failed in `make model MC=1`; build/model.seeded.log says why)
- seeded, ff_hot seed 5: no card (its fit failed in `make model MC=1`; build/model.seeded.log says why)
- seeded, ff_hot seed 7: no card (its fit failed in `make model MC=1`; build/model.seeded.log says why)
