# Characterisation

`python -m georelax.characterise` runs one ngspice session for each cell and corner on the
netlist that `signoff extract` writes, with the kit's combined models and gmin = 1e-17, the value
that signoff's `[spice] options` also sets. Each session runs single-threaded in its own folder
(`build/char/CORNER/CELL`), and sessions run in parallel up to the core count. One session gives
every figure of the cell at its corner: the leakage and output level of every input vector in
every mode in its held state (see Leakage), again at gmin = 1e-18, the charge on every input, and
the delay, slew and energy tables of every arc. `make characterise` runs the sessions for template A
and the kit's nand2_1 and nor2_1, then writes the Liberty files (`python -m georelax.liberty`),
the Verilog models with specify delays from the tt tables (`python -m georelax.specify`) and the
leakage report `build/reports/leakage_georelax_a.csv` (`python -m georelax.leakage`). The Liberty
files in `lib/` and the models in `verilog/` are committed, and signoff's rebuilt check holds them
equal to the ones just built.

## Thresholds and grids

Liberty thresholds hold for the whole library, so every arc, active or retention, uses the same
ones: delays at 50% of VDD, slews between 40 and 60%. Every edge of every mode crosses them at
both corners, and an edge that ends on or short of the far threshold stops the session with the
cell and arc named. The input is a straight ramp, so its full length is five times the slew index.

| arcs | input slew, 40 to 60% (ns) | load (pF) |
|---|---|---|
| active mode | 0.01, 0.03, 0.08, 0.2, 0.5 | 0.0005, 0.002, 0.006, 0.015, 0.04 |
| retention modes | 0.01, 0.08, 0.5 | 0.0005, 0.002, 0.006 |

Before the grid of an arc is run, a probe edge at the slowest slew and largest load finds the time
at which the output passes the far threshold. Each grid point then runs for three times that time,
from the operating point of its start state. Internal energy is the supply energy over that window,
less the leakage of the two states over the window and, on a rising output, less the load's C V^2.

The window of a retention arc is up to 660 ns long, while a slow retention edge reaches half the
supply within 0.3 to 2 ns of the input and then creeps on subthreshold current, so a step that
suits the window puts the 50% point on the knee of the edge. The window is therefore run first,
with a largest step of a 1000th of its length. It gives the level at which the output ends and the
times of its 50% and far crossings, counted from the start of the input ramp. An edge run that ends
at three times the 50% time, with a step of a 2000th of its length, times the near threshold and
the 50% point, and the far threshold too where the window puts it in the first two thirds of that
run. Otherwise a far run that ends at three times the far time, with a step of a 4000th of its
length, times the far threshold. The supply and input charges are integrated in the last of these
runs up to its end, and in the window after it. The edge and far runs are cut at the length of the
window, and every run starts from the same operating point. Each run ends a whole number of steps
after the input's last corner, because ngspice aborts a run whose steps stop a rounding error short
of its end.

Halving every step moves the delay, slew and energy of the slow retention-0 edge of the NAND2
(template A, ss, 0.08 ns, 0.5 fF, with the grid cut to that point) by less than 1%
(`tests/test_retention_step.py`). The internal energy of the slow retention edges is not converged
at these steps. Dividing every step by four in a run of the sessions of the template A NAND2 at
commit 83bce61 moved the energy of the retention-1 fall, a small figure of -0.4 to -1.5 fJ, by up
to 28%, and that of the retention-0 rise by about 5%, while its delays moved by less than 1% and
its slews by less than 0.6%.

## Modes in Liberty

| mode | SLP | SLPB | LPSR gates | sleepy-keeper NAND2 |
|---|---|---|---|---|
| active | 0 | 1 | function, arcs with `when` on the mode and the side input | function, arcs |
| retention 1 | 0 | 0 | function, arcs of their own | `x_function` |
| retention 0 | 1 | 1 | function, arcs of their own | `x_function` |
| deep sleep | 1 | 0 | `x_function : "SLP & !SLPB"` | `x_function` |

