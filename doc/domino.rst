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
     - pfet_01v8_hvt, two fingers
     - VPWR to CLKN, gate CLK
     - 2.00 / 0.15
     - 1.56 / 0.15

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
those special devices in sc7t. There the dnand2_1 chain did not evaluate
its second stage at tt, and the dinv_1 hold fell under 0.9 VDD at tt, while
the source schematic passed both. That run used the source benches with
ideal clocks and is not kept in the repository. We therefore draw every
short device of the domino cells at 0.52 um (nMOS) or 0.54 um (pMOS), which
the rule takes to exactly 0.42 um. The dense cells then hold the same kinds
of device as the source, each at about 0.8 of its width, and their figures
follow the source closely (table below). Devices wider than a band are
drawn in fingers of 0.52 um or more for the same reason.

Clock driver and fanout
-----------------------

In every bench CLK comes from an ideal source and drives both the cells'
CLK and the input of a dclkdrv_1, whose output is CLKN. Each bench states
``.param fanout=10``, the number of domino gates on one driver. The gates
that the bench does not watch switch exactly as one that it does, so the
bench places that one gate with a 0 V source in its CLKN and an F source
that draws fanout-1 times its current from CLKN (fanout-2 times the first
stage's current in the chain). The second simulation of
``tests/dominocheck.test`` places every gate instead.

Evaluation and precharge set the fanout in different ways.

- At CLK rise every gate on the driver dumps the charge of its Y into CLKN
  through E_n. With ten gates CLKN rises by a few hundred mV for some tens
  of ns, E_n of the first stage loses gate drive, and the next stage's
  input arrives later against its keeper. This sets the limit. The dnand2_1
  chain at tt on sc8t is the first to fail, at twelve gates.
- At CLK fall the driver's pull-up recharges CLKN, and R_n only pulls FP down
  once CLKN has risen. With a minimum pfet_01v8_hvt (0.42 / 0.15) CLKN
  reached only 0.35 V of 0.62 V half a microsecond into precharge with four
  gates attached (exploratory run), so Y of the first stage did not
  precharge and the next stage started evaluation with its input high. The
  pull-up is therefore 2.00 um in two fingers, about three quarters of the
  pull-down's width, and the driver is skewed by the kit's devices rather
  than by size: the hvt pMOS carries 12 to 17 times less current per um than
  the nFET at these supplies. CLKN then rises from 20% to 80% of VDD in 190
  ns (dinv_1) and 243 ns (dnand2_1) at tt with ten gates.

The study runs the chain at 2, 4, 6, 8, 10, 12 and 16 gates on one driver
(``make domino-sweep``, fanout table), and ``make domino`` runs it at the
stated fanout and at the next step, which must fail somewhere. Ten gates
meet criterion 2 at both corners on both schematics, and twelve do not
(dnand2_1 on sc8t at tt, second stage not evaluated). The cell table gives
dclkdrv_1 a fanout of 10, which the characteriser will write as the
max_fanout of its output.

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
     - 0.62 V
     - 25 C
   * - slow
     - ss
     - 0.56 V
     - 100 C

The slow supply is 0.9 of the typical one, as in the static domain. The clock
period of the chain bench is 2 us, with 1 us of precharge and 1 us of
evaluation.

The supply is set by a race that the reference study does not have. The
inter-stage inverter is inv_1, whose hvt pull-up carries 12 to 17 times less
current per um than an nfet_01v8 at the same gate voltage between 0.40 and
0.60 V (Kit and tool notes, section Device models). The next stage's input
therefore rises slowly, while its keeper, an nFET stack, drains FN from CLK
rise on. The keeper must be weak enough to leave FN high until that input
arrives, and strong enough to turn E_n off before E_n pulls Y below 0.9 VDD.

SWEEP_PARAGRAPH

Criteria
--------

Figures are those of ``reports/domino.rst``, with Y as a share of VDD, at
ten gates on one driver.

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
     - 0.998 V
     - 0.902 V
     - 1.002 V
     - 0.901 V
   * -
     -
     - sc7t
     - 1.023 V
     - 0.922 V
     - 1.007 V
     - 0.907 V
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
     - 0.977
     - 0.975
     - 0.973
     - 0.968
   * -
     -
     - sc7t
     - 0.976
     - 0.976
     - 0.969
     - 0.968
   * - 3. supply current with the input low, bare over keepers
     - 100 or more
     - sc8t
     - 848
     - 601
     - 499
     - 302
   * -
     -
     - sc7t
     - 776
     - 400
     - 458
     - 198
   * - 4. least Y over 100 us of evaluation, input low
     - 0.9 or more
     - sc8t
     - 0.973
     - 0.972
     - 0.970
     - 0.970
   * -
     -
     - sc7t
     - 0.973
     - 0.974
     - 0.970
     - 0.971
   * - 4. the same without KE_n and KP_p
     - under 0.9 at one corner
     - sc8t
     - 0.716
     - 0.500
     - 0.950
     - 0.831
   * -
     -
     - sc7t
     - 0.718
     - 0.807
     - **0.948**
     - **0.949**

Criterion 5 is the section "At 0.30 V" below.

Every criterion holds on both schematics except one. Without its keepers
the dense dnand2_1 still holds Y above 0.9 VDD for 100 us at both corners,
so on sc7t its hold bench does not see the keepers. The keeperless cell
does fail in the end: its settled current is that of P_p fully on against
E_n (10.8 nA at tt against 53 fA with the keepers), and Y is low by the
tenth millisecond. In the first 100 us the CLKN edge has coupled FP below
ground through R_n, so P_p is several times stronger than once FP has
recovered. The miss stands in ``signoff/pending`` under
``review:dense_keeper_race``. In exploratory runs a stronger E_n stack
(1.30 um, two fingers) left the keeperless dense dnand2_1 at 0.935 VDD at
tt, and with C_i at 0.42 um it also stopped the sc8t chain at tt, because
its gate capacitance on FN takes coupling from C_i.

The chain is two stages of the same cell with inv_1 between them and inv_1
as the load, over three clock cycles, on one driver with ten gates. Data
rises with CLK in the first two cycles and stays low in the third. In
dnand2_1 both inputs of the second stage come from one inverter, which
loads it with two C_i and is the slowest case.

.. list-table:: Chain delay, CLK rise to the fall of the second stage
   :header-rows: 1

   * - schematic
     - dinv_1 tt
     - dinv_1 ss
     - dnand2_1 tt
     - dnand2_1 ss
   * - sc8t
     - 380 ns
     - 257 ns
     - 443 ns
     - 392 ns
   * - sc7t
     - 338 ns
     - 262 ns
     - 422 ns
     - 395 ns

With ideal clocks the same chains took 25 to 75 ns at tt. Most of the
difference is the lift of CLKN while ten gates evaluate together.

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

.. list-table:: Settled current by state and source, sc8t at tt 0.62 V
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
     - 50.2 fA
     - 1.96 fA
     - -29.7 fA
     - 0
     - 52.1 fA
   * - dinv_1
     - evaluated
     - 21.5 fA
     - 44.5 fA
     - -8.96 fA
     - 22.7 fA
     - 88.7 fA
   * - dinv_1
     - precharge
     - 56.7 fA
     - -10.6 fA
     - 157 fA
     - 0
     - 214 fA
   * - dnand2_1
     - held
     - 60.3 fA
     - 1.94 fA
     - -30.7 fA
     - 0
     - 62.3 fA
   * - dnand2_1
     - evaluated
     - 24.4 fA
     - 27.9 fA
     - -1.27 fA
     - 46.0 fA
     - 98.3 fA
   * - dnand2_1
     - precharge
     - 104 fA
     - -10.6 fA
     - 543 fA
     - 0
     - 646 fA

A VPWR-only reading misses most of the evaluated and precharge states.
After evaluation KP_p holds FP at CLK, so R_n leaks from CLK to ground with
VDD across it (44.5 fA of dinv_1's 88.7 fA). In precharge CLKN is high, and
the current into CLKN (the keeper stacks and R_n's gate side) is the largest
part. The inputs carry about 22 fA for each C_i while they are high, in
proportion to VDD and alike at both temperatures. We have not traced that
current to a device mechanism. At ss the held state rises to 650 fA
(dinv_1) and 783 fA (dnand2_1), and the evaluated dinv_1 to 1.26 pA.

The held current with and without the keepers is also criterion 3. Over the
first 100 us of evaluation it is 39 to 63 pA with the keepers, most of it
the charge that E_n draws before the keeper turns it off. Settled, the
keepers cut the current by 2.7e4 to 3.4e5, which is of the order of the
reference study's 10,000 or above. With a clock period of a few
microseconds the charge of each start dominates, so the reference's ratio
does not describe a running clock here.

The held figures are held to a hand calculation in
``tests/dominohand.test``, and the evaluated figures to a second one from
the operating point of R_n with CLK at VDD (section Hand checks).

Arrival window
--------------

The arrival bench drives the inputs of all ten gates on the driver with a 1
ns edge at 0, 1, 2, 5, 10, 20, 50, 100, 200, 500 and 1000 ns after CLK rise,
and reads Y 1 us after the edge.

.. list-table:: Latest arrival that still evaluates
   :header-rows: 1

   * - cell
     - sc8t tt
     - sc8t ss
     - sc7t tt
     - sc7t ss
   * - dinv_1
     - 50 ns
     - 100 ns
     - 100 ns
     - 200 ns
   * - dnand2_1
     - 100 ns
     - 200 ns
     - 100 ns
     - 200 ns

The cell table gives the least window over corners and schematics: 50 ns
for dinv_1 and 100 ns for dnand2_1. ``make domino`` fails when the table and
the study differ. The window is measured at the steps of the list, so the
true limit lies between the stated step and the next one.

At 0.30 V
---------

At tt 0.30 V neither cell evaluates on either schematic. With data rising
at CLK rise, Y stays at 1.03 to 1.04 VDD 1 us later, and the chain's second
stage does not fall at all. The coupled input cannot lift FN enough there,
because C_i is in depletion and every device is deep in subthreshold. The
hold passes with and without the keepers (0.964 and 0.966 VDD for dinv_1 on
sc8t), because nothing conducts enough to move Y in 100 us.

Hand checks
-----------

HAND_PARAGRAPH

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
