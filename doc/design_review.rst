Design review
=============

This table carries the findings of the design review of the plan and of the
second review, each with its failing case, its severity, the fix we adopted,
and the test or run that covers it. Where the covering part is not built
yet, the row says "not covered yet" and the part stands in
``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - A device narrower than 0.42 um at L over 0.18 um, or pfet_01v8_hvt at
       W 0.42 um and L 0.45 to 0.6 um at ss, has no model and stops ngspice.
     - blocks release 2
     - W_min is 0.42 um for L over 0.18 um, and no cell draws the bad hvt
       lengths. The paint helpers refuse a width under 0.42 um.
     - ``tests/devices.test`` loads every (device, W, L) of every CDL at tt
       and ss, with cases that must fail. ``tests/paint.test`` (paint-2.x)
       for the width floor. devices-domino holds the domino CDLs in that
       check, and devices-domino-dense the dense schematics of the domino
       cells at the domino corners. The static dense CDLs join the check
       through ``libs/whisk_sc7t/cdl``.
   * - D2
     - A two-stage domino chain at 0.40 V never evaluates its second stage.
     - blocks release 1 (domino)
     - The domino supply and sizes come from a schematic operating-point
       study with a chain bench at both corners.
     - ``benches/domino_chain.sp`` on the schematics of dinv_1 and dnand2_1,
       run by ``make domino`` at tt 0.75 V and ss 0.68 V in CI. The report
       fails the studies stage when the second stage does not evaluate,
       precharge or hold within the 2 us period (``doc/domino.rst``), on the
       source and dense schematics, with CLKN from dclkdrv_1 at sixteen
       gates. The same bench is the chain row of
       ``signoff/whisk_sc8t_domino.toml``, which signoff runs on the
       extracted cells at both corners. The first drawings failed it at ss,
       and C_i went to 0.65 / 2.00 um (``doc/domino.rst``, section Layout).
       At 9dbf03d every chain row passes, with the second stage falling by
       the end of evaluation in 59 to 244 ns (section Extracted cells).
   * - D3
     - The hold row at ss alone may pass with the keeper's contact removed.
     - blocks release 3
     - The hold row runs at both corners, and the study must show the cell
       without its keeper failing hold at one corner or more.
     - ``benches/domino_hold.sp`` on the schematics with the keepers and
       without KE_n and KP_p, run by ``make domino`` at both corners. Without
       them the hold falls under 0.9 VDD at one corner or both for each cell
       on both schematics, and the report fails the studies stage when it
       holds at both. The same bench is the hold row of
       ``signoff/whisk_sc8t_domino.toml`` at both corners on the extracted
       cells, with the planted fault
       ``tests/faults/keeper_contact_sc8t.patch``, which leaves out the
       contact joining dinv_1's keeper stack to FN. The row fails without
       the fault too (F1), so the fault shows nothing until the row passes.
       The retargeter's own keeper fault waits for WHISK.
   * - D4
     - The default gmin adds about 1.8 pA to an inv_1 at 1.8 V.
     - wrong result
     - gmin 1e-15 in every deck and in ``[spice] options``.
     - ``signoff/whisk_sc8t.toml`` sets ``gmin=1e-15``, and so do the
       device-bin decks and every characterisation deck (``tests/char.test``,
       char-deck-once). ``tests/charhand.test`` holds inv_1 with A low at tt
       to the kit's Liberty (charhand-kit) and reruns its leakage at gmin
       1e-16 (charhand-gmin). At fa373a9 these gave 0.116 pA against the
       kit's 0.109 pA, and 0.2081 pW at 1e-15 against 0.2052 pW at 1e-16, a
       move of 1.4% against the 5% bound.
   * - D5
     - The CI budget does not close on 2 cores.
     - blocks a release on 2 cores
     - One whole signoff run per configuration, stage times and core-minutes
       printed by CI, and a share of the budget for each stage.
     - ``tests/stage.sh`` prints each stage of ``make test`` and ``.ci/run``,
       the characterisation (char) and its cross-check (chartest) among them.
       ``doc/ci_budget.rst`` holds the shares in 2-core wall minutes and the
       measured figures. The projection of the whole plan is open in
       ``signoff/pending``.
   * - D6
     - inv_1 in two supply domains would have one Verilog view.
     - blocks release 1
     - Timing views are written per domain.
     - ``char/verilog.tcl`` writes each domain's models into its own folder
       from that domain's typical Liberty, and refuses a cell that is not in
       the domain (``tests/char.test``, char-verilog-domain and
       char-verilog-path). ``tests/test_liberty.py`` holds every static path
       delay to its tt Liberty entry. The domino models are not written yet.
   * - D7
     - The dense template leaves no li1 room to cross a power column.
     - wrong result
     - Dense bands at 0.235 to 0.765 and 1.365 to 2.145 um, contacts chosen
       per column, trunks on the 5 nm grid.
     - not covered yet (sc7t template and router, release 2)
   * - D8
     - licon.11 at 0.050 um was not proven under the standard-cell marker.
     - blocks release 2 if 0.050 um fails
     - Probe our own cells at 0.050 um through signoff's drc before the rule
       table relies on it; draw at 0.055 um until then.
     - ``make probe-licon11`` (commit dd9646f): drc in Magic and KLayout,
       abutment and lvs pass with every contact 0.050 um from its gate. A
       build whose gates lacked the standard-cell device types failed at
       0.050 um. See ``reports/licon11_probe.rst``.
   * - D9
     - On the sky130hd platform, synthesis and repair would use hd cells.
     - wrong result
     - Our own platform folder, assembled in ``build/platform/sc8t``.
     - ``platform/sc8t`` and ``tests/block.test``, which reads the routed
       block and fails on any master that is not ours other than the kit's
       tap and fill cells.
   * - D10
     - The planted DRC faults rest on 5 nm of one rule.
     - a fault could go uncaught
     - Patches act in the write step, the marker fault is judged on the
       dense domino configuration, and the poly fault moves a zero-slack
       gate.
     - not covered yet (WHISK and its faults, release 2)

