# Sizing study of the LPSR sleep devices

Each LPSR gate holds four sleep devices: the pull-up pfet (gate SLP) and the pull-up nfet (gate SLPB) between VPWR and VP, and the pull-down pfet (gate SLP) and the pull-down nfet (gate SLPB) between VG and VGND. Their widths were swept on the extracted template A cells, and every variant was judged against the kit's gate of the same function on the same bench. This page is written by `python -m georelax.study` from the run of `make sweep` at commit e692aac, which ran 192 characterisation sessions in 932 s (16 min) on 8 cores, with 8 workers and one ngspice thread each. The time is that of `python -m georelax.sweep` alone, from its start to its report.

## Variants

A variant is the committed source with the widths of the sleep devices replaced, and the present sizes are those of the sources at the commit of the run. `python -m georelax.sweep` writes the source and its schematic under `build/sweep/CELL/VARIANT`, draws the cell with the retargeter, extracts it with `signoff extract` and a configuration of its own in the same folder, checks the width of each sleep device in the extracted netlist, and runs one session of `georelax.characterise` per corner on that netlist. The held leakage states are those of `make characterise`. The arc grid is narrowed to one point: an input slew of 0.08 ns into 6 fF in active mode (the middle point of the Liberty grid), and 0.08 ns into 5 fF in the retention modes (the load of the retention bench). The time past the far threshold is that of the probe edge, which runs at the same point, counts from the input's 50% point and is resolved to 1 ns. The active delay is the longest over the active arcs and both edges.

Each device runs from its least width (0.42 um, and 0.36 um for the special nfet of the pull-up) to 1.5 times its present width, and to two fingers at most. The width bins at l = 0.15 um are read from the model files that the kit's combined library includes for each corner, and they are the same at both corners:

| model | bins (um) |
|---|---|
| `sky130_fd_pr__nfet_01v8` | 0.42 to 0.55, 0.55 to 1, 1 to 3 |
| `sky130_fd_pr__pfet_01v8_hvt` | 0.42 to 0.55, 0.55 to 1, 1 to 3 |
| `sky130_fd_pr__special_nfet_01v8` | 0.36 to 0.39, 0.39 to 0.42 |

A bin holds its lower edge. A device wider than the diffusion window of its row (1.00 um for a pfet and 0.65 um for an nfet in template A) is drawn as two fingers of half the width, and its bin is that of a finger. The points of a device are its present width and both ends of every run of widths that share a finger count, a model and a bin, so every bin edge and every change of finger count in the range has a point on each side. An nfet under 0.42 um is a `special_nfet_01v8`, and two-finger nfets keep at least 0.42 um a finger. A sleep device that shares its diffusion with gates of another width gets a diffusion of its own, which adds a column and can add a site.

Magic names the model of each extracted device, and ngspice stops on a model that has no bin at the device's width. In this run Magic gave `sky130_fd_pr__nfet_01v8` of 0.415 um, which no bin holds. Such a variant stays in the tables as not simulable, and the width one grid step nearer the present one runs in its place.

| cell | device | present (um) | points (um) |
|---|---|---|---|
| `georelax_a__lpsr_inv_1` | pull-up pfet | 1 | 0.42, 0.545, 0.55, 0.995, 1, 1.01, 1.09, 1.1, 1.5 |
| `georelax_a__lpsr_inv_1` | pull-up nfet | 0.36 | 0.36, 0.385, 0.39, 0.41, 0.415, 0.42, 0.54 |
| `georelax_a__lpsr_inv_1` | pull-down pfet | 1 | 0.42, 0.545, 0.55, 0.995, 1, 1.01, 1.09, 1.1, 1.5 |
| `georelax_a__lpsr_inv_1` | pull-down nfet | 0.65 | 0.42, 0.545, 0.55, 0.65, 0.84, 0.97 |
| `georelax_a__lpsr_nand2_1` | pull-up pfet | 1 | 0.42, 0.545, 0.55, 0.995, 1, 1.01, 1.09, 1.1, 1.5 |
| `georelax_a__lpsr_nand2_1` | pull-up nfet | 0.36 | 0.36, 0.385, 0.39, 0.41, 0.415, 0.42, 0.54 |
| `georelax_a__lpsr_nand2_1` | pull-down pfet | 1 | 0.42, 0.545, 0.55, 0.995, 1, 1.01, 1.09, 1.1, 1.5 |
| `georelax_a__lpsr_nand2_1` | pull-down nfet | 0.65 | 0.42, 0.545, 0.55, 0.65, 0.84, 0.97 |
| `georelax_a__lpsr_nor2_1` | pull-up pfet | 1 | 0.42, 0.545, 0.55, 0.995, 1, 1.01, 1.09, 1.1, 1.5 |
| `georelax_a__lpsr_nor2_1` | pull-up nfet | 0.36 | 0.36, 0.385, 0.39, 0.41, 0.415, 0.42, 0.54 |
| `georelax_a__lpsr_nor2_1` | pull-down pfet | 1 | 0.42, 0.545, 0.55, 0.995, 1, 1.01, 1.09, 1.1, 1.5 |
| `georelax_a__lpsr_nor2_1` | pull-down nfet | 0.65 | 0.42, 0.545, 0.55, 0.65, 0.84, 0.97 |

One device is swept at a time with the other three at their present widths. The best width of each device other than its present one is then taken by the rule of the recommendation below, and the bests are combined: all four together, and every set of three, so a cell has at most five combinations.

After the sweep, `make sweep` runs `tests/check_sweep.py`. It holds four instances of one variant of `georelax_a__lpsr_nand2_1`, one for each input vector, in deep sleep for 1 s in a plain deck written apart from the characteriser, and their mean supply power must equal the sweep's deep-sleep average within 2% at both corners. The variant is the recommendation, or the narrowest pull-down pfet where the recommendation keeps the present sizes. In this run it was 1.000 / 0.360 / 0.550 / 0.650, and the plain deck gave 2.595 and 13.85 pW at tt and ss against the sweep's 2.595 and 13.85 pW.

| cell | kit gate | present | single-device variants | combinations | variants |
|---|---|---|---|---|---|
| `georelax_a__lpsr_inv_1` | `sky130_fd_sc_hd__inv_1` | 1 | 27 | 5 | 33 |
| `georelax_a__lpsr_nand2_1` | `sky130_fd_sc_hd__nand2_1` | 1 | 27 | 5 | 33 |
| `georelax_a__lpsr_nor2_1` | `sky130_fd_sc_hd__nor2_1` | 1 | 27 | 5 | 33 |

## Target

A variant meets the target at a corner when its average leakage in deep sleep and in retention 1 is at or below the kit gate's average over its vectors at that corner, every held state has settled, and the retention-1 fall and the retention-0 rise pass their far thresholds (40 and 60% of VDD) within the step time of the cell in `signoff/georelax_a.toml`. The kit averages come from the sessions of `make characterise`:

| kit gate | average at tt (pW) | average at ss (pW) | step time |
|---|---|---|---|
| `sky130_fd_sc_hd__inv_1` | 1.46 | 5.18 | 1000 ns |
| `sky130_fd_sc_hd__nand2_1` | 1.45 | 5.00 | 1000 ns |
| `sky130_fd_sc_hd__nor2_1` | 1.49 | 5.45 | 1000 ns |

The variant recommended is the one with the least excess, which is the largest ratio of a target figure to the kit average over both modes and corners, among the variants that have settled and whose retention edges pass within the step time at both corners. Variants within 1% of the least excess are tied, those of them within 1% of the shortest active delay are tied again, and the least sum of the four ratios wins, then the smaller area.

## `georelax_a__lpsr_inv_1`

Leakage in pW: the average over the vectors of each mode, and the worst vector in deep sleep. An unsettled state is marked with an asterisk.

