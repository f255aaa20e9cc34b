# Dense block of template B

Block dense_b is the density test of the template B logic cells. It holds a 16-bit adder and a
16-bit comparator (`blocks/dense_b/dense_b.v`), mapped onto `georelax_b__lpsr_nand2_1`,
`georelax_b__lpsr_nor2_1` and `georelax_b__keeper_nand2_1` only, placed at 65% of its core on
`platforms/georelax_b` with B taps and B fills, and routed by the shared flow in `blocks/flow`.
`make block-dense-b` builds it, and `signoff run signoff/georelax_b_dense.toml` judges it: DRC and
LVS of the routed GDS, and every B row cell that the configuration lists used as now drawn. The
configuration lists the cells that the block places. The cells added to template B after it (the
B header, always-on buffer, inverters, buffers, tie cell, LPSR inverter and KAPWR tap) are not in
the block yet, and `signoff/pending` says so.

## Ports

| port | direction | bits | function |
|---|---|---|---|
| `a`, `b` | input | 16 each | operands |
| `cin` | input | 1 | carry in |
| `sum` | output | 16 | low 16 bits of a + b + cin |
| `cout` | output | 1 | carry out |
| `lt` | output | 1 | a < b, unsigned |
| `eq` | output | 1 | a = b |
| `SLP`, `SLPB` | input | 1 each | sleep controls of every instance, added by `python -m georelax.sleepjoin` |

No bench simulates the block. It serves as a load for routing and LVS.

## Mapping

Template B has no Liberty yet, so the design is mapped through Yosys's simple gates and not
through the template A mapping view. `blocks/flow/synth.tcl` runs `synth -noabc` and `abc -g
cmos2`, which leaves NAND, NOR and NOT gates, and replaces each through a techmap file.
`blocks/dense_b/map.v` maps NAND onto lpsr_nand2_1, NOR onto lpsr_nor2_1 and NOT onto lpsr_nand2_1
with both inputs joined, because B has no inverter yet. The comparator module is mapped first with
`blocks/dense_b/keeper_map.v`, which makes its NAND gates keeper_nand2_1, so that every B logic
cell is placed. The netlist is then flattened, and `python -m georelax.sleepjoin` joins SLP and
SLPB of every instance to the two ports.

| cell | instances |
|---|---|
| lpsr_nand2_1 | 125, of which 77 are inverters |
| keeper_nand2_1 | 48 |
| lpsr_nor2_1 | 155 |
| tap_1 | 98, placed by the flow |

## Floorplan and routing

`blocks/flow/core.py` sizes a near-square core from the cell area and the utilisation of
`blocks/dense_b/config.mk` (0.65): 232 sites by 26 rows, 106.72 by 106.08 um. The cells take
65.3% of it, and 68.5% with the taps. Global placement aims at a density of 0.80, and the B fills
close every gap after detailed placement. Routing uses met1 to met5, detailed routing runs with
`-or_seed 1` and as many threads as `nproc` gives, and the flow stops on any violation left.

## Repeated violations

The first run (commit 3e4068b, with the cells as they were) routed the same netlist and core and
left 828, 539 and 563 violations after iterations 0, 1 and 2, every one on a B cell. They repeat at
a few places in each cell's own frame. The table gives the places in R0 (um) and the count of
iteration 2 in that run and in a run of the same netlist and core with the cells of commit 25bfcc7.
The second cut of every contact and mcon is kept, and `make yieldcheck` holds every B cell at zero.

