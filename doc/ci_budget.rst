CI budget
=========

The specification holds CI to 60 minutes, and CI may run on a machine of 2
cores. We budget in wall minutes measured on 2 cores, with ``.ci/run``
under ``taskset -c 0,1``, because stages that run on one core or wait on
their longest target do not halve with the cores (an earlier 2-core run
spent 0.64 wall minutes for each core-minute, where halving predicts 0.5).
The measured 2-core total must stay under 45 minutes, so that a host a
third slower still ends within 60.

Shares
------

Every stage is sized to its share, by grid points, block size and bench
length, never by dropping a required check. A stage that outgrows its share
is an open row in ``signoff/pending`` until it is brought back. The shares
are for all four configurations and add up to the 45 minutes.

=====================================================  ==========  ================
stage                                                  share       measured
=====================================================  ==========  ================
install and unit tests (serial)                        3 min       0.8 min
cells: paint, GDS, LEF, retargeting, both libraries    2 min       0.0 min
characterisation and its hand checks, four configs     15 min      2.3 min
four routed blocks and their tests                     6 min       0.5 min
four signoff runs with their faults                    5 min       3.1 min
studies and their hand checks                          12 min      7.1 min
checkout check (serial)                                2 min       0.2 min
total                                                  45 min      14.0 min
=====================================================  ==========  ================

The measured column is the run below, in which two configurations of
four run: whisk_sc8t and whisk_sc8t_domino. Its characterisation is the
static cells' alone, because the domino characteriser is not written, and
its only block is the static one. The domino configuration's signoff run
takes 2.8 minutes with its two planted faults, which rebuild the cells in
a copy of the project and rerun lvs and the hold row. Most of it is the
hold and one-input benches, which place every gate on each driver. If the
two dense configurations cost the same, the four signoff runs take about
6 minutes, over their share of 5, which the projection row in
``signoff/pending`` keeps open.

Measured
--------

``tests/stage.sh`` prints every stage of ``make test`` with its wall time and
core-minutes, and ``.ci/run`` adds the install stage and the total. The run
below is ``.ci/run`` on a clean clone of commit 049d468 under ``taskset -c
0,1``. It ended in SIGNOFF PASS for whisk_sc8t and SIGNOFF OPEN for
whisk_sc8t_domino, whose open checks all stand in ``signoff/pending``, and
left ``git status`` clean.

==============  ===========  ============
stage           2 cores      core-minutes
==============  ===========  ============
install         16.0 s       not counted
unit            32.3 s       0.75
cells           1.9 s        0.03
char            125.9 s      3.36
chartest        11.4 s       0.19
block           28.6 s       0.53
blocktest       3.4 s        0.06
signoff         13.3 s       0.41
signoff-domino  170.8 s      4.16
studies         346.2 s      10.79
studiestest     77.6 s       2.22
checkout        12.9 s       0.21
total           841.0 s      22.71
==============  ===========  ============

- The char stage characterises inv_1, nand2_1 and aoi21_1 of whisk_sc8t at
  tt and ss, six make targets, and then writes the datasheets. aoi21_1 has
  five arc benches, seven still benches and eight leakage states, and takes
  the longest. The domino cells' transients span microseconds, and their
  characterisation is not measured yet.
- The studies stage runs the drive and kit comparisons (the hd peers
  characterised on the grid of each static cell) and ``make domino``, 40
  ngspice decks of the domino operating-point study on both schematics.
  The studiestest stage holds both reports to their hand checks, and
  ``tests/dominocheck.test`` simulates dinv_1 once more with all sixteen
  gates of a driver placed. The supply sweep (``make domino-sweep``,
  1,132 runs, 263 core-minutes on 7 of 8 cores for the report committed in
  4f64072) stays out of CI.
- Earlier runs on 8 cores spent 17.66 (studies) and 3.58 (studiestest)
  core-minutes at 94405fb, against 13.01 here. The host's speed moves by a
  third between runs (see below), which a share in 2-core minutes absorbs
  as long as the total stays under 45.

Core-minutes on this host
-------------------------

Earlier pairs of runs saw the char stage spend 13% (the last pair, at
63ec1cc) to a third more core-minutes on 2 cores than on 8. We traced it to
the measurement. The host's speed moves from minute to minute, and in the
last pair the 2-core run came later and ran twice as long.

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
not the number of cores. A figure in the table above can be a third off in
either direction from another run of the same tree, which is why the 2-core
total is held to 45 of the specification's 60 minutes.