| swept | pull-up pfet (um) | pull-up nfet (um) | pull-down pfet (um) | pull-down nfet (um) | area (um2) | deep avg tt | deep worst tt | ret 1 tt | ret 0 tt | deep avg ss | deep worst ss | ret 1 ss | ret 0 ss | target met at |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| present | 1.000 | 0.360 | 1.000 | 0.650 | 13.763 | 2.75 | 2.75 | 0.0809 | 6.83 | 14.5 | 14.8 | 14.1 | 16.8 | neither |
| pull-up pfet | 0.420 | 0.360 | 1.000 | 0.650 | 13.763 | 2.75 | 2.75 | 0.0809 | 6.83 | 14.5 | 14.7 | 14.1 | 16.6 | neither |
| pull-up pfet | 0.545 | 0.360 | 1.000 | 0.650 | 13.763 | 2.75 | 2.75 | 0.0808 | 6.83 | 14.5 | 14.7 | 14.1 | 16.7 | neither |
| pull-up pfet | 0.550 | 0.360 | 1.000 | 0.650 | 13.763 | 2.75 | 2.75 | 0.0809 | 6.83 | 14.5 | 14.7 | 14.1 | 16.7 | neither |
| pull-up pfet | 0.995 | 0.360 | 1.000 | 0.650 | 13.763 | 2.75 | 2.75 | 0.0809 | 6.83 | 14.5 | 14.8 | 14.1 | 16.8 | neither |
| pull-up pfet | 1.010 (2 x 0.505) | 0.360 | 1.000 | 0.650 | 15.014 | 2.75 | 2.75 | 0.0810 | 6.83 | 14.5 | 14.7 | 14.1 | 16.5 | neither |
| pull-up pfet | 1.090 (2 x 0.545) | 0.360 | 1.000 | 0.650 | 15.014 | 2.75 | 2.75 | 0.0809 | 6.83 | 14.5 | 14.7 | 14.1 | 16.5 | neither |
| pull-up pfet | 1.100 (2 x 0.550) | 0.360 | 1.000 | 0.650 | 15.014 | 2.75 | 2.75 | 0.0808 | 6.83 | 14.5 | 14.7 | 14.1 | 16.5 | neither |
| pull-up pfet | 1.500 (2 x 0.750) | 0.360 | 1.000 | 0.650 | 15.014 | 2.75 | 2.75 | 0.0809 | 6.83 | 14.5 | 14.7 | 14.1 | 16.5 | neither |
| pull-up nfet | 1.000 | 0.385 | 1.000 | 0.650 | 13.763 | 2.75 | 2.75 | 0.0810 | 6.83 | 14.7 | 14.9 | 14.3 | 16.9 | neither |
| pull-up nfet | 1.000 | 0.390 | 1.000 | 0.650 | 13.763 | 2.75 | 2.75 | 0.0810 | 6.83 | 14.7 | 15.0 | 14.3 | 17.0 | neither |
| pull-up nfet | 1.000 | 0.410 | 1.000 | 0.650 | 13.763 | 2.75 | 2.75 | 0.0811 | 6.83 | 14.8 | 15.1 | 14.5 | 17.1 | neither |
| pull-up nfet | 1.000 | 0.415 | 1.000 | 0.650 | 13.763 |  |  |  |  |  |  |  |  | not simulable: sky130_fd_pr__nfet_01v8 of 0.415 um, which no bin holds |
| pull-up nfet | 1.000 | 0.420 | 1.000 | 0.650 | 13.763 | 2.75 | 2.75 | 0.0811 | 6.83 | 14.8 | 15.0 | 14.4 | 17.1 | neither |
| pull-up nfet | 1.000 | 0.540 | 1.000 | 0.650 | 13.763 | 2.75 | 2.75 | 0.0815 | 6.83 | 15.5 | 15.8 | 15.2 | 17.7 | neither |
| pull-down pfet | 1.000 | 0.360 | 0.420 | 0.650 | 13.763 | 4.10 | 4.10 | 0.0736 | 9.53 | 13.5 | 13.6 | 12.4 | 15.8 | neither |
| pull-down pfet | 1.000 | 0.360 | 0.545 | 0.650 | 13.763 | 2.65 | 2.65 | 0.0872 | 6.63 | 13.5 | 13.7 | 12.8 | 15.7 | neither |
| pull-down pfet | 1.000 | 0.360 | 0.550 | 0.650 | 13.763 | 2.60 | 2.60 | 0.0874 | 6.52 | 13.5 | 13.7 | 12.8 | 15.7 | neither |
| pull-down pfet | 1.000 | 0.360 | 0.995 | 0.650 | 13.763 | 2.75 | 2.75 | 0.0811 | 6.83 | 14.5 | 14.8 | 14.1 | 16.8 | neither |
| pull-down pfet | 1.000 | 0.360 | 1.010 (2 x 0.505) | 0.650 | 15.014 | 6.17 | 6.17 | 0.0944 | 13.7 | 15.6 | 16.0 | 14.3 | 19.4 | neither |
| pull-down pfet | 1.000 | 0.360 | 1.090 (2 x 0.545) | 0.650 | 15.014 | 5.26 | 5.26 | 0.0976 | 11.8 | 15.6 | 15.9 | 14.4 | 19.2 | neither |
| pull-down pfet | 1.000 | 0.360 | 1.100 (2 x 0.550) | 0.650 | 15.014 | 5.14 | 5.14 | 0.0979 | 11.6 | 15.6 | 15.9 | 14.4 | 19.2 | neither |
| pull-down pfet | 1.000 | 0.360 | 1.500 (2 x 0.750) | 0.650 | 15.014 | 5.27 | 5.27 | 0.0965 | 11.9 | 15.9 | 16.3 | 15.2 | 19.3 | neither |
| pull-down nfet | 1.000 | 0.360 | 1.000 | 0.420 | 15.014 | 2.72 | 2.72 | 0.0727 | 6.83 | 14.8 | 14.9 | 14.3 | 16.8 | neither |
| pull-down nfet | 1.000 | 0.360 | 1.000 | 0.545 | 15.014 | 2.74 | 2.74 | 0.0772 | 6.83 | 14.9 | 15.0 | 14.5 | 16.8 | neither |
| pull-down nfet | 1.000 | 0.360 | 1.000 | 0.550 | 15.014 | 2.74 | 2.74 | 0.0773 | 6.83 | 14.9 | 15.0 | 14.5 | 16.8 | neither |
| pull-down nfet | 1.000 | 0.360 | 1.000 | 0.840 (2 x 0.420) | 16.266 | 2.73 | 2.73 | 0.0757 | 6.83 | 14.8 | 14.9 | 14.4 | 16.8 | neither |
| pull-down nfet | 1.000 | 0.360 | 1.000 | 0.970 (2 x 0.485) | 16.266 | 2.75 | 2.75 | 0.0805 | 6.83 | 14.9 | 15.0 | 14.5 | 16.8 | neither |
| all bests | 1.500 (2 x 0.750) | 0.385 | 0.550 | 0.420 | 16.266 | 2.57 | 2.57 | 0.0796 | 6.52 | 13.9 | 13.9 | 13.1 | 15.5 | neither |
| bests but the pull-up pfet | 1.000 | 0.385 | 0.550 | 0.420 | 15.014 | 2.57 | 2.57 | 0.0795 | 6.52 | 13.9 | 13.9 | 13.1 | 15.8 | neither |
| bests but the pull-up nfet | 1.500 (2 x 0.750) | 0.360 | 0.550 | 0.420 | 16.266 | 2.56 | 2.57 | 0.0795 | 6.52 | 13.7 | 13.7 | 12.9 | 15.4 | neither |
| bests but the pull-down pfet | 1.500 (2 x 0.750) | 0.385 | 1.000 | 0.420 | 16.266 | 2.72 | 2.72 | 0.0730 | 6.83 | 14.9 | 15.0 | 14.5 | 16.7 | neither |
| bests but the pull-down nfet | 1.500 (2 x 0.750) | 0.385 | 0.550 | 0.650 | 15.014 | 2.60 | 2.60 | 0.0874 | 6.52 | 13.6 | 13.8 | 12.9 | 15.5 | neither |

Retention edges as delay / slew / time past the far threshold in ns, and the active delay in ps. The widths are those of the pull-up pfet, pull-up nfet, pull-down pfet and pull-down nfet.