Cases of the second review
--------------------------

The second review read the plan and found five cases, none simulated. Four
concern domino cells, of which no schematic or layout exists yet, so no
simulation could show them here. We took each rule into the plan's parts
and listed the case in ``signoff/pending`` under ``review:``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - case
     - what fails
     - rule we adopted
     - status
   * - R1
     - Every keeper starts draining FN at CLK rise, so a third stage whose
       input arrives at 2 D can hold Y high while Liberty and Verilog, which
       know only Y = !(A & CLK), say it falls. The window lives only in the
       cell table and the vectors obey it.
     - The arrival window becomes data-to-CLK constraints in Liberty and
       Verilog timing checks that drive Y to X. The domino block's longest
       chain is simulated at both corners. Written into the cell table's
       description of ``arrival``.
     - not built yet. The window is measured on both schematics with CLKN
       from dclkdrv_1 (20 ns for both cells, the least over corners and
       schematics, ``make domino``) and stands in the cell table.
   * - R2
     - Benches drive CLKN from an ideal source, but in a block dclkdrv_1
       carries every evaluation current, so precharge waits on CLKN and
       gates that discharge together slow each other.
     - The study, the chain bench and characterisation drive CLKN from
       dclkdrv_1 at a stated largest fanout, and Liberty carries CLKN arcs
       and that limit. dclkdrv_1 moves to release 1 in ``cells/cells.tcl``.
     - covered at schematic level. Every bench of ``make domino`` drives
       CLKN from dclkdrv_1 (``cells/dclkdrv_1/dclkdrv_1.cdl``) at the
       fanout of the cell table, 16, and the study runs the chain one
       fanout step past it, which must fail (``benches/domino_*.sp``,
       ``tests/domino.test``). The hold and chain rows of
       ``signoff/whisk_sc8t_domino.toml`` drive CLKN from the extracted
       dclkdrv_1 at sixteen gates. ``tests/dominocheck.test`` places every gate
       on the driver, and ``tests/dominohand.test`` holds CLKN's rise time to
       a hand calculation. Not built yet: CLKN arcs and max_fanout in
       Liberty, which wait for the domino characteriser.
   * - R3
     - The width rule makes KE_n a 0.36 um special nFET with about 1.8 times
       the current and C_i 0.815 of its size, so FN drains in about 0.45 of
       the time in the dense cell and a chain with less than twofold margin
       stops evaluating in sc7t.
     - The operating-point study runs on the source schematic and on its
       width-rule dense schematic, and sizes and supply are locked only when
       both meet every criterion.
     - covered at schematic level. ``whisk/schematic.tcl`` writes the dense
       schematics, and ``make domino`` runs every bench on both and fails
       on any criterion unmet on either (``tests/schematic.test``,
       ``tests/domino.test``). Every short device is drawn at 0.52 or 0.54
       um, which the rule takes to 0.42 um, so no domino device becomes a
       special device. Both schematics meet every criterion but the hold
       (F1) at the chosen supply (``doc/domino.rst``).
   * - R4
     - After evaluation, R_n leaks from CLK through KP_p and FP to VGND,
       which a VPWR-only reading misses. Stepped and settled vectors never
       reach the evaluated state, because the keeper drains FN first.
     - Each domino state is reached through precharge, CLK rise and a timely
       data rise, and leakage is the total from every source, CLK, CLKN and
       the inputs included, in the study and in Liberty.
     - covered in the study. ``benches/domino_current.sp`` reaches the held,
       evaluated and precharge states through the clocking sequence and
       reads every pin, and ``tests/dominohand.test`` holds the evaluated
       state to the off current of R_n with CLK at VDD. Not built yet: the
       same in Liberty, which waits for the domino characteriser.
   * - R5
     - The plan's estimates give 2 + 4 x 53 = 214 minutes on 2 cores. The
       case was first judged against 120 minutes, but the specification
       holds CI to 60 minutes, and the first shares (226 core-minutes)
       project to about 114 minutes on 2 cores.
     - The budget is kept in wall minutes measured on 2 cores, 45 in all
       so that a host a third slower still ends within 60, after the review
       of the domino timing found 0.64 wall minutes for each core-minute on
       2 cores. ``doc/ci_budget.rst`` gives every stage its share of the 45.
     - still open and listed: ``.ci/run`` at 049d468 took 14.0 minutes
       under ``taskset -c 0,1`` with two of the four configurations, and
       the projection stays open until all four run

Cases found later
-----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 36 24

   * - case
     - what fails
     - rule we adopted
     - status
   * - F1
     - A gate with its inputs low discharges Y beside evaluating gates or
       alone on its dclkdrv_1, and dnand2_1 falls with one input high.
     - The hold and one-input benches place every gate on each driver.
     - unmet, listed in ``signoff/pending``
