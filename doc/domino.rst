Domino cells: operating point
=============================

The domino cells dinv_1 and dnand2_1 follow the keeper gate of the reference
study "Robustness of the Ultra Low-Voltage Domino Gates CMOS" (section II).
This note fixes their topology, sizes and supply on the schematics, before
any layout, by simulation on the kit's models. The schematics are
``cells/dinv_1/dinv_1.cdl`` and ``cells/dnand2_1/dnand2_1.cdl``, and the
benches are ``benches/domino_*.sp``. Every figure below comes from ``make
domino`` at commit COMMIT (``reports/domino.rst``) unless it names
``make domino-sweep`` (``reports/domino_sweep.rst``).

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
     - 0.60 V
     - 25 C
   * - slow
     - ss
     - 0.54 V
     - 100 C

The slow supply is 0.9 of the typical one, as in the static domain. The clock
period of the chain bench is 2 us, with 1 us of precharge and 1 us of
evaluation.

The supply is set by a race that the reference study does not have. The
inter-stage inverter is inv_1, whose hvt pull-up carries 12 to 17 times less
current per um than an nfet_01v8 at the same gate voltage between 0.40 and
0.60 V (the kit notes). The next stage's input therefore rises slowly, while
its keeper, an nFET stack, drains FN from CLK rise on. The keeper must be weak
enough to leave FN high until that input arrives, and strong enough to turn
E_n off before E_n pulls Y below 0.9 VDD. In the sweep (``make domino-sweep``)
both cells meet every criterion from SWEEPLOW V to SWEEPHIGH V at tt, and
SWEEPSS at ss. Below that range the dnand2_1 chain misses its second stage at
tt. Above it the hold margin shrinks, because E_n with its gate at VDD grows
faster with the supply than P_p. We chose 0.60 V, between the two edges.

Sizing
------

The keepers were sized from that time and current budget at each corner,
with short devices only. A longer nFET conducts more in subthreshold in this
kit, so a weak nMOS keeper is a stack of minimum devices.

- KE_n is four 0.42 / 0.15 devices in series. With fewer devices the
  dnand2_1 chain did not evaluate its second stage at tt, and in the dinv_1
  chain the margin was smaller.
- R_n at 1.00 um in dinv_1 couples FP about 0.1 V below ground through its
  gate overlap when CLKN falls. That makes the minimum P_p several times
  stronger for the first microseconds of evaluation, while FN drains, and is
  what keeps the dinv_1 hold above 0.9 VDD at tt. FP recovers over about a
  millisecond.
- dnand2_1 keeps R_n at 0.42 um. Its stacked E_n devices draw less current,
  and a stronger P_p at CLK rise kept its second chain stage from evaluating
  at tt.
- C_i at 0.42 / 1.00 loads the inverter of the previous stage as little as
  the coupling allows. Larger C_i held Y worse at tt and did not help the
  chain.

These alternatives were compared in exploratory runs with the same benches
that are not kept in the repository, so only the chosen sizes have
reproducible figures here.

Criteria
--------

Figures are those of ``reports/domino.rst``. Y is given over VDD.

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
     - 0.862 V
     - 0.813 V
     - 0.858 V
     - 0.795 V
   * - 2. chain, second stage Y at the end of evaluation
     - 0.1 or less
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - 2. chain, second stage Y after precharge and with data low
     - 0.9 or more
     - 0.949
     - 0.962
     - 0.929
     - 0.916
   * - 3. supply current with the input low, bare over keepers
     - 100 or more
     - 841
     - 338
     - 870
     - 306
   * - 4. least Y over 100 us of evaluation, input low
     - 0.9 or more
     - 0.944
     - 0.963
     - 0.934
     - 0.931
   * - 4. the same without KE_n and KP_p
     - under 0.9 at one corner
     - 0.245
     - 0.316
     - 0.864
     - 0.818