The header is a `coarse_grain` switch cell whose VIRTPWR is an `internal_power` pg_pin with
`switch_function : "SLEEP"` and `pg_function : "VPWR"`. The always-on buffer's pins relate to
KAPWR, a `backup_power` pg_pin.

## Views

`python -m georelax.liberty` writes three files for each corner in one run, from the same session
results. The full file is the one that signoff judges. The two views hold only the active mode
(SLP = 0 and SLPB = 1, or a cell without sleep pins): its arcs and its leakage states, with
`cell_leakage_power` as their mean. `tests/test_views.py` holds every arc, table and leakage state
of a view equal to the full file's with the active `when`, and finds no retention arc in it.

| file | holds | used for |
|---|---|---|
| `lib/georelax_a__tt_025C_1v80.lib`, `lib/georelax_a__ss_100C_1v60.lib` | every mode | signoff |
| `lib/georelax_a__CORNER_mapping.lib` | the active mode, without SLP and SLPB, so the LPSR gates are plain NAND2 and NOR2 | synthesis (Yosys and ABC) |
| `lib/georelax_a__CORNER_active.lib` | the active mode, with SLP and SLPB and the `when` of each arc | placement and timing (OpenSTA and OpenROAD) |

Two views are needed because mapping and timing want opposite things. ABC counts SLP and SLPB as
inputs, so it finds no NAND2 or NOR2 in a cell that has them. `read_lib` warns so for the full
file with and without `x_function`, and mapping onto the kit and the active view stops on an
assertion in ABC. The `when` of the arcs and `x_function` make no difference to ABC. OpenSTA and
OpenROAD drop the SLP and SLPB connections of a netlist whose cells have no such pins (STA-0201,
"port SLP not found", and ORD-2001), so the timing view must keep them.

In both views keeper_nand2_1, aobuf_1 and header_1 carry `dont_use : true`, which ABC and
OpenROAD's resizer both honour. With the active view, the resizer's `report_equiv_cells` lists no
other cell for lpsr_nand2_1 or aobuf_1. With the full file it groups keeper_nand2_1 with
lpsr_nand2_1, and aobuf_1 with the kit's lpflow_clkbufkapwr cells. The tap of template A is the
kit's tapvpwrvgnd_1, which has no Liberty cell, so neither tool can use it.

### Mapping

A design is mapped onto the kit's Liberty together with the mapping view of the same corner. ABC
refuses a library of fewer than three cell classes, and the mapping view has two. With only the
kit's nand and nor cells kept out, ABC maps `tests/cases/adder4.v` onto xnor2, xor2, maj3 and
and2 and uses no LPSR gate. `tests/test_views.py` therefore keeps out every kit family but inv,
buf, clkinv and clkbuf, by glob (`-dont_use sky130_fd_sc_hd__a21oi_*` and so on), and the adder
maps onto 10 lpsr_nand2_1, 22 lpsr_nor2_1 and 11 clkinv_1 at tt. The kit cells are named by
family, because named one by one they leave ABC a kit library of two classes, which it refuses.

After mapping, `python -m georelax.sleepjoin NETLIST --out JOINED` connects SLP and SLPB of every
instance of a sleep cell (`sleep` in `cells/functions.toml`) to the input ports SLP and SLPB of
the top module, and adds the ports where they are missing (`--slp` and `--slpb` name other
nets). It stops, naming the instance, at an instance connected by position, one whose sleep pin
is already on another net, or one below the top module, so the netlist must be flat.

### Timing a path

OpenSTA takes `set_input_transition` in the slew thresholds of the library it reads first, so the
view is read before the kit's Liberty, whose slews run from 20 to 80%. With the full file and
`set_case_analysis` on SLP and SLPB, OpenSTA still takes the slew of a retention arc onto the
output, and lpsr_nand2_1 into the kit's inv_1 comes out at 14.8 ns (tt) and 40.4 ns (ss).