| # | cell | place | before | after | cause | fix |
|---|---|---|---|---|---|---|
| 1 | lpsr_nand2_1, keeper_nand2_1 | SLP pads, (0.95, 1.00) and (3.90, 1.00), and (3.90, 1.40) in the keeper | 89 | 1 | A second mcon beside the first along track 1.19 was enclosed by 0.07 um across the track, so the pad grew to 0.31 um high and came within the router's 0.14 um of tracks 0.85 and 1.53. | `cuts.py` gives a grown met1 pad the paired enclosure along its track (0.25 um high), and of the places where a second cut fits it takes the one whose met1 takes the least router track. |
| 2 | lpsr_nor2_1 | VG pads, x 1.15, 1.95 and 3.55 at y 1.65 and 2.45 | 110 | 0 | VG's mcons lie in the gate band with gate li1 on both sides, so the second cuts stand above them. The pads ran from 1.715 to 2.415 um and spoiled tracks 1.53 and 2.55. | The pads end 0.04 um beyond the cuts (1.745 to 2.385 um), which frees track 1.53. Track 2.55 is still 0.045 um too near, so `lef.py` blocks it over each pad, and global routing no longer counts it. |
| 3 | lpsr_nor2_1 | SLPB pads, (1.55, 0.85) and (4.75, 0.85) | 57 | 10 | SLPB's second mcons fit only above track 0.51, so the pin's pads cover track 0.85 and come within 0.045 um of track 1.19. Other nets crossed them. | Track 1.19 is blocked over the pads in the LEF. Track 0.85 stays covered by the pin. |
| 4 | lpsr_nor2_1 | Y across SLP, x 1.60 to 3.20 at y 2.90 | 29 | 0 | Y's li1 ran along track 5 under SLP's met1 wire. The router reached Y on track 2.55 between VG pads and crossed SLP with a met1 jog. | The source puts SLP on the track `sleep_p` and VP on `output_p`, and reaches Y on `output_p`. In B these are 3.57 and 2.89 um, so no met1 covers Y's li1. In A they are the old tracks 5 and 6, so the template A NOR2 and its Liberty do not change. |
| 5 | lpsr_nor2_1 | A and B vias, x 2.20 to 3.35 at y 1.20 to 1.55 | 114 | 23 | A and B are reached on track 1.19 with their exits towards each other and Y's li1 between them. The router's via pads on tracks 1.19 and 1.53 came within spacing of each other and of VG's pads. | Track 1.53 is free after fix 2. The rest is cleared by the router. |
| 6 | lpsr_nor2_1 | (3.80, 1.85) | 19 | 9 | A router wire end on the middle track 0.125 um from the end of VG's pad. | None of its own. The router clears it. |
| 7 | lpsr_nor2_1 | SLP pad in column 1, (0.75, 2.70), after fix 4 (0.75, 3.00) | 33 | 5 | The second mcon of SLP in column 1 stands off its track, and its pad came within spacing of the next track but one (2.55 um, then 2.89 um after fix 4). | Ends of 0.04 um and the LEF blockage of that track over the pad. |
| 8 | lpsr_nand2_1, keeper_nand2_1 | VP pads on track 2.89 | 19 | 0 | As in row 1, for VP's pads of 0.31 um on track 2.89. | As in rows 1 and 2. |
| 9 | lpsr_nand2_1, keeper_nand2_1 | (3.15, 1.85) | 28 | 18 | B's li1 centre lies 0.34 um right of the met2 track at 2.99 um, so a via1 there and the via on B leave 0.02 to 0.035 um of met1 between their pads on the middle track, a notch of one net. | None. The router clears it by iteration 3. |

The other places held 65 violations before and 29 after, none more than five times. The track
blockages are written as met1 obstructions of the LEF, for every router track that a cell's met1
comes within 0.14 um of without covering it, over the length of that shape (template `[router]`
values). They are not drawn, and each one stands where the kit's rules forbid a wire anyway.

## Figures

Run of commit 25bfcc7 in a fresh clone by `.ci/run` under `taskset -c 0,1`, so `nproc` gave 2
cores. A run of commit ee6957d, whose B cells are the same, ended the same way on 8 cores, with the
same wire length and vias.

| figure | value |
|---|---|
| cells | 328 logic cells and 98 taps |
| core | 232 sites by 26 rows (106.72 by 106.08 um) |
| utilisation | 65.3% before taps, 68.5% with taps |
| violations after each iteration | 313, 114, 95, 0 |
| wire length | 12,530 um, 2,802 vias |
| detailed routing | 10 min 51 s elapsed, 11 min 9 s of CPU, 2 cores |

Before the LEF blockages (commit 6efa7dc), the same block ended at zero after 406, 193, 153, 11
and 0 violations, in 9 min 22 s of detailed routing on 8 cores.