| widths (um) | ret 1 fall tt | ret 0 rise tt | active tt | ret 1 fall ss | ret 0 rise ss | active ss |
|---|---|---|---|---|---|---|
| 1.000 / 0.360 / 1.000 / 0.650 | 5.81 / 57.5 / 60.9 | 5.12 / 6.49 / 10.1 | 220.7 | 13.6 / 55.7 / 64.8 | 31.2 / 165 / 186 | 282.2 |
| 0.420 / 0.360 / 1.000 / 0.650 | 5.9 / 57.5 / 61 | 5.32 / 6.4 / 10.2 | 296.0 | 13.9 / 55.7 / 65.1 | 32.8 / 161 / 183 | 421.3 |
| 0.545 / 0.360 / 1.000 / 0.650 | 5.87 / 57.5 / 61 | 5.27 / 6.42 / 10.2 | 267.3 | 13.8 / 55.7 / 65 | 32.5 / 161 / 184 | 360.0 |
| 0.550 / 0.360 / 1.000 / 0.650 | 5.87 / 57.5 / 61 | 5.27 / 6.42 / 10.2 | 266.5 | 13.8 / 55.7 / 65 | 32.5 / 162 / 184 | 358.4 |
| 0.995 / 0.360 / 1.000 / 0.650 | 5.81 / 57.5 / 60.9 | 5.13 / 6.49 / 10.1 | 220.9 | 13.7 / 55.7 / 64.8 | 31.2 / 165 / 186 | 282.6 |
| 1.010 / 0.360 / 1.000 / 0.650 | 5.8 / 57.4 / 60.8 | 5.12 / 6.5 / 10.1 | 222.1 | 13.7 / 55.7 / 64.7 | 31.5 / 165 / 186 | 288.6 |
| 1.090 / 0.360 / 1.000 / 0.650 | 5.8 / 57.4 / 60.8 | 5.1 / 6.5 / 10.1 | 218.6 | 13.6 / 55.7 / 64.7 | 31.4 / 165 / 186 | 281.3 |
| 1.100 / 0.360 / 1.000 / 0.650 | 5.8 / 57.4 / 60.8 | 5.1 / 6.51 / 10.1 | 218.2 | 13.6 / 55.7 / 64.7 | 31.4 / 165 / 186 | 280.5 |
| 1.500 / 0.360 / 1.000 / 0.650 | 5.77 / 57.4 / 60.8 | 4.99 / 6.57 / 10 | 204.8 | 13.6 / 55.7 / 64.6 | 30.4 / 168 / 188 | 257.5 |
| 1.000 / 0.385 / 1.000 / 0.650 | 5.81 / 57.5 / 60.9 | 4.91 / 6.02 / 9.48 | 220.7 | 13.6 / 55.7 / 64.8 | 27.3 / 126 / 144 | 282.1 |
| 1.000 / 0.390 / 1.000 / 0.650 | 5.81 / 57.5 / 60.9 | 4.88 / 5.96 / 9.4 | 220.6 | 13.6 / 55.7 / 64.8 | 26.8 / 120 / 138 | 282.1 |
| 1.000 / 0.410 / 1.000 / 0.650 | 5.81 / 57.5 / 60.9 | 5.86 / 8.78 / 12.9 | 220.6 | 13.6 / 55.7 / 64.8 | 25.6 / 110 / 127 | 282.1 |
| 1.000 / 0.420 / 1.000 / 0.650 | 5.81 / 57.5 / 60.9 | 6.42 / 10.8 / 15.2 | 220.6 | 13.6 / 55.7 / 64.8 | 20.1 / 73.5 / 87.2 | 282.0 |
| 1.000 / 0.540 / 1.000 / 0.650 | 5.81 / 57.5 / 60.9 | 5.06 / 6.71 / 10.2 | 220.4 | 13.6 / 55.7 / 64.8 | 13 / 24.5 / 33.6 | 281.7 |
| 1.000 / 0.360 / 0.420 / 0.650 | 11.4 / 156 / 162 | 5.12 / 6.49 / 10.1 | 220.7 | 40.9 / 320 / 345 | 31.1 / 165 / 186 | 282.2 |
| 1.000 / 0.360 / 0.545 / 0.650 | 7.43 / 74.1 / 78.4 | 5.12 / 6.49 / 10.1 | 220.7 | 20.2 / 93.1 / 106 | 31.2 / 165 / 186 | 282.2 |
| 1.000 / 0.360 / 0.550 / 0.650 | 7.36 / 72.9 / 77.2 | 5.12 / 6.49 / 10.1 | 220.7 | 19.8 / 90.5 / 103 | 31.2 / 165 / 186 | 282.2 |
| 1.000 / 0.360 / 0.995 / 0.650 | 5.81 / 57.4 / 60.8 | 5.12 / 6.49 / 10.1 | 220.7 | 13.7 / 55.7 / 64.8 | 31.2 / 165 / 186 | 282.2 |
| 1.000 / 0.360 / 1.010 / 0.650 | 4.92 / 47.7 / 50.4 | 5.12 / 6.49 / 10.1 | 220.7 | 15.5 / 67.1 / 77.4 | 31.2 / 165 / 186 | 282.2 |
| 1.000 / 0.360 / 1.090 / 0.650 | 4.5 / 40.9 / 43.4 | 5.12 / 6.49 / 10.1 | 220.7 | 13.4 / 51.6 / 60.7 | 31.2 / 165 / 186 | 282.2 |
| 1.000 / 0.360 / 1.100 / 0.650 | 4.45 / 40.2 / 42.8 | 5.12 / 6.49 / 10.1 | 220.7 | 13.2 / 50.2 / 59.2 | 31.2 / 165 / 186 | 282.2 |
| 1.000 / 0.360 / 1.500 / 0.650 | 3.71 / 31.6 / 33.7 | 5.12 / 6.49 / 10.1 | 220.7 | 10.1 / 33.8 / 40.8 | 31.2 / 165 / 186 | 282.2 |
| 1.000 / 0.360 / 1.000 / 0.420 | 5.81 / 58.1 / 61.5 | 5.16 / 6.48 / 10.1 | 221.2 | 13.4 / 56.3 / 65.1 | 31.5 / 165 / 186 | 283.2 |
| 1.000 / 0.360 / 1.000 / 0.545 | 5.71 / 58.7 / 62 | 5.15 / 6.48 / 10.1 | 220.9 | 13.1 / 56.9 / 65.4 | 31.3 / 165 / 186 | 282.6 |
| 1.000 / 0.360 / 1.000 / 0.550 | 5.71 / 58.7 / 62 | 5.15 / 6.48 / 10.1 | 220.9 | 13.1 / 56.9 / 65.4 | 31.3 / 165 / 186 | 282.6 |
| 1.000 / 0.360 / 1.000 / 0.840 | 5.56 / 60.5 / 63.6 | 5.13 / 6.48 / 10.1 | 220.6 | 12.6 / 58.5 / 66.5 | 31.2 / 165 / 186 | 282.0 |
| 1.000 / 0.360 / 1.000 / 0.970 | 5.47 / 61 / 64 | 5.13 / 6.48 / 10.1 | 220.5 | 12.4 / 59 / 66.8 | 31.1 / 165 / 185 | 281.8 |
| 1.500 / 0.385 / 0.550 / 0.420 | 7.32 / 73.6 / 77.9 | 4.82 / 6.08 / 9.46 | 205.2 | 19.4 / 91.5 / 104 | 27 / 128 / 146 | 258.3 |
| 1.000 / 0.385 / 0.550 / 0.420 | 7.36 / 73.7 / 78 | 4.95 / 6.01 / 9.52 | 221.1 | 19.5 / 91.5 / 104 | 27.6 / 126 / 144 | 283.2 |
| 1.500 / 0.360 / 0.550 / 0.420 | 7.32 / 73.6 / 77.9 | 5.03 / 6.56 / 10.1 | 205.2 | 19.4 / 91.5 / 104 | 30.8 / 168 / 189 | 258.3 |
| 1.500 / 0.385 / 1.000 / 0.420 | 5.78 / 58.1 / 61.4 | 4.82 / 6.08 / 9.46 | 205.2 | 13.3 / 56.3 / 64.9 | 27 / 128 / 146 | 258.3 |
| 1.500 / 0.385 / 0.550 / 0.650 | 7.32 / 72.8 / 77.1 | 4.79 / 6.09 / 9.42 | 204.8 | 19.7 / 90.5 / 103 | 26.7 / 128 / 146 | 257.5 |

### Floor

For each corner and target mode, the table gives the present sizes, the variant with the least average and the variant recommended, with the two largest parts of the supply power in the worst held state of the mode, from `georelax.split`.