`tests/test_views.py` times that path (A to Y, B = 1, into inv_1, into 2 fF, 0.03 ns at the
input) with the active views under `define_corners tt ss`, and compares it with ngspice on the
two netlists of `signoff extract`, with a ramp of the same slew. The test requires 10% on every
edge:

| corner | y rises, OpenSTA | y rises, ngspice | y falls, OpenSTA | y falls, ngspice |
|---|---|---|---|---|
| tt | 0.116 ns (-11.2%) | 0.131 ns | 0.171 ns (+1.3%) | 0.169 ns |
| ss | 0.182 ns (-10.9%) | 0.205 ns | 0.262 ns (+7.3%) | 0.244 ns |

The rising edge misses the bound in the inverter. The stage of lpsr_nand2_1 is within 4% of
ngspice at both corners. At tt the kit's inv_1 table gives 42.6 ps, where the extracted inv_1
takes 50.2 ps on a ramp of the same 20 to 80% slew and 59.5 ps behind the real output of the
NAND2, whose slow tail a slew cannot describe. The test stays in as an expected failure, and the
miss stands in `signoff/pending` as `georelax:views:path_rise`.

## Retention swing

In retention 1 the low output of an LPSR gate is held through the pull-down pfet, which passes a
low only down to about its threshold, and in retention 0 the high output is held through the
pull-up nfet, which passes a high only up to about VDD less its threshold. The settled levels, as
shares of VDD, come from the held state of every vector of the mode (the sessions of commit
f2273fb):

| cell | corner | retention 1, low | retention 0, high |
|---|---|---|---|
| lpsr_nand2_1 | tt, 1.80 V, 25 C | 0.212 | 0.827 to 0.863 |
| lpsr_nand2_1 | ss, 1.60 V, 100 C | 0.029 | 0.766 to 0.949 |
| lpsr_nor2_1 | tt | 0.196 to 0.203 | 0.817 |
| lpsr_nor2_1 | ss | 0.027 to 0.051 | 0.761 |
| lpsr_inv_1 | tt | 0.209 | 0.828 |
| lpsr_inv_1 | ss | 0.112 | 0.938 |

The edges reach these levels only after milliseconds. Once past the far slew threshold, the
output is driven by subthreshold current and gains about 0.04 VDD for each tenfold of time. In
20 us ngspice transients of each edge of the extracted cells at commit f2273fb into 6 fF, which CI
does not repeat, a low output reached 0.30 VDD only 14 us after the input at tt, and a high output
reached 0.70 VDD 16 us after it at ss. A step time of
that length is out of proportion to every other arc of the library, so the swing stated to
signoff is the level reached 1 us after the input edge:

| | stated | worst at 1 us (bench `lpsr_swing`, 6 fF) | margin |
|---|---|---|---|
| highest low, retention 1 | 0.37 VDD | 0.345 VDD (lpsr_nor2_1, tt) | 0.025 VDD |
| lowest high, retention 0 | 0.61 VDD | 0.635 VDD (lpsr_nor2_1, ss) | 0.025 VDD |

The `levels` of the three LPSR gates in `signoff/georelax_a.toml` hold this swing with `step_ns =
1000`, and six spec rows on the bench `lpsr_swing` hold each gate's level 1 us after the edge at tt
and ss. A block that reads an LPSR output in retention must therefore allow 1 us for the level
at the tt and ss corners; on slow silicon below 100 C the level comes later. The level goes on
improving while the block sleeps.

## Delay against the kit

Active-mode delay from A at an input slew of 0.03 ns and a load of 2 fF, from the sessions of
commit 83bce61:

