* domino one input: least Y of dnand2_1 over 100 us of evaluation with one input rising with CLK and the other low, every gate on its dclkdrv_1 placed

.option gmin=1e-15 reltol=1e-4 trtol=1
.param fanout=16
.param start=2u edge=1n

* CLOCK AND DATA
Vclk clk 0 pwl(0 0 {start} 0 {start+edge} {vdd})
Vpwr vpwr 0 {vdd}
Vdata data 0 pwl(0 0 {start} 0 {start+edge} {vdd})

* FIVE GATES ON ONE CLKN, EACH LOADED BY THE INTER-STAGE INVERTER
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

* A RISES, B STAYS LOW
* Each watched gate has a driver of its own with fanout gates on it: the
* other fanout-1 gates are absent, hold with their inputs low, or evaluate
* with both inputs rising with CLK
Xadrv1 clk 0 0 vpwr vpwr aclkn1 whisk_sc8t__dclkdrv_1
Xa1 data 0 clk aclkn1 0 0 vpwr vpwr ya1 whisk_sc8t__dnand2_1
Xaload1 ya1 0 0 vpwr vpwr la1 whisk_sc8t__inv_1

Xadrv2 clk 0 0 vpwr vpwr aclkn2 whisk_sc8t__dclkdrv_1
Xa2 data 0 clk aclkn2 0 0 vpwr vpwr ya2 whisk_sc8t__dnand2_1
Xaload2 ya2 0 0 vpwr vpwr la2 whisk_sc8t__inv_1
Xarest2a 0 0 clk aclkn2 vpwr dnand_five
Xarest2b 0 0 clk aclkn2 vpwr dnand_five
Xarest2c 0 0 clk aclkn2 vpwr dnand_five

Xadrv3 clk 0 0 vpwr vpwr aclkn3 whisk_sc8t__dclkdrv_1
Xa3 data 0 clk aclkn3 0 0 vpwr vpwr ya3 whisk_sc8t__dnand2_1
Xaload3 ya3 0 0 vpwr vpwr la3 whisk_sc8t__inv_1
Xarest3a data data clk aclkn3 vpwr dnand_five
Xarest3b data data clk aclkn3 vpwr dnand_five
Xarest3c data data clk aclkn3 vpwr dnand_five

* B RISES, A STAYS LOW
Xbdrv1 clk 0 0 vpwr vpwr bclkn1 whisk_sc8t__dclkdrv_1
Xb1 0 data clk bclkn1 0 0 vpwr vpwr yb1 whisk_sc8t__dnand2_1
Xbload1 yb1 0 0 vpwr vpwr lb1 whisk_sc8t__inv_1

Xbdrv2 clk 0 0 vpwr vpwr bclkn2 whisk_sc8t__dclkdrv_1
Xb2 0 data clk bclkn2 0 0 vpwr vpwr yb2 whisk_sc8t__dnand2_1
Xbload2 yb2 0 0 vpwr vpwr lb2 whisk_sc8t__inv_1
Xbrest2a 0 0 clk bclkn2 vpwr dnand_five
Xbrest2b 0 0 clk bclkn2 vpwr dnand_five
Xbrest2c 0 0 clk bclkn2 vpwr dnand_five

Xbdrv3 clk 0 0 vpwr vpwr bclkn3 whisk_sc8t__dclkdrv_1
Xb3 0 data clk bclkn3 0 0 vpwr vpwr yb3 whisk_sc8t__dnand2_1
Xbload3 yb3 0 0 vpwr vpwr lb3 whisk_sc8t__inv_1
Xbrest3a data data clk bclkn3 vpwr dnand_five
Xbrest3b data data clk bclkn3 vpwr dnand_five
Xbrest3c data data clk bclkn3 vpwr dnand_five

* The step is bounded by the truncation error, as in the hold bench. The
* figure is the least Y over the six watched gates.
.control
tran 0.1n 102u 0 100n
meas tran supply find v(vpwr) at=1u
meas tran a_alone min v(ya1) from=2u to=102u
meas tran a_holding min v(ya2) from=2u to=102u
meas tran a_busy min v(ya3) from=2u to=102u
meas tran b_alone min v(yb1) from=2u to=102u
meas tran b_holding min v(yb2) from=2u to=102u
meas tran b_busy min v(yb3) from=2u to=102u
let first = (a_alone + a_holding - abs(a_alone - a_holding)) / 2
let second = (a_busy + b_alone - abs(a_busy - b_alone)) / 2
let third = (b_holding + b_busy - abs(b_holding - b_busy)) / 2
let least = (first + second - abs(first - second)) / 2
let least = (least + third - abs(least - third)) / 2
let dnand2_1 = least / supply
let dnand2_1_a_alone = a_alone / supply
let dnand2_1_a_holding = a_holding / supply
let dnand2_1_a_busy = a_busy / supply
let dnand2_1_b_alone = b_alone / supply
let dnand2_1_b_holding = b_holding / supply
let dnand2_1_b_busy = b_busy / supply
print dnand2_1
print dnand2_1_a_alone dnand2_1_a_holding dnand2_1_a_busy
print dnand2_1_b_alone dnand2_1_b_holding dnand2_1_b_busy
.endc
.end
