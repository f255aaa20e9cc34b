# Sizing study of the LPSR sleep devices

Each LPSR gate holds four sleep devices: the pull-up pfet (gate SLP) and the pull-up nfet (gate SLPB) between VPWR and VP, and the pull-down pfet (gate SLP) and the pull-down nfet (gate SLPB) between VG and VGND. Their widths were swept on the extracted template A cells, and every variant was judged against the kit's gate of the same function on the same bench. This page is written by `python -m georelax.study` from the run of `make sweep` at commit 755da0c, which ran 128 characterisation sessions in 601 s on 8 cores, with 8 workers and one ngspice thread each.

## Variants

A variant is the committed source with the widths of the sleep devices replaced. `python -m georelax.sweep` writes the source and its schematic under `build/sweep/CELL/VARIANT`, draws the cell with the retargeter, extracts it with `signoff extract` and a configuration of its own in the same folder, checks the width of each sleep device in the extracted netlist, and runs one session of `georelax.characterise` per corner on that netlist. The held leakage states are those of `make characterise`. The arc grid is narrowed to one point: an input slew of 0.08 ns into 6 fF in active mode (the middle point of the Liberty grid), and 0.08 ns into 5 fF in the retention modes (the load of the retention bench). The time past the far threshold is that of the probe edge, which runs at the same point, counts from the input's 50% point and is resolved to 1 ns. The active delay is the longest over the active arcs and both edges.

Each device runs from its least width (0.42 um, and 0.36 um for the special nfet of the pull-up) to 1.5 times its present width. The width bins at l = 0.15 um are read from the model files that the kit's combined library includes for each corner, and they are the same at both corners:

| model | bins (um) |
|---|---|
| `sky130_fd_pr__nfet_01v8` | 0.42 to 0.55, 0.55 to 1, 1 to 3 |
| `sky130_fd_pr__pfet_01v8_hvt` | 0.42 to 0.55, 0.55 to 1, 1 to 3 |
| `sky130_fd_pr__special_nfet_01v8` | 0.36 to 0.39, 0.39 to 0.42 |

A bin holds its lower edge. A device wider than the diffusion window of its row (1.00 um for a pfet and 0.65 um for an nfet in template A) is drawn as two fingers of half the width, and its bin is that of a finger. The points of a device are its present width and both ends of every run of widths that share a finger count, a model and a bin, so every bin edge and every change of finger count in the range has a point on each side. An nfet under 0.42 um is a `special_nfet_01v8`, and two-finger nfets keep at least 0.42 um a finger. A sleep device that shares its diffusion with gates of another width gets a diffusion of its own, which adds a column and can add a site.

Magic names the model of each extracted device, and ngspice stops on a model that has no bin at the device's width. In this run Magic gave `sky130_fd_pr__nfet_01v8` of 0.415 um, which no bin holds. Such a variant stays in the tables as not simulable, and the width one grid step nearer the present one runs in its place.

| cell | device | present (um) | points (um) |
|---|---|---|---|
| `georelax_a__lpsr_nand2_1` | pull-up pfet | 1 | 0.42, 0.545, 0.55, 0.995, 1, 1.01, 1.09, 1.1, 1.5 |
| `georelax_a__lpsr_nand2_1` | pull-up nfet | 0.36 | 0.36, 0.385, 0.39, 0.41, 0.415, 0.42, 0.54 |
| `georelax_a__lpsr_nand2_1` | pull-down pfet | 1 | 0.42, 0.545, 0.55, 0.995, 1, 1.01, 1.09, 1.1, 1.5 |
| `georelax_a__lpsr_nand2_1` | pull-down nfet | 0.65 | 0.42, 0.545, 0.55, 0.65, 0.84, 0.97 |
| `georelax_a__lpsr_nor2_1` | pull-up pfet | 1 | 0.42, 0.545, 0.55, 0.995, 1, 1.01, 1.09, 1.1, 1.5 |
| `georelax_a__lpsr_nor2_1` | pull-up nfet | 0.36 | 0.36, 0.385, 0.39, 0.41, 0.415, 0.42, 0.54 |
| `georelax_a__lpsr_nor2_1` | pull-down pfet | 1 | 0.42, 0.545, 0.55, 0.995, 1, 1.01, 1.09, 1.1, 1.5 |
| `georelax_a__lpsr_nor2_1` | pull-down nfet | 0.65 | 0.42, 0.545, 0.55, 0.65, 0.84, 0.97 |

One device is swept at a time with the other three at their present widths. The best width of each device other than its present one is then taken by the rule of the recommendation below, and the bests are combined: all four together, and every set of three, so a cell has at most five combinations.

After the sweep, `make sweep` runs `tests/check_sweep.py`. It holds four instances of the recommended LPSR NAND2 variant, one for each input vector, in deep sleep for 1 s in a plain deck written apart from the characteriser, and their mean supply power must equal the sweep's deep-sleep average within 2% at both corners.

| cell | kit gate | present | single-device variants | combinations | variants |
|---|---|---|---|---|---|
| `georelax_a__lpsr_nand2_1` | `sky130_fd_sc_hd__nand2_1` | 1 | 27 | 5 | 33 |
| `georelax_a__lpsr_nor2_1` | `sky130_fd_sc_hd__nor2_1` | 1 | 27 | 5 | 33 |

## Target

A variant meets the target at a corner when its average leakage in deep sleep and in retention 1 is at or below the kit gate's average over its four vectors at that corner, every held state has settled, and the retention-1 fall and the retention-0 rise pass their far thresholds (40 and 60% of VDD) within the step time of the cell in `signoff/georelax_a.toml`. The kit averages come from the sessions of `make characterise`:

| kit gate | average at tt (pW) | average at ss (pW) | step time |
|---|---|---|---|
| `sky130_fd_sc_hd__nand2_1` | 1.45 | 5.00 | 1000 ns |
| `sky130_fd_sc_hd__nor2_1` | 1.49 | 5.45 | 1000 ns |

The variant recommended is the one with the least excess, which is the largest ratio of a target figure to the kit average over both modes and corners, among the variants that have settled and whose retention edges pass within the step time at both corners. Variants within 1% of the least excess are tied, those of them within 1% of the shortest active delay are tied again, and the least sum of the four ratios wins, then the smaller area.

