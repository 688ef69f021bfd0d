CI budget
=========

The specification holds CI to 60 minutes, and CI may run on a machine of 2
cores. We budget each stage in core-minutes, the user and system time of
every process it starts. A stage that keeps every core busy takes its
core-minutes divided by the cores, so the 2-core wall time of the whole run
is about the serial stages plus half of the parallel core-minutes. The plan
allows 110 core-minutes in all, about 15 minutes on 8 cores and 57 on 2.

Shares
------

Every stage is sized to its share, by grid points, block size and bench
length, never by dropping a required check. A stage that outgrows its share
is an open row in ``signoff/pending`` until it is brought back. The shares
below are for all four configurations and add up to 84 core-minutes, about
44 minutes on 2 cores. The other 26 of the plan's 110 are held back against
the host's speed, which moves by a third between runs (see below). With
them, a run a third slower than the one measured still ends within 60
minutes.

===============================================  ============  ===========  ===========
stage                                            core-minutes  8 cores      2 cores
===============================================  ============  ===========  ===========
install and unit tests (serial)                  3             3 min        3 min
cells: paint, GDS, LEF, extraction, 2 libraries  3             0.4 min      1.5 min
characterisation and its hand checks             26            3.3 min      13 min
four routed blocks and their tests               10            1.3 min      5 min
four signoff runs with their faults              26            3.3 min      13 min
studies and their hand checks                    15            1.9 min      7.5 min
checkout check (serial)                          1             0.5 min      0.5 min
total                                            84            13.7 min     43.5 min
===============================================  ============  ===========  ===========

The install stage (Debian and PyPI packages) is not counted in core-minutes.
It took 30 s in the runs below.

Measured
--------

``tests/stage.sh`` prints every stage of ``make test`` with its wall time and
core-minutes, and ``.ci/run`` adds the install stage and the total.

The figures below are from ``.ci/run`` on a clean clone of commit 63ec1cc,
once on all 8 cores and once under ``taskset -c 0,1``. Both runs ended in
SIGNOFF PASS and left ``git status`` clean.

============  ===========  ============  ===========  ============
stage         8 cores      core-minutes  2 cores      core-minutes
============  ===========  ============  ===========  ============
install       30 s         not counted   29 s         not counted
unit          53.0 s       1.20          49.8 s       1.15
cells         2.2 s        0.04          2.3 s        0.04
char          122.6 s      6.40          244.0 s      7.22
chartest      18.1 s       0.30          29.8 s       0.49
block         45.8 s       0.93          65.9 s       1.13
blocktest     6.3 s        0.10          7.3 s        0.12
signoff       11.8 s       0.86          35.3 s       1.01
studies       109.4 s      7.89          329.5 s      8.96
studiestest   22.3 s       0.37          24.8 s       0.41
checkout      11.9 s       0.20          12.1 s       0.20
total         434 s        18.29         830 s        20.73
============  ===========  ============  ===========  ============

One configuration of three static cells takes about 14 minutes on 2 cores,
against 44 minutes for the shares of all four configurations.

The char stage characterises inv_1, nand2_1 and aoi21_1 of whisk_sc8t at tt
and ss, six make targets that run together, and then writes the datasheets.
Each target runs two or three ngspice sessions: one at two probe loads to
find the grid's largest load, the still benches of the input-pin energy
(nand2_1 and aoi21_1 only) at the grid's five slews, and one with every
leakage state and the 25 grid points. The still session adds 5 to 10 s a
target, most of it the 5 s or so that ngspice takes to load the models.
aoi21_1 has five arc benches, seven still benches and eight leakage states,
and takes about 100 s a corner against 20 to 40 s for inv_1 and nand2_1, so
the stage on 8 cores is as long as aoi21_1. The chartest stage holds the
leakage of inv_1 to the kit's Liberty and nand2_1's input energy to a plain
transient, three more ngspice runs.

Against its share, characterisation spends about 6.5 of 26 core-minutes on
one configuration of three cells. The domino cells' transients span
microseconds, and their cost is not measured yet.

The block is the synthesised 8-bit adder and comparator. It takes not much
longer on 2 cores than on 8 (66 s against 46 s), because most of it is the
flow's own make overhead between steps, not synthesis, placement or
routing. The unit stage
is mostly the ngspice runs of the device-bin test and the KLayout runs of
the picture test.

