# Model records

The Verilog-A model (deveddy_va) swept where the transistors are too slow for CI. Made by `make records` on commit 5a8c135, 2026-12-21 08:54 UTC, with the cards the model bench's fits in the signoff run of commit 5a8c135. Each record is held against one transistor point of the signoff run of commit 5a8c135, 2026-12-21; the error is the model's figure minus the transistors', in % of full scale.

| Record | Corner | Model | Unit | Transistor point | Transistors | Model there | Error (% FS) |
|---|---|---|---|---|---|---|---|
| INL over 41 steps, range A, code 8 | tt | 0.1269 | % FS | lin_a INL, five steps (error: worst of the five D) | 0.05968 | 0.09681 | 0.286 |
| D at +FS/2, range A, code 8 | tt | 0.499 |  | lin_a D at +FS/2 | 0.4995 | 0.499 | -0.0507 |
| INL over 41 steps, range B, code 8 | tt | 0.5277 | % FS | lin_b INL, five steps (error: worst of the five D) | 0.2017 | 0.3932 | -0.436 |
| D at +FS/2, range B, code 8 | tt | 0.4959 |  | lin_b D at +FS/2 | 0.4968 | 0.4959 | -0.0922 |
| D at code 0, range A, +FS/2 | tt | 0.4993 |  | ratiometric D, range A, code 0 | 0.5032 | 0.4993 | -0.39 |
| D at code 5, range A, +FS/2 | tt | 0.4992 |  | ratiometric D, range A, code 5 | 0.5015 | 0.4992 | -0.228 |
| D at code 5 less D at code 0, range A, +FS/2 | tt | -0.01412 | % FS | ratiometric, range A, code 5 less code 0 (% FS) | -0.1757 | -0.01412 | 0.162 |
| D over codes 0 to 15, range A, +FS/2, largest minus smallest | tt | 0.07657 | % FS | none | none | none |  |
| 2 kHz tone of 7% on IBIAS, suppression in D, range A, code 8, +FS/2 (V(VOR) carries 4.32%) | tt | 51.2 | dB | ratiometric, range A, code 0 -> 5 (% FS) | 0.1757 | 0.01412 | -0.162 |
| 2 kHz tone of 7% on IBIAS, suppression in D, range B, code 8, +FS/2 (V(VOR) carries 4.32%) | tt | 48.24 | dB | ratiometric, range B, code 0 -> 5 (% FS) | 0.1885 | 0.1043 | -0.0841 |
| INL over 41 steps, range A, code 8 | ss_cold | 0.149 | % FS | lin_a INL, five steps (error: worst of the five D) | 0.1353 | 0.1138 | 0.187 |
| D at +FS/2, range A, code 8 | ss_cold | 0.4975 |  | lin_a D at +FS/2 | 0.4966 | 0.4975 | 0.0824 |
| INL over 41 steps, range B, code 8 | ss_cold | 0.5311 | % FS | lin_b INL, five steps (error: worst of the five D) | 0.4022 | 0.3951 | 0.71 |
| D at +FS/2, range B, code 8 | ss_cold | 0.4982 |  | lin_b D at +FS/2 | 0.4939 | 0.4982 | 0.424 |
| D at code 0, range A, +FS/2 | ss_cold | 0.4999 |  | ratiometric D, range A, code 0 | 0.5071 | 0.4999 | -0.714 |
| D at code 5, range A, +FS/2 | ss_cold | 0.4982 |  | ratiometric D, range A, code 5 | 0.502 | 0.4982 | -0.378 |
| D at code 5 less D at code 0, range A, +FS/2 | ss_cold | -0.1733 | % FS | ratiometric, range A, code 5 less code 0 (% FS) | -0.5096 | -0.1733 | 0.336 |
| D over codes 0 to 15, range A, +FS/2, largest minus smallest | ss_cold | 0.3473 | % FS | none | none | none |  |
| 2 kHz tone of 7% on IBIAS, suppression in D, range A, code 8, +FS/2 (V(VOR) carries 4.87%) | ss_cold | 42.28 | dB | ratiometric, range A, code 0 -> 5 (% FS) | 0.5095 | 0.1733 | -0.336 |
| 2 kHz tone of 7% on IBIAS, suppression in D, range B, code 8, +FS/2 (V(VOR) carries 4.87%) | ss_cold | 42.18 | dB | ratiometric, range B, code 0 -> 5 (% FS) | 0.6913 | 0.2508 | -0.441 |
| INL over 41 steps, range A, code 8 | ff_hot | 0.08931 | % FS | lin_a INL, five steps (error: worst of the five D) | 0.06579 | 0.06784 | -0.418 |
| D at +FS/2, range A, code 8 | ff_hot | 0.5169 |  | lin_a D at +FS/2 | 0.5147 | 0.5169 | 0.221 |
| INL over 41 steps, range B, code 8 | ff_hot | 0.4754 | % FS | lin_b INL, five steps (error: worst of the five D) | 0.2169 | 0.3523 | -1.47 |
| D at +FS/2, range B, code 8 | ff_hot | 0.5109 |  | lin_b D at +FS/2 | 0.5115 | 0.5109 | -0.0688 |
| D at code 0, range A, +FS/2 | ff_hot | 0.5175 |  | ratiometric D, range A, code 0 | 0.5049 | 0.5175 | 1.26 |
| D at code 5, range A, +FS/2 | ff_hot | 0.5171 |  | ratiometric D, range A, code 5 | 0.5101 | 0.5171 | 0.705 |
| D at code 5 less D at code 0, range A, +FS/2 | ff_hot | -0.03861 | % FS | ratiometric, range A, code 5 less code 0 (% FS) | 0.5185 | -0.03861 | -0.557 |
| D over codes 0 to 15, range A, +FS/2, largest minus smallest | ff_hot | 0.09138 | % FS | none | none | none |  |
| 2 kHz tone of 7% on IBIAS, suppression in D, range A, code 8, +FS/2 (V(VOR) carries 3.86%) | ff_hot | 50.79 | dB | ratiometric, range A, code 0 -> 5 (% FS) | 0.5185 | 0.03861 | -0.48 |
| 2 kHz tone of 7% on IBIAS, suppression in D, range B, code 8, +FS/2 (V(VOR) carries 3.86%) | ff_hot | 49.51 | dB | ratiometric, range B, code 0 -> 5 (% FS) | 0.7608 | 0.0893 | -0.672 |