## `georelax_a__lpsr_nand2_1`

Leakage in pW: the average over the vectors of each mode, and the worst vector in deep sleep. An unsettled state is marked with an asterisk.

| swept | pull-up pfet (um) | pull-up nfet (um) | pull-down pfet (um) | pull-down nfet (um) | area (um2) | deep avg tt | deep worst tt | ret 1 tt | ret 0 tt | deep avg ss | deep worst ss | ret 1 ss | ret 0 ss | target met at |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| present | 1.000 | 0.360 | 1.000 | 0.650 | 13.763 | 2.75 | 2.75 | 0.0730 | 6.83 | 14.9 | 16.0 | 14.5 | 16.5 | neither |
| pull-up pfet | 0.420 | 0.360 | 1.000 | 0.650 | 15.014 | 2.75 | 2.75 | 0.0728 | 6.83 | 15.0 | 16.0 | 14.5 | 16.8 | neither |
| pull-up pfet | 0.545 | 0.360 | 1.000 | 0.650 | 15.014 | 2.75 | 2.76 | 0.0727 | 6.83 | 15.0 | 16.0 | 14.5 | 16.8 | neither |
| pull-up pfet | 0.550 | 0.360 | 1.000 | 0.650 | 15.014 | 2.75 | 2.76 | 0.0730 | 6.83 | 15.0 | 16.0 | 14.5 | 16.8 | neither |
| pull-up pfet | 0.995 | 0.360 | 1.000 | 0.650 | 15.014 | 2.75 | 2.76 | 0.0731 | 6.83 | 15.0 | 16.0 | 14.5 | 16.8 | neither |
| pull-up pfet | 1.010 (2 x 0.505) | 0.360 | 1.000 | 0.650 | 16.266 | 2.75 | 2.76 | 0.0730 | 6.83 | 15.0 | 16.0 | 14.5 | 16.8 | neither |
| pull-up pfet | 1.090 (2 x 0.545) | 0.360 | 1.000 | 0.650 | 16.266 | 2.75 | 2.75 | 0.0730 | 6.83 | 15.0 | 16.0 | 14.5 | 16.8 | neither |
| pull-up pfet | 1.100 (2 x 0.550) | 0.360 | 1.000 | 0.650 | 16.266 | 2.75 | 2.76 | 0.0729 | 6.83 | 15.0 | 16.0 | 14.5 | 16.8 | neither |
| pull-up pfet | 1.500 (2 x 0.750) | 0.360 | 1.000 | 0.650 | 16.266 | 2.75 | 2.76 | 0.0730 | 6.83 | 15.0 | 16.0 | 14.5 | 16.8 | neither |
| pull-up nfet | 1.000 | 0.385 | 1.000 | 0.650 | 13.763 | 2.75 | 2.76 | 0.0731 | 6.83 | 15.1 | 16.2 | 14.7 | 16.6 | neither |
| pull-up nfet | 1.000 | 0.390 | 1.000 | 0.650 | 13.763 | 2.75 | 2.76 | 0.0731 | 6.83 | 15.1 | 16.2 | 14.7 | 16.7 | neither |
| pull-up nfet | 1.000 | 0.410 | 1.000 | 0.650 | 13.763 | 2.75 | 2.76 | 0.0731 | 6.83 | 15.2 | 16.3 | 14.8 | 16.8 | neither |
| pull-up nfet | 1.000 | 0.415 | 1.000 | 0.650 | 13.763 |  |  |  |  |  |  |  |  | not simulable: sky130_fd_pr__nfet_01v8 of 0.415 um, which no bin holds |
| pull-up nfet | 1.000 | 0.420 | 1.000 | 0.650 | 13.763 | 2.75 | 2.76 | 0.0733 | 6.83 | 15.2 | 16.3 | 14.8 | 16.7 | neither |
| pull-up nfet | 1.000 | 0.540 | 1.000 | 0.650 | 13.763 | 2.75 | 2.76 | 0.0738 | 6.83 | 15.9 | 16.9 | 15.5 | 17.5 | neither |
| pull-down pfet | 1.000 | 0.360 | 0.420 | 0.650 | 13.763 | 4.10 | 4.10 | 0.0662 | 9.53 | 13.9 | 15.0 | 12.7 | 15.5 | neither |
| pull-down pfet | 1.000 | 0.360 | 0.545 | 0.650 | 13.763 | 2.65 | 2.66 | 0.0783 | 6.64 | 13.8 | 15.0 | 13.1 | 15.4 | neither |
| pull-down pfet | 1.000 | 0.360 | 0.550 | 0.650 | 13.763 | 2.60 | 2.60 | 0.0786 | 6.52 | 13.8 | 15.0 | 13.1 | 15.4 | neither |
| pull-down pfet | 1.000 | 0.360 | 0.995 | 0.650 | 13.763 | 2.75 | 2.75 | 0.0730 | 6.83 | 14.9 | 16.0 | 14.5 | 16.5 | neither |
| pull-down pfet | 1.000 | 0.360 | 1.010 (2 x 0.505) | 0.650 | 16.266 | 6.17 | 6.18 | 0.0848 | 13.7 | 16.2 | 17.0 | 14.6 | 19.1 | neither |
| pull-down pfet | 1.000 | 0.360 | 1.090 (2 x 0.545) | 0.650 | 16.266 | 5.26 | 5.26 | 0.0876 | 11.8 | 16.1 | 17.0 | 14.7 | 18.9 | neither |
| pull-down pfet | 1.000 | 0.360 | 1.100 (2 x 0.550) | 0.650 | 16.266 | 5.14 | 5.15 | 0.0881 | 11.6 | 16.1 | 17.0 | 14.7 | 18.9 | neither |
| pull-down pfet | 1.000 | 0.360 | 1.500 (2 x 0.750) | 0.650 | 16.266 | 5.27 | 5.27 | 0.0868 | 11.9 | 16.3 | 17.4 | 15.3 | 19.0 | neither |
| pull-down nfet | 1.000 | 0.360 | 1.000 | 0.420 | 15.014 | 2.72 | 2.72 | 0.0656 | 6.83 | 15.0 | 16.2 | 14.6 | 16.5 | neither |
| pull-down nfet | 1.000 | 0.360 | 1.000 | 0.545 | 15.014 | 2.74 | 2.74 | 0.0699 | 6.83 | 15.1 | 16.3 | 14.7 | 16.5 | neither |
| pull-down nfet | 1.000 | 0.360 | 1.000 | 0.550 | 15.014 | 2.74 | 2.74 | 0.0700 | 6.83 | 15.1 | 16.3 | 14.7 | 16.5 | neither |
| pull-down nfet | 1.000 | 0.360 | 1.000 | 0.840 (2 x 0.420) | 16.266 | 2.73 | 2.73 | 0.0685 | 6.83 | 15.0 | 16.2 | 14.7 | 16.5 | neither |
| pull-down nfet | 1.000 | 0.360 | 1.000 | 0.970 (2 x 0.485) | 16.266 | 2.75 | 2.75 | 0.0727 | 6.83 | 15.1 | 16.3 | 14.7 | 16.5 | neither |
| all bests | 1.500 (2 x 0.750) | 0.385 | 0.550 | 0.420 | 17.517 | 2.57 | 2.57 | 0.0713 | 6.52 | 14.2 | 15.5 | 13.4 | 15.8 | neither |
| bests but the pull-up pfet | 1.000 | 0.385 | 0.550 | 0.420 | 15.014 | 2.57 | 2.57 | 0.0713 | 6.52 | 14.1 | 15.2 | 13.4 | 15.5 | neither |
| bests but the pull-up nfet | 1.500 (2 x 0.750) | 0.360 | 0.550 | 0.420 | 17.517 | 2.57 | 2.57 | 0.0712 | 6.52 | 14.1 | 15.3 | 13.2 | 15.7 | neither |
| bests but the pull-down pfet | 1.500 (2 x 0.750) | 0.385 | 1.000 | 0.420 | 17.517 | 2.72 | 2.72 | 0.0655 | 6.83 | 15.3 | 16.5 | 14.8 | 16.9 | neither |
| bests but the pull-down nfet | 1.500 (2 x 0.750) | 0.385 | 0.550 | 0.650 | 16.266 | 2.60 | 2.60 | 0.0786 | 6.52 | 14.1 | 15.3 | 13.2 | 15.8 | neither |

