Domino cells: operating point
=============================

The domino cells dinv_1 and dnand2_1 follow the keeper gate of the reference
study "Robustness of the Ultra Low-Voltage Domino Gates CMOS" (section II),
and their CLKN comes from the clock driver dclkdrv_1. This note fixes their
topology, sizes, supply and driver fanout at schematic level, before any
layout, by simulation on the kit's models. Every criterion is judged on the
source schematics (``cells/CELL/CELL.cdl``, sc8t) and on their width-rule
dense schematics (``libs/whisk_sc7t/cdl/``, written by
``whisk/schematic.tcl``, sc7t). The benches are ``benches/domino_*.sp``.
Every figure below comes from ``make domino`` (``reports/domino.rst``)
unless it names ``make domino-sweep`` (``reports/domino_sweep.rst``), each
at the commit named in the first line of its report.

Circuit
-------

Precharge runs while CLK is low and CLKN high. R_p pulls the semi-floating
gate FN to VDD, R_n pulls the pull-up gate FP to ground, and P_p charges Y.
E_n has its source on CLKN, so it is off. At CLK rise dclkdrv_1 pulls CLKN
down, and E_n, its gate at VDD, starts to pull Y down against P_p. With the
input low the keeper stack KE_n, gated by the still-high Y, drains FN to
CLKN and turns E_n off, so Y stays high. A rising input couples FN above
VDD through C_i before the keeper has drained it, E_n wins, and KP_p shuts
P_p off as Y falls.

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
     - 0.42 / 1.00
     - 0.42 / 1.00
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
R_p (0.54 / 0.15), C_i (0.65 / 1.00, 0.53 / 1.00 in sc7t) and stack of six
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
most.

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
the same kinds of device as the source, each at about 0.8 of its width
(the long C_i of dinv_1 stays at 0.42 um), and their figures follow the
source closely (section Criteria). Devices wider than a band are drawn in
fingers of 0.52 um or more for the same reason.

Clock driver and fanout
-----------------------

