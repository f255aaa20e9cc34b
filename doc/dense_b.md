# Dense block of template B

Block dense_b is the density test of template B, and it places every B cell. A 16-bit adder and
one slice of a cascadable 16-bit comparator form a sleep domain of LPSR cells
(`georelax_b__lpsr_nand2_1`, `lpsr_nor2_1` and `lpsr_inv_1`, with `keeper_nand2_1` in the
comparator). Around it stand the always-on cells: inverters and a buffer at the input ports, tie
cells for the comparator's cascade inputs, sixteen header switches in two groups, and a switched
region whose always-on buffers carry the headers' enable and acknowledge. The block is placed at
65% of its core on `platforms/georelax_b` with B taps, KAPWR taps and B fills, and routed by the
shared flow in `blocks/flow`. `make block-dense-b` builds it, and `signoff run
signoff/georelax_b_dense.toml` judges it: DRC and LVS of the routed GDS, and every B cell, all of
which the configuration lists, used as now drawn. `tests/test_dense_b.py` reads the routed DEF and
fails when a B cell with a function is missing from it.

## Ports

| port | direction | bits | function |
|---|---|---|---|
| `a`, `b` | input | 16 each | operands |
| `cin` | input | 1 | carry in |
| `sum` | output | 16 | low 16 bits of a + b + cin |
| `cout` | output | 1 | carry out |
| `lt` | output | 1 | a < b, unsigned |
| `eq` | output | 1 | a = b |
| `SLEEP` | input | 1 | header enable, high turns both header groups off |
| `SLEEP_ACK` | output | 1 | `SLEEP` as the second header group receives it |
| `SLP`, `SLPB` | input | 1 each | sleep controls of every sleep-domain instance, added by `python -m georelax.sleepjoin` |
| `VIRTPWR` | supply | | output of the headers, a met4 stripe over the header column, for the level above |
| `KAPWR` | supply | | always-on supply of the switched region's buffers and nwell |

No bench simulates the block. It serves as a load for routing and LVS.

## Sleep domain

`blocks/dense_b/dense_b.v` holds the adder (`dense_b_add`) and the comparator slice
(`dense_b_compare`), which Yosys maps onto LPSR cells and keepers, and a sleep-domain output drives
only sleep-cell inputs and the output ports. A plain cell on an LPSR output in retention would draw nanoamperes
(Cells, Sleep domain), so the outputs leave the block unbuffered and the level above isolates
them. `make block-dense-b` runs `python -m georelax.domaincheck` (`doc/design_blocks.md`) on the
joined netlist and again on the routed DEF, and the test `test_no_plain_cell_reads_a_sleep_cell_output`
holds the routed netlist to the same rule.

The comparator is the lowest slice of a chain, so its cascade inputs are constants (`lt_in` 0 and
`eq_in` 1). Synthesis gives each constant bit a `tie_1` of its own, and no input is joined straight
to a rail.

## Always-on cells

The operands enter through `inv_2`, and the adder and comparator take them inverted (`a_n`, `b_n`)
and undo the inversion in their own RTL, where ABC folds it into the gates. Each operand bit then
drives three to six sleep-domain inputs. `cin` enters through `buf_1`.

The headers stand in one column and switch VPWR onto VIRTPWR in two groups of eight. The enable
passes an always-on buffer, drives the first group, and reaches the second group through an
inverter pair, so that the groups switch one after the other. A second always-on buffer returns it
as `SLEEP_ACK`. Both always-on buffers stand in the switched region and are supplied from KAPWR.

| net | driver | loads |
|---|---|---|
| `a_n`, `b_n` (32) | `inv_2` each | 3 to 6 sleep-domain inputs |
| carry in | `buf_1` | 3 sleep-domain inputs |
| cascade inputs (2) | `tie_1` each | 1 sleep-domain input |
| enable after the region | `aobuf_1` | `buf_4` |
| first group | `buf_4` | 8 headers and `inv_1` |
| between | `inv_1` | `inv_4` |
| second group | `inv_4` | 8 headers and the second `aobuf_1` |

A header's gate is 4.00 um of `pfet_01v8_hvt`, so each group loads its driver with 32 um of gate,
about five times the 6.6 um input of `inv_4`. The output stage of `buf_4` has the devices of
`inv_4`.

## Mapping

Template B has no Liberty yet, so the design is mapped through Yosys's simple gates.
`blocks/flow/synth.tcl` runs `synth -noabc` and `abc -g cmos2`, which leaves NAND, NOR and NOT
gates in each module. The comparator is mapped first with `blocks/dense_b/keeper_map.v`, which
makes its NAND gates `keeper_nand2_1`, and `blocks/dense_b/map.v` maps the rest onto
`lpsr_nand2_1`, `lpsr_nor2_1` and `lpsr_inv_1`. The netlist is then flattened, every constant is
mapped onto `tie_1` (`BLOCK_dense_b_TIE` in `blocks/dense_b/config.mk`), and `python -m
georelax.sleepjoin` joins SLP and SLPB of every sleep instance to the two ports.

