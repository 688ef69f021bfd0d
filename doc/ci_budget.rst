CI budget
=========

CI must finish within 120 minutes on a 2-core machine, and we aim for 31
minutes on the 8-core one. The plan's first estimates (55 minutes on 8 cores)
project to 2 + 4 x 53 = 214 minutes on 2 cores, so they do not close. We
therefore budget each stage in core-minutes, the user and system time of
every process it starts. A stage that keeps every core busy takes its
core-minutes divided by the cores, so the 2-core wall time of the whole run is
about the serial stages plus half of the parallel core-minutes.

Shares
------

Every stage is sized to its share, by grid points, block size and bench
length, never by dropping a required check. A stage that outgrows its share is
an open row in ``signoff/pending`` until it is brought back.

===============================================  ============  ===========  ===========
stage                                            core-minutes  8 cores      2 cores
===============================================  ============  ===========  ===========
install and unit tests (serial)                  2             2 min        2 min
cells: paint, GDS, LEF, extraction, 2 libraries  12            1.5 min      6 min
characterisation, 4 configurations x 2 corners   64            8 min        32 min
four routed blocks                               40            5 min        20 min
four signoff runs with their faults              88            11 min       44 min
studies and their cross-checks                   20            2.5 min      10 min
total                                            226           30 min       114 min
===============================================  ============  ===========  ===========

Measured
--------

``tests/stage.sh`` prints every stage of ``make test`` with its wall time and
core-minutes, and ``.ci/run`` adds the install stage and the total.

The figures below are from ``.ci/run`` on a clean clone of commit c9893ab,
once on all 8 cores and once under ``taskset -c 0,1``.

============  ===========  ============  ===========  ============
stage         8 cores      core-minutes  2 cores      core-minutes
============  ===========  ============  ===========  ============
install       27 s         not counted   33 s         not counted
unit          38.1 s       0.89          60.3 s       1.40
cells         2.0 s        0.03          2.5 s        0.04
char          88.9 s       4.43          195.4 s      5.66
chartest      13.6 s       0.23          19.0 s       0.32
block         47.4 s       0.96          50.6 s       0.95
blocktest     7.0 s        0.12          6.5 s        0.11
signoff       16.3 s       1.04          30.6 s       0.95
studies       108.1 s      8.08          357.8 s      10.12
studiestest   21.1 s       0.35          32.5 s       0.54
total         370 s                      789 s
============  ===========  ============  ===========  ============

The char stage characterises inv_1, nand2_1 and aoi21_1 of whisk_sc8t at tt
and ss, six make targets that run together, and then writes the datasheets.
Each target runs two ngspice sessions: one at two probe loads to find the
grid's largest load, and one with every leakage state and the 25 grid
points. The cost of a target grows with its benches (one for each pin and
side vector), so aoi21_1 with five benches and eight leakage states takes
about 100 s a corner against 20 to 40 s for inv_1 and nand2_1, and the stage
on 8 cores is as long as aoi21_1. On 2 cores the targets queue, and the
stage's core-minutes grow by a quarter. We have not looked into why. The
chartest stage is the leakage cross-check of inv_1 against the kit's
Liberty, two more ngspice runs.

Against its share, characterisation spends 4.4 of 64 core-minutes on one
configuration of three cells. The domino cells' transients span
microseconds, and their cost is not measured yet.

The block is the synthesised 8-bit adder and comparator. It takes about the
same time on 2 cores as on 8, because most of it is the flow's own make
overhead between steps, not synthesis, placement or routing. The unit stage
is mostly the ngspice runs of the device-bin test and the KLayout runs of
the picture test.

The studies stage runs the drive comparison (two ngspice sessions, one a
corner) and the kit comparison, which characterises each hd peer of a static
cell at both corners on the grid of its cell, six more targets. It takes 8.1
of its 20 core-minutes, most of it a21oi_1 as in the char stage. The
studiestest stage holds the hand checks of both reports, three more ngspice
runs.