The studies stage runs the drive comparison (two ngspice sessions, one a
corner) and the kit comparison, which characterises each hd peer of a static
cell at both corners on the grid of its cell, six more targets. It takes
about 8 of its 15 core-minutes, most of it a21oi_1 as in the char stage. The
studiestest stage holds the hand checks of both reports, three more ngspice
runs. The checkout stage runs ``make`` on the finished build and compares
the checkout with its state before the first stage.

The studies stage now also runs ``make domino``, the domino operating-point
study on the schematics: 21 ngspice runs of about 10 s, at the two chosen
supplies and at 0.30 V. In ``.ci/run`` on a clean clone of acb43df on 8
cores, which ended in SIGNOFF PASS in 463 s, the stage spent 11.78
core-minutes against 7.89 in the table above, so the study costs about 4 of
them and the stage stays inside its share of 15. The studiestest stage adds
the keeper hand check, one more ngspice run. The supply sweep (``make
domino-sweep``, 434 runs, about 64 core-minutes) is left out of CI, and
``make domino`` fails when the committed sweep report was made from other
schematics or benches.

With dclkdrv_1 on CLKN and the dense schematics, ``make domino`` runs 40
decks of 10 to 20 s: every bench on both schematics at the two chosen
supplies, the hold, arrival and chain benches at 0.30 V, and the chain one
fanout step past the stated one. The studiestest stage adds a second
simulation of dinv_1 with all sixteen gates of a driver placed. In
``.ci/run`` on a clean clone of 94405fb on 8 cores, which ended in SIGNOFF
PASS in 659 s, the studies stage spent 17.66 core-minutes and the
studiestest stage 3.58, 21.2 against the share of 15. The stage is over its
share and stands in ``signoff/pending`` (``plan:budget:studies``) until it
is brought back. The same run spent 7.78 core-minutes in the char stage
against 6.40 in the table above, with no change to characterisation, so
part of the excess may be the host's speed. The supply sweep (``make
domino-sweep``, 908 runs, about 220 core-minutes) stays out of CI.

Core-minutes on this host
-------------------------

The last two notes saw the char stage spend a quarter to a third more
core-minutes on 2 cores than on 8, and did not look into it. The 2-core run
above again spent 13% more than the 8-core one. We traced it to the
measurement. The host's speed moves from minute to minute, and in our pair
the 2-core run came later and ran twice as long.

- ngspice is nearly all of the stage. A run of the char stage under
  ``taskset -c 0,1`` at a5034e5, from no characterisation output, spent 6.03
  core-minutes: 351.8 s in its 12 ngspice runs, 8.3 s in the three
  ``signoff extract`` runs and about 2 s in make and the Tcl drivers.
- One ngspice run does not slow down beside others. The grid deck of
  nand2_1 at tt (25 points) took 33.3 s of CPU time alone on CPU 0, 32.5 and
  33.0 s as two copies on CPUs 0 and 1 at once, and 30.7 and 30.5 s as two
  copies sharing CPU 0. There is no contention inside a target.
- The same deck drifts with the host. Run alone on CPU 0 every ten minutes
  from 23:38 to 00:20 (host time), it took 37.9, 25.3, 20.7, 30.2 and 30.2 s, with no
  other change. The hypervisor reported at most 40 ms of stolen time on that
  CPU during any of these runs. Run in turn on CPUs 0, 5, 1 and 6, three
  times over, it took 23.0 to 34.3 s, and less in the last round than in the
  first on every CPU, so no CPU is slower than another.
- Interleaved, the core count makes no difference. At 63ec1cc the char
  stage was run from no characterisation output four times in a row, on 8
  cores, on 2, on 8 and on 2, with the same deck on CPU 0 before and between
  the runs (19.2 to 20.9 s each time). The four runs spent 5.57, 4.43, 4.44
  and 4.54 core-minutes. The 2-core runs match the cheaper 8-core run
  within 3%, and in the dearer 8-core run every ngspice run, extraction and
  reach run was 13 to 66% slower, which is the host and not the stage.

So the stage's core-minutes follow the host's speed at the time of the run,
not the number of cores. A figure in the tables above can be a third off in
either direction from another run of the same tree, which is why a third of
the budget is held back.