Retention edges as delay / slew / time past the far threshold in ns, and the active delay in ps. The widths are those of the pull-up pfet, pull-up nfet, pull-down pfet and pull-down nfet.

| widths (um) | ret 1 fall tt | ret 0 rise tt | active tt | ret 1 fall ss | ret 0 rise ss | active ss |
|---|---|---|---|---|---|---|
| 1.000 / 0.360 / 1.000 / 0.650 | 9.67 / 68.7 / 75.2 | 6.74 / 7.82 / 12.7 | 247.3 | 22.5 / 67 / 83.3 | 41.9 / 195 / 224 | 321.8 |
| 0.420 / 0.360 / 1.000 / 0.650 | 9.81 / 68.6 / 75.4 | 6.66 / 7.84 / 12.6 | 339.9 | 22.9 / 67 / 83.7 | 41.3 / 196 / 224 | 492.4 |
| 0.545 / 0.360 / 1.000 / 0.650 | 9.76 / 68.6 / 75.3 | 6.61 / 7.86 / 12.6 | 304.5 | 22.7 / 67 / 83.5 | 41 / 197 / 225 | 417.0 |
| 0.550 / 0.360 / 1.000 / 0.650 | 9.76 / 68.6 / 75.3 | 6.61 / 7.86 / 12.6 | 303.5 | 22.7 / 67 / 83.5 | 41 / 197 / 225 | 415.0 |
| 0.995 / 0.360 / 1.000 / 0.650 | 9.66 / 68.6 / 75.2 | 6.47 / 7.93 / 12.5 | 246.8 | 22.5 / 67 / 83.3 | 39.7 / 201 / 227 | 321.1 |
| 1.010 / 0.360 / 1.000 / 0.650 | 9.66 / 68.6 / 75.2 | 6.44 / 7.93 / 12.5 | 248.1 | 22.5 / 67 / 83.3 | 39.8 / 201 / 227 | 328.4 |
| 1.090 / 0.360 / 1.000 / 0.650 | 9.65 / 68.6 / 75.2 | 6.42 / 7.94 / 12.5 | 243.6 | 22.5 / 67 / 83.2 | 39.7 / 201 / 227 | 319.3 |
| 1.100 / 0.360 / 1.000 / 0.650 | 9.65 / 68.6 / 75.2 | 6.42 / 7.94 / 12.5 | 243.1 | 22.5 / 67 / 83.2 | 39.7 / 201 / 227 | 318.3 |
| 1.500 / 0.360 / 1.000 / 0.650 | 9.61 / 68.6 / 75.1 | 6.3 / 8 / 12.4 | 226.1 | 22.4 / 67 / 83.1 | 38.6 / 204 / 229 | 289.4 |
| 1.000 / 0.385 / 1.000 / 0.650 | 9.67 / 68.6 / 75.2 | 6.46 / 7.26 / 11.9 | 247.3 | 22.5 / 67 / 83.3 | 36.5 / 149 / 174 | 321.8 |
| 1.000 / 0.390 / 1.000 / 0.650 | 9.67 / 68.6 / 75.2 | 6.43 / 7.19 / 11.8 | 247.3 | 22.5 / 67 / 83.3 | 35.7 / 142 / 167 | 321.8 |
| 1.000 / 0.410 / 1.000 / 0.650 | 9.67 / 68.6 / 75.2 | 7.74 / 10.5 / 16.1 | 247.2 | 22.5 / 67 / 83.3 | 34.3 / 130 / 154 | 321.7 |
| 1.000 / 0.420 / 1.000 / 0.650 | 9.67 / 68.6 / 75.2 | 8.48 / 12.9 / 18.9 | 247.2 | 22.5 / 67 / 83.3 | 26.9 / 87.1 / 106 | 321.7 |
| 1.000 / 0.540 / 1.000 / 0.650 | 9.66 / 68.6 / 75.2 | 6.69 / 8.08 / 12.8 | 247.0 | 22.5 / 67 / 83.3 | 17.5 / 29.3 / 41.8 | 321.4 |
| 1.000 / 0.360 / 0.420 / 0.650 | 18.3 / 187 / 198 | 6.74 / 7.82 / 12.7 | 247.3 | 63.6 / 384 / 426 | 41.9 / 195 / 224 | 321.8 |
| 1.000 / 0.360 / 0.545 / 0.650 | 12.2 / 88.8 / 97.1 | 6.74 / 7.82 / 12.7 | 247.3 | 32.5 / 112 / 135 | 41.9 / 195 / 224 | 321.8 |
| 1.000 / 0.360 / 0.550 / 0.650 | 12.1 / 87.4 / 95.6 | 6.74 / 7.82 / 12.7 | 247.3 | 32 / 109 / 132 | 41.9 / 195 / 224 | 321.8 |
| 1.000 / 0.360 / 0.995 / 0.650 | 9.67 / 68.6 / 75.1 | 6.74 / 7.82 / 12.7 | 247.3 | 22.5 / 67 / 83.4 | 41.9 / 195 / 224 | 321.8 |
| 1.000 / 0.360 / 1.010 / 0.650 | 8.24 / 56.5 / 62 | 6.74 / 7.82 / 12.7 | 247.3 | 25.5 / 79.9 / 98.5 | 41.9 / 195 / 224 | 321.8 |
| 1.000 / 0.360 / 1.090 / 0.650 | 7.57 / 48.5 / 53.5 | 6.74 / 7.82 / 12.7 | 247.3 | 22.2 / 61.6 / 78 | 41.9 / 195 / 224 | 321.8 |
| 1.000 / 0.360 / 1.100 / 0.650 | 7.5 / 47.7 / 52.7 | 6.74 / 7.82 / 12.7 | 247.3 | 21.8 / 60 / 76.1 | 41.9 / 195 / 224 | 321.8 |
| 1.000 / 0.360 / 1.500 / 0.650 | 6.3 / 37.4 / 41.6 | 6.74 / 7.82 / 12.7 | 247.3 | 17 / 40.4 / 53.1 | 41.9 / 195 / 224 | 321.8 |
| 1.000 / 0.360 / 1.000 / 0.420 | 9.69 / 69.3 / 75.9 | 6.78 / 7.82 / 12.7 | 247.9 | 22.1 / 67.6 / 83.5 | 42.3 / 195 / 224 | 323.0 |
| 1.000 / 0.360 / 1.000 / 0.545 | 9.5 / 69.8 / 76.2 | 6.76 / 7.81 / 12.7 | 247.6 | 21.7 / 68.2 / 83.6 | 42.1 / 195 / 224 | 322.3 |
| 1.000 / 0.360 / 1.000 / 0.550 | 9.5 / 69.9 / 76.3 | 6.76 / 7.81 / 12.7 | 247.6 | 21.7 / 68.2 / 83.6 | 42.1 / 195 / 224 | 322.3 |
| 1.000 / 0.360 / 1.000 / 0.840 | 9.22 / 71.6 / 77.7 | 6.74 / 7.82 / 12.7 | 247.2 | 20.9 / 69.8 / 84.5 | 41.9 / 195 / 224 | 321.6 |
| 1.000 / 0.360 / 1.000 / 0.970 | 9.06 / 72.1 / 78.1 | 6.74 / 7.82 / 12.7 | 247.1 | 20.6 / 70.3 / 84.6 | 41.9 / 195 / 224 | 321.4 |
| 1.500 / 0.385 / 0.550 / 0.420 | 12 / 88.1 / 96.2 | 6.08 / 7.41 / 11.7 | 226.6 | 31.4 / 110 / 132 | 33.9 / 155 / 178 | 290.3 |
| 1.000 / 0.385 / 0.550 / 0.420 | 12.1 / 88.2 / 96.4 | 6.5 / 7.25 / 11.9 | 247.9 | 31.6 / 110 / 132 | 36.8 / 149 / 174 | 322.9 |
| 1.500 / 0.360 / 0.550 / 0.420 | 12 / 88.1 / 96.2 | 6.34 / 7.99 / 12.4 | 226.6 | 31.4 / 110 / 132 | 39 / 204 / 229 | 290.4 |
| 1.500 / 0.385 / 1.000 / 0.420 | 9.63 / 69.2 / 75.7 | 6.08 / 7.41 / 11.7 | 226.6 | 21.9 / 67.5 / 83.2 | 33.9 / 155 / 178 | 290.3 |
| 1.500 / 0.385 / 0.550 / 0.650 | 12 / 87.3 / 95.4 | 6.04 / 7.42 / 11.6 | 226.1 | 31.8 / 109 / 132 | 33.6 / 155 / 178 | 289.4 |