The chain is two stages of the same cell with inv_1 between them and inv_1
as the load, over three clock cycles (data rises with CLK in the first two
and stays low in the third). In dnand2_1 both inputs of the second stage
come from one inverter, which loads it with two C_i and is the slowest case.
From CLK rise to the fall of the second stage took 40.4 ns (dinv_1) and
108 ns (dnand2_1) at tt, and 27.4 ns and 41.7 ns at ss.

At 1.0 V, the top of the sweep, the highest oxide voltage is OXIDEHIGH V (FN
coupled above VDD against ground), so criterion 1 holds over the whole
sweep.

Keeper current
--------------

The current of criterion 3 is drawn from VPWR and CLK with the input low,
averaged over 100 us of evaluation from 10 ns after the CLK edge. It
includes the charge that E_n draws before the keeper turns it off, which is
most of it. Once the nodes settle (the second millisecond of evaluation) the
keepers cut the current far more.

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
     - 40.8 pA
     - 34.3 nA
     - 36.1 fA
     - 8.81 nA
     - 2.4e5
   * - dinv_1
     - ss
     - 29.8 pA
     - 10.1 nA
     - 145 fA
     - 6.16 nA
     - 4.3e4
   * - dnand2_1
     - tt
     - 24.6 pA
     - 21.4 nA
     - 58.6 fA
     - 10.4 nA
     - 1.8e5
   * - dnand2_1
     - ss
     - 50.3 pA
     - 15.4 nA
     - 423 fA
     - 7.23 nA
     - 1.7e4

The reference study reports a current about 10,000 times lower through E_n
with the keeper, in 90 nm at 300 mV. Our settled ratio is of that order or
above at both corners (1.7e4 to 2.4e5). Over a 100 us evaluation it is 306
to 870, because the keeper starts from FN at VDD at every CLK rise. At 2 us a
cycle the charge of that start dominates, so the reference's ratio does not
describe a running clock here.

Arrival window
--------------

The arrival bench drives the inputs with a 1 ns edge at 0, 1, 2, 5, 10, 20,
50, 100, 200, 500 and 1000 ns after CLK rise, and reads Y 1 us after the
edge.

.. list-table:: Latest arrival that still evaluates
   :header-rows: 1

   * - cell
     - tt 0.60 V
     - ss 0.54 V
   * - dinv_1
     - 50 ns
     - 200 ns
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
stage stays high. The coupled input cannot lift FN enough there, because C_i
is in depletion and every device is deep in subthreshold. The hold passes
with or without keepers (0.956 and 0.921 VDD for dinv_1), because nothing
conducts enough to move Y in 100 us.

Benches
-------

Each bench is a plain ngspice deck with a title line, gmin 1e-15, both cells
side by side, each loaded by inv_1, and figures printed as ``name = number``
(Y over VDD, current in A, time in s, voltage in V). They take their models,
temperature, ``vdd`` and cells from the caller, as signoff's ``[[bench]]``
does, so the hold and chain benches can become the spec rows of the domino
configuration unchanged.

.. list-table::
   :header-rows: 1

   * - bench
     - prints, for CELL in dinv_1 and dnand2_1
   * - ``domino_hold.sp``
     - CELL: least Y over 100 us of evaluation with the inputs low
   * - ``domino_chain.sp``
     - CELL_low, CELL_high and, where the second stage fell, CELL_delay
   * - ``domino_current.sp``
     - CELL and CELL_settled: current from VPWR and CLK with the inputs low
   * - ``domino_arrival.sp``
     - CELL_Nns: Y 1 us after data that rises N ns after CLK
   * - ``domino_oxide.sp``
     - CELL: the highest gate-to-terminal voltage of any device of the cell

``studies/domino.tcl`` prepends the kit's models, the corner and the cells'
CDLs (each M line becomes an instance of the kit's subcircuit) and runs each
bench once with the cells as drawn in the schematic and, for hold and
current, once with every device whose name begins with KE_n or KP_p removed.
