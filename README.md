# WHISK

WHISK is a cell retargeter for SKY130, written in Tcl for Magic 8.3, and the
two standard-cell libraries it makes. Cells are painted by Magic Tcl scripts
in whisk_sc8t, a source template of 2.72 um rows that abut sky130_fd_sc_hd.
WHISK rebuilds them in whisk_sc7t, a dense template of 2.38 um rows. Pull-ups
are pfet_01v8_hvt and pull-downs nfet_01v8 throughout, because the libraries
serve leakage studies as well as blocks.

The libraries are characterised by our own ngspice runs and judged by the
`signoff` command. Today whisk_sc8t holds inv_1 and nand2_1 with their
layout, schematic and LEF views and a small routed block; what the plan holds
beyond that is listed in `signoff/pending`. Both cells draw the device widths
of their hd peers, and `reports/drive_hd.rst` compares their delay, slew,
energy and leakage with those peers, each extracted and simulated on one
bench.

## Set-up

```
make          # builds every library's views, the routed block and the drive report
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
| `whisk/` | paint helpers, template reader and the Magic build driver |
| `cells/` | the cell table `cells.tcl`, and per cell its paint script and CDL |
| `libs/` | committed views, one folder a library (`mag`, `cdl`, `lef`) |
| `platform/` | our OpenROAD-flow-scripts platform files |
| `block/` | the routed test block |
| `studies/` | the drive comparison with the hd peers (`make compare-drive`) |
| `signoff/` | configurations, locked limits and the pending list |
| `doc/` | design notes and the design review table |
| `reports/` | short committed reports |
| `tests/` | tcltest and pytest suites, `cases/` and `fixtures/` |

`make views` copies the built views into `libs/` for a commit.

`make compare-drive` writes `reports/drive_hd.rst`. Every ratio of ours over
the peer's above 1.10 must stand in `signoff/pending` under its `drive:` key,
and a `drive:` row whose ratio is back within 1.10 must go, or the target
fails. The `rebuilt`
check of signoff holds the committed views equal to a fresh build.