The port inverters, the buffers and the header chain are instantiated in the RTL and pass synthesis
as black boxes. The headers carry `(* keep *)`, because a cell without an output is removed
otherwise.

| cell | instances | place |
|---|---|---|
| `lpsr_nor2_1` | 138 | sleep domain |
| `lpsr_inv_1` | 82 | sleep domain |
| `keeper_nand2_1` | 55 | sleep domain, comparator |
| `lpsr_nand2_1` | 51 | sleep domain, adder |
| `inv_2` | 32 | input ports |
| `header_1` | 16 | header column |
| `aobuf_1` | 2 | switched region |
| `tie_1` | 2 | comparator's cascade inputs |
| `buf_1` | 1 | `cin` |
| `buf_4`, `inv_1`, `inv_4` | 1 each | header chain |
| `tap_1` | 94 | placed by the flow |
| `tapkapwr_1` | 14 | switched region, placed by the flow |
| `fill_1`, `fill_2`, `fill_4`, `fill_8` | 138, 126, 112, 142 | placed by the flow |

## Floorplan and routing

`blocks/flow/core.py` sizes a near-square core from the cell area and the utilisation of
`blocks/dense_b/config.mk` (0.65): 238 sites by 27 rows, 109.48 by 110.16 um. The bottom row pair
is the switched region (`BLOCK_dense_b_SWITCHED`), tapped by `tapkapwr_1` alone. Its two `aobuf_1`
stand in one strap column, and the headers in another column in 16 of the 25 rows above, evenly
apart and group by group. Both columns stand between two tap columns, and the flow puts a met4
stripe over each (KAPWR and VIRTPWR) and a KAPWR met3 stripe along each row of the region.

A placement blockage keeps global and detailed placement out of the region, which holds its taps,
its buffers and fills only, so the rows above it are filled more densely than the core as a whole.
Global placement aims at a density of 0.80, and the B fills close every gap after detailed
placement. Routing uses met1 to met5, detailed routing runs with `-or_seed 1` and as many threads
as `nproc` gives, and the flow stops on any violation left.

## Repeated violations

The block's first netlist held the B NAND2, NOR2 and keeper only (328 cells, 232 sites by 26
rows). Its first run (commit 3e4068b, with the cells as they were) left 828, 539 and 563
violations after iterations 0, 1 and 2, every one on a B cell. They repeat at a few places in each
cell's own frame. The table gives the places in R0 (um) and the count of iteration 2 in that run
and in a run of the same netlist and core with the cells of commit 25bfcc7. The fixes are in the
cell sources and the LEF writer. The second cut of every contact and mcon is kept, and `make
yieldcheck` holds every B cell at zero.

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

In the run of commit 607cba7, which places every B cell, iteration 3 left 15 violations and the
two guide-tile iterations after it left 4, all met1 shorts at one place. A vertical met1 jog of
the net on A of one `lpsr_inv_1` (placed MX) crossed the SLP wire of the same cell, which runs
along track 1.19 from 0.755 to 3.965 um, at 2.46 to 2.60 by 1.11 to 1.27 um in the cell's R0
frame. The stubborn-tile iteration cleared it, so the cell is unchanged. The place was read from
the per-iteration DRC reports of a second run of the same netlist and placement, made with a local
copy of the flow whose detailed routing adds `-drc_report_iter_step 1`. That run ended the same
way, at zero violations.

## Figures

Run of commit 607cba7 by `taskset -c 6,7 make block-dense-b` after `make library`, so `nproc`
gave 2 cores. The machine was shared with other work (load average 5 to 7 on its 8 cores), and
detailed routing got about one core of CPU. The same tree, run once before it was committed, ended
with the same violation counts, wire length and vias in 13 min 20 s (detailed routing 11 min
40 s elapsed, 15 min 6 s of CPU).

| figure | value |
|---|---|
| cells | 382 (326 in the sleep domain), 108 taps (94 `tap_1`, 14 `tapkapwr_1`), 518 fills |
| core | 238 sites by 27 rows (109.48 by 110.16 um) |
| utilisation | 65.3% before taps, 69.3% with taps, 70.3% outside the switched region |
| violations after each iteration | 393, 150, 155, 15, then 4 and 4 (met1 shorts) in two guide-tile iterations, 0 after the stubborn-tile iteration |
| wire length | 12,515 um, 2,921 vias |
| detailed routing | 16 min 16 s elapsed, 16 min 12 s of CPU |
| `make block-dense-b` | 17 min 48 s, from synthesis to the merged GDS |
| signoff routed LVS | 2,672 devices match |

The utilisation was checked by hand from the instance table and the cells' site counts (4,194 cell
sites, 258 tap sites and 10 sites of always-on buffers in a core of 6,426 sites, 5,950 of them
outside the region). The 2,672 devices of routed LVS equal the sum over the instance table of the
devices in each cell's schematic.

The block of 328 cells that came before, at commit 51c4393 with the narrowed pull-down pfet of the
LPSR NAND2 and NOR2, routed as in the run of commit 25bfcc7 (313, 114, 95 and 0 violations,
12,530 um and 2,802 vias).