### Floor

For each corner and target mode, the table gives the present sizes, the variant with the least average and the variant recommended, with the two largest parts of the supply power in the worst held state of the mode, from `georelax.split`.

| corner | mode | variant | average (pW) | largest parts of the worst state |
|---|---|---|---|---|
| tt | deep sleep | present, 1.000 / 0.360 / 1.000 / 0.650 | 2.75 | GISL of the pull-down pfet (98%) |
| tt | deep sleep | least, 1.500 / 0.360 / 0.550 / 0.420 | 2.57 | GISL of the pull-down pfet (99%) |
| tt | deep sleep | recommended, 1.000 / 0.360 / 0.550 / 0.650 | 2.60 | GISL of the pull-down pfet (98%) |
| tt | retention 1 | present, 1.000 / 0.360 / 1.000 / 0.650 | 0.0730 | GIDL of pfet A (Y-vp) (46%) and GISL of pfet B (vp-Y) (46%) |
| tt | retention 1 | least, 1.500 / 0.385 / 1.000 / 0.420 | 0.0655 | GIDL of pfet A (Y-vp) (46%) and GISL of pfet B (vp-Y) (46%) |
| tt | retention 1 | recommended, 1.000 / 0.360 / 0.550 / 0.650 | 0.0786 | GIDL of pfet A (Y-vp) (47%) and GISL of pfet B (vp-Y) (47%) |
| ss | deep sleep | present, 1.000 / 0.360 / 1.000 / 0.650 | 14.9 | junction leakage of the pull-down pfet (42%) and junction leakage of pfet A (Y-vp) (28%) |
| ss | deep sleep | least, 1.000 / 0.360 / 0.550 / 0.650 | 13.8 | junction leakage of the pull-down pfet (34%) and junction leakage of pfet A (Y-vp) (30%) |
| ss | deep sleep | recommended, 1.000 / 0.360 / 0.550 / 0.650 | 13.8 | junction leakage of the pull-down pfet (34%) and junction leakage of pfet A (Y-vp) (30%) |
| ss | retention 1 | present, 1.000 / 0.360 / 1.000 / 0.650 | 14.5 | channel current of the pull-up pfet (45%) and junction leakage of the pull-down pfet (43%) |
| ss | retention 1 | least, 1.000 / 0.360 / 0.420 / 0.650 | 12.7 | channel current of the pull-up pfet (53%) and junction leakage of the pull-down pfet (33%) |
| ss | retention 1 | recommended, 1.000 / 0.360 / 0.550 / 0.650 | 13.1 | channel current of the pull-up pfet (51%) and junction leakage of the pull-down pfet (36%) |