| cell | tt, A rises | tt, A falls | ss, A rises | ss, A falls |
|---|---|---|---|---|
| lpsr_nand2_1 | 72.0 ps | 122.3 ps | 110.4 ps | 166.9 ps |
| keeper_nand2_1 | 87.5 ps | 151.2 ps | 136.0 ps | 208.6 ps |
| sky130_fd_sc_hd__nand2_1 | 54.9 ps | 75.7 ps | 78.9 ps | 93.3 ps |
| lpsr_nor2_1 | 67.6 ps | 179.3 ps | 95.6 ps | 259.9 ps |
| sky130_fd_sc_hd__nor2_1 | 50.0 ps | 119.7 ps | 68.7 ps | 163.6 ps |
| aobuf_1 | 89.9 ps | 109.4 ps | 128.0 ps | 147.5 ps |

## Leakage

Every leakage state is a held state, reached as a circuit reaches it. The inputs are applied in
active mode, then SLP and SLPB switch to the mode 1 ns later, and a transient (Gear integration)
runs for 30 ms. The operating point is then solved with `.nodeset` on the output and every
internal node at its value at the end of that entry, at gmin = 1e-17 and again at 1e-18. It is
solved a third time from the voltages 3 ms into the entry, and a state whose power moves by more
than 1% between the two start points is unsettled. An unsettled state is reported without a
number, it has no `leakage_power` group in Liberty, and `make characterise` fails unless
`signoff/pending` has the row `georelax:held:CELL/CORNER/MODE/VECTOR` with its reason. An
operating point that ngspice reaches only by gmin stepping, source stepping or its transient
fallback is refused as well, because those methods start again from zero and lose the held state.

One state of each cell (`check` in `cells/functions.toml`) also runs as a transient of 10 s from
the same entry. Its supply power must move by at most 1% over the second half, and the operating
point must agree with it within 5%.

| cell | check state | 10 s transient, tt | operating point, tt |
|---|---|---|---|
| keeper_nand2_1 | deep sleep, A=1 B=0 | 3.597 pW | 3.594 pW |
| lpsr_nand2_1 | deep sleep, A=1 B=1 | 2.755 pW | 2.755 pW |
| lpsr_nor2_1 | deep sleep, A=0 B=0 | 2.749 pW | 2.749 pW |

The sleepy keeper is bistable in deep sleep. With A=1 B=0 a plain `.op` finds Y at 0.38 VDD and
0.019 pW, while the state entered from active mode holds Y at 1.77 V and draws 3.59 pW. An entry
shorter than about 1 ms leaves the nodes where Newton finds a third solution (Y at 1.24 V, 0.094
pW), which is why the entry is 30 ms long. Against the plain operating points used before commit
7ee0420, only two states changed by more than 0.5%, both of the keeper at tt:

| keeper_nand2_1, deep sleep | plain `.op` | held | Y, held |
|---|---|---|---|
| A=0 B=1 | 0.020 pW | 2.95 pW | 1.74 V |
| A=1 B=0 | 0.019 pW | 3.59 pW | 1.77 V |

The retention and deep-sleep states of both LPSR gates, and every state at ss, moved by less than
0.5%, and their output levels by less than 2 mV.

A state that moves by more than 5% between the two gmin values is reported as unresolved. Before
commit 7ee0420 the check at 1e-18 ran at 1e-17, because ngspice's `reset` restores the deck's
options and the check's `option gmin` stood before it, so every state was reported as moving by
0.00%. The option now follows each `reset`. In the sessions of 7ee0420 the largest movement of a
state above 0.01 pW is 2.9% (keeper, deep sleep, A=0 B=1, tt), and the header's on state (about
1e-4 pW, with VIRTPWR held at VDD) is unresolved at both corners.

A worst or least vector is named only where its lead over the next one is more than 1% of the
larger and more than the gmin movement of either. Otherwise the vectors are reported as tied. The
1% floor keeps solver noise from naming a vector: the keeper's retention-1 states at tt lie
within 0.005% of each other, and the deep-sleep states of the LPSR NAND2 at tt within 0.2%.

The kit gates' leakage from the sessions of commit 7ee0420 is given beside the kit's own Liberty
as context only, because that Liberty was made with other models (leakage in pW):

