Domino cells
============

The domino cells dinv_1 and dnand2_1 follow the keeper gate of the reference
study "Robustness of the Ultra Low-Voltage Domino Gates CMOS" (section II),
and their CLKN comes from the clock driver dclkdrv_1. This note fixes their
topology, sizes, supply and driver fanout by simulation on the kit's models,
first at schematic level and then on the drawn cells. Every criterion of the
study is judged on the source schematics (``cells/CELL/CELL.cdl``, sc8t) and
on their width-rule dense schematics (``libs/whisk_sc7t/cdl/``, written by
``whisk/schematic.tcl``, sc7t). The benches are ``benches/domino_*.sp``.
Every figure up to the section Layout comes from ``make domino``
(``reports/domino.rst``) unless it names ``make domino-sweep``
(``reports/domino_sweep.rst``), each at the commit named in the first line
of its report. The sweep ran at d206412 with changes to documents alone
not yet committed, and the digest in its second line is that of the
committed schematics and benches.

Circuit
-------

Precharge runs while CLK is low and CLKN high. R_p pulls the semi-floating
gate FN to VDD, R_n pulls the pull-up gate FP to ground, and P_p charges Y.
E_n has its source on CLKN, so it is off. At CLK rise dclkdrv_1 pulls CLKN
down, and E_n, its gate at VDD, starts to pull Y down against P_p. With the
input low the keeper stack KE_n, gated by the still-high Y, drains FN to
CLKN and turns E_n off, so Y stays high. A rising input couples FN above
VDD through C_i before the keeper has drained it, E_n wins, and KP_p shuts
P_p off as Y falls. Y stays high only while every gate on the driver holds
alike. Beside evaluating gates, or alone on its driver, a gate with its
inputs low discharges Y, and dnand2_1 falls with one input high (section
Hold beside other gates).

.. list-table:: dinv_1 devices (W / L in um)
   :header-rows: 1

   * - device
     - kind
     - connection
     - sc8t
     - sc7t
   * - R_p
     - pfet_01v8_hvt
     - VPWR to FN, gate CLK
     - 0.54 / 0.15
     - 0.42 / 0.15
   * - R_n
     - nfet_01v8, two fingers
     - FP to VGND, gate CLKN
     - 1.04 / 0.15
     - 0.84 / 0.15
   * - C_i
     - nfet_01v8, source and drain joined
     - gate FN, source and drain A
     - 0.65 / 2.00
     - 0.53 / 2.00
   * - E_n
     - nfet_01v8
     - Y to CLKN, gate FN
     - 0.52 / 0.15
     - 0.42 / 0.15
   * - P_p
     - pfet_01v8_hvt
     - VPWR to Y, gate FP
     - 0.54 / 0.15
     - 0.42 / 0.15
   * - KE_n1 to KE_n4
     - nfet_01v8, four in series
     - FN to CLKN, gates Y
     - 0.52 / 0.15 each
     - 0.42 / 0.15 each
   * - KP_p
     - pfet_01v8_hvt
     - FP to CLK, gate Y
     - 0.54 / 0.15
     - 0.42 / 0.15

dnand2_1 stacks E_nA (gate FNA, next to Y) and E_nB (gate FNB, next to
CLKN), each 1.04 / 0.15 in two fingers (0.84 in sc7t). Each input has its own
R_p (0.54 / 0.15), C_i (0.65 / 2.00, 0.53 / 2.00 in sc7t) and stack of six
KE_n devices (0.52 / 0.15). P_p, KP_p (both 0.54 / 0.15) and R_n (0.52 /
0.15) are shared. The sc7t column of each short device is 0.42. Every
pull-up is pfet_01v8_hvt, so the library rule holds without a deviation.

.. list-table:: dclkdrv_1 devices (W / L in um)
   :header-rows: 1

   * - device
     - kind
     - connection
     - sc8t
     - sc7t
   * - MN0
     - nfet_01v8, four fingers
     - CLKN to VGND, gate CLK
     - 2.60 / 0.15
     - 2.12 / 0.15
   * - MP0
     - pfet_01v8_hvt
     - VPWR to CLKN, gate CLK
     - 0.54 / 0.15
     - 0.42 / 0.15