| corner | mode | variant | average (pW) | worst state | largest parts of the worst state |
|---|---|---|---|---|---|
| tt | deep sleep | present, 1.000 / 0.360 / 1.000 / 0.650 | 2.75 | A=1 (tied) | GISL of the pull-down pfet (98%) |
| tt | deep sleep | least, 1.500 / 0.360 / 0.550 / 0.420 | 2.56 | A=1 (tied) | GISL of the pull-down pfet (99%) |
| tt | deep sleep | recommended, 1.500 / 0.385 / 0.550 / 0.650 | 2.60 | A=1 (tied) | GISL of the pull-down pfet (98%) |
| tt | retention 1 | present, 1.000 / 0.360 / 1.000 / 0.650 | 0.0809 | A=1 | GIDL of pfet A (Y-vp) (91%) and channel current of the pull-up pfet (5%) |
| tt | retention 1 | least, 1.000 / 0.360 / 1.000 / 0.420 | 0.0727 | A=1 | GIDL of pfet A (Y-vp) (91%) and channel current of the pull-up pfet (5%) |
| tt | retention 1 | recommended, 1.500 / 0.385 / 0.550 / 0.650 | 0.0874 | A=1 | GIDL of pfet A (Y-vp) (92%) |
| ss | deep sleep | present, 1.000 / 0.360 / 1.000 / 0.650 | 14.5 | A=1 | junction leakage of the pull-down pfet (45%) and junction leakage of pfet A (Y-vp) (30%) |
| ss | deep sleep | least, 1.000 / 0.360 / 0.545 / 0.650 | 13.5 | A=1 | junction leakage of the pull-down pfet (37%) and junction leakage of pfet A (Y-vp) (32%) |
| ss | deep sleep | recommended, 1.500 / 0.385 / 0.550 / 0.650 | 13.6 | A=1 | junction leakage of the pull-down pfet (37%) and junction leakage of pfet A (Y-vp) (35%) |
| ss | retention 1 | present, 1.000 / 0.360 / 1.000 / 0.650 | 14.1 | A=1 | junction leakage of the pull-down pfet (46%) and junction leakage of pfet A (Y-vp) (20%) |
| ss | retention 1 | least, 1.000 / 0.360 / 0.420 / 0.650 | 12.4 | A=1 | junction leakage of the pull-down pfet (36%) and junction leakage of pfet A (Y-vp) (23%) |
| ss | retention 1 | recommended, 1.500 / 0.385 / 0.550 / 0.650 | 12.9 | A=1 | junction leakage of the pull-down pfet (38%) and channel current of the pull-up pfet (23%) |

At tt the least deep-sleep average of any variant is 2.56 pW (1.500 / 0.360 / 0.550 / 0.420), 7% below the present 2.75 pW and 1.8 times the kit gate's 1.46 pW. Its worst state is carried by GISL of the pull-down pfet (99%). The pull-down pfet holds its gate at VDD over the VGND side of its channel in deep sleep. Its GISL follows the model bin rather than the width, and a second finger adds the GISL of a second device. At ss the least deep-sleep average of any variant is 13.5 pW (1.000 / 0.360 / 0.545 / 0.650), 7% below the present 14.5 pW and 2.6 times the kit gate's 5.18 pW. Its worst state is carried by junction leakage of the pull-down pfet (37%) and junction leakage of pfet A (Y-vp) (32%). The diffusion of the pull-down pfet at VGND is p+ in the nwell at VPWR, reverse-biased by the full supply, and it shrinks with the width. The junctions of the logic pfets lie in the nwell at VPWR, and no sleep device sizes them. In retention 1 the least average at ss is 12.4 pW (1.000 / 0.360 / 0.420 / 0.650), carried by junction leakage of the pull-down pfet (36%) and junction leakage of pfet A (Y-vp) (23%).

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
| bests but the pull-up pfet | 1.000 | 0.385 | 0.550 | 0.420 | 15.014 | 2.57 | 2.57 | 0.0712 | 6.52 | 14.1 | 15.2 | 13.4 | 15.5 | neither |
| bests but the pull-up nfet | 1.500 (2 x 0.750) | 0.360 | 0.550 | 0.420 | 17.517 | 2.57 | 2.57 | 0.0712 | 6.52 | 14.1 | 15.3 | 13.2 | 15.7 | neither |
| bests but the pull-down pfet | 1.500 (2 x 0.750) | 0.385 | 1.000 | 0.420 | 17.517 | 2.72 | 2.72 | 0.0655 | 6.83 | 15.3 | 16.5 | 14.8 | 16.9 | neither |
| bests but the pull-down nfet | 1.500 (2 x 0.750) | 0.385 | 0.550 | 0.650 | 16.266 | 2.60 | 2.60 | 0.0786 | 6.52 | 14.1 | 15.3 | 13.2 | 15.8 | neither |

Retention edges as delay / slew / time past the far threshold in ns, and the active delay in ps. The widths are those of the pull-up pfet, pull-up nfet, pull-down pfet and pull-down nfet.

