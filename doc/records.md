# Model records

The Verilog-A model (deveddy_va) swept where the transistors are too slow for CI. Made by `make records` on commit 2a83c88, 2026-12-21 08:11 UTC, with the cards signoff sim signoff/deveddy.toml model --corner tt,ss_cold,ff_hot on commit 68c1d15. Each record is held against one transistor point of the signoff sim of ratiometric, lin_a and lin_b at tt, ss_cold and ff_hot on commit 2f26271 (the circuit of aba3ae4), 2026-12-21, where lin_a timed out at ff_hot; the error is the model's figure minus the transistors', in % of full scale.

| Record | Corner | Model | Unit | Transistor point | Transistors | Model there | Error (% FS) |
|---|---|---|---|---|---|---|---|
| INL over 41 steps, range A, code 8 | tt | 0.1299 | % FS | lin_a INL, five steps (error: worst of the five D) | 0.09441 | 0.09913 | 1.62 |
| D at +FS/2, range A, code 8 | tt | 0.4968 |  | lin_a D at +FS/2 | 0.5018 | 0.4968 | -0.501 |
| INL over 41 steps, range B, code 8 | tt | 0.5398 | % FS | lin_b INL, five steps (error: worst of the five D) | 0.1745 | 0.4028 | -1.44 |
| D at +FS/2, range B, code 8 | tt | 0.4918 |  | lin_b D at +FS/2 | 0.4971 | 0.4918 | -0.531 |
| D at code 0, range A, +FS/2 | tt | 0.4996 |  | ratiometric D, range A, code 0 | 0.5048 | 0.4996 | -0.515 |
| D at code 5, range A, +FS/2 | tt | 0.4974 |  | ratiometric D, range A, code 5 | 0.5013 | 0.4974 | -0.398 |
| D at code 5 less D at code 0, range A, +FS/2 | tt | -0.2237 | % FS | ratiometric, range A, code 5 less code 0 (% FS) | -0.3413 | -0.2237 | 0.118 |
| D over codes 0 to 15, range A, +FS/2, largest minus smallest | tt | 0.3532 | % FS | none | none | none |  |
| 2 kHz tone of 7% on IBIAS, suppression in D, range A, code 8, +FS/2 (V(VOR) carries 4.31%) | tt | 43.62 | dB | ratiometric, range A, code 0 -> 5 (% FS) | 0.3413 | 0.2237 | -0.118 |
| 2 kHz tone of 7% on IBIAS, suppression in D, range B, code 8, +FS/2 (V(VOR) carries 4.31%) | tt | 46.74 | dB | ratiometric, range B, code 0 -> 5 (% FS) | 0.1657 | 0.1489 | -0.0168 |
| INL over 41 steps, range A, code 8 | ss_cold | 0.1494 | % FS | lin_a INL, five steps (error: worst of the five D) | 0.1837 | 0.1141 | 0.122 |
| D at +FS/2, range A, code 8 | ss_cold | 0.499 |  | lin_a D at +FS/2 | 0.4992 | 0.499 | -0.0235 |
| INL over 41 steps, range B, code 8 | ss_cold | 0.5291 | % FS | lin_b INL, five steps (error: worst of the five D) | 0.3983 | 0.3935 | 0.711 |
| D at +FS/2, range B, code 8 | ss_cold | 0.4987 |  | lin_b D at +FS/2 | 0.4943 | 0.4987 | 0.438 |
| D at code 0, range A, +FS/2 | ss_cold | 0.5031 |  | ratiometric D, range A, code 0 | 0.508 | 0.5031 | -0.486 |
| D at code 5, range A, +FS/2 | ss_cold | 0.5 |  | ratiometric D, range A, code 5 | 0.5027 | 0.5 | -0.27 |
| D at code 5 less D at code 0, range A, +FS/2 | ss_cold | -0.3181 | % FS | ratiometric, range A, code 5 less code 0 (% FS) | -0.5346 | -0.3181 | 0.216 |
| D over codes 0 to 15, range A, +FS/2, largest minus smallest | ss_cold | 0.5401 | % FS | none | none | none |  |
| 2 kHz tone of 7% on IBIAS, suppression in D, range A, code 8, +FS/2 (V(VOR) carries 4.86%) | ss_cold | 40.12 | dB | ratiometric, range A, code 0 -> 5 (% FS) | 0.5346 | 0.3181 | -0.216 |
| 2 kHz tone of 7% on IBIAS, suppression in D, range B, code 8, +FS/2 (V(VOR) carries 4.86%) | ss_cold | 41.67 | dB | ratiometric, range B, code 0 -> 5 (% FS) | 0.6083 | 0.2853 | -0.323 |
| INL over 41 steps, range A, code 8 | ff_hot | 0.09604 | % FS | lin_a, five steps: no transistor figure | none | 0.07305 | none |
| D at +FS/2, range A, code 8 | ff_hot | 0.5158 |  | lin_a, +FS/2: no transistor figure | none | 0.5158 | none |
| INL over 41 steps, range B, code 8 | ff_hot | 0.4954 | % FS | lin_b INL, five steps (error: worst of the five D) | 0.2762 | 0.3682 | -1.66 |
| D at +FS/2, range B, code 8 | ff_hot | 0.5076 |  | lin_b D at +FS/2 | 0.513 | 0.5076 | -0.547 |
| D at code 0, range A, +FS/2 | ff_hot | 0.5187 |  | ratiometric D, range A, code 0 | 0.5069 | 0.5187 | 1.19 |
| D at code 5, range A, +FS/2 | ff_hot | 0.5164 |  | ratiometric D, range A, code 5 | 0.5106 | 0.5164 | 0.574 |
| D at code 5 less D at code 0, range A, +FS/2 | ff_hot | -0.2361 | % FS | ratiometric, range A, code 5 less code 0 (% FS) | 0.3773 | -0.2361 | -0.613 |
| D over codes 0 to 15, range A, +FS/2, largest minus smallest | ff_hot | 0.3535 | % FS | none | none | none |  |
| 2 kHz tone of 7% on IBIAS, suppression in D, range A, code 8, +FS/2 (V(VOR) carries 3.82%) | ff_hot | 43.64 | dB | ratiometric, range A, code 0 -> 5 (% FS) | 0.3773 | 0.2361 | -0.141 |
| 2 kHz tone of 7% on IBIAS, suppression in D, range B, code 8, +FS/2 (V(VOR) carries 3.82%) | ff_hot | 47.66 | dB | ratiometric, range B, code 0 -> 5 (% FS) | 0.9919 | 0.133 | -0.859 |

