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

The figures below are from ``.ci/run`` on a clean clone of commit 76a7775,
once on all 8 cores and once under ``taskset -c 0,1``.

============  ===========  ============  ===========  ============
stage         8 cores      core-minutes  2 cores      core-minutes
============  ===========  ============  ===========  ============
install       32 s         not counted   37 s         not counted
unit          34.2 s       1.04          34.2 s       0.98
cells         1.6 s        0.03          1.4 s        0.02
block         48.1 s       0.89          48.0 s       0.86
blocktest     3.5 s        0.06          3.9 s        0.06
signoff       11.7 s       0.64          18.5 s       0.55
studies       26.4 s       0.82          23.4 s       0.72
studiestest   16.9 s       0.28          15.6 s       0.26
total         174 s                      182 s
============  ===========  ============  ===========  ============

The block takes the same time on 2 cores as on 8, because most of it is the
flow's own make overhead between steps, not placement or routing. The unit
stage is mostly the ngspice runs of the device-bin test. The studies stage is
the drive comparison (two ngspice sessions, one a corner, run together), and
the studiestest stage is its hand check, two more ngspice runs.