The gate of C_i sits on FN and its source and drain on A. With FN near VDD
and A low the channel is inverted, which is where an input edge must couple
most. Every C_i is 0.65 / 2.00 um, the size that the drawn cells need
(section Layout). The schematic study first chose 0.42 / 1.00 for dinv_1
and 0.65 / 1.00 for dnand2_1.

Width rule
----------

The dense schematic takes every device of the source at W_new = max(W_min,
floor(W x B_dense / B_src)), finger by finger, with the band heights of
``templates/sc8t.tcl`` and ``templates/sc7t.tcl`` (0.53 / 0.65 for nMOS, 0.78
/ 1.00 for pMOS). A short device that lands under 0.42 um becomes the kit's
special device, binned only from 0.36 to 0.42 um, which is not a scaled copy
of the standard one.

The first sizes of the study (every short device at 0.42 um) turned into
those special devices in sc7t. There, at tt 0.62 V, the dnand2_1 chain did
not evaluate its second stage and the dinv_1 hold fell under 0.9 VDD, while
the source schematic passed both. That exploratory run used the earlier
benches with ideal clocks and is not kept in the repository. We therefore
draw every short device of the domino cells at 0.52 um (nMOS) or 0.54 um
(pMOS), which the rule takes to exactly 0.42 um. The dense cells then hold
the same kinds of device as the source, each at about 0.8 of its width,
and their figures follow the source closely (section Criteria). Devices wider than a band are drawn in
fingers of 0.52 um or more for the same reason.

Clock driver and fanout
-----------------------

In every bench CLK comes from an ideal source with a 1 ns linear edge and
drives both the cells' CLK and the input of a dclkdrv_1, whose output is
CLKN. The cells are judged with that edge alone, and a slower CLK edge lies
outside it. Each bench states ``.param fanout=16``, the number of domino
gates on one driver. The hold and one-input benches place all sixteen gates
on each driver. The other benches place the watched gate with a 0 V source
in its CLKN and an F source that draws fanout-1 times its current from CLKN
(fanout-2 times the first stage's current in the chain), which stands for
gates that switch exactly as the watched one. The second simulation of
``tests/dominocheck.test`` places every gate.

The driver is skewed as the plan draws it: a wide pull-down of four 0.65 um
fingers and the minimum pull-up of the domino cells (0.54 um, which the
width rule takes to 0.42 um). Evaluation and precharge load it in different
ways.

- At CLK rise every gate on the driver dumps the charge of its Y into CLKN
  through E_n. CLKN rises for some tens of ns, E_n of the first stage loses
  gate drive, and the next stage's input arrives later against its keeper.
- At CLK fall the pull-up recharges CLKN, and R_n only pulls FP down once
  CLKN has risen. With sixteen gates CLKN rises from 20% to 80% of VDD in
  84 to 214 ns, against 1 us of precharge, after a cycle in which every
  gate on the driver held. After an evaluation it rises more slowly.

The study runs the chain at 2, 4, 6, 8, 10, 12, 16, 20, 24 and 32 gates on
one driver (``make domino-sweep``, fanout table), and ``make domino`` runs
it at the stated fanout and at the next step, which must fail somewhere.
Sixteen gates meet criterion 2 at both corners on both schematics. With
twenty, the dense dnand2_1 chain at ss does not precharge its second stage
(0.000 VDD). The cell table gives dclkdrv_1 a fanout of 16, which the
characteriser will write as the max_fanout of its output.

The sizes come from exploratory runs of the chain and hold benches, which
are not kept in the repository.

- At the first supply of the study, 0.62 V, the minimum pull-up could not
  recharge CLKN for four gates within the 1 us of precharge. A pull-up of
  2.00 um in two fingers carried ten gates there, and 28 at 0.70 V. At the
  chosen supply the minimum pull-up serves sixteen, so the driver keeps the
  plan's minimum pull-up.
- At 0.70 V, with the minimum pull-up, a pull-down of one 0.65 um finger let
  the lift of CLKN stop the chain at ss with eight gates. With 1.30 um the
  driver carried ten gates, but the keeperless dense dnand2_1 then held Y at
  0.937 VDD (tt) and 0.939 VDD (ss), so the hold bench no longer saw its
  keepers there. With 1.95 um the dense dnand2_1 chain at ss did not
  precharge with ten gates, and with 2.60 um it did not precharge with ten
  either but met every criterion with eight. Past their limits the 1.95 and
  2.60 um pull-downs fail on precharge (the second stage's Y stays under 0.9
  VDD), which the minimum pull-up drives against the pull-down's drain
  capacitance. The 2.60 um pull-down was kept, and the pull-down widths
  were not compared again at the chosen supply.

Supply
------

.. list-table:: Domino domain, the corners to lock
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
   * - typical
     - tt
     - 0.75 V
     - 25 C
   * - slow
     - ss
     - 0.68 V
     - 100 C

The domino cells are judged at these two points alone. A slow die below
100 C and a fast die lie outside them, and the drawn cells fail there. The
slow supply is 0.9 of the typical one, as in the static domain, rounded to
the 10 mV step of the sweep. The clock period of the chain bench is 2 us, with
1 us of precharge and 1 us of evaluation.

The supply is set by a race that the reference study does not have. The
inter-stage inverter is inv_1, whose hvt pull-up carries 12 to 17 times less
current per um than an nfet_01v8 at the same gate voltage between 0.40 and
0.60 V (Kit and tool notes, section Device models). The next stage's input
therefore rises slowly, while its keeper, an nFET stack, drains FN from CLK
rise on. The keeper must be weak enough to leave FN high until that input
arrives, and strong enough to turn E_n off before E_n pulls Y below 0.9 VDD.

In the sweep (``make domino-sweep``), with sixteen gates on one driver,
both cells meet every criterion but the hold on both schematics from 0.71
to 0.95 V at tt and from 0.67 to 0.90 V at ss. The hold fails wherever the
cells evaluate, because of the gate beside evaluating gates (section Hold
beside other gates). Over those ranges its least Y over both cells and
schematics is 0.659 VDD at best (tt 0.71 V) and 0.749 VDD (ss 0.67 V), and
it holds only at tt 0.30 to 0.40 V, where no cell evaluates. The lower
edge is the dense dnand2_1 chain, whose second stage is not precharged in
time below it (at 0.70 V at tt and 0.66 V at ss), as the minimum pull-up
of the driver recharges CLKN more slowly. At the upper edge the
precharged Y sinks under 0.9 VDD as the keepers and E_n conduct more: the
chain's Y after precharge at tt 1.00 V, and the dnand2_1 chain (0.896
VDD) at ss 0.95 V.

