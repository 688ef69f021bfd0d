Domino cells: operating point
=============================

The domino cells dinv_1 and dnand2_1 follow the keeper gate of the reference
study "Robustness of the Ultra Low-Voltage Domino Gates CMOS" (section II).
This note fixes their topology, sizes and supply on the schematics, before
any layout, by simulation on the kit's models. The schematics are
``cells/dinv_1/dinv_1.cdl`` and ``cells/dnand2_1/dnand2_1.cdl``, and the
benches are ``benches/domino_*.sp``. Every figure below comes from ``make
domino`` (``reports/domino.rst``) unless it names ``make domino-sweep``
(``reports/domino_sweep.rst``), each at the commit named in the first line
of its report.

What this note does not cover yet: CLK and CLKN come from ideal sources with
1 ns edges, not from dclkdrv_1, and only the source schematics are simulated,
not their width-rule dense schematics. Both can move the supply and the
sizes, and both are the next step before the corners are locked.

Circuit
-------

Precharge runs while CLK is low and CLKN high. R_p pulls the semi-floating
gate FN to VDD, R_n pulls the pull-up gate FP to ground, and P_p charges Y.
E_n has its source on CLKN, so it is off. At CLK rise CLKN falls, and E_n,
its gate at VDD, starts to pull Y down against P_p. With the input low the
keeper stack KE_n, gated by the still-high Y, drains FN to CLKN and turns
E_n off, so Y stays high. A rising input couples FN above VDD through C_i
before the keeper has drained it, E_n wins, and KP_p shuts P_p off as Y
falls.

.. list-table:: dinv_1 devices (W and L in um)
   :header-rows: 1

   * - device
     - kind
     - connection
     - W / L
   * - R_p
     - pfet_01v8_hvt
     - VPWR to FN, gate CLK
     - 0.42 / 0.15
   * - R_n
     - nfet_01v8
     - FP to VGND, gate CLKN
     - 1.00 / 0.15
   * - C_i
     - nfet_01v8, source and drain joined
     - gate FN, source and drain A
     - 0.42 / 1.00
   * - E_n
     - nfet_01v8
     - Y to CLKN, gate FN
     - 0.42 / 0.15
   * - P_p
     - pfet_01v8_hvt
     - VPWR to Y, gate FP
     - 0.42 / 0.15
   * - KE_n1 to KE_n4
     - nfet_01v8, four in series
     - FN to CLKN, gates Y
     - 0.42 / 0.15 each
   * - KP_p
     - pfet_01v8_hvt
     - FP to CLK, gate Y
     - 0.42 / 0.15

dnand2_1 stacks E_nA (gate FNA, next to Y) and E_nB (gate FNB, next to CLKN),
each 0.84 / 0.15. Each input has its own R_p (0.42 / 0.15), C_i (0.42 / 1.00)
and stack of four KE_n devices (0.42 / 0.15). P_p, KP_p (both 0.42 / 0.15) and
R_n (0.42 / 0.15) are shared. Every pull-up is pfet_01v8_hvt, so the library
rule holds without a deviation.

The gate of C_i sits on FN and its source and drain on A. With FN near VDD
and A low the channel is inverted, which is where an input edge must couple
most. The other way round the device would stay in depletion over the whole
edge.

Supply
------

.. list-table:: Domino domain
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

In the sweep (``make domino-sweep``) both cells meet every criterion from 0.58
to 0.66 V at tt and from 0.50 to 0.60 V at ss, in steps of 10 mV. At 0.67 V
the precharged dnand2_1 chain stands at 0.900 VDD at tt, exactly on its bound.

- Below the range the dnand2_1 chain does not evaluate its second stage at
  tt (0.533 of VDD fallen at 0.57 V, none at 0.56 V).
- Above it the second stage of the dnand2_1 chain no longer stays above 0.9
  VDD after precharge at ss (0.897 at 0.61 V), and at tt both cells lose the
  hold and chain margins one after another up to 0.69 V. E_n with its gate at
  VDD gains on P_p as the supply rises, so the dip of Y at CLK rise grows.