At tt the least deep-sleep average of any variant is 2.57 pW (1.500 / 0.360 / 0.550 / 0.420), 7% below the present 2.75 pW and 1.8 times the kit gate's 1.45 pW. Its worst state is carried by GISL of the pull-down pfet (99%). The pull-down pfet holds its gate at VDD over the VGND side of its channel in deep sleep. Its GISL follows the model bin rather than the width, and a second finger adds the GISL of a second device. At ss the least deep-sleep average of any variant is 13.8 pW (1.000 / 0.360 / 0.550 / 0.650), 7% below the present 14.9 pW and 2.8 times the kit gate's 5.00 pW. Its worst state is carried by junction leakage of the pull-down pfet (34%) and junction leakage of pfet A (Y-vp) (30%). The diffusion of the pull-down pfet at VGND is p+ in the nwell at VPWR, reverse-biased by the full supply, and it shrinks with the width. The junctions of the logic pfets lie in the nwell at VPWR, and no sleep device sizes them. In retention 1 the least average at ss is 12.7 pW (1.000 / 0.360 / 0.420 / 0.650), carried by channel current of the pull-up pfet (53%) and junction leakage of the pull-down pfet (33%). The pull-up pfet is on in retention 1, so its channel part is the current that it passes on to the gate core, whose own leakage lies behind it.

## `georelax_a__lpsr_nor2_1`

Leakage in pW: the average over the vectors of each mode, and the worst vector in deep sleep. An unsettled state is marked with an asterisk.