In every bench CLK comes from an ideal source and drives both the cells'
CLK and the input of a dclkdrv_1, whose output is CLKN. Each bench states
``.param fanout=16``, the number of domino gates on one driver. The gates
that the bench does not watch switch exactly as one that it does, so the
bench places that one gate with a 0 V source in its CLKN and an F source
that draws fanout-1 times its current from CLKN (fanout-2 times the first
stage's current in the chain). The second simulation of
``tests/dominocheck.test`` places every gate instead.

The driver is skewed as the plan draws it: a wide pull-down of four 0.65 um
fingers and the minimum pull-up of the domino cells (0.54 um, which the
width rule takes to 0.42 um). Evaluation and precharge load it in different
ways.

- At CLK rise every gate on the driver dumps the charge of its Y into CLKN
  through E_n. CLKN rises for some tens of ns, E_n of the first stage loses
  gate drive, and the next stage's input arrives later against its keeper.
- At CLK fall the pull-up recharges CLKN, and R_n only pulls FP down once
  CLKN has risen. With sixteen gates CLKN rises from 20% to 80% of VDD in
  83 to 211 ns, against 1 us of precharge.

The study runs the chain at 2, 4, 6, 8, 10, 12, 16, 20, 24 and 32 gates on
one driver (``make domino-sweep``, fanout table), and ``make domino`` runs
it at the stated fanout and at the next step, which must fail somewhere.
Sixteen gates meet criterion 2 at both corners on both schematics. With
twenty, the dense dnand2_1 chain at ss does not precharge its second stage
(0.814 VDD). The cell table gives dclkdrv_1 a fanout of 16, which the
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

The slow supply is 0.9 of the typical one, as in the static domain, rounded
to the 10 mV step of the sweep. The clock
period of the chain bench is 2 us, with 1 us of precharge and 1 us of
evaluation.

The supply is set by a race that the reference study does not have. The
inter-stage inverter is inv_1, whose hvt pull-up carries 12 to 17 times less
current per um than an nfet_01v8 at the same gate voltage between 0.40 and
0.60 V (Kit and tool notes, section Device models). The next stage's input
therefore rises slowly, while its keeper, an nFET stack, drains FN from CLK
rise on. The keeper must be weak enough to leave FN high until that input
arrives, and strong enough to turn E_n off before E_n pulls Y below 0.9 VDD.

In the sweep (``make domino-sweep``), with sixteen gates on one driver,
both cells meet every criterion on both schematics from 0.71 to 0.85 V at
tt and from 0.67 to 0.85 V at ss. The lower edge is the dense dnand2_1
chain, whose second stage is not precharged in time below it (at 0.70 V
at tt and 0.66 V at ss), as the minimum pull-up of the driver recharges
CLKN more slowly. At 0.90 V and above, the current of dinv_1 with its
keepers over the first 100 us of evaluation is no longer above zero, so
criterion 3 has no figure there, and at 1.00 V the chain's precharged Y
falls under 0.9 VDD.

- The chosen 0.75 V at tt lies 40 mV above the lower edge and 100 mV under
  the upper one.
- At ss, 0.68 V lies 10 mV above the lower edge. That is the price of stating
  the largest fanout that the chosen supply allows: at the full fanout the
  supply sits near the edge where precharge with that many gates fails, and
  a block that needs more margin puts fewer gates on each driver.
- The oxide stays under 1.6 V over the whole sweep (1.575 V at most, dense
  dnand2_1 at ss and 1.00 V).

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
     - 1.252 V
     - 1.126 V
     - 1.274 V
     - 1.142 V
   * -
     -
     - sc7t
     - 1.277 V
     - 1.156 V
     - 1.276 V
     - 1.150 V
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
     - 0.960
     - 0.965
     - 0.957
     - 0.960
   * -
     -
     - sc7t
     - 0.959
     - 0.963
     - 0.956
     - 0.954
   * - 3. supply current with the input low, bare over keepers
     - 100 or more
     - sc8t
     - 6218
     - 3004
     - 4585
     - 1610
   * -
     -
     - sc7t
     - 5230
     - 2232
     - 3917
     - 1233
   * - 4. least Y over 100 us of evaluation, input low
     - 0.9 or more
     - sc8t
     - 0.959
     - 0.964
     - 0.956
     - 0.959
   * -
     -
     - sc7t
     - 0.958
     - 0.960
     - 0.954
     - 0.954
   * - 4. the same without KE_n and KP_p
     - under 0.9 at one corner
     - sc8t
     - 0.474
     - 0.310
     - 0.896
     - 0.584
   * -
     -
     - sc7t
     - 0.441
     - 0.415
     - 0.889
     - 0.881

Criterion 5 is the section "At 0.30 V" below. Every criterion holds on both
schematics.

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
     - 61.0 ns
     - 55.1 ns
     - 68.3 ns
     - 79.2 ns
   * - sc7t
     - chain delay
     - 62.0 ns
     - 54.3 ns
     - 69.5 ns
     - 79.5 ns
   * - sc8t
     - CLKN rise
     - 83.3 ns
     - 90.0 ns
     - 110 ns
     - 122 ns
   * - sc7t
     - CLKN rise
     - 105 ns
     - 159 ns
     - 138 ns
     - 211 ns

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
     - 22.5 fA
     - 51.8 fA
     - -8.46 fA
     - 22.9 fA
     - 97.3 fA
   * - dinv_1
     - precharge
     - 53.6 fA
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
     - 25.0 fA
     - 31.6 fA
     - 1.44 fA
     - 46.6 fA
     - 103 fA
   * - dnand2_1
     - precharge
     - 86.9 fA
     - -10.8 fA
     - 582 fA
     - 0
     - 669 fA

A VPWR-only reading misses most of the evaluated and precharge states.
After evaluation KP_p holds FP at CLK, so R_n leaks from CLK to ground with
VDD across it (52 fA of dinv_1's 97 fA). In precharge CLKN is high, and the
current into CLKN through the keeper stacks and R_n is the largest part. At
ss the held state rises to 731 fA (dinv_1) and 837 fA (dnand2_1), and the
evaluated dinv_1 to 1.44 pA.

These are schematic figures, and they carry a floor. The CDLs give no
diffusion areas or perimeters, and for a junction with neither the model
code takes a saturation current of 1e-14 A, so every reverse-biased
diffusion leaks about 10 fA whatever its size. The inputs' 22 fA for each
C_i while they are high is that floor on the two diffusions of C_i, and it
sits inside every other settled figure too. The extracted netlists of the
drawn cells carry their real areas, so the Liberty leakage will not have
it.

The held current with and without the keepers is also criterion 3. Over the
first 100 us of evaluation it is 42 to 81 pA with the keepers, most of it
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
     - 20 ns
     - 20 ns
     - 50 ns
   * - dnand2_1
     - 20 ns
     - 50 ns
     - 20 ns
     - 50 ns

The cell table gives the least window over corners and schematics, 20 ns
for both cells, and ``make domino`` fails when the table and the study
differ. The window is measured at the steps of the list, so the true limit
lies between 20 and 50 ns. It is shorter than at the lower supplies of the
sweep (window column of ``reports/domino_sweep.rst``), while the chain,
whose second stage takes its input through inv_1, evaluates at both
corners.

At 0.30 V
---------

At tt 0.30 V neither cell evaluates on either schematic. With data rising
at CLK rise, Y stays at 1.03 to 1.04 VDD 1 us later, and the chain's second
stage does not fall at all. The coupled input cannot lift FN enough there,
because C_i is in depletion and every device is deep in subthreshold. The
hold passes with and without the keepers (0.970 and 0.972 VDD for dinv_1 on
sc8t), because nothing conducts enough to move Y in 100 us.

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
     - 161 nA
     - 171 nA
     - 0.945
     - 0.8 to 1.25
   * - dinv_1 evaluated (R_n, P_p and C_i)
     - 97.3 fA
     - 86.1 fA
     - 1.129
     - 0.8 to 1.5
   * - dnand2_1 evaluated
     - 103 fA
     - 87.2 fA
     - 1.183
     - 0.8 to 1.5
   * - dinv_1 CLKN rise, sixteen gates
     - 83.3 ns
     - 83.9 ns
     - 0.993
     - 0.8 to 1.6
   * - dnand2_1 CLKN rise, sixteen gates
     - 110 ns
     - 81.8 ns
     - 1.346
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
one gate and an F source. For dinv_1 it gives the hold (0.9595 against
0.9595), the lowest FP (-0.1620 V against -0.1615 V), the chain delay (62.2
ns against 61.0 ns), the CLKN rise (83.28 ns against 83.27 ns) and the
window (evaluated with data at 20 ns, not at 50 ns). Its oxide figure is
1.2533 V against the study's 1.2520 V, 0.9990 of it, just under the check's
floor of 0.999. The check takes the study as never lower, and the two
differ in time step (0.5 ns against the oxide bench's 1 ns) and in placing
the gates. The case stays in as a listed miss in ``signoff/pending``
(``tests:dominocheck-oxide``).

Benches
-------

Each bench is a plain ngspice deck with a title line, gmin 1e-15 and the
fanout it states, with both cells side by side, each on its own dclkdrv_1
and loaded by inv_1, and figures printed as ``name = number`` (a share of
VDD, a current in A, a time in s or a voltage in V). The models,
temperature, ``vdd`` and cells come from the caller, as from signoff's
``[[bench]]``, so the hold and chain benches can become the spec rows of
the domino configuration unchanged. Both of those print only lower bounds,
because signoff fails a figure that meets a lone upper bound by being
negative.

.. list-table::
   :header-rows: 1

   * - bench
     - prints, for CELL in dinv_1 and dnand2_1
   * - ``domino_hold.sp``
     - CELL: least Y over 100 us of evaluation with the inputs low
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
name begins with KE_n or KP_p removed. The chain also runs at other fanouts,
with the bench's fanout line replaced. The current bench integrates with
Gear's method, because the trapezoidal rule rang in the source currents
over the millisecond-long settled windows.