- With the slow supply at 0.9 of the typical one, the two ranges overlap from
  0.58 to 0.66 V at tt. We chose its middle, 0.62 V at tt and 0.56 V at ss,
  which leaves 40 mV to the lower edge and 40 to 50 mV to the upper one.

Sizing
------

The keepers were sized from that time and current budget at each corner,
with short devices only. A longer nFET conducts more in subthreshold in this
kit, so a weak nMOS keeper is a stack of minimum devices.

- KE_n is four 0.42 / 0.15 devices in series. With fewer devices the
  dnand2_1 chain did not evaluate its second stage at tt, and the dinv_1
  chain had less margin.
- R_n at 1.00 um in dinv_1 couples FP below ground through its gate overlap
  when CLKN falls (the oxide bench sees FP at -0.242 V at tt). That makes the
  minimum P_p several times stronger in the first microseconds of
  evaluation, while FN drains, and keeps the dinv_1 hold above 0.9 VDD at
  tt. FP then recovers slowly through the leakage of R_n and KP_p.
- dnand2_1 keeps R_n at 0.42 um. Its stacked E_n devices draw less current,
  and a stronger P_p at CLK rise kept its second chain stage from evaluating
  at tt.
- C_i at 0.42 / 1.00 loads the inverter of the previous stage as little as
  the coupling allows. A larger C_i held Y worse at tt and did not help the
  chain.

These alternatives were compared in exploratory runs with the same benches,
which are not kept in the repository, so only the chosen sizes have
reproducible figures here.

Criteria
--------

Figures are those of ``reports/domino.rst``, with Y as a share of VDD.

.. list-table:: The plan's five criteria at the chosen supply
   :header-rows: 1

   * - criterion
     - bound
     - dinv_1 tt
     - dinv_1 ss
     - dnand2_1 tt
     - dnand2_1 ss
   * - 1. highest voltage across a gate oxide
     - 1.8 V
     - 0.893 V
     - 0.845 V
     - 0.892 V
     - 0.817 V
   * - 2. chain, fall of the second stage's Y by the end of evaluation
     - 0.9 or more
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - 2. chain, second stage's Y after precharge and with data low
     - 0.9 or more
     - 0.941
     - 0.963
     - 0.922
     - 0.911
   * - 3. supply current with the input low, bare over keepers
     - 100 or more
     - 1271
     - 443
     - 1395
     - 442
   * - 4. least Y over 100 us of evaluation, input low
     - 0.9 or more
     - 0.935
     - 0.963
     - 0.931
     - 0.927
   * - 4. the same without KE_n and KP_p
     - under 0.9 at one corner
     - 0.186
     - 0.245
     - 0.799
     - 0.761

Criterion 5 is the section "At 0.30 V" below.

The chain is two stages of the same cell with inv_1 between them and inv_1
as the load, over three clock cycles. Data rises with CLK in the first two
and stays low in the third. In dnand2_1 both inputs of the second stage come
from one inverter, which loads it with two C_i and is the slowest case. From
CLK rise to the fall of the second stage took 27.5 ns (dinv_1) and 73.1 ns
(dnand2_1) at tt, and 19.6 ns and 30.2 ns at ss.

At 1.00 V, the top of the sweep, the highest oxide voltage is 1.446 V
(dinv_1 at ss), so criterion 1 holds over the whole sweep.

Keeper current
--------------

The current of criterion 3 is drawn from VPWR and CLK with the input low,
averaged over 100 us of evaluation from 10 ns after the CLK edge. Most of it
is the charge that E_n draws before the keeper turns it off. Once the nodes
settle (over the tenth millisecond of evaluation) the keepers cut the
current far more.

.. list-table:: Current with the input low
   :header-rows: 1

   * - cell
     - corner
     - 100 us, with keepers
     - 100 us, bare
     - settled, with keepers
     - settled, bare
     - settled ratio
   * - dinv_1
     - tt
     - 39.6 pA
     - 50.3 nA
     - 41.4 fA
     - 11.2 nA
     - 2.7e5
   * - dinv_1
     - ss
     - 32.8 pA
     - 14.5 nA
     - 147 fA
     - 8.84 nA
     - 6.0e4
   * - dnand2_1
     - tt
     - 24.3 pA
     - 33.8 nA
     - 62.7 fA
     - 11.2 nA
     - 1.8e5
   * - dnand2_1
     - ss
     - 51.5 pA
     - 22.8 nA
     - 430 fA
     - 8.92 nA
     - 2.1e4