- The chosen 0.75 V at tt lies 40 mV above the lower edge and 200 mV under
  the upper one.
- At ss, 0.68 V lies 10 mV above the lower edge. That is the price of stating
  the largest fanout that the chosen supply allows: at the full fanout the
  supply sits near the edge where precharge with that many gates fails, and
  a block that needs more margin puts fewer gates on each driver.
- The oxide stays under 1.7 V over the whole sweep (1.693 V at most, dense
  dinv_1 at ss and 1.00 V).

The study began at tt 0.62 V and ss 0.56 V with ideal clocks. With CLKN from
dclkdrv_1 the dense dnand2_1 chain at tt needed more supply, and the
keeperless dense dnand2_1 held Y above 0.9 VDD there, so the hold bench did
not see its keepers. Both are met at the chosen supply.

Criteria
--------

Figures are those of ``reports/domino.rst``, with Y as a share of VDD, at
sixteen gates on one driver.

.. list-table:: The plan's five criteria at the chosen supply
   :header-rows: 1

   * - criterion
     - bound
     - schematic
     - dinv_1 tt
     - dinv_1 ss
     - dnand2_1 tt
     - dnand2_1 ss
   * - 1. highest voltage across a gate oxide
     - 1.8 V
     - sc8t
     - 1.350 V
     - 1.237 V
     - 1.341 V
     - 1.224 V
   * -
     -
     - sc7t
     - 1.349 V
     - 1.241 V
     - 1.340 V
     - 1.227 V
   * - 2. chain, fall of the second stage's Y by the end of evaluation
     - 0.9 or more
     - both
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - 2. chain, second stage's Y after precharge and with data low
     - 0.9 or more
     - sc8t
     - 0.958
     - 0.964
     - 0.952
     - 0.955
   * -
     -
     - sc7t
     - 0.958
     - 0.961
     - 0.950
     - 0.948
   * - 3. supply current with the input low, bare over keepers
     - 100 or more
     - sc8t
     - 3674
     - 1842
     - 2903
     - 1080
   * -
     -
     - sc7t
     - 3157
     - 1379
     - 2569
     - 767
   * - 4. least Y over 100 us of evaluation, input low
     - 0.9 or more
     - sc8t
     - 0.635
     - 0.774
     - 0.713
     - 0.739
   * -
     -
     - sc7t
     - 0.609
     - 0.832
     - 0.681
     - 0.792
   * - 4. the same without KE_n and KP_p
     - under 0.9 at one corner
     - sc8t
     - 0.064
     - 0.042
     - 0.175
     - 0.060
   * -
     -
     - sc7t
     - 0.053
     - 0.084
     - 0.105
     - 0.165

