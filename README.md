# georelax

georelax builds SKY130 sleep-mode standard cells from symbolic sources. A cell source
(`cells/NAME.cell`) names device columns, nets and tracks, and never a coordinate. For each
template the retargeter turns the source and a design-rule table into an x constraint graph,
solves it by longest path (networkx, Bellman-Ford), and draws the polygons with gdstk, together
with a LEF abstract and a layout netlist. Template A abuts `sky130_fd_sc_hd` on the `unithd` site
and is drawn to the kit minimums (`rules/sky130_min.toml`). Template B is a 12-track template on
its own site, `georelax_b` (0.46 by 4.08 um), drawn to the yield rules (`rules/sky130_yield.toml`).
`doc/templates.md` gives both templates side by side. Every signal pin gets an access pad on a
met1 track of the router, reserved in the constraint graph (`doc/cell_format.md`, Pin access).

The cells built so far, with the widths and areas that the build and signoff's lvs report:

| cell | width A | area A | width B | area B | B to A area | status |
|---|---|---|---|---|---|---|
| `lpsr_nand2_1` | 5.06 um (11 sites) | 13.763 um2 | 5.52 um (12 sites) | 22.522 um2 | 1.64 | signoff A passes; every signoff B item passes |
| `lpsr_nor2_1` | 5.06 um (11 sites) | 13.763 um2 | 5.52 um (12 sites) | 22.522 um2 | 1.64 | signoff A passes; every signoff B item passes |
| `keeper_nand2_1` | 5.06 um (11 sites) | 13.763 um2 | 5.52 um (12 sites) | 22.522 um2 | 1.64 | signoff A passes; every signoff B item passes but its high level in deep sleep at ss |
| `header_1` | 3.22 um (7 sites) | 8.758 um2 | 3.22 um (7 sites) | 13.138 um2 | 1.50 | signoff A passes; every signoff B item passes |
| `aobuf_1` | 2.30 um (5 sites) | 6.256 um2 | 2.30 um (5 sites) | 9.384 um2 | 1.50 | signoff A passes; every signoff B item passes |
| `lpsr_inv_1` | 5.06 um (11 sites) | 13.763 um2 | 5.52 um (12 sites) | 22.522 um2 | 1.64 | signoff A passes; every signoff B item passes |
| `tapkapwr_1` | 2.30 um (5 sites) | 6.256 um2 | 2.30 um (5 sites) | 9.384 um2 | 1.50 | drawn checks, bench and the switched region of both blocks pass |
| `inv_1` | | | 1.38 um (3 sites) | 5.630 um2 | | every signoff B item passes |
| `inv_2` | | | 1.84 um (4 sites) | 7.507 um2 | | as `inv_1` |
| `inv_4` | | | 3.22 um (7 sites) | 13.138 um2 | | as `inv_1` |
| `buf_1` | | | 2.30 um (5 sites) | 9.384 um2 | | as `inv_1` |
| `buf_4` | | | 4.14 um (9 sites) | 16.891 um2 | | as `inv_1` |
| `tie_1` | | | 1.84 um (4 sites) | 7.507 um2 | | every signoff B item passes; its one held state is not shown settled |
| `tap_1` | kit tap | | 0.92 um (2 sites) | 3.754 um2 | | drawn checks and yield check pass |
| `fill_1`, `_2`, `_4`, `_8` | kit fills | | 1, 2, 4 and 8 sites | | | drawn checks and yield check pass |

`doc/cells.md` describes the cells, the sizing of the header switch and the figures of the two
benches. Both templates are characterised on the netlists of `signoff extract` (`make
characterise`, `doc/characterisation.md`), with Liberty in `lib/` and Verilog models with specify
delays in `verilog/`. The library is characterised and checked at tt (1.8 V, 25 C) and ss (1.6 V,
100 C) only. On slow silicon at -40 C the LPSR gates fail to evaluate in retention. `signoff run signoff/georelax_a.toml` ends SIGNOFF PASS, and `signoff run
signoff/georelax_b.toml` ends SIGNOFF OPEN, open only on the B keeper's high level in deep sleep at ss
(`signoff/pending`).

In template B every contact and mcon gets a second cut beside it wherever one fits, with li1,
met1 pads and poly pads grown into free room and nothing moved. `python -m georelax.yieldcheck`
(KLayout) checks a GDS against every row of a rule table, one violation a line. `make
yieldcheck` holds every template B cell at zero against the yield table and every template A cell
at zero against the kit table, and prints the counts of template A against the yield table as a
report. The kit table's implant rows (nsd.5a, psd.5a, nsd.7, psd.7) are not among the rules
that signoff's drc checks, so this check and a test on the routed blocks stand in for it there.

`python -m georelax.optimum` solves each cell's constraint graph again with OR-Tools CP-SAT
(one worker, seed 1, at most 200,000 conflicts, and a solve without proof of optimality fails)
and writes `reports/optimum.csv`, with both widths in nm before the round-up to the site. All 25
rows of the report (7 cells in template A, 18 in B) are at the optimum. No source yet leaves an
order of shapes open, so the graphs hold no disjunction and the longest path is already optimal
(review row O1). `make
bench-optimum` prints the time of both solvers for every cell.

