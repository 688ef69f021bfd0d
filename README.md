# WHISK

WHISK is a cell retargeter for SKY130, written in Tcl for Magic 8.3, and the
two standard-cell libraries it makes. Cells are painted by Magic Tcl scripts
in whisk_sc8t, a source template of 2.72 um rows that abut sky130_fd_sc_hd.
WHISK rebuilds them in whisk_sc7t, a dense template of 2.38 um rows. Pull-ups
are pfet_01v8_hvt and pull-downs nfet_01v8 throughout, because the libraries
serve leakage studies as well as blocks.

The libraries are characterised by our own ngspice runs and judged by the
`signoff` command. Today whisk_sc8t holds inv_1 and nand2_1 with their
layout, schematic, LEF, Liberty and Verilog views and a small routed block,
and `signoff run signoff/whisk_sc8t.toml` passes on them. What the plan
holds beyond that is listed in `signoff/pending`. Both cells draw the device
widths of their hd peers, and `reports/drive_hd.rst` compares their delay,
slew, energy and leakage with those peers, each extracted and simulated on
one bench.

## Set-up

```
make          # builds every library's views, characterises them, routes the block, writes the drive report
make test     # unit tests, the build, every signoff run, the studies, then the pending list
```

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
| `templates/` | row templates, `sc8t.tcl` (source) |
| `whisk/` | paint helpers, template reader, Magic build driver, cell-table and ngspice helpers |
| `cells/` | the cell table `cells.tcl`, and per cell its paint script and CDL |
| `char/` | the characteriser and the Liberty and Verilog writers |
| `libs/` | committed views, one folder a library (`mag`, `cdl`, `lef`, `lib`, `verilog/static`) |
| `platform/` | our OpenROAD-flow-scripts platform files |
| `block/` | the routed test block |
| `studies/` | the drive comparison with the hd peers (`make compare-drive`) |
| `signoff/` | configurations, locked limits and the pending list |
| `doc/` | design notes and the design review table |
| `reports/` | short committed reports |
| `tests/` | tcltest and pytest suites, `cases/` and `fixtures/` |

`make views` copies the built views into `libs/` for a commit.

`make char` characterises every cell at every corner of
`signoff/static.limits.toml` (tt 1.80 V 25 C and ss 1.60 V 100 C). Each
(cell, corner) is its own target, which extracts the cell with `signoff
extract` and runs two ngspice sessions in
`build/whisk_sc8t/char/CORNER/CELL/`: one finds the largest load, the load
into which the cell's slowest edge reaches 1.5 ns, and one runs every table
point and leakage state. The Liberty writer then writes one library a corner
(`build/whisk_sc8t/lib/whisk_sc8t__tt_025C_1v80.lib` and
`..._ss_100C_1v60.lib`), and the Verilog writer takes its path delays from
the tt library into `verilog/static/`. Tables are 5 input slews (10 ps to
1.5 ns) by 5 loads (0.5 fF to the largest load), with the kit's units and
thresholds.

`make compare-drive` writes `reports/drive_hd.rst`. Every ratio of ours over
the peer's above 1.10 must stand in `signoff/pending` under its `drive:` key,
and a `drive:` row whose ratio is back within 1.10 must go, or the target
fails. The `rebuilt`
check of signoff holds the committed views equal to a fresh build.