| widths (um) | ret 1 fall tt | ret 0 rise tt | active tt | ret 1 fall ss | ret 0 rise ss | active ss |
|---|---|---|---|---|---|---|
| 1.000 / 0.360 / 1.000 / 0.650 | 9.67 / 68.6 / 75.2 | 6.74 / 7.82 / 12.7 | 247.3 | 22.5 / 67 / 83.3 | 41.8 / 196 / 224 | 321.8 |
| 0.420 / 0.360 / 1.000 / 0.650 | 9.81 / 68.6 / 75.4 | 6.66 / 7.84 / 12.6 | 339.9 | 22.9 / 67 / 83.7 | 41.2 / 196 / 224 | 492.4 |
| 0.545 / 0.360 / 1.000 / 0.650 | 9.76 / 68.6 / 75.3 | 6.61 / 7.86 / 12.6 | 304.6 | 22.7 / 67 / 83.5 | 40.8 / 197 / 225 | 417.0 |
| 0.550 / 0.360 / 1.000 / 0.650 | 9.76 / 68.6 / 75.3 | 6.61 / 7.86 / 12.6 | 303.5 | 22.7 / 67 / 83.5 | 40.8 / 197 / 225 | 415.0 |
| 0.995 / 0.360 / 1.000 / 0.650 | 9.66 / 68.6 / 75.2 | 6.47 / 7.93 / 12.5 | 246.8 | 22.5 / 67 / 83.3 | 39.5 / 201 / 227 | 321.1 |
| 1.010 / 0.360 / 1.000 / 0.650 | 9.66 / 68.6 / 75.2 | 6.44 / 7.93 / 12.5 | 248.1 | 22.5 / 67 / 83.3 | 39.7 / 201 / 227 | 328.4 |
| 1.090 / 0.360 / 1.000 / 0.650 | 9.65 / 68.6 / 75.2 | 6.42 / 7.94 / 12.5 | 243.6 | 22.5 / 67 / 83.2 | 39.5 / 201 / 227 | 319.3 |
| 1.100 / 0.360 / 1.000 / 0.650 | 9.65 / 68.6 / 75.2 | 6.42 / 7.94 / 12.5 | 243.1 | 22.5 / 67 / 83.2 | 39.5 / 201 / 227 | 318.3 |
| 1.500 / 0.360 / 1.000 / 0.650 | 9.61 / 68.6 / 75.1 | 6.3 / 8 / 12.4 | 226.1 | 22.4 / 67 / 83.1 | 38.4 / 204 / 229 | 289.4 |
| 1.000 / 0.385 / 1.000 / 0.650 | 9.67 / 68.6 / 75.2 | 6.46 / 7.26 / 11.9 | 247.3 | 22.5 / 67 / 83.3 | 36.7 / 149 / 174 | 321.8 |
| 1.000 / 0.390 / 1.000 / 0.650 | 9.67 / 68.6 / 75.2 | 6.43 / 7.19 / 11.8 | 247.3 | 22.5 / 67 / 83.3 | 35.9 / 142 / 167 | 321.8 |
| 1.000 / 0.410 / 1.000 / 0.650 | 9.67 / 68.6 / 75.2 | 7.74 / 10.5 / 16.1 | 247.2 | 22.5 / 67 / 83.3 | 34.4 / 130 / 154 | 321.7 |
| 1.000 / 0.420 / 1.000 / 0.650 | 9.67 / 68.6 / 75.2 | 8.48 / 12.9 / 18.9 | 247.2 | 22.5 / 67 / 83.3 | 27 / 87.1 / 106 | 321.7 |
| 1.000 / 0.540 / 1.000 / 0.650 | 9.67 / 68.6 / 75.2 | 6.69 / 8.08 / 12.8 | 247.0 | 22.5 / 67 / 83.3 | 17.5 / 29.3 / 41.8 | 321.4 |
| 1.000 / 0.360 / 0.420 / 0.650 | 18.2 / 187 / 198 | 6.74 / 7.82 / 12.7 | 247.3 | 63.5 / 384 / 426 | 41.8 / 196 / 224 | 321.8 |
| 1.000 / 0.360 / 0.545 / 0.650 | 12.2 / 88.8 / 97.1 | 6.74 / 7.82 / 12.7 | 247.3 | 32.5 / 112 / 135 | 41.8 / 196 / 224 | 321.8 |
| 1.000 / 0.360 / 0.550 / 0.650 | 12.1 / 87.4 / 95.6 | 6.74 / 7.82 / 12.7 | 247.3 | 32 / 109 / 132 | 41.8 / 196 / 224 | 321.8 |
| 1.000 / 0.360 / 0.995 / 0.650 | 9.68 / 68.6 / 75.1 | 6.74 / 7.82 / 12.7 | 247.3 | 22.5 / 67 / 83.4 | 41.8 / 196 / 224 | 321.8 |
| 1.000 / 0.360 / 1.010 / 0.650 | 8.24 / 56.5 / 62 | 6.74 / 7.82 / 12.7 | 247.3 | 25.5 / 79.9 / 98.5 | 41.8 / 196 / 224 | 321.8 |
| 1.000 / 0.360 / 1.090 / 0.650 | 7.57 / 48.5 / 53.5 | 6.74 / 7.82 / 12.7 | 247.3 | 22.2 / 61.7 / 78 | 41.8 / 196 / 224 | 321.8 |
| 1.000 / 0.360 / 1.100 / 0.650 | 7.5 / 47.7 / 52.7 | 6.74 / 7.82 / 12.7 | 247.3 | 21.8 / 60 / 76.1 | 41.8 / 196 / 224 | 321.8 |
| 1.000 / 0.360 / 1.500 / 0.650 | 6.3 / 37.4 / 41.6 | 6.74 / 7.82 / 12.7 | 247.3 | 17 / 40.4 / 53.1 | 41.8 / 196 / 224 | 321.8 |
| 1.000 / 0.360 / 1.000 / 0.420 | 9.69 / 69.3 / 75.9 | 6.78 / 7.82 / 12.7 | 247.9 | 22.1 / 67.6 / 83.5 | 42.1 / 195 / 224 | 323.0 |
| 1.000 / 0.360 / 1.000 / 0.545 | 9.51 / 69.8 / 76.2 | 6.76 / 7.81 / 12.7 | 247.6 | 21.7 / 68.2 / 83.6 | 42 / 195 / 224 | 322.3 |
| 1.000 / 0.360 / 1.000 / 0.550 | 9.5 / 69.9 / 76.3 | 6.76 / 7.81 / 12.7 | 247.6 | 21.7 / 68.2 / 83.6 | 41.9 / 195 / 224 | 322.3 |
| 1.000 / 0.360 / 1.000 / 0.840 | 9.22 / 71.6 / 77.7 | 6.74 / 7.82 / 12.7 | 247.2 | 20.9 / 69.8 / 84.5 | 41.8 / 195 / 224 | 321.6 |
| 1.000 / 0.360 / 1.000 / 0.970 | 9.06 / 72.1 / 78.1 | 6.74 / 7.82 / 12.7 | 247.1 | 20.6 / 70.3 / 84.6 | 41.7 / 195 / 224 | 321.4 |
| 1.500 / 0.385 / 0.550 / 0.420 | 12 / 88.1 / 96.2 | 6.08 / 7.41 / 11.7 | 226.6 | 31.4 / 110 / 132 | 34.1 / 155 / 178 | 290.3 |
| 1.000 / 0.385 / 0.550 / 0.420 | 12.1 / 88.2 / 96.4 | 6.5 / 7.25 / 11.9 | 247.9 | 31.5 / 110 / 132 | 37 / 148 / 174 | 322.9 |
| 1.500 / 0.360 / 0.550 / 0.420 | 12 / 88.1 / 96.2 | 6.34 / 7.99 / 12.4 | 226.6 | 31.4 / 110 / 132 | 38.8 / 204 / 229 | 290.4 |
| 1.500 / 0.385 / 1.000 / 0.420 | 9.64 / 69.2 / 75.7 | 6.08 / 7.41 / 11.7 | 226.6 | 21.9 / 67.5 / 83.2 | 34.1 / 155 / 178 | 290.3 |
| 1.500 / 0.385 / 0.550 / 0.650 | 12 / 87.3 / 95.4 | 6.04 / 7.42 / 11.6 | 226.1 | 31.8 / 109 / 132 | 33.7 / 155 / 178 | 289.4 |

### Floor

For each corner and target mode, the table gives the present sizes, the variant with the least average and the variant recommended, with the two largest parts of the supply power in the worst held state of the mode, from `georelax.split`.

