# Design blocks

A design block is a synthesized design on one template: RTL written here, mapped by Yosys onto
the library's mapping view, with the SLP and SLPB pins of every sleep instance joined to the
block's sleep ports by `python -m georelax.sleepjoin`, placed at 65% of its core or more, routed,
and timed in active mode with the active views. Its sleep domain holds LPSR cells only
(`lpsr_nand2_1`, `lpsr_nor2_1` and `lpsr_inv_1`), and registers, clock and ports stay outside it on
always-on cells.

Block `design_a` (`blocks/design_a`) is the design block of template A. In template B the dense
block (`doc/dense_b.md`) is to grow into the design block, and its mapping onto a B mapping view,
its testbench and its timing wait for the characterisation of template B.

## Block design_a

A 4-bit ALU sits between two ranks of kit flip-flops (`sky130_fd_sc_hd__dfxtp_1`) on the sky130hd
platform. The operand rank registers `a`, `b` and `op`, the ALU forms the result from the
registered operands, and the result rank registers it one clock later. The ALU is the sleep domain.
Its seven outputs pass the kit's input-isolation cell `sky130_fd_sc_hd__lpflow_inputiso0p_1`
(X = A while SLEEP is low, 0 while it is high) before they reach the result rank.

| port | direction | bits | function |
|---|---|---|---|
| `clk` | input | 1 | clock of both ranks |
| `op` | input | 3 | operation |
| `a`, `b` | input | 4 each | operands |
| `result` | output | 4 | result of the operation |
| `carry` | output | 1 | carry of `op` 0, no borrow of `op` 1, 0 otherwise |
| `lt` | output | 1 | a < b, unsigned |
| `eq` | output | 1 | a = b |
| `ISO` | input | 1 | isolation enable, high holds every ALU output at 0 at the result rank |
| `SLP`, `SLPB` | input | 1 each | sleep controls of every LPSR instance |

| `op` | result |
|---|---|
| 0 | a + b |
| 1 | a - b |
| 2 | a & b |
| 3 | a \| b |
| 4 | a ^ b |
| 5 | ~(a & b) |
| 6 | ~(a \| b) |
| 7 | ~(a ^ b) |

In active mode SLP is 0, SLPB is 1 and ISO is 0. The level above must raise ISO before SLP and SLPB
leave active mode, and lower it only after they have returned and the ALU has settled. A result
registered while ISO is high is 0. The RTL declares SLP and SLPB and does not read them, so that
the RTL and the mapped netlist have the same ports.

The width is 4 bits because detailed routing of the same design at 8 bits (339 cells, 183 sites by
32 rows) took 10 min at a placement density of 0.70 and 13 min at 0.80 on 2 cores, against a share
of about 5 min of CI for this block.

## Mapping

`blocks/flow/synth.tcl` runs `synth -noabc` and then maps the ALU module alone with ABC onto
`lib/georelax_a__tt_025C_1v80_mapping.lib`, whose only cells without `dont_use` are the three LPSR
gates (`BLOCK_design_a_LIBERTY_MAPS` in `blocks/design_a/config.mk`). ABC's default mapper `&nf`
aborts on a library without a usable buffer, and the mapping view's only buffer (`aobuf_1`) is
`dont_use`, so the ABC script ends in the genlib mapper (`map -a`). The rest of the design is then
mapped onto the kit's tt Liberty (`dfflibmap` and `abc`). The netlist is flattened, every constant
would go to a `conb_1` of its own (the design has none), and `python -m georelax.sleepjoin` joins
SLP and SLPB of every LPSR instance to the two ports.

| cell | instances | place |
|---|---|---|
| `georelax_a__lpsr_nor2_1` | 66 | sleep domain |
| `georelax_a__lpsr_nand2_1` | 60 | sleep domain |
| `georelax_a__lpsr_inv_1` | 32 | sleep domain |
| `sky130_fd_sc_hd__dfxtp_1` | 18 | operand and result ranks |
| `sky130_fd_sc_hd__lpflow_inputiso0p_1` | 7 | domain outputs |

## Checks

`python -m georelax.domaincheck` reads a flat Verilog netlist or a routed DEF with the LEF pin
directions of every master. It fails on any input of a cell without sleep pins on a net that a
sleep cell drives, except the isolation cells' data pins that the block lists
(`BLOCK_design_a_ISOLATION`) and the block's ports. It also fails on a sleep instance whose SLP or
SLPB is not on the port of that name, and, given the joined netlist as a reference, on a sleep
instance that the two netlists do not hold with the same master. A netlist it cannot read (a
positional connection, a concatenation, an assign of an expression, a master without pin
directions) fails as well. `make block-design-a` runs it on the joined netlist and again on the
routed DEF, and the dense B block runs it the same way. The flow sets every instance that has SLP
and SLPB to `dont_touch` after it reads the netlist.

