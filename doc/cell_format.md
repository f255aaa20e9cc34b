# Symbolic cell format

A cell source (`cells/NAME.cell`) is line-oriented text shared by every template. A line holds a
keyword and its words, and `#` starts a comment. No line holds a coordinate.

```
cell inverter_1
pins A Y
supplies VPWR VGND VPB VNB

p  VPWR A/1.00 Y
n  VGND A/0.65 Y
```

| keyword | words | meaning |
|---|---|---|
| `cell` | name | the cell name with its drive, as in `lpsr_nand2_1`; the build prefixes the library |
| `pins` | nets | signal pins; a pin that meets diffusion is an output (a keeper's Y is a gate too), any other an input |
| `supplies` | nets | must name `VPWR` (top rail) and `VGND` (bottom rail), and usually `VPB` and `VNB` |
| `p`, `n` | tokens | the pfet row and the nfet row, one token a column |
| `wire` | net, layer, track | the net's horizontal connection: `met1` or `li1` on a track of the template |
| `pin` | net, layer | the layer that carries the pin, which the template must allow |
| `access` | pin, track, exit | where the router lands on a pin, and which way it leaves (see Pin access) |
| `sites` | count | the least width in sites, for a cell with nothing to compact (fillers) |
| `strap` | net | a vertical met2 strap of that supply over the full row height at the cell's centre, which gets an odd site count so that a mirrored cell keeps the strap on a met2 track; the net must be a supply other than the rails and wells, with a `met1` wire that carries its via |

## Rows

The two rows share one column grid, and each token takes one column.

| token | column holds |
|---|---|
| `NET` | diffusion of that net, contacted unless it is an inner node of a series stack |
| `NET/W` | a gate of that net, W in um; `NET/W<` or `NET/W>` puts its contact left or right of the stripe |
| `.` | nothing in this row |
| `NET!` | a tap on supply NET: an n tap in the p row, a p tap in the n row, filling the row's diffusion window |
| `|` | takes no column: it splits two neighbouring diffusion tokens into separate diffusions |

A cell with taps holds no transistor, and each tap stands alone in its row. The drawing gives
a row of taps the other implant, except for a strip at the row edge that keeps the flipped
neighbour's band whole. The tap stops short of that strip by the larger of its implant's
enclosure (nsd.5a, psd.5a) and the strip's spacing (nsd.7, psd.7), 0.13 um in both rule tables.
A gate must have diffusion on both sides. Two diffusion tokens side by side need a gate or a `|`
between them. All gates in one diffusion have the same width. A column that holds a gate in one
row holds the same gate or `.` in the other, and gates of the same net in one column share one
poly stripe and one gate contact. A template that has no room for two gate contacts in a column
refuses two different gate nets there. An nfet narrower than 0.42 um is a
`sky130_fd_pr__special_nfet_01v8` in the layout netlist, as in the kit's own cells.

## Connections

Each contacted diffusion and each gate contact meets li1 in its column. A net that meets li1 in
more than one column needs a `wire`, and the li1 of each of its columns runs vertically to the
wire's track, with an mcon where the wire is on met1. Contacts of `VPWR` and `VGND` run to their
rails. Contacts of one net in the same column of both rows are joined by one run. The parser
refuses li1 or met1 of two nets that come within spacing in one column, and two nets on one track
whose spans overlap.

## Template A tracks

| track | y (um) |
|---|---|
| `1`, `bottom` | 0.51 |
| `2` | 0.85 |
| `3`, `middle` | 1.19 |
| `4` | 1.53 |
| `5` | 1.87 |
| `6`, `top` | 2.21 |

A met1 wire is 0.14 um wide with a 0.29 by 0.23 um pad at each mcon, so pads on neighbouring
tracks are kept apart in x by the compactor.

## Pin access

The router reaches a li1 pin through an mcon with a 0.29 by 0.23 um met1 pad on one of its
horizontal met1 tracks (template `[router]`, 0.34 um pitch and 0.17 um offset in template A). For
every signal pin that has no met1 wire of its own, the retargeter reserves such a pad over the
pin's li1, stretching the li1 to the track where needed, together with an exit for the router's
wire. The pad and the exit are shapes of the constraint graph with their own x nodes, so other
nets' met1 and mcon keep their spacing from them and the compactor moves columns apart where a pad
needs room. They keep half the met1 spacing from the cell edge and are not drawn.

| exit | reserved |
|---|---|
| `<`, `>` | a 0.14 um stub along the track, left or right of the pad |
| `^`, `v` | the column of the pad up to the neighbouring track above or below |

A pin without an `access` line is reached on the `middle` track with its exit to the left. A pin
with a met1 wire is reached on that wire, which must lie on a router track and is part of the
pin in the LEF. A pad or exit that meets another net's li1 or met1 in its column stops the build
with the file, the line and the pin, and the source must then move the pad or the wire.