## Transfer, 41 steps, code 8

| dL / FS | D, range A tt | D, range B tt | D, range A ss_cold | D, range B ss_cold | D, range A ff_hot | D, range B ff_hot |
|---|---|---|---|---|---|---|
| -1.00 | -0.97953 | -0.99024 | -0.98939 | -1.00501 | -1.01711 | -1.02105 |
| -0.95 | -0.93019 | -0.94039 | -0.93962 | -0.95445 | -0.96591 | -0.96969 |
| -0.90 | -0.88085 | -0.89056 | -0.88986 | -0.90392 | -0.91472 | -0.91835 |
| -0.85 | -0.83153 | -0.84076 | -0.84011 | -0.85341 | -0.86353 | -0.86703 |
| -0.80 | -0.78221 | -0.79098 | -0.79038 | -0.80292 | -0.81236 | -0.81573 |
| -0.75 | -0.73290 | -0.74122 | -0.74065 | -0.75245 | -0.76118 | -0.76445 |
| -0.70 | -0.68360 | -0.69149 | -0.69094 | -0.70201 | -0.71002 | -0.71319 |
| -0.65 | -0.63431 | -0.64179 | -0.64123 | -0.65160 | -0.65886 | -0.66196 |
| -0.60 | -0.58503 | -0.59212 | -0.59154 | -0.60121 | -0.60771 | -0.61076 |
| -0.55 | -0.53576 | -0.54248 | -0.54185 | -0.55085 | -0.55657 | -0.55958 |
| -0.50 | -0.48650 | -0.49287 | -0.49218 | -0.50052 | -0.50543 | -0.50843 |
| -0.45 | -0.43724 | -0.44329 | -0.44251 | -0.45022 | -0.45430 | -0.45731 |
| -0.40 | -0.38800 | -0.39374 | -0.39286 | -0.39995 | -0.40317 | -0.40621 |
| -0.35 | -0.33876 | -0.34422 | -0.34322 | -0.34971 | -0.35206 | -0.35515 |
| -0.30 | -0.28954 | -0.29474 | -0.29359 | -0.29950 | -0.30095 | -0.30412 |
| -0.25 | -0.24032 | -0.24529 | -0.24397 | -0.24933 | -0.24985 | -0.25312 |
| -0.20 | -0.19111 | -0.19588 | -0.19436 | -0.19919 | -0.19875 | -0.20215 |
| -0.15 | -0.14192 | -0.14650 | -0.14477 | -0.14909 | -0.14766 | -0.15121 |
| -0.10 | -0.09273 | -0.09716 | -0.09518 | -0.09902 | -0.09658 | -0.10031 |
| -0.05 | -0.04355 | -0.04786 | -0.04561 | -0.04899 | -0.04551 | -0.04945 |
| +0.00 | 0.00562 | 0.00141 | 0.00396 | 0.00100 | 0.00556 | 0.00138 |
| +0.05 | 0.05478 | 0.05063 | 0.05351 | 0.05095 | 0.05662 | 0.05218 |
| +0.10 | 0.10392 | 0.09982 | 0.10305 | 0.10087 | 0.10767 | 0.10293 |
| +0.15 | 0.15306 | 0.14896 | 0.15258 | 0.15074 | 0.15871 | 0.15365 |
| +0.20 | 0.20219 | 0.19807 | 0.20210 | 0.20057 | 0.20975 | 0.20433 |
| +0.25 | 0.25131 | 0.24713 | 0.25161 | 0.25037 | 0.26078 | 0.25497 |
| +0.30 | 0.30042 | 0.29615 | 0.30110 | 0.30012 | 0.31180 | 0.30557 |
| +0.35 | 0.34952 | 0.34513 | 0.35059 | 0.34982 | 0.36282 | 0.35613 |
| +0.40 | 0.39861 | 0.39407 | 0.40006 | 0.39949 | 0.41382 | 0.40664 |
| +0.45 | 0.44769 | 0.44296 | 0.44952 | 0.44911 | 0.46482 | 0.45712 |
| +0.50 | 0.49676 | 0.49180 | 0.49897 | 0.49868 | 0.51581 | 0.50755 |
| +0.55 | 0.54582 | 0.54061 | 0.54841 | 0.54821 | 0.56679 | 0.55794 |
| +0.60 | 0.59487 | 0.58936 | 0.59783 | 0.59770 | 0.61777 | 0.60829 |
| +0.65 | 0.64391 | 0.63807 | 0.64725 | 0.64714 | 0.66874 | 0.65859 |
| +0.70 | 0.69294 | 0.68674 | 0.69665 | 0.69653 | 0.71969 | 0.70885 |
| +0.75 | 0.74196 | 0.73535 | 0.74604 | 0.74587 | 0.77065 | 0.75906 |
| +0.80 | 0.79097 | 0.78392 | 0.79542 | 0.79517 | 0.82159 | 0.80923 |
| +0.85 | 0.83996 | 0.83244 | 0.84479 | 0.84442 | 0.87252 | 0.85935 |
| +0.90 | 0.88895 | 0.88092 | 0.89414 | 0.89362 | 0.92345 | 0.90942 |
| +0.95 | 0.93793 | 0.92934 | 0.94349 | 0.94276 | 0.97437 | 0.95945 |
| +1.00 | 0.98690 | 0.97772 | 0.99282 | 0.99186 | 1.02528 | 1.00942 |