Criterion 5 is the section "At 0.30 V" below. Criterion 4 fails on both
schematics, because the hold bench's gate beside evaluating gates discharges
(section Hold beside other gates). With every gate holding alike it reads
0.951 to 0.965 on both. Every other criterion holds on both schematics.

The chain is two stages of the same cell with inv_1 between them and inv_1
as the load, over three clock cycles, on one driver with sixteen gates. Data
rises with CLK in the first two cycles and stays low in the third. In
dnand2_1 both inputs of the second stage come from one inverter, which
loads it with two C_i and is the slowest case.

.. list-table:: Chain delay (CLK rise to the fall of the second stage) and CLKN rise
   :header-rows: 1

   * - schematic
     - figure
     - dinv_1 tt
     - dinv_1 ss
     - dnand2_1 tt
     - dnand2_1 ss
   * - sc8t
     - chain delay
     - 49.0 ns
     - 40.4 ns
     - 52.4 ns
     - 57.6 ns
   * - sc7t
     - chain delay
     - 53.6 ns
     - 43.8 ns
     - 54.8 ns
     - 61.2 ns
   * - sc8t
     - CLKN rise, after a cycle in which every gate held
     - 83.8 ns
     - 92.1 ns
     - 110 ns
     - 124 ns
   * - sc7t
     - CLKN rise, after a cycle in which every gate held
     - 105 ns
     - 161 ns
     - 137 ns
     - 214 ns

Leakage
-------

Every state is reached through the clocking sequence: precharge with the
inputs low, CLK rise, and for the evaluated state data that rises 10 ns
after CLK and falls with it. The current bench reads the current into every
pin of the cell, averaged once the nodes have settled: the tenth
millisecond of evaluation for the held and evaluated states, and the second
100 us of the precharge that follows evaluation. The total is the power of
all pins over VDD, so a pin near ground adds nothing to it. The table gives
the source schematics with their keepers at tt. ``reports/domino.rst`` has
both schematics, both corners and the bare cells.

.. list-table:: Settled current by state and source, sc8t at tt 0.75 V
   :header-rows: 1

   * - cell
     - state
     - VPWR
     - CLK
     - CLKN
     - inputs
     - total
   * - dinv_1
     - held
     - 54.2 fA
     - 2.23 fA
     - -33.7 fA
     - 0
     - 56.4 fA
   * - dinv_1
     - evaluated
     - 18.2 fA
     - 51.8 fA
     - -9.37 fA
     - 23.4 fA
     - 93.3 fA
   * - dinv_1
     - precharge
     - 53.5 fA
     - -10.8 fA
     - 162 fA
     - 0
     - 216 fA
   * - dnand2_1
     - held
     - 62.4 fA
     - 2.20 fA
     - -32.1 fA
     - 0
     - 64.6 fA
   * - dnand2_1
     - evaluated
     - 18.3 fA
     - 31.6 fA
     - 0.194 fA
     - 46.6 fA
     - 96.5 fA
   * - dnand2_1
     - precharge
     - 86.4 fA
     - -10.8 fA
     - 585 fA
     - 0
     - 671 fA