## Transfer, 41 steps, code 8

| dL / FS | D, range A tt | D, range B tt | D, range A ss_cold | D, range B ss_cold | D, range A ff_hot | D, range B ff_hot |
|---|---|---|---|---|---|---|
| -1.00 | -0.99124 | -1.00007 | -0.99130 | -1.00532 | -1.02924 | -1.02974 |
| -0.95 | -0.94144 | -0.94977 | -0.94152 | -0.95476 | -0.97761 | -0.97800 |
| -0.90 | -0.89164 | -0.89949 | -0.89175 | -0.90423 | -0.92599 | -0.92628 |
| -0.85 | -0.84185 | -0.84923 | -0.84199 | -0.85373 | -0.87437 | -0.87458 |
| -0.80 | -0.79207 | -0.79900 | -0.79224 | -0.80324 | -0.82276 | -0.82290 |
| -0.75 | -0.74230 | -0.74879 | -0.74250 | -0.75278 | -0.77115 | -0.77124 |
| -0.70 | -0.69254 | -0.69860 | -0.69277 | -0.70234 | -0.71955 | -0.71960 |
| -0.65 | -0.64279 | -0.64844 | -0.64306 | -0.65193 | -0.66796 | -0.66799 |
| -0.60 | -0.59305 | -0.59831 | -0.59335 | -0.60155 | -0.61637 | -0.61639 |
| -0.55 | -0.54331 | -0.54821 | -0.54365 | -0.55120 | -0.56479 | -0.56482 |
| -0.50 | -0.49359 | -0.49814 | -0.49396 | -0.50087 | -0.51322 | -0.51328 |
| -0.45 | -0.44387 | -0.44809 | -0.44429 | -0.45058 | -0.46165 | -0.46176 |
| -0.40 | -0.39416 | -0.39808 | -0.39462 | -0.40031 | -0.41008 | -0.41028 |
| -0.35 | -0.34446 | -0.34810 | -0.34497 | -0.35008 | -0.35853 | -0.35881 |
| -0.30 | -0.29477 | -0.29816 | -0.29533 | -0.29988 | -0.30698 | -0.30738 |
| -0.25 | -0.24509 | -0.24824 | -0.24569 | -0.24971 | -0.25544 | -0.25598 |
| -0.20 | -0.19542 | -0.19836 | -0.19607 | -0.19958 | -0.20390 | -0.20461 |
| -0.15 | -0.14576 | -0.14852 | -0.14646 | -0.14949 | -0.15237 | -0.15327 |
| -0.10 | -0.09611 | -0.09871 | -0.09686 | -0.09943 | -0.10085 | -0.10197 |
| -0.05 | -0.04647 | -0.04894 | -0.04727 | -0.04940 | -0.04933 | -0.05070 |
| +0.00 | 0.00316 | 0.00079 | 0.00230 | 0.00058 | 0.00217 | 0.00054 |
| +0.05 | 0.05279 | 0.05049 | 0.05187 | 0.05053 | 0.05368 | 0.05174 |
| +0.10 | 0.10240 | 0.10014 | 0.10142 | 0.10043 | 0.10517 | 0.10291 |
| +0.15 | 0.15201 | 0.14976 | 0.15097 | 0.15030 | 0.15666 | 0.15404 |
| +0.20 | 0.20160 | 0.19934 | 0.20050 | 0.20013 | 0.20814 | 0.20513 |
| +0.25 | 0.25118 | 0.24887 | 0.25002 | 0.24991 | 0.25961 | 0.25618 |
| +0.30 | 0.30076 | 0.29836 | 0.29953 | 0.29965 | 0.31108 | 0.30720 |
| +0.35 | 0.35033 | 0.34782 | 0.34903 | 0.34935 | 0.36254 | 0.35817 |
| +0.40 | 0.39988 | 0.39722 | 0.39851 | 0.39901 | 0.41399 | 0.40911 |
| +0.45 | 0.44943 | 0.44659 | 0.44799 | 0.44862 | 0.46544 | 0.46000 |
| +0.50 | 0.49896 | 0.49591 | 0.49745 | 0.49818 | 0.51687 | 0.51086 |
| +0.55 | 0.54849 | 0.54519 | 0.54690 | 0.54771 | 0.56830 | 0.56167 |
| +0.60 | 0.59800 | 0.59442 | 0.59634 | 0.59718 | 0.61973 | 0.61244 |
| +0.65 | 0.64751 | 0.64360 | 0.64577 | 0.64661 | 0.67114 | 0.66316 |
| +0.70 | 0.69700 | 0.69274 | 0.69519 | 0.69599 | 0.72255 | 0.71384 |
| +0.75 | 0.74649 | 0.74183 | 0.74459 | 0.74533 | 0.77395 | 0.76448 |
| +0.80 | 0.79596 | 0.79088 | 0.79398 | 0.79461 | 0.82534 | 0.81507 |
| +0.85 | 0.84543 | 0.83988 | 0.84336 | 0.84385 | 0.87673 | 0.86562 |
| +0.90 | 0.89488 | 0.88882 | 0.89273 | 0.89304 | 0.92810 | 0.91612 |
| +0.95 | 0.94433 | 0.93773 | 0.94209 | 0.94218 | 0.97947 | 0.96658 |
| +1.00 | 0.99376 | 0.98658 | 0.99143 | 0.99127 | 1.03084 | 1.01698 |