| corner | mode | variant | average (pW) | worst state | largest parts of the worst state |
|---|---|---|---|---|---|
| tt | deep sleep | present, 1.000 / 0.360 / 1.000 / 0.650 | 2.75 | A=1 B=1 (tied) | GISL of the pull-down pfet (98%) |
| tt | deep sleep | least, 1.500 / 0.360 / 0.550 / 0.420 | 2.57 | A=1 B=1 (tied) | GISL of the pull-down pfet (99%) |
| tt | deep sleep | recommended, 1.000 / 0.360 / 0.550 / 0.650 | 2.60 | A=1 B=1 (tied) | GISL of the pull-down pfet (98%) |
| tt | retention 1 | present, 1.000 / 0.360 / 1.000 / 0.650 | 0.0730 | A=1 B=1 | GIDL of pfet A (Y-vp) (46%) and GISL of pfet B (vp-Y) (46%) |
| tt | retention 1 | least, 1.500 / 0.385 / 1.000 / 0.420 | 0.0655 | A=1 B=1 | GIDL of pfet A (Y-vp) (46%) and GISL of pfet B (vp-Y) (46%) |
| tt | retention 1 | recommended, 1.000 / 0.360 / 0.550 / 0.650 | 0.0786 | A=1 B=1 | GIDL of pfet A (Y-vp) (47%) and GISL of pfet B (vp-Y) (47%) |
| ss | deep sleep | present, 1.000 / 0.360 / 1.000 / 0.650 | 14.9 | A=0 B=1 | junction leakage of the pull-down pfet (42%) and junction leakage of pfet A (Y-vp) (28%) |
| ss | deep sleep | least, 1.000 / 0.360 / 0.550 / 0.650 | 13.8 | A=0 B=1 | junction leakage of the pull-down pfet (34%) and junction leakage of pfet A (Y-vp) (30%) |
| ss | deep sleep | recommended, 1.000 / 0.360 / 0.550 / 0.650 | 13.8 | A=0 B=1 | junction leakage of the pull-down pfet (34%) and junction leakage of pfet A (Y-vp) (30%) |
| ss | retention 1 | present, 1.000 / 0.360 / 1.000 / 0.650 | 14.5 | A=0 B=1 | channel current of the pull-up pfet (45%) and junction leakage of the pull-down pfet (43%) |
| ss | retention 1 | least, 1.000 / 0.360 / 0.420 / 0.650 | 12.7 | A=0 B=1 | channel current of the pull-up pfet (53%) and junction leakage of the pull-down pfet (33%) |
| ss | retention 1 | recommended, 1.000 / 0.360 / 0.550 / 0.650 | 13.1 | A=0 B=1 | channel current of the pull-up pfet (51%) and junction leakage of the pull-down pfet (36%) |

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
| pull-up nfet | 1.000 | 0.540 | 1.000 | 0.650 | 13.763 | 2.75 | 2.75 | 0.102 | 6.86 | 16.4 | 17.4 | 16.0 | 17.9 | neither |
| pull-down pfet | 1.000 | 0.360 | 0.420 | 0.650 | 13.763 | 4.10 | 4.10 | 0.0938 | 9.56 | 14.4 | 15.3 | 13.2 | 15.9 | neither |
| pull-down pfet | 1.000 | 0.360 | 0.545 | 0.650 | 13.763 | 2.65 | 2.66 | 0.109 | 6.66 | 14.4 | 15.3 | 13.6 | 15.8 | neither |
| pull-down pfet | 1.000 | 0.360 | 0.550 | 0.650 | 13.763 | 2.60 | 2.60 | 0.109 | 6.55 | 14.4 | 15.3 | 13.6 | 15.8 | neither |
| pull-down pfet | 1.000 | 0.360 | 0.995 | 0.650 | 13.763 | 2.75 | 2.75 | 0.102 | 6.85 | 15.4 | 16.4 | 15.1 | 16.9 | neither |
| pull-down pfet | 1.000 | 0.360 | 1.010 (2 x 0.505) | 0.650 | 16.266 | 6.17 | 6.17 | 0.117 | 13.7 | 16.6 | 17.5 | 15.0 | 19.2 | neither |
| pull-down pfet | 1.000 | 0.360 | 1.090 (2 x 0.545) | 0.650 | 16.266 | 5.26 | 5.26 | 0.120 | 11.9 | 16.5 | 17.5 | 15.1 | 19.0 | neither |
| pull-down pfet | 1.000 | 0.360 | 1.100 (2 x 0.550) | 0.650 | 16.266 | 5.14 | 5.14 | 0.120 | 11.6 | 16.5 | 17.5 | 15.1 | 19.0 | neither |
| pull-down pfet | 1.000 | 0.360 | 1.500 (2 x 0.750) | 0.650 | 16.266 | 5.27 | 5.27 | 0.119 | 11.9 | 16.7 | 17.8 | 15.7 | 19.1 | neither |
| pull-down nfet | 1.000 | 0.360 | 1.000 | 0.420 | 15.014 | 2.72 | 2.72 | 0.0957 | 6.86 | 15.6 | 16.5 | 15.2 | 16.9 | neither |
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
| 1.000 / 0.360 / 1.000 / 0.650 | 8.23 / 73.2 / 78.3 | 11.3 / 9.55 / 18.4 | 329.3 | 19.5 / 72.1 / 85.3 | 65.2 / 209 / 258 | 457.0 |
| 0.420 / 0.360 / 1.000 / 0.650 | 8.34 / 73.1 / 78.3 | 11.2 / 9.58 / 18.2 | 441.0 | 19.8 / 72 / 85.5 | 63.4 / 211 / 258 | 661.0 |
| 0.545 / 0.360 / 1.000 / 0.650 | 8.31 / 73.1 / 78.3 | 11.1 / 9.6 / 18.1 | 399.1 | 19.7 / 72 / 85.4 | 62.8 / 212 / 259 | 571.7 |
| 0.550 / 0.360 / 1.000 / 0.650 | 8.3 / 73.1 / 78.3 | 11 / 9.6 / 18.1 | 397.9 | 19.7 / 72 / 85.4 | 62.7 / 212 / 259 | 569.3 |
| 0.995 / 0.360 / 1.000 / 0.650 | 8.24 / 73.1 / 78.2 | 10.7 / 9.69 / 17.9 | 329.0 | 19.5 / 71.9 / 85.2 | 60.1 / 217 / 261 | 456.6 |
| 1.010 / 0.360 / 1.000 / 0.650 | 8.24 / 73.1 / 78.2 | 10.6 / 9.71 / 17.8 | 330.9 | 19.5 / 72 / 85.2 | 59.8 / 218 / 261 | 465.6 |
| 1.090 / 0.360 / 1.000 / 0.650 | 8.23 / 73.1 / 78.2 | 10.5 / 9.72 / 17.8 | 325.3 | 19.5 / 72 / 85.2 | 59.4 / 219 / 262 | 454.5 |
| 1.100 / 0.360 / 1.000 / 0.650 | 8.23 / 73.1 / 78.2 | 10.5 / 9.73 / 17.8 | 324.7 | 19.5 / 72 / 85.2 | 59.4 / 219 / 262 | 453.3 |
| 1.500 / 0.360 / 1.000 / 0.650 | 8.21 / 73.1 / 78.1 | 10.3 / 9.8 / 17.6 | 303.2 | 19.4 / 72 / 85.1 | 57.3 / 222 / 263 | 417.8 |
| 1.000 / 0.385 / 1.000 / 0.650 | 8.23 / 73.2 / 78.3 | 10.9 / 8.92 / 17.4 | 329.3 | 19.5 / 72.1 / 85.3 | 57.7 / 160 / 204 | 457.0 |
| 1.000 / 0.390 / 1.000 / 0.650 | 8.23 / 73.2 / 78.3 | 10.8 / 8.84 / 17.3 | 329.3 | 19.5 / 72.1 / 85.3 | 56.5 / 154 / 197 | 457.0 |
| 1.000 / 0.410 / 1.000 / 0.650 | 8.23 / 73.2 / 78.3 | 13 / 12.6 / 22.7 | 329.3 | 19.5 / 72 / 85.3 | 54.3 / 140 / 182 | 457.0 |
| 1.000 / 0.420 / 1.000 / 0.650 | 8.23 / 73.2 / 78.3 | 14.2 / 15.2 / 26.2 | 329.3 | 19.5 / 72 / 85.3 | 43.3 / 95.4 / 128 | 457.0 |
| 1.000 / 0.540 / 1.000 / 0.650 | 8.23 / 73.2 / 78.2 | 11.3 / 9.84 / 18.6 | 329.2 | 19.5 / 72 / 85.3 | 28.8 / 33.5 / 55.9 | 456.8 |
| 1.000 / 0.360 / 0.420 / 0.650 | 16 / 200 / 209 | 11.3 / 9.55 / 18.4 | 329.4 | 57.7 / 419 / 454 | 65.2 / 210 / 258 | 457.1 |
| 1.000 / 0.360 / 0.545 / 0.650 | 10.5 / 95.1 / 102 | 11.3 / 9.55 / 18.4 | 329.4 | 28.6 / 122 / 140 | 65.2 / 209 / 258 | 457.1 |
| 1.000 / 0.360 / 0.550 / 0.650 | 10.4 / 93.6 / 99.9 | 11.3 / 9.55 / 18.4 | 329.4 | 28.1 / 118 / 137 | 65.2 / 209 / 258 | 457.1 |
| 1.000 / 0.360 / 0.995 / 0.650 | 8.23 / 73.1 / 78.2 | 11.3 / 9.55 / 18.4 | 329.3 | 19.5 / 72.1 / 85.3 | 65.2 / 209 / 258 | 457.0 |
| 1.000 / 0.360 / 1.010 / 0.650 | 7.09 / 59.9 / 64.2 | 11.3 / 9.55 / 18.4 | 329.4 | 20.6 / 85.6 / 99.2 | 65.2 / 209 / 258 | 457.1 |
| 1.000 / 0.360 / 1.090 / 0.650 | 6.5 / 51.3 / 55.3 | 11.3 / 9.55 / 18.4 | 329.4 | 17.8 / 65.9 / 77.8 | 65.2 / 209 / 258 | 457.1 |
| 1.000 / 0.360 / 1.100 / 0.650 | 6.44 / 50.5 / 54.4 | 11.3 / 9.55 / 18.4 | 329.4 | 17.5 / 64.1 / 75.8 | 65.2 / 209 / 258 | 457.1 |
| 1.000 / 0.360 / 1.500 / 0.650 | 5.41 / 39.4 / 42.7 | 11.3 / 9.55 / 18.4 | 329.4 | 13.5 / 42.9 / 52 | 65.2 / 209 / 258 | 457.1 |
| 1.000 / 0.360 / 1.000 / 0.420 | 8.21 / 74.2 / 79.3 | 11.4 / 9.54 / 18.4 | 329.9 | 19.1 / 73.1 / 85.9 | 65.5 / 209 / 259 | 458.4 |
| 1.000 / 0.360 / 1.000 / 0.545 | 8.11 / 74.8 / 79.7 | 11.3 / 9.54 / 18.4 | 329.5 | 18.9 / 73.7 / 86.2 | 65.2 / 209 / 258 | 457.4 |
| 1.000 / 0.360 / 1.000 / 0.550 | 8.1 / 74.8 / 79.7 | 11.3 / 9.54 / 18.4 | 329.4 | 18.9 / 73.7 / 86.2 | 65.2 / 209 / 258 | 457.3 |
| 1.000 / 0.360 / 1.000 / 0.840 | 7.94 / 76.9 / 81.7 | 11.3 / 9.54 / 18.3 | 328.9 | 18.3 / 75.6 / 87.6 | 65 / 209 / 258 | 456.4 |
| 1.000 / 0.360 / 1.000 / 0.970 | 7.85 / 77.4 / 82 | 11.3 / 9.54 / 18.3 | 328.8 | 18.1 / 76.1 / 87.8 | 64.9 / 209 / 258 | 456.0 |
| 1.500 / 0.385 / 0.550 / 0.420 | 10.3 / 94.8 / 101 | 9.89 / 9.13 / 16.6 | 303.7 | 27.5 / 120 / 138 | 50.9 / 170 / 207 | 419.0 |
| 1.000 / 0.385 / 0.550 / 0.420 | 10.3 / 95 / 101 | 10.9 / 8.91 / 17.5 | 329.9 | 27.6 / 120 / 138 | 57.9 / 160 / 204 | 458.4 |
| 1.500 / 0.360 / 0.550 / 0.420 | 10.3 / 94.8 / 101 | 10.3 / 9.79 / 17.6 | 303.7 | 27.5 / 120 / 138 | 57.6 / 222 / 264 | 419.0 |
| 1.500 / 0.385 / 1.000 / 0.420 | 8.18 / 74.1 / 79.1 | 9.89 / 9.13 / 16.6 | 303.7 | 19 / 73 / 85.7 | 50.9 / 170 / 207 | 419.0 |
| 1.500 / 0.385 / 0.550 / 0.650 | 10.3 / 93.4 / 99.7 | 9.87 / 9.14 / 16.6 | 303.3 | 28 / 118 / 137 | 50.6 / 170 / 207 | 417.8 |

