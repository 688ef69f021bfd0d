# WHISK

WHISK is a cell retargeter for SKY130, written in Tcl for Magic 8.3, and the
two standard-cell libraries it makes. Cells are painted by Magic Tcl scripts
in whisk_sc8t, a source template of 2.72 um rows that abut sky130_fd_sc_hd.
WHISK rebuilds them in whisk_sc7t, a dense template of 2.38 um rows. Pull-ups
are pfet_01v8_hvt and pull-downs nfet_01v8 throughout, because the libraries
serve leakage studies as well as blocks.

The libraries are characterised by our own ngspice runs and judged by the
`signoff` command. Today whisk_sc8t holds its three static central cells,
inv_1, nand2_1 and aoi21_1, with their layout, schematic, LEF, Liberty,
Verilog and datasheet views, and a synthesised block routed from them.
`signoff run signoff/whisk_sc8t.toml` passes on them. The domino cells
dinv_1 and dnand2_1 and their clock driver dclkdrv_1 are drawn, with their
layout, schematic and LEF views, and `signoff run
signoff/whisk_sc8t_domino.toml` judges them with inv_1 at the corners of
the domino supply domain (tt 0.75 V 25 C, ss 0.68 V 100 C). The domino
cells are judged at these two points alone. A slow die below 100 C and a
fast die lie outside them, and the drawn cells fail there. Their Liberty,
Verilog and datasheets are not written yet. What the plan holds beyond
that is listed in `signoff/pending`. Every cell draws the device
widths of its hd peer. `reports/drive_hd.rst` and `reports/compare_hd.rst`
compare their delay, slew, energy and leakage with those peers, each
extracted and simulated on our own bench.

## Set-up

```
make          # builds every library's views, characterises them, routes the block, writes the study reports
make test     # unit tests, the build, every signoff run, the studies, the checkout check, then the pending list
```

Every target writes under `build/`, which git ignores, and leaves the
committed files alone. `make test` records the state of the checkout before
its first stage, and its last stage runs `make` on the finished build and
fails if a tracked file has changed or an untracked file has appeared since
(`tests/checkout.sh`).

`.ci/run` installs the Debian and PyPI packages that these use and then runs
`make test`. The machine must also provide Magic, Netgen, ngspice, KLayout,
OpenROAD, Yosys, the sky130A kit in `$PDK_ROOT` and OpenROAD-flow-scripts in
`$FLOW_HOME`.

## Sign-off

The project needs the `signoff` tool. It builds nothing and judges what the
build wrote, from the configurations in `signoff/`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
on the pending list, `signoff/pending`, which also names every cell, row and
fault of the plan that is not built yet. No release is cut while that list
holds a row.

The locked limits in `signoff/*.limits.toml` are the specification's and are
never edited here.

## Layout of the repository

| folder | contents |
|---|---|
| `templates/` | row templates, `sc8t.tcl` (source) and `sc7t.tcl` (dense) |
| `whisk/` | paint helpers, template reader, Magic build driver, cell-table and ngspice helpers, the width rule and dense schematic writer (`schematic.tcl`) |
| `cells/` | the cell table `cells.tcl`, and per cell its paint script and CDL |
| `char/` | the characteriser, the Liberty, Verilog and datasheet writers, and the layout picture script |
| `libs/` | committed views, one folder a library (`mag`, `cdl`, `lef`, `lib`, `verilog/static`, `doc/static`) |
| `platform/` | our OpenROAD-flow-scripts platform files |
| `block/` | the test block's RTL, its flow configuration, the row-cell chain writer and the master check |
| `studies/` | the drive comparison and the kit comparison with the hd peers (`make compare-drive`, `make compare`), and the domino operating-point study (`make domino`) |
| `benches/` | SPICE testbenches of the domino study, plain decks that signoff's `[[bench]]` can run |
| `signoff/` | configurations, locked limits and the pending list |
| `doc/` | design notes and the design review table |
| `reports/` | short committed reports |
| `tests/` | tcltest and pytest suites, `cases/`, `fixtures/` and the planted faults of signoff's configurations (`faults/`) |

`make views` copies the built views into `libs/` and the built study reports
from `build/reports/` into `reports/`, for a commit.

`make char` characterises every cell at every corner of
`signoff/static.limits.toml` (tt 1.80 V 25 C and ss 1.60 V 100 C). Each
(cell, corner) is its own target, which extracts the cell with `signoff
extract` and runs its ngspice sessions in
`build/whisk_sc8t/char/CORNER/CELL/`: one finds the largest load, the load
into which the cell's slowest edge reaches 1.5 ns, and one runs every table
point and leakage state. A cell with an input edge that moves no output runs
a third session between them, the still benches, at the 5 input slews and
the least load. Its energies go on the input pin, one `internal_power` group
for each side vector that keeps the output still. inv_1 has no such edge, so
its input pin has none, as in the kit's inv_1. The Liberty writer then
writes one library a corner (`build/whisk_sc8t/lib/whisk_sc8t__tt_025C_1v80.lib` and
`..._ss_100C_1v60.lib`), and the Verilog writer takes its path delays from
the tt library into `verilog/static/`. Tables are 5 input slews (10 ps to
1.5 ns) by 5 loads (0.5 fF to the largest load), with the kit's units and
thresholds.