`blocks/design_a/testbench.v` runs in Icarus Verilog on the RTL (`tests/test_design_blocks.py`)
and on the mapped netlist with the cells' models (`make block-design-a`, `build/block/design_a/gatesim.log`).
A reference model in the testbench registers the same operands on the same edges, and the outputs
must equal it after every falling clock edge. The operands are the all-zero, all-one, single-bit
and equal cases for every operation, then random values (seed 7), equal in one cycle of five, with
ISO high in one cycle of 16, over 3998 checked cycles. The tests also show that the testbench
fails on a changed comparison, a changed XOR, isolation tied off, and one LPSR NAND2 of the mapped
netlist turned into a NOR2.

## Floorplan and routing

`blocks/flow/core.py` sizes the core for a utilisation of 0.65, the kit's `tapvpwrvgnd_1` taps it
at the platform's distance, and global placement aims at a density of 0.80, which packs the cells
into the lower part of the core (picture in `doc/design_a.png`). Routing uses met1 to
met5, and detailed routing runs with `-or_seed 1` and as many threads as `nproc` gives. The flow
stops on any violation left.

## Timing

`blocks/flow/parasitics.tcl` extracts the routed block with OpenRCX and the platform's
`rcx_patterns.rules`, and `blocks/flow/timing.tcl` times it with OpenSTA at tt and ss, read with
`define_corners`. Each corner reads the active view first and then the kit's Liberty of the same
corner. SLP is 0, SLPB 1 and ISO 0 by case analysis. The clock has a period of 10 ns and is
propagated. The clock port drives the 18 flip-flops without a tree. Every other input has an input
delay of 0, every output an output delay of 0 and a load of 5 fF, and every input port a transition
of 0.1 ns. The run fails on a negative setup or hold slack, a driver without parasitics, or any
finding of `check_setup`.

OpenSTA keeps each library's slew thresholds, 40 and 60% in the georelax views and 20 and 80% in
the kit's Liberty, and rescales a slew where a net joins cells of the two libraries. The Q output of
a flip-flop with a slew of 0.140 ns reaches the LPSR inverter it drives with 0.047 ns, and an LPSR
NOR2 output of 0.043 ns reaches the isolation cell with 0.130 ns. The input transition of the ports
is read in the thresholds of the first library, so the clock pins see a ramp of 0.5 ns from 0 to
100%.

`tests/test_design_blocks.py` simulates the worst setup path of each corner in ngspice, from the
launching clock pin to the capturing D pin, with the netlists of `signoff extract`. Each cell on
the path is a subcircuit, its other inputs are held at the level that passes the edge, and every
other load of a path net is a capacitor of its Liberty pin capacitance plus the net's wire
capacitance from the SPEF. The clock ramp at the launching flip-flop is the slew that OpenSTA gives
its clock pin, scaled to 0 to 100%. The delay from the clock pin to the D pin must agree with
OpenSTA within 10%.

## Figures

Run of commit e1faefa by `taskset -c 4,5 make block-design-a` after `make library`, so `nproc` gave
2 cores, on a machine shared with other work. The path figures come from
`tests/test_design_blocks.py` on the same build.

| figure | value |
|---|---|
| cells | 183 (158 in the sleep domain), 50 taps, 264 fills |
| core | 138 sites by 23 rows (63.48 by 62.56 um) |
| utilisation | 65.2% before taps, 66.7% with taps |
| violations after each iteration | 236, 94, 113, 22, 0 |
| wire length | 5,311 um, 1,544 vias |
| detailed routing | 3 min 43 s elapsed, 3 min 44 s of CPU |
| `make block-design-a` | 3 min 59 s, from synthesis to timing |
| worst setup path, tt | 4.356 ns, slack 5.599 ns |
| worst setup path, ss | 7.131 ns, slack 2.665 ns |
| worst hold slack, tt and ss | 0.047 and 0.087 ns |
| worst path against ngspice | tt 4.355 ns against 4.498 ns (-3.2%), ss 7.130 ns against 7.160 ns (-0.4%) |
| signoff routed LVS | 1,688 devices match |

At both corners the worst setup path starts at the flip-flop of `op[0]`, passes 17 LPSR gates and
one isolation cell, and ends at the flip-flop of `carry`, on 39 report points. The utilisation was counted again from
the routed DEF and the LEF sizes (2,068 cell sites and 50 tap sites in a core of 3,174 sites), and
the 1,688 devices of routed LVS equal the sum over the instance table of the devices in each cell's
schematic (8 in each LPSR gate, 6 in the LPSR inverter, 24 in `dfxtp_1` and 8 in
`lpflow_inputiso0p_1`).