### Floor

For each corner and target mode, the table gives the present sizes, the variant with the least average and the variant recommended, with the two largest parts of the supply power in the worst held state of the mode, from `georelax.split`.

| corner | mode | variant | average (pW) | worst state | largest parts of the worst state |
|---|---|---|---|---|---|
| tt | deep sleep | present, 1.000 / 0.360 / 1.000 / 0.650 | 2.75 | A=1 B=1 (tied) | GISL of the pull-down pfet (98%) |
| tt | deep sleep | least, 1.500 / 0.360 / 0.550 / 0.420 | 2.57 | A=0 B=1 (tied) | GISL of the pull-down pfet (99%) |
| tt | deep sleep | recommended, 1.000 / 0.360 / 0.550 / 0.650 | 2.60 | A=1 B=0 (tied) | GISL of the pull-down pfet (98%) |
| tt | retention 1 | present, 1.000 / 0.360 / 1.000 / 0.650 | 0.102 | A=0 B=1 | GISL of pfet B (n2-Y) (91%) |
| tt | retention 1 | least, 1.000 / 0.360 / 0.420 / 0.650 | 0.0938 | A=0 B=1 | GISL of pfet B (n2-Y) (91%) and channel current of the pull-up pfet (6%) |
| tt | retention 1 | recommended, 1.000 / 0.360 / 0.550 / 0.650 | 0.109 | A=0 B=1 | GISL of pfet B (n2-Y) (92%) |
| ss | deep sleep | present, 1.000 / 0.360 / 1.000 / 0.650 | 15.4 | A=1 B=0 | junction leakage of the pull-down pfet (38%) and junction leakage of pfet B (n2-Y) (27%) |
| ss | deep sleep | least, 1.000 / 0.360 / 0.545 / 0.650 | 14.4 | A=1 B=0 | junction leakage of the pull-down pfet (31%) and junction leakage of pfet B (n2-Y) (29%) |
| ss | deep sleep | recommended, 1.000 / 0.360 / 0.550 / 0.650 | 14.4 | A=1 B=0 | junction leakage of the pull-down pfet (31%) and junction leakage of pfet B (n2-Y) (29%) |
| ss | retention 1 | present, 1.000 / 0.360 / 1.000 / 0.650 | 15.1 | A=1 B=0 | junction leakage of the pull-down pfet (39%) and junction leakage of pfet B (n2-Y) (27%) |
| ss | retention 1 | least, 1.000 / 0.360 / 0.420 / 0.650 | 13.2 | A=1 B=0 | junction leakage of pfet B (n2-Y) (31%) and junction leakage of the pull-down pfet (30%) |
| ss | retention 1 | recommended, 1.000 / 0.360 / 0.550 / 0.650 | 13.6 | A=1 B=0 | junction leakage of the pull-down pfet (32%) and junction leakage of pfet B (n2-Y) (30%) |

At tt the least deep-sleep average of any variant is 2.57 pW (1.500 / 0.360 / 0.550 / 0.420), 7% below the present 2.75 pW and 1.7 times the kit gate's 1.49 pW. Its worst state is carried by GISL of the pull-down pfet (99%). The pull-down pfet holds its gate at VDD over the VGND side of its channel in deep sleep. Its GISL follows the model bin rather than the width, and a second finger adds the GISL of a second device. At ss the least deep-sleep average of any variant is 14.4 pW (1.000 / 0.360 / 0.545 / 0.650), 7% below the present 15.4 pW and 2.6 times the kit gate's 5.45 pW. Its worst state is carried by junction leakage of the pull-down pfet (31%) and junction leakage of pfet B (n2-Y) (29%). The diffusion of the pull-down pfet at VGND is p+ in the nwell at VPWR, reverse-biased by the full supply, and it shrinks with the width. The junctions of the logic pfets lie in the nwell at VPWR, and no sleep device sizes them. In retention 1 the least average at ss is 13.2 pW (1.000 / 0.360 / 0.420 / 0.650), carried by junction leakage of pfet B (n2-Y) (31%) and junction leakage of the pull-down pfet (30%).

## Recommendation

| cell | pull-up pfet (um) | pull-up nfet (um) | pull-down pfet (um) | pull-down nfet (um) | area (um2) | deep / retention 1 at tt (pW) | deep / retention 1 at ss (pW) | target met at |
|---|---|---|---|---|---|---|---|---|
| `georelax_a__lpsr_inv_1` | 1.500 (2 x 0.750) | 0.385 | 0.550 | 0.650 | 15.014 | 2.60 / 0.0874 | 13.6 / 12.9 | neither |
| `georelax_a__lpsr_nand2_1` | 1.000 | 0.360 | 0.550 | 0.650 | 13.763 | 2.60 / 0.0786 | 13.8 / 13.1 | neither |
| `georelax_a__lpsr_nor2_1` | 1.000 | 0.360 | 0.550 | 0.650 | 13.763 | 2.60 / 0.109 | 14.4 / 13.6 | neither |

For `georelax_a__lpsr_inv_1` the recommendation changes the pull-up pfet from 1 to 1.5 um, the pull-up nfet from 0.36 to 0.385 um, the pull-down pfet from 1 to 0.55 um, and meets the target at neither corner, as no variant of the sweep does at both. The sizes drawn now are 1.000 / 0.360 / 1.000 / 0.650. For `georelax_a__lpsr_nand2_1` the recommendation changes the pull-down pfet from 1 to 0.55 um, and meets the target at neither corner, as no variant of the sweep does at both. The sizes drawn now are 1.000 / 0.360 / 1.000 / 0.650. For `georelax_a__lpsr_nor2_1` the recommendation changes the pull-down pfet from 1 to 0.55 um, and meets the target at neither corner, as no variant of the sweep does at both. The sizes drawn now are 1.000 / 0.360 / 1.000 / 0.650.

A pull-down pfet of 0.55 um, the recommendation of the earlier runs, was drawn in the NAND2 and NOR2 at commit 51c4393 and in the inverter at c9f06cf, and taken back. With it, signoff's arcs check on template A failed every retention-1 fall slew at ss into the larger loads, with the Liberty 5.6 to 11.6% slower than signoff's ngspice run (119.2 against 107.5 ns for the NAND2 at 80 ps into 6 fF). The Liberty figure was repeated within 0.1% by four runs of that point with time steps down to 20 ps. The narrow pfet brings the output through 40% of VDD in its subthreshold tail, where the output moves 16 mV in about 30 ns, so 3 mV of threshold moves the slew by 5%. A table entry that sensitive cannot be held to 5%, so the sizes drawn before the sweep stay, and the saving of about 5% in deep sleep is given up.