| cell, vector | tt, this bench | tt, kit Liberty | ss, this bench | ss, kit Liberty |
|---|---|---|---|---|
| nand2_1, A=1 B=1 | 5.41 | 7.94 | 3.20 | 8046 |
| nand2_1, A=0 B=0 | 0.018 | 0.030 | 3.42 | 41.4 |
| nor2_1, A=0 B=0 | 0.41 | 0.55 | 10.4 | 1103 |
| nor2_1, A=1 B=1 | 2.70 | 0.30 | 3.50 | 339 |

## Leakage split

At every held state the session also records the BSIM4 quantities of every device (`id`, `vds`,
`ibd`, `ibs`, `igidl`, `igisl`, `igs`, `igd`, `igb`, `igcs`, `igcd`, `isub`) and the current and
voltage of every supply. `python -m georelax.split` turns them into the current that enters each
terminal of each device, split into channel, GIDL, GISL, junction, gate and substrate current.
ngspice gives a pfet's quantities in the nfet's sense, and gives `id` from the device's own drain,
which is the netlist's source where `vds` is negative. GIDL, GISL and the junction currents stay
with the netlist's terminals. These conventions were read off single devices at tt and ss, where
the terminal currents of the voltage sources equal the sums of the parts to 0.1%.

The parts are checked as a current balance at each supply net, counting only the device
terminals on that net, so a current through a series path is counted once. In the sessions of
the LPSR NAND2 every supply net whose current is above 0.1 pA balances within 0.1%. Below about
0.01 pA the nodes' gmin currents (1e-17 S each) show, and the balance is off by up to 3%. A plain
sum over the devices reads 4.0 times the supply current in active mode with A = B = 1 at tt,
because the GIDL of the pull-up pfets runs on through the pull-down stack. The junction part is
also checked against a second simulation: at ss in deep sleep with A = B = 1, the junctions of the
pull-down sleep pfet carry 6.65 pW of 14.07 pW, and the same netlist with that device's junction
areas and perimeters set to zero draws 6.36 pW less.

`reports/leakage_split_georelax_a.csv` names, for each cell, corner and mode, the device and
mechanism that carry the largest share of the supply power in the worst held state (the largest
where the vectors tie). Parallel fingers of one device are counted together. At tt the LPSR
gates' deep sleep is set by GISL of the pull-down sleep pfet (98%), and at ss by the junctions of
the same device (about 40%).

## Against the kit

`reports/comparison_georelax_a.md`, written by `python -m georelax.compare` from the sessions,
sets the LPSR NAND2 and NOR2 and the sleepy keeper beside nand2_1 and nor2_1 in every mode at tt
and ss: held-state leakage (average and worst), active delay from A, the internal energy of A
rising plus A falling, and area, each with its ratio to the kit gate. A test holds its area to
the site count, the mean of its mode averages to the Liberty's `cell_leakage_power`, and its
energy to the Liberty's tables at the same grid point.

The first reference document gives, at 90 nm and 1.1 V, a sleep average of 3.19E-10 W for its
LPSR NAND and 1.0385E-09 W for its sleepy keeper. These are context only and no pass mark, and
the ordering they show (LPSR below the keeper) is checked on this library's own bench in the
comparison.

## Checks of the method