Block A (`blocks/A`, picture in `doc/block_a.png`) places every template A cell in four
orientations and is routed by OpenROAD on the sky130hd platform. Logic cells stand between kit
cells. The header and the always-on buffer stand in fixed columns between the tap columns, so
that their met2 straps line up from row to row, and the block's grid carries VIRTPWR and KAPWR
on met4 stripes over them as supplies of their own. Below the ordinary rows a switched region of
one row pair, tapped only by `tapkapwr_1`, holds always-on buffers whose wells are biased from
KAPWR, and signoff's routed LVS keeps KAPWR and VPWR apart. Block B (`blocks/B`,
`doc/block_b.png`) does the same for template B on the project's own platform
(`platforms/georelax_b`), with B fillers beside each cell.

Block dense_b (`blocks/dense_b`, `doc/dense_b.md`) is the density test of template B and places
every B cell: a 16-bit adder and comparator in a sleep domain of LPSR cells, whose sleep pins are
joined by `python -m georelax.sleepjoin`, with inverters and a buffer at the input ports, tie
cells, sixteen headers in two groups and a switched region of always-on buffers. It is placed at
65% of its core on the B platform and routed. In the run of commit 607cba7 on 2 cores it held 382
cells and 108 taps (65.3% before taps, 69.3% with them), detailed routing left 393, 150, 155, 15,
4, 4 and 0 violations, and the wire length was 12,515 um. signoff's routed check judges it in a
run of its own (`signoff/georelax_b_dense.toml`).

Block design_a (`blocks/design_a`, `doc/design_blocks.md`, picture in `doc/design_a.png`) is the
design block of template A: a registered 4-bit ALU whose sleep domain Yosys maps onto the LPSR
gates through the mapping view, between kit flip-flops and the kit's input-isolation cells. It is
placed at 65% of its core on sky130hd, routed, and timed in active mode by OpenSTA at tt and ss
against a clock of 10 ns, and its testbench runs on the RTL and on the mapped netlist. `python -m
georelax.domaincheck` checks the netlist of every synthesized block after synthesis and again on
the routed DEF: no plain-cell input on a sleep-cell output, SLP and SLPB of every sleep instance on
their ports, and every sleep instance with the master it was mapped to. signoff's routed check
judges design_a in a run of its own (`signoff/georelax_a_design.toml`).

| block | template | cells | utilisation | wire length | worst active path, tt | worst active path, ss | run |
|---|---|---|---|---|---|---|---|
| `design_a` | A | 183 and 50 taps | 65.2% (66.7% with taps) | 5,311 um | 4.356 ns | 7.131 ns | e1faefa |
| `dense_b` | B | 382 and 108 taps | 65.3% (69.3% with taps) | 12,515 um | not timed, B has no Liberty yet | not timed | 607cba7 |

Everything that is not met yet, and every part of the specification that is not built yet, is a
row of `signoff/pending`.

## Commands

```
make          # the library, the every-cell blocks, the dense B block, design block A and the characterisation of both templates
make check    # the tests, the yield check, then signoff run on everything just built
```

The first `make` creates a virtual environment in `.venv` from `pyproject.toml` and installs
gdstk, numpy, networkx, OR-Tools, klayout and pytest into it from PyPI. Every Python step of the
build, the tests and the benches runs in that environment, which sees no package from outside it.
`make library` builds only the cells (GDS, LEF, layout netlists, renamed schematics and models).
`make clean` removes `build/` and keeps the environment, and `make distclean` removes both.

The machine must provide the rest: `python3` (3.11 or newer, with `venv`), GNU make, `signoff`,
Magic, Netgen, ngspice, KLayout, OpenROAD with OpenSTA, Yosys and Icarus Verilog, with
`PDK_ROOT` naming the folder that holds the kit (sky130A) and `FLOW_HOME` the `flow` folder of
OpenROAD-flow-scripts, whose sky130hd platform the blocks use. `.ci/run` checks these tools,
runs the two commands above and prints the open items.

## Adding a cell

A cell needs a source `cells/NAME.cell` (doc/cell_format.md), a schematic `cells/NAME.spice` and
a Verilog model `cells/NAME.v`, both written apart from the layout, and an entry in
`cells/functions.toml` with its function, modes and check state. Its stem is added to the `cells`
list of each template table that draws it (`templates/a.toml`, `templates/b.toml`), and its full
name to `[library] cells` of the matching signoff configuration, which a test holds equal to the
template's list. The block generators place every cell of a template, so a row cell enters the
every-cell blocks without further edits. `make lef-commit` then refreshes the committed LEF,
Liberty, Verilog and `reports/optimum.csv`, and its pending row goes.

## Adding a template

A template is a table `templates/NAME.toml` (row height, site, rails, diffusion windows, gate
contact band, router tracks, named tracks, edge clearances, bands, tap and tap distance, each
with its reason) and a rule table in `rules/` with the same row keys as the others. A template
with a site of its own gets a platform folder `platforms/NAME` (site LEF, tap and PDN scripts)
for its block, a signoff configuration `signoff/georelax_NAME.toml` with its locked limits, and a
column in `doc/templates.md`, which `python -m georelax.templatedoc` writes from the tables.