| swept | pull-up pfet (um) | pull-up nfet (um) | pull-down pfet (um) | pull-down nfet (um) | area (um2) | deep avg tt | deep worst tt | ret 1 tt | ret 0 tt | deep avg ss | deep worst ss | ret 1 ss | ret 0 ss | target met at |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| present | 1.000 | 0.360 | 1.000 | 0.650 | 13.763 | 2.75 | 2.75 | 0.102 | 6.86 | 15.4 | 16.5 | 15.1 | 16.9 | neither |
| pull-up pfet | 0.420 | 0.360 | 1.000 | 0.650 | 15.014 | 2.75 | 2.75 | 0.102 | 6.86 | 15.5 | 16.7 | 15.1 | 17.1 | neither |
| pull-up pfet | 0.545 | 0.360 | 1.000 | 0.650 | 15.014 | 2.75 | 2.75 | 0.102 | 6.86 | 15.5 | 16.7 | 15.1 | 17.1 | neither |
| pull-up pfet | 0.550 | 0.360 | 1.000 | 0.650 | 15.014 | 2.75 | 2.75 | 0.102 | 6.86 | 15.5 | 16.7 | 15.1 | 17.1 | neither |
| pull-up pfet | 0.995 | 0.360 | 1.000 | 0.650 | 15.014 | 2.75 | 2.75 | 0.102 | 6.86 | 15.6 | 16.7 | 15.1 | 17.2 | neither |
| pull-up pfet | 1.010 (2 x 0.505) | 0.360 | 1.000 | 0.650 | 17.517 | 2.75 | 2.75 | 0.102 | 6.86 | 15.5 | 16.7 | 15.1 | 17.1 | neither |
| pull-up pfet | 1.090 (2 x 0.545) | 0.360 | 1.000 | 0.650 | 17.517 | 2.75 | 2.75 | 0.102 | 6.86 | 15.5 | 16.7 | 15.1 | 17.1 | neither |
| pull-up pfet | 1.100 (2 x 0.550) | 0.360 | 1.000 | 0.650 | 17.517 | 2.75 | 2.75 | 0.102 | 6.86 | 15.5 | 16.7 | 15.1 | 17.1 | neither |
| pull-up pfet | 1.500 (2 x 0.750) | 0.360 | 1.000 | 0.650 | 17.517 | 2.75 | 2.75 | 0.102 | 6.86 | 15.6 | 16.7 | 15.1 | 17.1 | neither |
| pull-up nfet | 1.000 | 0.385 | 1.000 | 0.650 | 13.763 | 2.75 | 2.75 | 0.102 | 6.86 | 15.6 | 16.6 | 15.2 | 17.0 | neither |
| pull-up nfet | 1.000 | 0.390 | 1.000 | 0.650 | 13.763 | 2.75 | 2.75 | 0.102 | 6.86 | 15.6 | 16.6 | 15.3 | 17.1 | neither |
| pull-up nfet | 1.000 | 0.410 | 1.000 | 0.650 | 13.763 | 2.75 | 2.75 | 0.102 | 6.86 | 15.7 | 16.7 | 15.4 | 17.2 | neither |
| pull-up nfet | 1.000 | 0.415 | 1.000 | 0.650 | 13.763 |  |  |  |  |  |  |  |  | not simulable: sky130_fd_pr__nfet_01v8 of 0.415 um, which no bin holds |
| pull-up nfet | 1.000 | 0.420 | 1.000 | 0.650 | 13.763 | 2.75 | 2.75 | 0.102 | 6.86 | 15.7 | 16.7 | 15.3 | 17.1 | neither |
| pull-up nfet | 1.000 | 0.540 | 1.000 | 0.650 | 13.763 | 2.75 | 2.75 | 0.103 | 6.86 | 16.4 | 17.4 | 16.0 | 17.9 | neither |
| pull-down pfet | 1.000 | 0.360 | 0.420 | 0.650 | 13.763 | 4.10 | 4.10 | 0.0938 | 9.56 | 14.4 | 15.3 | 13.2 | 15.9 | neither |
| pull-down pfet | 1.000 | 0.360 | 0.545 | 0.650 | 13.763 | 2.65 | 2.66 | 0.109 | 6.66 | 14.4 | 15.3 | 13.6 | 15.8 | neither |
| pull-down pfet | 1.000 | 0.360 | 0.550 | 0.650 | 13.763 | 2.60 | 2.60 | 0.109 | 6.55 | 14.4 | 15.3 | 13.6 | 15.8 | neither |
| pull-down pfet | 1.000 | 0.360 | 0.995 | 0.650 | 13.763 | 2.75 | 2.75 | 0.102 | 6.85 | 15.4 | 16.4 | 15.1 | 16.9 | neither |
| pull-down pfet | 1.000 | 0.360 | 1.010 (2 x 0.505) | 0.650 | 16.266 | 6.17 | 6.17 | 0.117 | 13.7 | 16.6 | 17.5 | 15.0 | 19.2 | neither |
| pull-down pfet | 1.000 | 0.360 | 1.090 (2 x 0.545) | 0.650 | 16.266 | 5.26 | 5.26 | 0.120 | 11.9 | 16.5 | 17.5 | 15.1 | 19.0 | neither |
| pull-down pfet | 1.000 | 0.360 | 1.100 (2 x 0.550) | 0.650 | 16.266 | 5.14 | 5.14 | 0.120 | 11.6 | 16.5 | 17.5 | 15.1 | 19.0 | neither |
| pull-down pfet | 1.000 | 0.360 | 1.500 (2 x 0.750) | 0.650 | 16.266 | 5.27 | 5.27 | 0.119 | 11.9 | 16.7 | 17.8 | 15.7 | 19.1 | neither |
| pull-down nfet | 1.000 | 0.360 | 1.000 | 0.420 | 15.014 | 2.72 | 2.72 | 0.0958 | 6.86 | 15.6 | 16.5 | 15.2 | 16.9 | neither |
| pull-down nfet | 1.000 | 0.360 | 1.000 | 0.545 | 15.014 | 2.74 | 2.74 | 0.0992 | 6.86 | 15.7 | 16.5 | 15.3 | 16.9 | neither |
| pull-down nfet | 1.000 | 0.360 | 1.000 | 0.550 | 15.014 | 2.74 | 2.74 | 0.0993 | 6.86 | 15.7 | 16.5 | 15.3 | 16.9 | neither |
| pull-down nfet | 1.000 | 0.360 | 1.000 | 0.840 (2 x 0.420) | 17.517 | 2.73 | 2.73 | 0.0980 | 6.86 | 15.6 | 16.5 | 15.2 | 16.9 | neither |
| pull-down nfet | 1.000 | 0.360 | 1.000 | 0.970 (2 x 0.485) | 17.517 | 2.75 | 2.75 | 0.102 | 6.86 | 15.7 | 16.5 | 15.3 | 16.9 | neither |
| all bests | 1.500 (2 x 0.750) | 0.385 | 0.550 | 0.420 | 18.768 | 2.57 | 2.57 | 0.103 | 6.55 | 14.8 | 15.7 | 13.9 | 16.2 | neither |
| bests but the pull-up pfet | 1.000 | 0.385 | 0.550 | 0.420 | 15.014 | 2.57 | 2.57 | 0.103 | 6.55 | 14.7 | 15.5 | 13.9 | 15.9 | neither |
| bests but the pull-up nfet | 1.500 (2 x 0.750) | 0.360 | 0.550 | 0.420 | 18.768 | 2.57 | 2.57 | 0.103 | 6.55 | 14.6 | 15.6 | 13.7 | 16.0 | neither |
| bests but the pull-down pfet | 1.500 (2 x 0.750) | 0.385 | 1.000 | 0.420 | 18.768 | 2.72 | 2.72 | 0.0960 | 6.86 | 15.9 | 16.9 | 15.4 | 17.3 | neither |
| bests but the pull-down nfet | 1.500 (2 x 0.750) | 0.385 | 0.550 | 0.650 | 17.517 | 2.60 | 2.60 | 0.109 | 6.55 | 14.6 | 15.6 | 13.7 | 16.2 | neither |

Retention edges as delay / slew / time past the far threshold in ns, and the active delay in ps. The widths are those of the pull-up pfet, pull-up nfet, pull-down pfet and pull-down nfet.