## D over the bias codes, range A, +FS/2

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 0.49932 | 0.49992 | 0.51749 |
| 1 | 0.49939 | 0.49955 | 0.51745 |
| 2 | 0.49938 | 0.49918 | 0.51738 |
| 3 | 0.49933 | 0.49882 | 0.51728 |
| 4 | 0.49926 | 0.49849 | 0.51719 |
| 5 | 0.49918 | 0.49819 | 0.51710 |
| 6 | 0.49911 | 0.49792 | 0.51702 |
| 7 | 0.49903 | 0.49767 | 0.51694 |
| 8 | 0.49896 | 0.49745 | 0.51687 |
| 9 | 0.49890 | 0.49725 | 0.51681 |
| 10 | 0.49884 | 0.49708 | 0.51676 |
| 11 | 0.49879 | 0.49692 | 0.51671 |
| 12 | 0.49874 | 0.49678 | 0.51667 |
| 13 | 0.49870 | 0.49666 | 0.51663 |
| 14 | 0.49866 | 0.49655 | 0.51660 |
| 15 | 0.49863 | 0.49645 | 0.51657 |

## Notes

- The tone is a 2 kHz sine of 7% on the 10 uA IBIAS source, like the 80 uA switched on 1.12 mA in "A 19.8-mW Eddy-Current Displacement Sensor Interface with Sub-Nanometer Resolution" (IEEE JSSC 2018, section IV.C), which reports 34 dB. Suppression is the tone in V(VOR) over the tone in D, each relative to its mean. No transistor run carries the tone, so each tone record is held against the nearest transistor figure, the ratiometric step from code 0 to 5.
- INL is the largest residual from the least-squares line, over its slope, in % of full scale.
- Each card carries the clock's gap terms (both mixers switching phig ahead of the clock, and a DC current at each channel's input), fitted from a run of the clock path at codes 0, 5, 8 and 15 (Verilog-A model, sections Clock gaps and Fit), so D over the codes holds them as well as the clock phase and the split.
- Seeded ratiometric spread: not done, because the model folder holds no cards fitted at the mismatch seeds (CORNER_sample_N.model, from `make model MC=1`).

## Failures

None in this run.
