# Cell table of WHISK. Pins are the signal pins; every cell also has
# VGND, VNB, VPB and VPWR. Keepers name the devices that hold a domino
# gate's state.
#
# Arrival is the latest data edge after CLK rise that a domino cell still
# evaluates, in ns, the least that the operating-point study measures over
# the domain's corners and the source and dense schematics, with CLKN from
# dclkdrv_1 (make domino fails when the two differ). Data must stay low
# until CLK has risen at the gate. An input that is already high at CLK
# rise is not evaluated, and Y stays high. Arrival is more than a vector
# rule: the characteriser writes it into Liberty as a data-to-CLK
# constraint and into Verilog as a timing check that drives Y to X, so a
# chain whose later stages arrive too late fails in timing and in
# simulation.
#
# Fanout is the largest number of domino gates on one dclkdrv_1 that still
# meets the study's chain criterion at both corners on both schematics.
# Every study bench places that many, and the characteriser writes it as
# the max_fanout of the driver's output. The hold and one-input benches
# place their sixteen gates line by line, so a new fanout means redrawing
# them as well as changing their fanout line.

set cells {
    inv_1 {
        function    {Y = !A}
        inputs      {A}
        outputs     {Y}
        class       static
        domains     {static domino}
        release     1
        peer        sky130_fd_sc_hd__inv_1
    }
    nand2_1 {
        function    {Y = !(A & B)}
        inputs      {A B}
        outputs     {Y}
        class       static
        domains     {static}
        release     1
        peer        sky130_fd_sc_hd__nand2_1
    }
    aoi21_1 {
        function    {Y = !((A1 & A2) | B1)}
        inputs      {A1 A2 B1}
        outputs     {Y}
        class       static
        domains     {static}
        release     1
        peer        sky130_fd_sc_hd__a21oi_1
    }
    dinv_1 {
        function    {Y = !(A & CLK)}
        inputs      {A CLK CLKN}
        outputs     {Y}
        class       domino
        domains     {domino}
        release     1
        peer        sky130_fd_sc_hd__inv_1
        keepers     {KE_n KP_p}
        arrival     20
    }
    dnand2_1 {
        function    {Y = !(A & B & CLK)}
        inputs      {A B CLK CLKN}
        outputs     {Y}
        class       domino
        domains     {domino}
        release     1
        peer        sky130_fd_sc_hd__nand2_1
        keepers     {KE_n KP_p}
        arrival     50
    }
    buf_2 {
        function    {X = A}
        inputs      {A}
        outputs     {X}
        class       static
        domains     {static}
        release     3
        peer        sky130_fd_sc_hd__buf_2
    }
    nor2_1 {
        function    {Y = !(A | B)}
        inputs      {A B}
        outputs     {Y}
        class       static
        domains     {static}
        release     3
        peer        sky130_fd_sc_hd__nor2_1
    }
    oai21_1 {
        function    {Y = !((A1 | A2) & B1)}
        inputs      {A1 A2 B1}
        outputs     {Y}
        class       static
        domains     {static}
        release     3
        peer        sky130_fd_sc_hd__o21ai_1
    }
    conb_1 {
        function    {HI = 1, LO = 0}
        inputs      {}
        outputs     {HI LO}
        class       static
        domains     {static}
        release     3
        peer        sky130_fd_sc_hd__conb_1
    }
    tapfill_1 {
        function    {}
        inputs      {}
        outputs     {}
        class       tap
        domains     {static domino}
        release     2
        peer        sky130_fd_sc_hd__tapvpwrvgnd_1
    }
    dnor2_1 {
        function    {Y = !((A | B) & CLK)}
        inputs      {A B CLK CLKN}
        outputs     {Y}
        class       domino
        domains     {domino}
        release     3
        peer        sky130_fd_sc_hd__nor2_1
        keepers     {KE_n KP_p}
        arrival     {}
    }
    dclkdrv_1 {
        function    {Y = !A}
        inputs      {A}
        outputs     {Y}
        class       domino
        domains     {domino}
        release     1
        peer        sky130_fd_sc_hd__clkinv_1
        fanout      16
    }
}

# Every port of a cell in the kit's order (alphabetical, as hd numbers them)
proc cell_ports {cells name} {
    set cell [dict get $cells $name]
    set pins [concat [dict get $cell inputs] [dict get $cell outputs] {VGND VNB VPB VPWR}]
    return [lsort $pins]
}