| widths (um) | ret 1 fall tt | ret 0 rise tt | active tt | ret 1 fall ss | ret 0 rise ss | active ss |
|---|---|---|---|---|---|---|
| 1.000 / 0.360 / 1.000 / 0.650 | 8.23 / 73.2 / 78.3 | 11.3 / 9.55 / 18.4 | 329.3 | 19.5 / 72 / 85.3 | 65 / 210 / 258 | 457.0 |
| 0.420 / 0.360 / 1.000 / 0.650 | 8.34 / 73.1 / 78.3 | 11.2 / 9.58 / 18.2 | 441.0 | 19.8 / 71.9 / 85.5 | 63.2 / 211 / 258 | 661.0 |
| 0.545 / 0.360 / 1.000 / 0.650 | 8.31 / 73.1 / 78.3 | 11.1 / 9.6 / 18.1 | 399.1 | 19.7 / 71.9 / 85.4 | 62.6 / 212 / 259 | 571.7 |
| 0.550 / 0.360 / 1.000 / 0.650 | 8.3 / 73.1 / 78.3 | 11 / 9.6 / 18.1 | 397.9 | 19.7 / 71.9 / 85.4 | 62.5 / 212 / 259 | 569.3 |
| 0.995 / 0.360 / 1.000 / 0.650 | 8.24 / 73.1 / 78.2 | 10.7 / 9.69 / 17.9 | 329.0 | 19.5 / 71.9 / 85.2 | 59.8 / 217 / 261 | 456.6 |
| 1.010 / 0.360 / 1.000 / 0.650 | 8.24 / 73.1 / 78.2 | 10.6 / 9.71 / 17.8 | 330.9 | 19.5 / 71.9 / 85.2 | 59.5 / 218 / 261 | 465.6 |
| 1.090 / 0.360 / 1.000 / 0.650 | 8.23 / 73.1 / 78.2 | 10.5 / 9.72 / 17.8 | 325.3 | 19.5 / 71.9 / 85.2 | 59.2 / 219 / 262 | 454.5 |
| 1.100 / 0.360 / 1.000 / 0.650 | 8.23 / 73.1 / 78.2 | 10.5 / 9.73 / 17.8 | 324.7 | 19.5 / 71.9 / 85.2 | 59.1 / 219 / 262 | 453.2 |
| 1.500 / 0.360 / 1.000 / 0.650 | 8.2 / 73.1 / 78.1 | 10.3 / 9.8 / 17.6 | 303.2 | 19.4 / 71.9 / 85.1 | 57 / 223 / 263 | 417.8 |
| 1.000 / 0.385 / 1.000 / 0.650 | 8.23 / 73.2 / 78.3 | 10.9 / 8.92 / 17.4 | 329.3 | 19.5 / 72 / 85.3 | 57.6 / 161 / 204 | 457.0 |
| 1.000 / 0.390 / 1.000 / 0.650 | 8.23 / 73.2 / 78.3 | 10.8 / 8.84 / 17.3 | 329.3 | 19.5 / 72 / 85.3 | 56.4 / 154 / 197 | 457.0 |
| 1.000 / 0.410 / 1.000 / 0.650 | 8.23 / 73.2 / 78.3 | 13 / 12.6 / 22.7 | 329.3 | 19.5 / 72 / 85.3 | 54 / 141 / 182 | 457.0 |
| 1.000 / 0.420 / 1.000 / 0.650 | 8.23 / 73.2 / 78.3 | 14.2 / 15.2 / 26.2 | 329.3 | 19.5 / 72 / 85.3 | 43.3 / 95.4 / 128 | 456.9 |
| 1.000 / 0.540 / 1.000 / 0.650 | 8.23 / 73.2 / 78.2 | 11.3 / 9.84 / 18.6 | 329.2 | 19.5 / 72 / 85.3 | 28.8 / 33.5 / 55.9 | 456.8 |
| 1.000 / 0.360 / 0.420 / 0.650 | 16 / 200 / 209 | 11.3 / 9.55 / 18.4 | 329.4 | 57.8 / 419 / 454 | 65 / 210 / 258 | 457.1 |
| 1.000 / 0.360 / 0.545 / 0.650 | 10.5 / 95.1 / 102 | 11.3 / 9.55 / 18.4 | 329.4 | 28.6 / 122 / 140 | 65 / 210 / 258 | 457.1 |
| 1.000 / 0.360 / 0.550 / 0.650 | 10.4 / 93.6 / 99.9 | 11.3 / 9.55 / 18.4 | 329.4 | 28.1 / 118 / 137 | 65 / 210 / 258 | 457.1 |
| 1.000 / 0.360 / 0.995 / 0.650 | 8.23 / 73.1 / 78.2 | 11.3 / 9.55 / 18.4 | 329.3 | 19.5 / 72.1 / 85.3 | 65 / 210 / 258 | 457.0 |
| 1.000 / 0.360 / 1.010 / 0.650 | 7.09 / 59.9 / 64.2 | 11.3 / 9.55 / 18.4 | 329.4 | 20.6 / 85.6 / 99.2 | 65 / 210 / 258 | 457.1 |
| 1.000 / 0.360 / 1.090 / 0.650 | 6.49 / 51.3 / 55.3 | 11.3 / 9.55 / 18.4 | 329.4 | 17.8 / 65.9 / 77.8 | 65 / 210 / 258 | 457.1 |
| 1.000 / 0.360 / 1.100 / 0.650 | 6.43 / 50.5 / 54.4 | 11.3 / 9.55 / 18.4 | 329.4 | 17.5 / 64.1 / 75.8 | 65 / 210 / 258 | 457.1 |
| 1.000 / 0.360 / 1.500 / 0.650 | 5.41 / 39.4 / 42.7 | 11.3 / 9.55 / 18.4 | 329.4 | 13.5 / 42.9 / 52 | 65 / 210 / 258 | 457.1 |
| 1.000 / 0.360 / 1.000 / 0.420 | 8.21 / 74.2 / 79.3 | 11.4 / 9.54 / 18.4 | 329.9 | 19.1 / 73.1 / 85.9 | 65.4 / 209 / 259 | 458.4 |
| 1.000 / 0.360 / 1.000 / 0.545 | 8.11 / 74.8 / 79.7 | 11.3 / 9.54 / 18.4 | 329.5 | 18.9 / 73.7 / 86.2 | 65.1 / 209 / 258 | 457.4 |
| 1.000 / 0.360 / 1.000 / 0.550 | 8.11 / 74.8 / 79.7 | 11.3 / 9.54 / 18.4 | 329.4 | 18.9 / 73.7 / 86.2 | 65.1 / 209 / 258 | 457.3 |
| 1.000 / 0.360 / 1.000 / 0.840 | 7.94 / 76.9 / 81.7 | 11.3 / 9.54 / 18.3 | 328.9 | 18.3 / 75.6 / 87.6 | 64.8 / 209 / 258 | 456.4 |
| 1.000 / 0.360 / 1.000 / 0.970 | 7.85 / 77.4 / 82 | 11.3 / 9.54 / 18.3 | 328.8 | 18.1 / 76.1 / 87.8 | 64.7 / 209 / 258 | 456.0 |
| 1.500 / 0.385 / 0.550 / 0.420 | 10.3 / 94.8 / 101 | 9.89 / 9.13 / 16.6 | 303.7 | 27.5 / 120 / 138 | 50.9 / 170 / 207 | 419.0 |
| 1.000 / 0.385 / 0.550 / 0.420 | 10.3 / 95 / 101 | 10.9 / 8.91 / 17.5 | 329.9 | 27.6 / 120 / 138 | 57.9 / 160 / 204 | 458.4 |
| 1.500 / 0.360 / 0.550 / 0.420 | 10.3 / 94.8 / 101 | 10.3 / 9.79 / 17.6 | 303.7 | 27.5 / 120 / 138 | 57.4 / 223 / 264 | 419.0 |
| 1.500 / 0.385 / 1.000 / 0.420 | 8.18 / 74.1 / 79.1 | 9.89 / 9.13 / 16.6 | 303.7 | 19 / 73 / 85.7 | 50.9 / 170 / 207 | 418.9 |
| 1.500 / 0.385 / 0.550 / 0.650 | 10.3 / 93.4 / 99.7 | 9.87 / 9.14 / 16.6 | 303.3 | 28 / 118 / 137 | 50.6 / 170 / 207 | 417.8 |

