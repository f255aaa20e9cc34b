# Cells

Every cell is drawn from one symbolic source in `cells/`, with a schematic and a Verilog model
written apart from the layout. The widths and areas of both templates are in the cell table of
the README, and the figures below name the signoff run that measured them.

| cell | function in active mode (SLP = 0, SLPB = 1) | templates |
|---|---|---|
| `lpsr_nand2_1` | Y = !(A & B) | A, B |
| `lpsr_nor2_1` | Y = !(A \| B) | A, B |
| `keeper_nand2_1` | Y = !(A & B), x in every other mode | A, B |
| `header_1` | VIRTPWR joined to VPWR while SLEEP = 0 | A, B |
| `aobuf_1` | X = A, powered from KAPWR | A, B |
| `inv_1`, `inv_2`, `inv_4` | Y = !A | B |
| `buf_1`, `buf_4` | X = A | B |
| `tie_1` | HI = 1, LO = 0 | B |
| `tap_1`, `fill_1` to `fill_8` | well taps and fillers | B (template A uses the kit's) |
| `lpsr_inv_1` | Y = !A | A, B |
| `tapkapwr_1` | nwell tap to KAPWR for switched rows | A, B |

## LPSR gates

The LPSR NAND2 and NOR2 follow the first reference document (LPSR: Novel Low Power State
Retention Technique for CMOS VLSI Design, section 3.1). Each has a pfet gated by SLP in parallel
with an nfet gated by SLPB between VPWR and the virtual supply VP, and the same pair between the
virtual ground VG and VGND. The logic core sits between VP and VG. Deep sleep (SLP = 1,
SLPB = 0) turns all four sleep devices off and leaves Y at x in both models.

## Sleepy-keeper NAND2

The rival follows the same document's section 2. The pull-up holds the SLP pfet beside an nfet
keeper gated by Y, and the pull-down holds the SLPB nfet beside a pfet keeper gated by Y. Both
keepers are 0.42 um wide, so the nfet keeper is an `nfet_01v8` of the least width outside the
special device. Only the active mode has a function in the models.

Only active mode has a function in the keeper's models, so its state retention is judged by its
own testbench (`benches/keeper_retention.sp`). Four instances settle in active mode, enter deep
sleep with their inputs held, and Y is read 10 s later into 5 fF. The three vectors with Y high
must keep Y at 0.6 VDD or more, and A = B = 1, with Y low, at 0.4 VDD or less. Run directly on the
extracted template A netlist at commit 9a2bffe:

| corner | lowest high Y | low Y after 1 ms | low Y after 10 s |
|---|---|---|---|
| tt, 1.80 V, 25 C | 0.964 VDD | 0.077 VDD | 0.292 VDD |
| ss, 1.60 V, 100 C | 0.895 VDD | 0.022 VDD | 0.020 VDD |

At tt the low level drifts up from 0.077 VDD after 1 ms to 0.292 VDD (0.53 V) after 10 s, the
level of the held state in the characterisation, so it holds with 0.11 VDD of margin.

## Header switch

`header_1` holds four 1.00 um fingers of `pfet_01v8_hvt` between VPWR and VIRTPWR, gated by
SLEEP. VIRTPWR leaves the cell on a 0.28 um met2 strap over the middle column, which is the
centre of the cell and lies on a met2 track of the router, and never touches the rails. The cell
has an odd number of sites so that a mirrored instance keeps its strap on the same track.

The switch is sized for the drop of a switched row segment: at 100 uA drawn from VIRTPWR the
drop must stay within 0.18 V, a tenth of the tt supply, at both corners, so the on-resistance
limit is 1.8 kOhm. One finger gives about 4.5 kOhm at tt, and four fingers, the most that the
1.00 um p window and the middle strap take in seven sites, give the figures below. Off leakage
into a grounded VIRTPWR is limited to 50 pA.

| figure | tt, 1.80 V, 25 C | ss, 1.60 V, 100 C | limit |
|---|---|---|---|
| on-resistance at 100 uA | 1116 Ohm | 1582 Ohm | 1800 Ohm |
| off leakage | 6.0 pA | 4.2 pA | 50 pA |

The figures come from the bench `benches/header_switch.sp` on the extracted cell, run by
`signoff run signoff/georelax_a.toml --only lvs,spec`, made on the tree of the commit that adds
this page.

## Always-on buffer

`aobuf_1` is two inverters whose pfet sources are on KAPWR, a 0.28 um met2 strap over the
middle column. The pfet bodies stay on VPB, the row's nwell, and the cell has no tap, because a
tap to KAPWR would join KAPWR to VPWR through the nwell and the row's tap cells (design review
row 5). A row whose VPWR is switched must therefore have its nwell tapped to the always-on supply
by the block.