## Sleep mode

A block switches every sleep gate between modes with its SLP and SLPB nets, so it sleeps in one mode. Deep sleep loses the state, because every output is left to leakage, while retention 1 and retention 0 keep the logic function, so a block that must hold its state sleeps in a retention mode. An input change during retention reaches the output through the retention edge of the mode, which must pass its far threshold within the step time. The figures below are those of the sizes drawn now, which are read from the cell sources when this page is written, and each is the mean over the vectors of the mode.

| cell | drawn sizes (um) | corner | mode | average (pW) | worst state | edge past the far threshold (ns) | largest parts of the worst state |
|---|---|---|---|---|---|---|---|
| `georelax_a__lpsr_inv_1` | 1.000 / 0.360 / 1.000 / 0.650 | tt | deep sleep | 2.75 | A=1 (tied) |  | GISL of the pull-down pfet (98%) |
| `georelax_a__lpsr_inv_1` | 1.000 / 0.360 / 1.000 / 0.650 | tt | retention 1 | 0.0809 | A=1 | 60.9 | GIDL of pfet A (Y-vp) (91%) and channel current of the pull-up pfet (5%) |
| `georelax_a__lpsr_inv_1` | 1.000 / 0.360 / 1.000 / 0.650 | tt | retention 0 | 6.83 | A=1 | 10.1 | GIDL of pfet A (Y-vp) (33%) and GIDL of the pull-down pfet (33%) |
| `georelax_a__lpsr_inv_1` | 1.000 / 0.360 / 1.000 / 0.650 | ss | deep sleep | 14.5 | A=1 |  | junction leakage of the pull-down pfet (45%) and junction leakage of pfet A (Y-vp) (30%) |
| `georelax_a__lpsr_inv_1` | 1.000 / 0.360 / 1.000 / 0.650 | ss | retention 1 | 14.1 | A=1 | 64.8 | junction leakage of the pull-down pfet (46%) and junction leakage of pfet A (Y-vp) (20%) |
| `georelax_a__lpsr_inv_1` | 1.000 / 0.360 / 1.000 / 0.650 | ss | retention 0 | 16.8 | A=0 | 186 | junction leakage of the pull-down pfet (37%) and junction leakage of pfet A (Y-vp) (33%) |
| `georelax_a__lpsr_nand2_1` | 1.000 / 0.360 / 1.000 / 0.650 | tt | deep sleep | 2.75 | A=1 B=1 (tied) |  | GISL of the pull-down pfet (98%) |
| `georelax_a__lpsr_nand2_1` | 1.000 / 0.360 / 1.000 / 0.650 | tt | retention 1 | 0.0730 | A=1 B=1 | 75.2 | GIDL of pfet A (Y-vp) (46%) and GISL of pfet B (vp-Y) (46%) |
| `georelax_a__lpsr_nand2_1` | 1.000 / 0.360 / 1.000 / 0.650 | tt | retention 0 | 6.83 | A=1 B=1 | 12.7 | GIDL of pfet A (Y-vp) (25%) and GISL of pfet B (vp-Y) (25%) |
| `georelax_a__lpsr_nand2_1` | 1.000 / 0.360 / 1.000 / 0.650 | ss | deep sleep | 14.9 | A=0 B=1 |  | junction leakage of the pull-down pfet (42%) and junction leakage of pfet A (Y-vp) (28%) |
| `georelax_a__lpsr_nand2_1` | 1.000 / 0.360 / 1.000 / 0.650 | ss | retention 1 | 14.5 | A=0 B=1 | 83.3 | channel current of the pull-up pfet (45%) and junction leakage of the pull-down pfet (43%) |
| `georelax_a__lpsr_nand2_1` | 1.000 / 0.360 / 1.000 / 0.650 | ss | retention 0 | 16.5 | A=0 B=1 | 224 | junction leakage of the pull-down pfet (35%) and junction leakage of pfet A (Y-vp) (23%) |
| `georelax_a__lpsr_nor2_1` | 1.000 / 0.360 / 1.000 / 0.650 | tt | deep sleep | 2.75 | A=1 B=1 (tied) |  | GISL of the pull-down pfet (98%) |
| `georelax_a__lpsr_nor2_1` | 1.000 / 0.360 / 1.000 / 0.650 | tt | retention 1 | 0.102 | A=0 B=1 | 78.3 | GISL of pfet B (n2-Y) (91%) |
| `georelax_a__lpsr_nor2_1` | 1.000 / 0.360 / 1.000 / 0.650 | tt | retention 0 | 6.86 | A=0 B=1 (tied) | 18.4 | GISL of pfet B (n2-Y) (33%) and GIDL of the pull-down pfet (33%) |
| `georelax_a__lpsr_nor2_1` | 1.000 / 0.360 / 1.000 / 0.650 | ss | deep sleep | 15.4 | A=1 B=0 |  | junction leakage of the pull-down pfet (38%) and junction leakage of pfet B (n2-Y) (27%) |
| `georelax_a__lpsr_nor2_1` | 1.000 / 0.360 / 1.000 / 0.650 | ss | retention 1 | 15.1 | A=1 B=0 | 85.3 | junction leakage of the pull-down pfet (39%) and junction leakage of pfet B (n2-Y) (27%) |
| `georelax_a__lpsr_nor2_1` | 1.000 / 0.360 / 1.000 / 0.650 | ss | retention 0 | 16.9 | A=0 B=0 | 258 | junction leakage of the pull-down pfet (31%) and junction leakage of pfet B (n2-Y) (22%) |

The mode for a block is the retention mode with the least mean over the drawn gates whose slowest edge passes within the step time, and of two modes within 1% of each other the one with the faster edge. Holding the state costs the difference between that mode and deep sleep, and nothing where the retention mode is within 1% of deep sleep or below it.

| corner | deep sleep (pW a gate) | retention 1 (pW a gate) | retention 0 (pW a gate) | slowest retention-1 fall (ns) | slowest retention-0 rise (ns) | mode to use | cost of holding state (pW a gate) |
|---|---|---|---|---|---|---|---|
| tt | 2.75 | 0.0853 | 6.84 | 78.3 | 18.4 | retention 1 | none |
| ss | 15.0 | 14.6 | 16.7 | 85.3 | 258 | retention 1 | none |

At tt retention 1 draws 0.0853 pW a gate against 2.75 pW in deep sleep, so a block sleeps in retention 1 and keeps its state, and deep sleep saves nothing. Deep sleep at tt is carried mostly by GISL of the pull-down pfet. This current flows only while SLP holds the gate of the pull-down pfet at VDD. Retention 1 takes SLP low and is free of it, while retention 0 keeps SLP high. Retention 0 draws 6.84 pW a gate. The retention-1 fall passes its far threshold within 78.3 ns in every drawn gate, inside the step time of 1000 ns.

At ss retention 1 draws 14.6 pW a gate against 15.0 pW in deep sleep, so a block sleeps in retention 1 and keeps its state, and deep sleep saves nothing. Deep sleep at ss is carried mostly by junction leakage of the pull-down pfet. The full supply reverse-biases this junction in every mode, so the three modes lie close together. Retention 0 draws 16.7 pW a gate. The retention-1 fall passes its far threshold within 85.3 ns in every drawn gate, inside the step time of 1000 ns.


## Retention swing

A retention edge passes the far slew threshold within the times above, but then approaches its settled level on subthreshold current alone, at about 0.04 VDD per tenfold of time, and reaches it only after milliseconds. A low output reached 0.30 VDD about 14 us after the input at tt, and a high output 0.70 VDD about 16 us after it at ss, in the template A runs of commit f2273fb. A step time of that length is out of proportion to every other arc, so each template states the level reached at a stated time, with a margin to the worst gate and corner: template A a low of at most 0.37 VDD and a high of at least 0.61 VDD 1 us after the input edge, and template B 0.35 and 0.65 VDD within 5 us (doc/characterisation.md, Retention swing). A block that reads an LPSR output in retention must allow that time at the tt and ss corners; on slow silicon below 100 C the level comes later.