### Floor

For each corner and target mode, the table gives the present sizes, the variant with the least average and the variant recommended, with the two largest parts of the supply power in the worst held state of the mode, from `georelax.split`.

| corner | mode | variant | average (pW) | largest parts of the worst state |
|---|---|---|---|---|
| tt | deep sleep | present, 1.000 / 0.360 / 1.000 / 0.650 | 2.75 | GISL of the pull-down pfet (98%) |
| tt | deep sleep | least, 1.500 / 0.360 / 0.550 / 0.420 | 2.57 | GISL of the pull-down pfet (99%) |
| tt | deep sleep | recommended, 1.000 / 0.360 / 0.550 / 0.650 | 2.60 | GISL of the pull-down pfet (98%) |
| tt | retention 1 | present, 1.000 / 0.360 / 1.000 / 0.650 | 0.102 | GISL of pfet B (n2-Y) (91%) |
| tt | retention 1 | least, 1.000 / 0.360 / 0.420 / 0.650 | 0.0938 | GISL of pfet B (n2-Y) (91%) and channel current of the pull-up pfet (6%) |
| tt | retention 1 | recommended, 1.000 / 0.360 / 0.550 / 0.650 | 0.109 | GISL of pfet B (n2-Y) (92%) |
| ss | deep sleep | present, 1.000 / 0.360 / 1.000 / 0.650 | 15.4 | junction leakage of the pull-down pfet (38%) and junction leakage of pfet B (n2-Y) (27%) |
| ss | deep sleep | least, 1.000 / 0.360 / 0.545 / 0.650 | 14.4 | junction leakage of the pull-down pfet (31%) and junction leakage of pfet B (n2-Y) (29%) |
| ss | deep sleep | recommended, 1.000 / 0.360 / 0.550 / 0.650 | 14.4 | junction leakage of the pull-down pfet (31%) and junction leakage of pfet B (n2-Y) (29%) |
| ss | retention 1 | present, 1.000 / 0.360 / 1.000 / 0.650 | 15.1 | junction leakage of the pull-down pfet (39%) and junction leakage of pfet B (n2-Y) (27%) |
| ss | retention 1 | least, 1.000 / 0.360 / 0.420 / 0.650 | 13.2 | junction leakage of pfet B (n2-Y) (31%) and junction leakage of the pull-down pfet (30%) |
| ss | retention 1 | recommended, 1.000 / 0.360 / 0.550 / 0.650 | 13.6 | junction leakage of the pull-down pfet (32%) and junction leakage of pfet B (n2-Y) (30%) |

At tt the least deep-sleep average of any variant is 2.57 pW (1.500 / 0.360 / 0.550 / 0.420), 7% below the present 2.75 pW and 1.7 times the kit gate's 1.49 pW. Its worst state is carried by GISL of the pull-down pfet (99%). The pull-down pfet holds its gate at VDD over the VGND side of its channel in deep sleep. Its GISL follows the model bin rather than the width, and a second finger adds the GISL of a second device. At ss the least deep-sleep average of any variant is 14.4 pW (1.000 / 0.360 / 0.545 / 0.650), 7% below the present 15.4 pW and 2.6 times the kit gate's 5.45 pW. Its worst state is carried by junction leakage of the pull-down pfet (31%) and junction leakage of pfet B (n2-Y) (29%). The diffusion of the pull-down pfet at VGND is p+ in the nwell at VPWR, reverse-biased by the full supply, and it shrinks with the width. The junctions of the logic pfets lie in the nwell at VPWR, and no sleep device sizes them. In retention 1 the least average at ss is 13.2 pW (1.000 / 0.360 / 0.420 / 0.650), carried by junction leakage of pfet B (n2-Y) (31%) and junction leakage of the pull-down pfet (30%).

## Recommendation

| cell | pull-up pfet (um) | pull-up nfet (um) | pull-down pfet (um) | pull-down nfet (um) | area (um2) | deep / retention 1 at tt (pW) | deep / retention 1 at ss (pW) | target met at |
|---|---|---|---|---|---|---|---|---|
| `georelax_a__lpsr_nand2_1` | 1.000 | 0.360 | 0.550 | 0.650 | 13.763 | 2.60 / 0.0786 | 13.8 / 13.1 | neither |
| `georelax_a__lpsr_nor2_1` | 1.000 | 0.360 | 0.550 | 0.650 | 13.763 | 2.60 / 0.109 | 14.4 / 13.6 | neither |

For `georelax_a__lpsr_nand2_1` the recommendation changes the pull-down pfet from 1 to 0.55 um, and meets the target at neither corner, as no variant of the sweep does at both. For `georelax_a__lpsr_nor2_1` the recommendation changes the pull-down pfet from 1 to 0.55 um, and meets the target at neither corner, as no variant of the sweep does at both.