The bench `benches/aobuf_kapwr.sp` drives KAPWR and VPWR from separate sources, holds VPWR at
0 V with the nwell at KAPWR, and switches A.

| figure | tt | ss | limit |
|---|---|---|---|
| X high, as a share of KAPWR | 1.00 | 1.00 | at least 0.9 |
| X low, as a share of KAPWR | 0.00 | 0.00 | at most 0.1 |
| A to X rising, into 5 fF | 0.104 ns | 0.148 ns | at most 0.5 ns |
| A to X falling, into 5 fF | 0.108 ns | 0.152 ns | at most 0.5 ns |

The same signoff run measured these.

## Header and always-on buffer in template B

Both cells are built in template B from the same sources as in template A. They keep their
seven and five sites, and each strap is 0.30 um wide (the B strap width) at the centre of the
cell, which lies on the vertical met2 track of the `georelax_b` site. Each strap carries two via1
cuts, one above the other inside the strap, as the yield table asks for a second via wherever one
fits. The strap never grows sideways for a second cut, so it keeps its spacing to the
neighbouring met2 tracks. The 1.20 um p window of template B would take wider header fingers, but
the source keeps 1.00 um, so the switch is the same in both templates.

The two benches run on the extracted B cells as well, with the limits of template A. The figures
below were measured by `signoff run signoff/georelax_b.toml` on the cells of the commit that adds
this section.

| figure | tt | ss | limit |
|---|---|---|---|
| header on-resistance at 100 uA | 1116 Ohm | 1582 Ohm | 1800 Ohm |
| header off leakage | 6.0 pA | 4.5 pA | 50 pA |
| aobuf X high, as a share of KAPWR | 1.00 | 1.00 | at least 0.9 |
| aobuf X low, as a share of KAPWR | 0.00 | 0.00 | at most 0.1 |
| aobuf A to X rising, into 5 fF | 0.109 ns | 0.156 ns | at most 0.5 ns |
| aobuf A to X falling, into 5 fF | 0.115 ns | 0.162 ns | at most 0.5 ns |

## Inverters, buffers and tie cell

These cells exist in template B only. The device widths are those of the kit's `inv_1`, `inv_2`,
`inv_4`, `buf_1` and `buf_4`, and stronger drives are built from fingers in parallel. All fingers
of a row lie in one diffusion, where neighbouring fingers share a source on the rail or a drain on
the output. The gate contacts of `inv_2`, `inv_4` and the `buf_4` output stage stand on the
source side of their stripes, away from the output's li1.

| cell | pfet_01v8_hvt | nfet_01v8 | wiring |
|---|---|---|---|
| `inv_1` | 1 x 1.00 um | 1 x 0.65 um | Y reached on the bottom track, A on the middle track |
| `inv_2` | 2 x 1.00 um | 2 x 0.65 um | one Y column between the fingers, A on met1 |
| `inv_4` | 4 x 1.00 um | 4 x 0.65 um | A on met1 over the gate band, Y on met1 on track 5 |
| `buf_1` | 2 x 0.79 um | 2 x 0.52 um | one device of each kind per stage, n1 on met1 |
| `buf_4` | 1 + 4 x 1.00 um | 1 + 4 x 0.65 um | an input stage and four output fingers, with n1 and X on met1 |
| `tie_1` | 1 x 0.42 um | 1 x 0.42 um | HI and LO on li1 |

The tie cell drives each output through a transistor of its own, so no input of a block is joined
straight to a rail. The pfet pulls HI up to VPWR with its gate on LO, and the nfet pulls LO down to
VGND with its gate on HI. The pair has one stable state. From power-up, with both outputs at 0 V,
the pfet is on, HI rises and turns the nfet on, which holds LO low. Signoff's logic check starts
the cell from that state (`start` in `signoff/georelax_b.toml`), because the cell has no
input to step. The nfet is 0.42 um wide, the least width of `nfet_01v8`, so it is not a
`special_nfet_01v8`.

A source that does not fit a template stops the build with the file, the template and the
reason. For example, `inv_1` with a 1.20 um pfet builds in template B and fails in template A,
whose p window is 1.00 um.

## LPSR inverter

`lpsr_inv_1` puts the leakage-control devices of the LPSR NAND2, at the same sizes, around one
logic stage, so that logic in a sleep domain can be built from LPSR cells only. Its models give
Y = !A in active mode and in both retention modes, and x in deep sleep.