## Sign-off

Sign-off is the machine's `signoff` command, configured in `signoff/georelax_a.toml` and
`signoff/georelax_b.toml`, each of which includes its locked `signoff/LIB.limits.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is a row of
`signoff/pending`, and CI accepts it. The committed LEF files under `lef/` (cells and the `georelax_b`
site) are generated by `python -m georelax.build`, and `doc/templates.md` by
`python -m georelax.templatedoc`. `make lef-commit` refreshes them, and signoff's rebuilt check
holds them equal to a fresh build.

## Layout of the repository

| path | holds |
|---|---|
| `georelax/` | parser, constraint builder, compactor, drawing, LEF and netlist writers, characteriser, Liberty and leakage writers, yield checker, optimum |
| `cells/` | symbolic sources, schematics and Verilog models, one of each per cell, and `functions.toml` |
| `blocks/flow` | block generator, OpenROAD scripts, picture script and make rules, shared by both blocks |
| `blocks/A`, `blocks/B` | each block's template, platform and neighbour cells (`config.mk`) |
| `blocks/dense_b`, `blocks/design_a` | RTL, maps, testbench and `config.mk` of the synthesized blocks |
| `platforms/sky130hd`, `platforms/georelax_b` | the kit's platform as block A takes it, and the template B platform (taps, PDN); site, tap, tap distance and fills are read from the template tables |
| `rules/`, `templates/` | rule tables and template tables |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and timed Verilog views, generated |
| `benches/` | ngspice testbenches that signoff runs as spec rows |
| `signoff/` | signoff configurations, locked limits, `pending` |
| `tests/` | pytest tests, `cases/` for inputs written here, `faults/` for the planted test bugs |
| `reports/` | short generated reports (`optimum.csv`) |
| `doc/` | `design_review.rst` (the review table), `templates.md`, `cell_format.md`, `cells.md`, `characterisation.md`, block pictures |

## CI time

| date | commit | cores | step | wall time |
|---|---|---|---|---|
| 2026-12-19 | bc44fa0 | 8 | `.ci/run` | 21 s |
| 2026-12-19 | bc44fa0 | 2 (`taskset -c 0,1`) | `.ci/run` | 25 s |
| 2026-12-19 | cfcd01e | 8 | `make`, with the environment | 26 s |
| 2026-12-19 | cfcd01e | 8 | `make check` | 10 s |
| 2026-12-19 | 26fd456 | 2 (`taskset -c 0,1`) | `.ci/run`, with block A and both libraries | 103 s |
| 2026-12-19 | 54ef717 | 2 (`taskset -c 0,1`) | `.ci/run`, with block B, the yield check and its faults | 151 s |
| 2026-12-19 | 8c79bba | 2 (`taskset -c 0,1`) | `.ci/run`, with the characterisation of template A | 595 s |
| 2026-12-20 | a8d03a5 | 2 (`taskset -c 0,1`) | `.ci/run`, with held leakage states, the Liberty views and the mapping and path tests | 750 s |
| 2026-12-20 | 25bfcc7 | 2 (`taskset -c 0,1`) | `.ci/run`, with the dense template B block | 1496 s |
| 2026-12-20 | 20a39cb | 2 (`taskset -c 0,1`) | `.ci/run`, with the B header, buffers, inverters and tie cell, the LPSR inverter, the KAPWR tap, the leakage split and the comparison | 2173 s |
| 2026-12-20 | b2898af | 2 (`taskset -c 0,1`) | `.ci/run`, with every B cell in the dense block, template B characterised, the swing reports and pytest on two workers | 2422 s |
| 2026-12-20 | e1faefa | 2 (`taskset -c 4,5`) | `make block-design-a` after `make library`, from synthesis to timing | 239 s |
| 2026-12-20 | ca19fa2 | 2 (`taskset -c 0,1`) | `.ci/run`, with design block A and its signoff run | 2921 s |
| 2026-12-24 | a50bd19 | 2 (`taskset -c 0,1`) | `.ci/run`, with the kit-table check of template A and the implant check of the routed blocks | 1680 s |
| 2026-12-24 | 1ce40a2 | 2 (`taskset -c 0,1`) | `.ci/run`, with nsd.7 and psd.7 in the yield check | 1541 s |

Each run was made from a clean clone with an empty HOME and a `python3` that had none of the
project's packages, so every run includes the installation of the environment. In the run of
a8d03a5 the tests took 166 s of the 750 s, and in the run of 20a39cb 792 s of the 2173 s (the
packed pin-access and path tests run one after another). The other stages were not timed one by
one. The run of 20a39cb shared the machine with other work for its first minutes. In the run of
b2898af the tests took 582 s on two pytest workers, and in the run of ca19fa2 694 s (894 passed,
1 strict xfail). In both runs the machine's other cores carried other work throughout. The run of
a50bd19 had the machine to itself; its tests took 415 s (940 passed, 1 strict xfail).