## D over the bias codes, range A, +FS/2

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 0.49961 | 0.50315 | 0.51875 |
| 1 | 0.49893 | 0.50225 | 0.51800 |
| 2 | 0.49840 | 0.50152 | 0.51744 |
| 3 | 0.49799 | 0.50092 | 0.51701 |
| 4 | 0.49765 | 0.50040 | 0.51667 |
| 5 | 0.49737 | 0.49996 | 0.51639 |
| 6 | 0.49713 | 0.49959 | 0.51616 |
| 7 | 0.49693 | 0.49926 | 0.51597 |
| 8 | 0.49676 | 0.49897 | 0.51581 |
| 9 | 0.49661 | 0.49872 | 0.51568 |
| 10 | 0.49649 | 0.49850 | 0.51557 |
| 11 | 0.49638 | 0.49831 | 0.51547 |
| 12 | 0.49629 | 0.49814 | 0.51539 |
| 13 | 0.49621 | 0.49799 | 0.51532 |
| 14 | 0.49614 | 0.49786 | 0.51526 |
| 15 | 0.49607 | 0.49774 | 0.51521 |

## Notes

- The tone is a 2 kHz sine of 7% on the 10 uA IBIAS source, like the 80 uA switched on 1.12 mA in "A 19.8-mW Eddy-Current Displacement Sensor Interface with Sub-Nanometer Resolution" (IEEE JSSC 2018, section IV.C), which reports 34 dB. Suppression is the tone in V(VOR) over the tone in D, each relative to its mean. No transistor run carries the tone, so each tone record is held against the nearest transistor figure, the ratiometric step from code 0 to 5.
- INL is the largest residual from the least-squares line, over its slope, in % of full scale.
- Each card carries the clock's gap terms (both mixers switching phig ahead of the clock, and a DC current at each channel's input), fitted from a run of the clock path at codes 0, 5, 8 and 15 (Verilog-A model, sections Clock gaps and Fit), so D over the codes holds them as well as the clock phase and the split.
- Seeded ratiometric spread: not done, because the model folder holds no cards fitted at the mismatch seeds (CORNER_sample_N.model, from `make model MC=1`).

## Failures

None in this run.