| device | gate | between | kind | width |
|---|---|---|---|---|
| pull-up, pfet | SLP | VPWR and VP | `pfet_01v8_hvt` | 1.00 um |
| pull-up, nfet | SLPB | VPWR and VP | `special_nfet_01v8` | 0.36 um |
| logic, pfet | A | VP and Y | `pfet_01v8_hvt` | 1.00 um |
| logic, nfet | A | Y and VG | `nfet_01v8` | 0.65 um |
| pull-down, nfet | SLPB | VG and VGND | `nfet_01v8` | 0.65 um |
| pull-down, pfet | SLP | VG and VGND | `pfet_01v8_hvt` | 1.00 um |

Y meets diffusion in one column of both rows and needs no wire, and the pull-up pfet stands in a
diffusion of its own beyond a break. The four sleep devices set the width, so the cell takes 11
sites (5.06 um, 13.763 um2) in template A and 12 sites (5.52 um, 22.522 um2) in template B, as the
NAND2 does.

### Retention edges

In retention 1 the low output rises towards a pfet threshold, and in retention 0 the high output
falls by about an nfet threshold, so each retention edge slows as it nears its level. The bench
`benches/lpsr_inv_retention.sp` holds the opposite state for 1 us, switches A in 50 ps and times
Y into 5 fF against the library thresholds (delay at 50%, slew between 40 and 60% of VDD), from
the input's 50% point.

| edge | threshold | A, tt | A, ss | B, tt | B, ss |
|---|---|---|---|---|---|
| retention 1, Y falls | 60% | 3.65 ns | 9.61 ns | 3.71 ns | 9.76 ns |
| retention 1, Y falls | 50% | 5.92 ns | 14.2 ns | 6.07 ns | 14.6 ns |
| retention 1, Y falls | 40% | 61.1 ns | 66.6 ns | 64.0 ns | 69.5 ns |
| retention 0, Y rises | 40% | 3.83 ns | 22.9 ns | 3.85 ns | 22.9 ns |
| retention 0, Y rises | 50% | 5.33 ns | 33.5 ns | 5.41 ns | 33.9 ns |
| retention 0, Y rises | 60% | 10.3 ns | 188 ns | 10.6 ns | 197 ns |

Every edge passes the far threshold well within the 1000 ns step that the signoff `levels` of the
LPSR gates allow. Two spec rows hold Y past half the supply 50 ns after the input edge, as for the
NAND2 (0.41 and 0.55 of VDD at ss in template A, the worst corner).

### Sleep domain

An LPSR output in retention or deep sleep rests between the rails, and a plain gate that it
drives turns both of its devices on. The bench `benches/sleep_domain.sp` holds an LPSR NAND2 in
each mode at its settled operating point and lets it drive `lpsr_inv_1` and, beside it, a plain
inverter with the devices of the inverter's logic stage (a 1.00 um `pfet_01v8_hvt` and a 0.65 um
`nfet_01v8` with their sources on the rails). Each load has its own VPWR and VPB sources, and the
table gives the supply current of each in template A.

| mode | NAND2 output, tt | `lpsr_inv_1`, tt | plain, tt | NAND2 output, ss | `lpsr_inv_1`, ss | plain, ss |
|---|---|---|---|---|---|---|
| active, A = B = 1 | 0.00 VDD | 0.12 pA | 0.12 pA | 0.00 VDD | 11.1 pA | 2.8 pA |
| retention 1, A = B = 1 | 0.218 VDD | 0.040 pA | 2988 pA | 0.037 VDD | 8.8 pA | 9.8 pA |
| retention 0, A = 0 | 0.828 VDD | 3.2 pA | 43 pA | 0.766 VDD | 11.9 pA | 2601 pA |
| deep sleep, A = B = 1 | 0.308 VDD | 1.5 pA | 163,000 pA | 0.031 VDD | 9.1 pA | 8.1 pA |

Wherever the driving level stands well inside the rails, the plain inverter draws orders of
magnitude more than `lpsr_inv_1`: 7.5 x 10^4 times in retention 1 and 1.1 x 10^5 times in deep
sleep at tt, and 220 times in retention 0 at ss. At ss the retention-1 and deep-sleep levels lie
within 0.06 V of ground, and both loads draw about 9 pA of junction leakage. The LPSR inverter's
current stays at its own leakage in every mode, because its sleep devices let VG rise and VP fall
until the stage turns off. Its spec rows allow 30 pA in each sleep mode, about three times the
most it draws (11.9 pA, retention 0 at ss) and a hundredth of the plain inverter's current in
retention 1 at tt. Template B gives the figures of `lpsr_inv_1` within 7% (at most 12.7 pA,
retention 0 at ss) and those of the plain inverter within 10%.

## KAPWR tap

