* domino hold: least Y of dinv_1 and dnand2_1 over 100 us of evaluation with the inputs low, every gate on its dclkdrv_1 placed

.option gmin=1e-15 reltol=1e-4 trtol=1
.param fanout=16
.param start=2u edge=1n late=10n

* CLOCK AND DATA
Vclk clk 0 pwl(0 0 {start} 0 {start+edge} {vdd})
Vpwr vpwr 0 {vdd}
Vdata data 0 pwl(0 0 {start} 0 {start+edge} {vdd})
Vlate late 0 pwl(0 0 {start+late} 0 {start+late+edge} {vdd})

* FIVE GATES ON ONE CLKN, EACH LOADED BY THE INTER-STAGE INVERTER
.subckt dinv_five a clk clkn vpwr
X1 a clk clkn 0 0 vpwr vpwr y1 whisk_sc8t__dinv_1
X2 a clk clkn 0 0 vpwr vpwr y2 whisk_sc8t__dinv_1
X3 a clk clkn 0 0 vpwr vpwr y3 whisk_sc8t__dinv_1
X4 a clk clkn 0 0 vpwr vpwr y4 whisk_sc8t__dinv_1
X5 a clk clkn 0 0 vpwr vpwr y5 whisk_sc8t__dinv_1
Xl1 y1 0 0 vpwr vpwr l1 whisk_sc8t__inv_1
Xl2 y2 0 0 vpwr vpwr l2 whisk_sc8t__inv_1
Xl3 y3 0 0 vpwr vpwr l3 whisk_sc8t__inv_1
Xl4 y4 0 0 vpwr vpwr l4 whisk_sc8t__inv_1
Xl5 y5 0 0 vpwr vpwr l5 whisk_sc8t__inv_1
.ends dinv_five

.subckt dnand_five a b clk clkn vpwr
X1 a b clk clkn 0 0 vpwr vpwr y1 whisk_sc8t__dnand2_1
X2 a b clk clkn 0 0 vpwr vpwr y2 whisk_sc8t__dnand2_1
X3 a b clk clkn 0 0 vpwr vpwr y3 whisk_sc8t__dnand2_1
X4 a b clk clkn 0 0 vpwr vpwr y4 whisk_sc8t__dnand2_1
X5 a b clk clkn 0 0 vpwr vpwr y5 whisk_sc8t__dnand2_1
Xl1 y1 0 0 vpwr vpwr l1 whisk_sc8t__inv_1
Xl2 y2 0 0 vpwr vpwr l2 whisk_sc8t__inv_1
Xl3 y3 0 0 vpwr vpwr l3 whisk_sc8t__inv_1
Xl4 y4 0 0 vpwr vpwr l4 whisk_sc8t__inv_1
Xl5 y5 0 0 vpwr vpwr l5 whisk_sc8t__inv_1
.ends dnand_five

* DINV_1
* Each watched gate has a driver of its own with fanout gates on it: the
* other fanout-1 gates hold alike, evaluate with CLK, evaluate 10 ns after
* it, or are absent
Xinvdrv1 clk 0 0 vpwr vpwr invclkn1 whisk_sc8t__dclkdrv_1
Xinv1 0 clk invclkn1 0 0 vpwr vpwr yinv1 whisk_sc8t__dinv_1
Xinvload1 yinv1 0 0 vpwr vpwr linv1 whisk_sc8t__inv_1
Xinvrest1a 0 clk invclkn1 vpwr dinv_five
Xinvrest1b 0 clk invclkn1 vpwr dinv_five
Xinvrest1c 0 clk invclkn1 vpwr dinv_five

Xinvdrv2 clk 0 0 vpwr vpwr invclkn2 whisk_sc8t__dclkdrv_1
Xinv2 0 clk invclkn2 0 0 vpwr vpwr yinv2 whisk_sc8t__dinv_1
Xinvload2 yinv2 0 0 vpwr vpwr linv2 whisk_sc8t__inv_1
Xinvrest2a data clk invclkn2 vpwr dinv_five
Xinvrest2b data clk invclkn2 vpwr dinv_five
Xinvrest2c data clk invclkn2 vpwr dinv_five

Xinvdrv3 clk 0 0 vpwr vpwr invclkn3 whisk_sc8t__dclkdrv_1
Xinv3 0 clk invclkn3 0 0 vpwr vpwr yinv3 whisk_sc8t__dinv_1
Xinvload3 yinv3 0 0 vpwr vpwr linv3 whisk_sc8t__inv_1
Xinvrest3a late clk invclkn3 vpwr dinv_five
Xinvrest3b late clk invclkn3 vpwr dinv_five
Xinvrest3c late clk invclkn3 vpwr dinv_five

