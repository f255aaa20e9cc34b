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
