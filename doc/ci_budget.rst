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

The figures below are from ``.ci/run`` on a clean clone of commit d71ec79,
once on all 8 cores and once under ``taskset -c 0,1``.

============  ===========  ============  ===========  ============
stage         8 cores      core-minutes  2 cores      core-minutes
============  ===========  ============  ===========  ============
install       29 s         not counted   29 s         not counted
unit          37.0 s       1.00          39.7 s       1.01
cells         1.3 s        0.02          1.8 s        0.03
char          38.8 s       1.90          75.3 s       2.45
chartest      18.5 s       0.31          21.8 s       0.36
block         39.2 s       0.72          55.1 s       0.94
blocktest     2.7 s        0.05          3.7 s        0.06
signoff       11.6 s       0.70          25.7 s       0.79
studies       17.0 s       0.57          24.2 s       0.68
studiestest   14.4 s       0.24          16.6 s       0.28
total         210 s                      293 s
============  ===========  ============  ===========  ============

The char stage characterises inv_1 and nand2_1 of whisk_sc8t at tt and ss,
four make targets that run together. Each runs two ngspice sessions: one at
two probe loads to find the grid's largest load, and one with every leakage
state and the 25 grid points. A target takes 19 to 23 s for inv_1 and 32 to
36 s for nand2_1, whose two pins give two benches a point, so the stage is
as long as its slowest target on 8 cores. On 2 cores it queues, and its
core-minutes grow by a third. We have not looked into why. The chartest stage is the leakage cross-check of inv_1 against the
kit's Liberty, two more ngspice runs.

Against its share, characterisation spends 1.9 of 64 core-minutes on one
configuration of two cells. The cost grows with the benches a cell needs
(one for each pin and side vector), so aoi21_1, with five, will take about
twice as long as nand2_1. The domino cells' transients span microseconds, and
their cost is not measured yet.

The block takes about the same time on 2 cores as on 8, because most of it
is the flow's own make overhead between steps, not placement or routing. The
unit stage is mostly the ngspice runs of the device-bin test. The studies
stage is the drive comparison (two ngspice sessions, one a corner, run
together), and the studiestest stage is its hand check, two more ngspice
runs.