The reference study reports a current about 10,000 times lower through E_n
with the keeper, in 90 nm at 300 mV. Our settled ratio is of that order or
above at both corners (2.1e4 to 2.7e5). Over 100 us of evaluation it is 442
to 1395, because the keeper starts from FN at VDD at every CLK rise. With a
clock period of a few microseconds the charge of that start dominates, so
the reference's ratio does not describe a running clock here.

The settled figures are held to a hand calculation in
``tests/dominohand.test``. With the keepers, FN sits at CLKN and Y at VDD, so
the current is the off current of R_p, E_n and KP_p with VDD across each.
Bare, E_n holds Y near ground and the current is that of P_p with its gate
at 0 V. Each device current comes from an operating point of that device
alone, at the sizes of the CDL. At tt 0.62 V the bench gives 41.4 fA and
11.2 nA for dinv_1 against 41.5 fA and 11.3 nA from the device operating
points. The test fails outside 0.8 to 1.25 of the calculated figure, for
each current and for the ratio.

Arrival window
--------------

The arrival bench drives the inputs with a 1 ns edge at 0, 1, 2, 5, 10, 20,
50, 100, 200, 500 and 1000 ns after CLK rise, and reads Y 1 us after the
edge.

.. list-table:: Latest arrival that still evaluates
   :header-rows: 1

   * - cell
     - tt 0.62 V
     - ss 0.56 V
   * - dinv_1
     - 50 ns
     - 100 ns
   * - dnand2_1
     - 50 ns
     - 200 ns

Both cells evaluate at 50 ns and not at 100 ns at tt, so the cell table
gives an arrival of 50 ns for each. ``make domino`` fails when the table and
the least measured window differ. The window is measured at the steps of
the list, so the true limit lies between 50 and 100 ns at tt.

At 0.30 V
---------

At tt 0.30 V neither cell evaluates. With data rising at CLK rise, Y stays at
0.88 VDD (dinv_1) and 0.96 VDD (dnand2_1) 1 us later, and the chain's second
stage falls by 0.035 and 0.051 of VDD only. The coupled input cannot lift FN
enough there, because C_i is in depletion and every device is deep in
subthreshold. The hold passes with and without the keepers (0.956 and 0.921
VDD for dinv_1), because nothing conducts enough to move Y in 100 us.

Benches
-------

Each bench is a plain ngspice deck with a title line and gmin 1e-15, with
both cells side by side, each loaded by inv_1, and figures printed as
``name = number`` (a share of VDD, a current in A, a time in s or a voltage
in V). The models, temperature, ``vdd`` and cells come from the caller, as
from signoff's ``[[bench]]``, so the hold and chain benches can become the
spec rows of the domino configuration unchanged. Both of those print only
lower bounds, because signoff fails a figure that meets a lone upper bound
by being negative.

.. list-table::
   :header-rows: 1

   * - bench
     - prints, for CELL in dinv_1 and dnand2_1
   * - ``domino_hold.sp``
     - CELL: least Y over 100 us of evaluation with the inputs low
   * - ``domino_chain.sp``
     - CELL_fall, CELL_high and, where the second stage fell, CELL_delay
   * - ``domino_current.sp``
     - CELL and CELL_settled: current from VPWR and CLK with the inputs low
   * - ``domino_arrival.sp``
     - CELL_Nns: Y 1 us after data that rises N ns after CLK
   * - ``domino_oxide.sp``
     - CELL: the highest gate-to-terminal voltage of any device of the cell,
       and CELL_fp, the lowest FP

``studies/domino.tcl`` puts the kit's models, the corner and the cells' CDLs
(each M line becomes an instance of the kit's subcircuit) ahead of each
bench and runs it once with the cells as in the schematic and, for hold and
current, once with every device whose name begins with KE_n or KP_p removed.
The current bench integrates with Gear's method, because the trapezoidal
rule rang in the source currents over the millisecond-long settled window.