`make sc7t-cdl` writes the dense schematic of every `cells/CELL/CELL.cdl`
into `build/whisk_sc7t/cdl/whisk_sc7t__CELL.cdl` with `whisk/schematic.tcl`.
Each device keeps its name, nodes and L, and takes its model and W from the
width rule (WHISK architecture, section "Width rule"), which scales W by the
ratio of the two templates' band heights. `make views` copies them into
`libs/whisk_sc7t/cdl/`, and a unit test holds the copies equal to a fresh
run.

`make datasheet` writes a datasheet of each cell from the two Liberty files
and the LEF into `build/whisk_sc8t/doc/static/`, one reStructuredText file a
cell with its pins, size, and the delay, transition, energy, input
capacitance, input energy and leakage at both corners. `make pictures` draws
each cell's GDS with the kit's KLayout layer properties into
`build/whisk_sc8t/pictures/`. The pictures are not committed.

`make block` routes the static test block, an 8-bit adder and comparator
(`block/rtl/addcmp8.v`), with OpenROAD-flow-scripts on our platform
`platform/sc8t/`. Yosys maps the RTL onto the tt Liberty alone. The equal
flag runs through a chain of one instance of every cell of `SC8T_CELLS`,
written by `block/rowcells.tcl`, so the block holds every row cell whether
synthesis picks it or not. `block/masters.tcl` then fails on any master that
is not ours, other than the kit's tap and fill cells, and on any row cell
that the block lacks. The flow's timing report, with the worst path against
a 10 ns virtual clock, is `build/block/sc8t/reports/sc8t/addcmp8/base/6_finish.rpt`.

`make compare-drive` writes `build/reports/drive_hd.rst`. Every ratio of ours
over the peer's above 1.10 in it must stand in `signoff/pending` under its
`drive:` key, and a `drive:` row whose ratio is back within 1.10 must go, or
the target fails. The `rebuilt` check of signoff holds the committed views
equal to a fresh build.

`make compare` writes `build/reports/compare_hd.rst`, which sets the area,
delay, transition, energy, input-pin energy and leakage of each static cell
beside its hd peer at tt and ss. The peer is extracted by `signoff extract` and characterised by
`char/char.tcl` on the grid of our cell, one target a peer and corner in
`build/sky130_fd_sc_hd/char/CORNER/CELL/`, and the kit's own Liberty stands
beside it as a second column.

The domino cells dinv_1, dnand2_1 and dclkdrv_1 are painted like the
static cells and built by `make sc8t`. `signoff/whisk_sc8t_domino.toml`
judges them with inv_1, the inter-stage inverter, at the corners of
`signoff/domino.limits.toml`. Its `hold`, `one_input` and `chain` benches
are `benches/domino_hold.sp`, `benches/domino_one_input.sp` and
`benches/domino_chain.sp`, which signoff runs on the netlists it extracts,
with CLKN from the extracted dclkdrv_1 at sixteen gates. The hold and
one-input rows fail. A gate with its inputs low discharges Y when the other
gates on its driver evaluate or when it is alone there, and dnand2_1 falls
with one input high (`doc/domino.rst`, section Hold beside other gates).
The domino cells are therefore not fit for a block yet, and the rows stand
in `signoff/pending`. Two planted faults in `tests/faults/` check that lvs
sees the size of C_i and that the hold row sees dinv_1's keeper, which
shows nothing until that row passes.

`make domino` runs the domino operating-point study on the source and
dense schematics of dinv_1 and dnand2_1, with CLKN from dclkdrv_1
(`doc/domino.rst`). Each bench of `benches/domino_*.sp` but the one-input
bench runs at the chosen
supply of each corner (tt 0.75 V 25 C, ss 0.68 V 100 C), with the cells'
CDLs and once more with the keeper devices removed, and the hold, arrival
and chain benches also at 0.30 V. The chain runs once more at the fanout
step past the cell table's. Each run is one target in
`build/studies/domino/POINT/SCHEMATIC/VARIANT/BENCH/`, where SCHEMATIC is
sc8t or sc7t. `studies/domino.tcl report` writes `build/reports/domino.rst`
and fails on any criterion of the plan unmet at the chosen supplies that
has no `domino:` row in `signoff/pending`, on such a row whose criterion is
met, on a chain past the stated fanout that still meets its criterion, and
on an arrival window in the cell table that differs from the one measured.
`make domino-sweep` runs the same benches from 0.30 V to 1.00 V at both
corners, in steps of 10 mV from 0.50 to 0.80 V and of 50 mV elsewhere, and
the chain at 2 to 32 gates on one driver, and writes
`build/reports/domino_sweep.rst`.
CI leaves the sweep out, so `reports/domino_sweep.rst` is copied from a run
of `make domino-sweep`. It names the commit it ran at and a digest of the
schematics and benches, and `make domino` fails when that digest no longer
matches them.