`tapkapwr_1` holds an n tap to KAPWR in the p row and a p tap to VGND in the n row, with no
device. KAPWR leaves the cell on a met2 strap over the middle column, as in the always-on buffer
(0.28 um in template A, 0.30 um with two via1 cuts in template B), and the VPWR rail only passes
through. The cell takes five sites (2.30 um), so that its strap lies 1.15 um from the left edge.
`tapcell` puts the first tap of a row 13.8 um into the core, beside the kit grid's met4 stripe at
13.57 um, whose via stacks on the rails would come within 0.01 um of the strap of a three-site
cell. The taps of template A keep their swapped implant and their diffusion 0.04 um back from the
gate band, so that the implant keeps 0.38 um (nsd.2, psd.2) from the same implant in the other
row of a neighbour, as the kit's `tapvpwrvgnd_1` does. Template B needs no setback. At the row
edge the swapped implant ends where the flipped neighbour's band, of the opposite implant, begins
(0.19 um from the edge in template A). Each tap keeps the larger of its implant's enclosure
(0.125 um, nsd.5a and psd.5a) and the opposite implant's spacing (0.13 um, nsd.7 and psd.7) from
that edge. In template A the taps stop at 0.32 and 2.40 um, as in the kit's
`tapvpwrvgnd_1`, where the diffusion window would take them to 0.235 and 2.485 um. In template B
the window already leaves them 0.14 um inside it. signoff's drc checks none of the four rows, so
`make yieldcheck` holds every template A cell to the kit table, which has all four, and a test
holds the routed blocks to them.

### Where it may stand

A row's nwell is one piece with the nwell of the row flipped about their shared VPWR rail (the
kit's `inv_1` draws its nwell 0.19 um past the row edge), and it runs the whole length of both
rows. A `tapkapwr_1` and an ordinary tap 14 um apart in one such piece are joined by about
4.7 kOhm of nwell. With VPWR switched off about 0.4 mA flows through each such pair, and with
both supplies on they are silently one net (design review row 32).

`tapkapwr_1` may therefore stand only in a switched region made of whole nwell pieces, that is of
whole row pairs over the full row length. The region is tapped by OpenROAD's tapcell tool with
`tapkapwr_1` as its master and holds no ordinary tap, and the VPB pin of every cell in it is on
KAPWR.

### In the every-cell blocks

The block generator adds one such region below the rows of the cells under test in both blocks:
the bottom row pair, whose rows share a VPWR rail. The flow sets the region's rows aside while
the platform's tap script taps the other rows, then sets the other rows aside and runs
OpenROAD's `place_tapcells` with `tapkapwr_1` as master at the template's tap distance, because
the `tapcell` command first removes every tap already placed. The four always-on buffers stand
in the region in two strap columns, and the VPB pins of every cell in the region are joined to
KAPWR. A met3 stripe along each row of the region, at the height of the straps, joins them with a
via stack on each tap, runs through the via stacks of the buffers' KAPWR columns and is a pin of
the block's KAPWR port. The rails of the region stay on VPWR, because the blocks have no
switched supply. The flow stops if an ordinary tap stands in the region, if a region tap stands
outside it, or if a strap meets another net.

Signoff's routed LVS compares every transistor body with the block's netlist, so a well that
joined KAPWR to VPWR fails as a short. Block A routed with one `tapvpwrvgnd_1` placed in the
region by an edited copy of the flow script gave "the ports kapwr and vpwr are shorted", and
without it both blocks pass.

### Bench

The bench `benches/kapwr_tap.sp` places `tapkapwr_1`, `aobuf_1` and `lpsr_nand2_1` in one row
with VPWR at 0 V and KAPWR at VDD. No source drives the row's nwell. It reaches KAPWR only through
the tap and a 4.7 kOhm resistor that stands for the nwell from the tap to the cells. The NAND2 is
in deep sleep and takes X on A. VPB dips at each edge of X, when the buffer's drains couple into
the well, and settles at KAPWR again within the run.

| figure | A, tt | A, ss | B, tt | B, ss | limit |
|---|---|---|---|---|---|
| VPB settled, as a share of KAPWR | 1.00 | 1.00 | 1.00 | 1.00 | at least 0.99 |
| least VPB over the run, as a share of KAPWR | 0.951 | 0.948 | 0.952 | 0.952 | at least 0.9 |
| X high, as a share of KAPWR | 1.00 | 1.00 | 1.00 | 1.00 | at least 0.9 |
| X low, as a share of KAPWR | 0.00 | 0.00 | 0.00 | 0.00 | at most 0.1 |
| A to X rising | 0.112 ns | 0.166 ns | 0.119 ns | 0.176 ns | at most 0.5 ns |
| A to X falling | 0.113 ns | 0.161 ns | 0.121 ns | 0.172 ns | at most 0.5 ns |

The figures of this section and of the LPSR inverter come from `signoff run
signoff/georelax_a.toml` and `signoff run signoff/georelax_b.toml` on the commit that adds them.