A VPWR-only reading misses most of the evaluated and precharge states.
After evaluation KP_p holds FP at CLK, so R_n leaks from CLK to ground with
VDD across it (52 fA of dinv_1's 93 fA). In precharge CLKN is high, and the
current into CLKN through the keeper stacks and R_n is the largest part. At
ss the held state rises to 731 fA (dinv_1) and 837 fA (dnand2_1), and the
evaluated dinv_1 to 1.44 pA.

These are schematic figures, and they carry a floor. The CDLs give no
diffusion areas or perimeters, and for a junction with neither the model
code takes a saturation current of 1e-14 A, so every reverse-biased
diffusion leaks about 10 fA whatever its size. The inputs' 23 fA for each
C_i while they are high is that floor on the two diffusions of C_i, and it
sits inside every other settled figure too. The extracted netlists of the
drawn cells carry their real areas, so the Liberty leakage will not have
it.

The held current with and without the keepers is also criterion 3. Over the
first 100 us of evaluation it is 69 to 132 pA with the keepers, most of it
the charge that E_n draws before the keeper turns it off. Settled, the
keepers cut the current by 1.5e5 to 2.9e6, well above the reference study's
10,000. With a clock period of a few microseconds the charge of each start
dominates, so the reference's ratio does not describe a running clock here.

Arrival window
--------------

The arrival bench drives the inputs of all sixteen gates on the driver with
a 1 ns edge at 0, 1, 2, 5, 10, 20, 50, 100, 200, 500 and 1000 ns after CLK
rise, and reads Y 1 us after the edge.

.. list-table:: Latest arrival that still evaluates
   :header-rows: 1

   * - cell
     - sc8t tt
     - sc8t ss
     - sc7t tt
     - sc7t ss
   * - dinv_1
     - 20 ns
     - 50 ns
     - 20 ns
     - 50 ns
   * - dnand2_1
     - 50 ns
     - 100 ns
     - 50 ns
     - 100 ns

The cell table gives the least window over corners and schematics, 20 ns
for dinv_1 and 50 ns for dnand2_1, and ``make domino`` fails when the table
and the study differ. Data must stay low until CLK has risen at the gate.
An input that is already high at CLK rise is not evaluated, and Y stays
high. The window is measured at the steps of the list, so the true limit
lies between the step given and the next one. The larger C_i of the drawn
cells (section Layout) lengthened the windows, as FN takes longer to drain.
The sweep leaves the window out wherever the hold fails, which is at every
supply where the cells evaluate.

At 0.30 V
---------

At tt 0.30 V neither cell evaluates on either schematic. With data rising
at CLK rise, Y stays at 1.03 to 1.04 VDD 1 us later, and the chain's second
stage does not fall at all. The coupled input cannot lift FN enough there,
because C_i is in depletion and every device is deep in subthreshold. The
hold passes with and without the keepers (0.946 and 0.931 VDD for dinv_1 on
sc8t), because nothing conducts enough to move Y far in 100 us.

Hand checks
-----------

Four figures of the study are held to a second calculation at tt on the
source schematic, in ``tests/dominohand.test`` and
``tests/dominocheck.test`` (run in CI after the study).

.. list-table::
   :header-rows: 1

   * - figure
     - study
     - second calculation
     - ratio
     - band
   * - dinv_1 held, with keepers (R_p, E_n and KP_p off)
     - 56.4 fA
     - 57.2 fA
     - 0.986
     - 0.8 to 1.25
   * - dinv_1 held, bare (P_p on)
     - 162 nA
     - 171 nA
     - 0.947
     - 0.8 to 1.25
   * - dinv_1 evaluated (R_n, P_p and C_i)
     - 93.3 fA
     - 86.1 fA
     - 1.084
     - 0.8 to 1.5
   * - dnand2_1 evaluated
     - 96.5 fA
     - 87.2 fA
     - 1.107
     - 0.8 to 1.5
   * - dinv_1 CLKN rise, sixteen gates
     - 83.8 ns
     - 83.9 ns
     - 0.999
     - 0.8 to 1.6
   * - dnand2_1 CLKN rise, sixteen gates
     - 110 ns
     - 81.8 ns
     - 1.343
     - 0.8 to 1.6

The currents come from operating points of single devices at the sizes of
the CDLs. The evaluated figure leaves out the charge that R_p keeps on FN
against the keeper stack, about 10 fA, so the bench reads above it. The
rise time is C x 0.6 VDD / I, with the driver pull-up's current (130 nA)
and the capacitance of every device terminal on CLKN (1.44 fF a dinv_1
gate, 1.40 fF a dnand2_1 gate and 1.28 fF of the driver), each averaged at
20%, 50% and 80% of VDD. It leaves out the charge of N1 in dnand2_1, which
CLKN also charges once R_p has raised FNB, hence 1.35.

The second simulation places all sixteen gates on one dclkdrv_1 instead of
one gate and an F source. For dinv_1 it gives the lowest FP (-0.1615 V
against -0.1611 V), the chain delay (51.1 ns against 49.0 ns), the CLKN
rise (83.80 ns against 83.79 ns) and the window (evaluated with data at 20
ns, not at 50 ns). Two checks miss their bands and stay in as listed misses
in ``signoff/pending``.

- Its oxide figure is 1.3518 V against the study's 1.3499 V, 0.9985 of it,
  just under the check's floor of 0.999. The check takes the study as never
  lower, and the two differ in time step (0.5 ns against the oxide bench's
  1 ns) and in placing the gates (``tests:dominocheck-oxide``).
- Its hold is 0.6287 against the study's 0.6353, which is 1.0105 of it,
  over the band of 1%. Both come from the gate beside fifteen evaluating
  gates, where Y falls steeply once CLKN drops. The second simulation steps
  at 0.5 ns and the bench by its truncation error (``tests:dominocheck-hold``).

Layout
------

The three cells are painted on the source template by
``cells/CELL/CELL.tcl`` with the paint helpers of the static cells. Each
device carries its schematic name as a gate label, and the inner nets (FN,
FP, the keeper stack nodes, and N1, FNA and FNB in dnand2_1) carry theirs.
Pins are li1 over points of the template's pin grid. The nMOS band holds
far more devices than the pMOS band (eight against three in dinv_1), so the
nMOS runs set every width. No two runs of a cell share a diffusion net, so each run stands
0.27 um (diff/tap.3) from the next.

.. list-table:: Cell widths
   :header-rows: 1

   * - cell
     - sites
     - nMOS runs, left to right
     - static cell of the same function
     - its sites
   * - dinv_1
     - 15
     - C_i; the keeper stack with E_n; R_n
     - inv_1
     - 3
   * - dnand2_1
     - 29
     - R_n; C_iA; both keeper stacks with the evaluation stack; C_iB
     - nand2_1
     - 3
   * - dclkdrv_1
     - 5
     - the four pull-down fingers
     - inv_1
     - 3

- In dinv_1 the keeper stack and E_n share the CLKN column: FN, four Y
  gates, CLKN, E_n, Y. The runs, the gaps and 0.135 um at each cell edge
  take 6.71 um, 0.27 um more than fourteen sites.
- In dnand2_1 one run holds both keeper stacks and the evaluation stack,
  symmetric about Y: FNA, six Y gates, CLKN, E_nB, N1, E_nA, Y, E_nA, N1,
  E_nB, CLKN, six Y gates, FNB. It needs seven contacts, the fewest that
  these nets allow. The runs, the gaps and the edge margins take 13.25 um,
  0.37 um more than twenty-eight sites.
- dclkdrv_1 joins its four gates with one poly bar across the gap, which
  carries the A contact. Its single pMOS sits under the second gate.

li1 cannot reach the keeper's CLKN column in either gate cell, because FN
(FNA, FNB) passes over it, so a met1 strap along the bottom of the cell
joins it to R_n's gate contact. dinv_1 carries FP on a met1 track under the
VPWR rail, and dnand2_1 carries CLK on a met1 track near the top. These
straps keep m1.2 from the rails, and the LEF covers them as CLKN pin shapes
or obstructions.

The first drawings used the study's sizes, with C_i at 0.42 / 1.00 in
dinv_1 and 0.65 / 1.00 in dnand2_1. On their extracted netlists the chain
at ss did not evaluate its second stage (fall 0.0006 for dinv_1 and 0.0011
for dnand2_1), and at tt it took 373 and 506 ns against the schematics' 61
and 68 ns. Those exploratory runs are not kept in the repository. The
schematics carry no diffusion areas, so the study saw neither junction
capacitance nor wiring. On the first dinv_1, FN carried 1.27 fF of wiring,
0.27 fF of it to Y, and Y carried 1.13 fF. In the first dnand2_1, Y carried
2.79 fF, FNA 1.83 fF and FNB 1.75 fF. The extra load on FN dilutes the
coupling of C_i, so an input edge lifts FN less (0.34 V against 0.50 V for
the first stage of the dinv_1 chain at tt), and Y falls less quickly
against P_p. The second stage's input then arrives after its keeper has
drained FN. Coupling from Y into FP and FN costs more than the same
capacitance to ground, because Y falls as the gate evaluates and pulls
both the wrong way.

We therefore took every C_i to 0.65 / 2.00 (0.53 / 2.00 in sc7t) and
redrew both gates for the least coupling from Y to FN and FP: short FN and
FP routes near their devices, Y crossing them at right angles, and li1
strips at VPWR between Y and the FN routes in dnand2_1. The redraw took the
coupling from Y to FP from 0.177 to 0.082 fF in dinv_1, and the coupling
from Y to FNA and FNB from 0.50 and 0.39 fF to 0.13 fF each in dnand2_1.
The study, rerun on the new schematics with the hold bench of the time,
which placed one gate and an F source, met every criterion at the chosen
supply.

Extracted cells
---------------

signoff runs the hold, one-input and chain benches on the netlists that it
extracts from the drawn cells, with CLKN from the extracted dclkdrv_1 at
sixteen gates, as the rows of the domino configuration. The table sets the
hold and chain benches of 9dbf03d beside the same benches on the
schematics, from ``signoff sim signoff/whisk_sc8t_domino.toml`` with and
without ``--schematic`` at that commit. Its hold bench placed one gate and
an F source, so every gate held alike. The hold bench now places every
gate, and section Hold beside other gates gives its figures.

.. list-table:: Hold and chain, schematic and extracted
   :header-rows: 1

   * - figure
     - cell
     - tt schematic
     - tt extracted
     - ss schematic
     - ss extracted
   * - hold, least Y over VDD
     - dinv_1
     - 0.957
     - 0.929
     - 0.962
     - 0.954
   * -
     - dnand2_1
     - 0.950
     - 0.917
     - 0.954
     - 0.954
   * - chain fall over VDD
     - both
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - chain high over VDD
     - dinv_1
     - 0.958
     - 0.934
     - 0.964
     - 0.960
   * -
     - dnand2_1
     - 0.952
     - 0.921
     - 0.955
     - 0.956
   * - chain delay
     - dinv_1
     - 49.0 ns
     - 68.4 ns
     - 40.4 ns
     - 201 ns
   * -
     - dnand2_1
     - 52.4 ns
     - 59.1 ns
     - 57.6 ns
     - 244 ns
   * - CLKN rise, after a cycle in which every gate held
     - dinv_1
     - 83.8 ns
     - 152 ns
     - 92.1 ns
     - 165 ns
   * -
     - dnand2_1
     - 110 ns
     - 246 ns
     - 124 ns
     - 274 ns

Every figure of the table that a row reads moves by less than 4%, and
each meets its 0.9 VDD.
The hold and the precharged Y fall most at tt, where the keepers and E_n
conduct more against the added load. Two figures that no row binds move by
more than 10%.

- The chain delay grows by 1.1 to 1.4 times at tt and by 4.2 to 5.0 times
  at ss, for the reasons of the section Layout. What is left after the
  redraw is mostly junction capacitance: the drain of R_p on FN is already
  the smallest contacted drain, and with every wire on Y, FN and FP
  removed from the extracted netlist the dinv_1 chain at ss still takes
  109 ns.
- CLKN rises 1.8 to 2.2 times more slowly. The extracted gates add the
  junctions of E_n and the keeper stacks and the met1 strap to CLKN,
  and the driver's minimum pull-up charges that load for all sixteen gates.
  At 274 ns the slowest still leaves most of the 1 us precharge.

Hold beside other gates
-----------------------

The hold bench watches one gate with its inputs low on each of four
drivers, and the one-input bench one dnand2_1 with one input rising with
CLK and the other low on each of six. The other fifteen gates on a driver
hold alike (inputs low), evaluate with data rising with CLK, evaluate with
data 10 ns after it (hold bench only), or are absent. The cells hold Y only when every gate
on the driver holds alike. The figures come from ``signoff sim
signoff/whisk_sc8t_domino.toml`` with the benches hold and one_input on
the extracted cells at d206412.

.. list-table:: Least Y over VDD in 100 us of evaluation, extracted cells
   :header-rows: 1

   * - watched gate
     - other fifteen gates
     - dinv_1 tt
     - dinv_1 ss
     - dnand2_1 tt
     - dnand2_1 ss
   * - inputs low
     - holding
     - 0.936
     - 0.960
     - 0.926
     - 0.956
   * -
     - evaluating, data with CLK
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * -
     - evaluating, data 10 ns later
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * -
     - absent
     - 0.697
     - 0.845
     - 0.682
     - 0.851
   * - A or B high, the other low
     - absent, holding or evaluating
     -
     -
     - 0.000
     - 0.000

So a gate that should hold discharges as if it had evaluated, and dnand2_1
computes !((A | B) & CLK). The rows hold_dinv_1, hold_dnand2_1 and
one_input_dnand2_1 of the domino configuration fail, and stand in
``signoff/pending``. On the schematics the hold bench gives 0.61 to 0.83
(``reports/domino.rst``), so criterion 4 fails there too.

At CLK rise FN stands at VDD, so E_n conducts from Y into CLKN as soon as
CLKN falls. An hvt P_p carries far less current than E_n at the same gate
voltage (Kit and tool notes, section Device models), and it holds Y only
because CLKN's fall couples FP below ground through R_n, and only until the
keeper has drained FN. A transient of the source schematic at tt, not kept
in the repository, shows both failures.

- Alone on its driver, CLKN falls within 2 ns. FP goes to -0.23 V, Y
  settles near 0.87 VDD where E_n and P_p balance, and it recovers once the
  keeper has drained FN, about 20 ns later. The extracted cell carries
  more load on FP, so its balance lies lower.
- Beside fifteen evaluating gates, their Y charge holds CLKN between 0.5
  and 0.25 V for about 30 ns. The keeper, whose source is CLKN, hardly
  drains FN, and R_n, its gate on the raised CLKN, pulls FP back towards
  ground. When CLKN then falls, E_n at full gate drive pulls Y down against
  the weakened P_p, the keeper loses its gate drive with Y, and KP_p turns
  P_p off.
- In dnand2_1 the idle input's FN also stands at VDD, so with the other
  input coupled above VDD the stack conducts as one E_n at full gate drive.

Benches
-------

Each bench is a plain ngspice deck with a title line, gmin 1e-15 and the
fanout it states, with the cells side by side, each on its own dclkdrv_1
and loaded by inv_1, and figures printed as ``name = number`` (a share of
VDD, a current in A, a time in s or a voltage in V). The models,
temperature, ``vdd`` and cells come from the caller, as from signoff's
``[[bench]]``, so the hold, one-input and chain benches serve unchanged as
the benches of the domino configuration's rows. Those three print only
lower bounds, because signoff fails a figure that meets a lone upper bound
by being negative.

.. list-table::
   :header-rows: 1

   * - bench
     - prints, for CELL in dinv_1 and dnand2_1
   * - ``domino_hold.sp``
     - CELL: least Y over 100 us of evaluation with the inputs low, the
       least of CELL_alike, CELL_busy, CELL_late and CELL_alone, one for
       each driver of section Hold beside other gates
   * - ``domino_one_input.sp``
     - dnand2_1 only: least Y over 100 us of evaluation with one input
       rising with CLK, the least of dnand2_1_a_alone, _a_holding,
       _a_busy, _b_alone, _b_holding and _b_busy
   * - ``domino_chain.sp``
     - CELL_fall, CELL_high and, where the second stage fell, CELL_delay;
       CELL_rise, the CLKN rise at the last precharge
   * - ``domino_current.sp``
     - CELL, CELL_settled, CELL_evaluated and CELL_precharge, and
       CELL_STATE_SOURCE for each state and pin
   * - ``domino_arrival.sp``
     - CELL_Nns: Y 1 us after data that rises N ns after CLK
   * - ``domino_oxide.sp``
     - CELL: the highest gate-to-terminal voltage of any device of the cell
       and of its driver, and CELL_fp, the lowest FP

``studies/domino.tcl`` puts the kit's models, the corner and the cells'
schematics (each M line becomes an instance of the kit's subcircuit) ahead
of each bench. For sc7t it takes the schematics from ``whisk/schematic.tcl``
and places the whisk_sc7t cells. It runs each bench once with the cells as
in the schematic and, for hold and current, once with every device whose
name begins with KE_n or KP_p removed. It does not run the one-input
bench. The chain also runs at other fanouts,
with the bench's fanout line replaced. The current bench integrates with
Gear's method, because the trapezoidal rule rang in the source currents
over the millisecond-long settled windows.