`tests/test_characterise.py` runs a session on a made-up cell (an ideal follower into 1 kOhm and
the session's load) and compares its delay and slew with the closed form of a first-order
low-pass driven by a ramp, within 0.5%. It also compares one active delay and one retention-1
delay of the extracted LPSR NAND2 with a deck written by hand apart from the characteriser, within
2%. Signoff's arcs check simulates every table again at one grid point.

## Template B

`make characterise` runs the twelve template B cells that `cells/functions.toml` describes
through the same sessions as template A, on the netlists of `signoff extract
signoff/georelax_b.toml`: one session per cell and corner, 24 in all. The kit gates are not run
again. `reports/comparison_georelax_b.md` compares the B sleep gates with the kit gates of the
template A sessions, and `reports/cost_georelax_b.md` compares every cell of both templates with
its template A twin. Both templates go through one recipe of the Makefile, and `make lef-commit`
refreshes the committed B views.

| file | holds |
|---|---|
| `lib/georelax_b__tt_025C_1v80.lib`, `lib/georelax_b__ss_100C_1v60.lib` | the full files, which signoff judges |
| `lib/georelax_b__CORNER_active.lib`, `lib/georelax_b__CORNER_mapping.lib` | the active and mapping views |
| `verilog/georelax_b__*.v` | models with specify delays from the tt tables |
| `reports/leakage_split_georelax_b.csv` | device and mechanism of each mode's worst held state |
| `reports/swing_georelax_b.csv` | the retention edges of the LPSR gates (see Retention swing) |
| `reports/comparison_georelax_b.md`, `reports/cost_georelax_b.md` | against the kit gates and against template A |

In both views the inverters, buffers and tie cell carry no `dont_use`, so synthesis and the
resizer may use them. As in template A, the keeper, the always-on buffer and the header do.

The figures of this section come from the sessions of commit e242977. The times below are those
of the run of commit 5cb819c, with two workers (`make characterise CHAR_WORKERS=2` under `taskset
-c 4,5`) while a CI run used two other cores of the machine:

| step | sessions | wall time |
|---|---|---|
| template A and the kit gates | 16 | 11 min 43 s |
| template B | 24 | 11 min 50 s |

Each time runs from the start of the extraction to the last report of the template. No grid was
cut for template B.

Every session of that run solved its held states from both start points (the check of review
row C2, which until commit a8988e9 started both solves from the end of the entry). No state of
either template moves by more than 0.6% between the two. Two held states of template B are not
shown settled and stand in `signoff/pending`, so Liberty has no leakage group for them:

| cell | corner | state | reason |
|---|---|---|---|
| keeper_nand2_1 | tt | retention 0, A=0 B=0 | from the voltages 3 ms into the entry, the operating point needs gmin stepping (0.01900 against 0.01901 pW) |
| tie_1 | tt and ss | its only state | 1.2e-17 W, which is the gmin current of HI, while the 10 s transient wanders between -3.4e-17 and 5.4e-17 W |

The tie cell therefore has no `cell_leakage_power`.

### Retention swing

The settled output levels of the extracted B LPSR gates, as shares of VDD, from the held state of
every vector of the mode (the sessions of commit e242977):

| cell | corner | retention 1, low | retention 0, high |
|---|---|---|---|
| lpsr_nand2_1 | tt, 1.80 V, 25 C | 0.218 | 0.828 to 0.863 |
| lpsr_nand2_1 | ss, 1.60 V, 100 C | 0.034 | 0.768 to 0.958 |
| lpsr_nor2_1 | tt | 0.203 to 0.209 | 0.817 |
| lpsr_nor2_1 | ss | 0.031 to 0.074 | 0.757 |
| lpsr_inv_1 | tt | 0.209 | 0.828 |
| lpsr_inv_1 | ss | 0.086 | 0.944 |

Each session of an LPSR gate also runs the slow edge of every retention arc (the falling output in
retention 1, the rising one in retention 0) from the opposite output, at an input slew of 0.08 ns
into 6 fF, the largest load of the retention grid, and samples the output up to 30 ms after the
input. `python -m georelax.swing` writes the samples to `reports/swing_georelax_b.csv` and stops
where the 30 ms sample differs from the held level of the same vector by more than 0.01 VDD, so
the two simulations of each settled level agree. Past the first 100 ns the edges move by only
about 0.04 VDD per decade of time. The slowest edge of all arcs at each sample:

| edge | corner | 100 ns | 1 us | 3 us | 30 us | 1 ms | 30 ms |
|---|---|---|---|---|---|---|---|
| retention 1, highest low | tt | 0.384 | 0.337 | 0.317 | 0.281 | 0.237 | 0.218 |
| retention 1, highest low | ss | 0.382 | 0.320 | 0.297 | 0.248 | 0.170 | 0.086 |
| retention 0, lowest high | tt | 0.666 | 0.703 | 0.720 | 0.756 | 0.801 | 0.817 |
| retention 0, lowest high | ss | 0.522 | 0.648 | 0.671 | 0.721 | 0.757 | 0.757 |

The swing stated to signoff for the three B LPSR gates is a low output at most 0.35 VDD and a
high output at least 0.65 VDD, within a step of 5000 ns (`levels` and `step_ns` in
`signoff/georelax_b.toml` and `signoff/georelax_b_dense.toml`). The stated low lies 0.132 VDD
above the highest settled low (lpsr_nand2_1 at tt), and the stated high 0.107 VDD below the
lowest settled high (lpsr_nor2_1 at ss). Every edge passes both levels 3 us after the input, at
the tt and ss corners only, into 6 fF. `tests/test_swing.py` holds the configurations to the report with a
margin of 0.1 VDD to the settled levels, and signoff's logic check passes on the three gates at
tt and ss with this swing.

### Retention-1 slews at ss

With the pull-down sleep pfet at 0.55 um (commit 51c4393), the retention-1 fall of the B LPSR
NAND2 and NOR2 at ss passed 40% of VDD on a slow tail, where the output moved by about 0.5 mV per
ns into 6 fF, and the 40 to 60% slew turned on a few mV of the tail. The tables gave 124.7 ns at 6
fF and 68.6 ns at 0.5 fF, and signoff's arcs check read 112.4 and 61.7 ns, 11% less, against its
bound of 5%. A replay of the check's own deck in ngspice, with the crossings read by linear
interpolation, gave 123.1 and 67.8 ns. Template A failed the same items, and the pfet is back at
1.00 um in both templates (review row C4).

### Sleepy keeper

The B keeper does not hold Y high in deep sleep at ss: signoff's bench reads 0.48 VDD 10 s after
the entry, against a limit of 0.6 VDD, and the held state with A=0 B=1 sits at 0.485 VDD. Its
leakage split shows no current in the nfet keeper, because the keeper's gate (Y) and source (VP)
are at the same voltage. Y is therefore held by junction leakage alone. The p+ junctions on Y and
VP, inside the VPWR nwell, pull it up. The n+ junctions of Y and n1 and the off nfet of A pull it
down. In template A the balance lies at 0.895 VDD. The yield spacing of template B makes the n1
diffusion between the stacked nfets 24% larger (0.166 against 0.133 um2) and the drain of Y's
nfet 13% larger (0.195 against 0.172 um2), and the balance falls to 0.485 VDD. The same B netlist
with the junction areas and perimeters of template A on these two nfets holds 0.92 VDD
(`tests/test_keeper_cause.py`). The miss stands in `signoff/pending` as
`georelax_b:spec:keeper_holds_high`. At tt the B keeper holds 0.945 VDD.

### Cost of template B

`reports/cost_georelax_b.md` gives every figure of a B cell as a ratio to its template A twin.
Area costs most. The row is 4.08 um high against 2.72 um, a factor of 1.5 on every cell, and the
yield spacings widen the compacted LPSR NAND2 from 4.775 to 5.210 um, past the 11 sites of
template A, so the two-input gates and the LPSR inverter take 12 sites and cost 1.64. The header
and the always-on buffer keep their site counts and cost 1.50. The second cuts and the wider
enclosures lengthen the diffusions: the summed source and drain area of the extracted LPSR NAND2
is 12% larger on its nfets and 16% larger on its pfets. Junction leakage sets the leakage at ss,
100 C, where the B cells leak 2 to 12% more in every mode, while at tt, where GISL and channel
current set it, they stay within 1% of template A (the keeper's deep sleep, 10% lower on average,
is the exception). The larger junctions and wires also raise the internal energy of A by 8 to 16%
and the active delay by 2 to 5%.