Xinvdrv4 clk 0 0 vpwr vpwr invclkn4 whisk_sc8t__dclkdrv_1
Xinv4 0 clk invclkn4 0 0 vpwr vpwr yinv4 whisk_sc8t__dinv_1
Xinvload4 yinv4 0 0 vpwr vpwr linv4 whisk_sc8t__inv_1

* DNAND2_1
Xnanddrv1 clk 0 0 vpwr vpwr nandclkn1 whisk_sc8t__dclkdrv_1
Xnand1 0 0 clk nandclkn1 0 0 vpwr vpwr ynand1 whisk_sc8t__dnand2_1
Xnandload1 ynand1 0 0 vpwr vpwr lnand1 whisk_sc8t__inv_1
Xnandrest1a 0 0 clk nandclkn1 vpwr dnand_five
Xnandrest1b 0 0 clk nandclkn1 vpwr dnand_five
Xnandrest1c 0 0 clk nandclkn1 vpwr dnand_five

Xnanddrv2 clk 0 0 vpwr vpwr nandclkn2 whisk_sc8t__dclkdrv_1
Xnand2 0 0 clk nandclkn2 0 0 vpwr vpwr ynand2 whisk_sc8t__dnand2_1
Xnandload2 ynand2 0 0 vpwr vpwr lnand2 whisk_sc8t__inv_1
Xnandrest2a data data clk nandclkn2 vpwr dnand_five
Xnandrest2b data data clk nandclkn2 vpwr dnand_five
Xnandrest2c data data clk nandclkn2 vpwr dnand_five

Xnanddrv3 clk 0 0 vpwr vpwr nandclkn3 whisk_sc8t__dclkdrv_1
Xnand3 0 0 clk nandclkn3 0 0 vpwr vpwr ynand3 whisk_sc8t__dnand2_1
Xnandload3 ynand3 0 0 vpwr vpwr lnand3 whisk_sc8t__inv_1
Xnandrest3a late late clk nandclkn3 vpwr dnand_five
Xnandrest3b late late clk nandclkn3 vpwr dnand_five
Xnandrest3c late late clk nandclkn3 vpwr dnand_five

Xnanddrv4 clk 0 0 vpwr vpwr nandclkn4 whisk_sc8t__dclkdrv_1
Xnand4 0 0 clk nandclkn4 0 0 vpwr vpwr ynand4 whisk_sc8t__dnand2_1
Xnandload4 ynand4 0 0 vpwr vpwr lnand4 whisk_sc8t__inv_1

* Steps follow the truncation error at reltol 1e-4 up to 100 ns, so the
* first nanoseconds of evaluation are resolved and the rest of the 100 us
* costs little. At tt on the schematics every figure stays within 0.003 VDD
* of a run at 0.05 ns steps. Each figure is the least Y of a watched gate,
* and the cell's figure is the least over its four drivers.
.control
tran 0.1n 102u 0 100n
meas tran supply find v(vpwr) at=1u
meas tran inv_alike min v(yinv1) from=2u to=102u
meas tran inv_busy min v(yinv2) from=2u to=102u
meas tran inv_late min v(yinv3) from=2u to=102u
meas tran inv_alone min v(yinv4) from=2u to=102u
meas tran nand_alike min v(ynand1) from=2u to=102u
meas tran nand_busy min v(ynand2) from=2u to=102u
meas tran nand_late min v(ynand3) from=2u to=102u
meas tran nand_alone min v(ynand4) from=2u to=102u
let first = (inv_alike + inv_busy - abs(inv_alike - inv_busy)) / 2
let second = (inv_late + inv_alone - abs(inv_late - inv_alone)) / 2
let dinv_1 = (first + second - abs(first - second)) / 2 / supply
let first = (nand_alike + nand_busy - abs(nand_alike - nand_busy)) / 2
let second = (nand_late + nand_alone - abs(nand_late - nand_alone)) / 2
let dnand2_1 = (first + second - abs(first - second)) / 2 / supply
let dinv_1_alike = inv_alike / supply
let dinv_1_busy = inv_busy / supply
let dinv_1_late = inv_late / supply
let dinv_1_alone = inv_alone / supply
let dnand2_1_alike = nand_alike / supply
let dnand2_1_busy = nand_busy / supply
let dnand2_1_late = nand_late / supply
let dnand2_1_alone = nand_alone / supply
print dinv_1 dnand2_1
print dinv_1_alike dinv_1_busy dinv_1_late dinv_1_alone
print dnand2_1_alike dnand2_1_busy dnand2_1_late dnand2_1_alone
.endc
.end
