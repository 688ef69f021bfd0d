* domino chain: two stages of dinv_1 and of dnand2_1, each followed by inv_1, CLKN from dclkdrv_1, over three clock cycles

.option gmin=1e-15
.param fanout=16

* CLOCK PERIOD 2 US, EVALUATION IN ITS SECOND HALF
.param half=1u edge=1n
Vclk clk 0 pulse(0 {vdd} {half} {edge} {edge} {half-edge} {2*half})
Vpwr vpwr 0 {vdd}

* Data rises with CLK in the first two cycles and stays low in the third
Vdata data 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 3u 0 3.001u {vdd} 4u {vdd} 4.001u 0)

* Each chain has a driver of its own with fanout gates on CLKN. The gates
* beyond the two stages switch as the first stage does, so F draws
* fanout-2 times its CLKN current instead of simulating each.
Xinvdrv clk 0 0 vpwr vpwr invclkn whisk_sc8t__dclkdrv_1
Vinvfirst invclkn inv1clkn 0
Finvrest invclkn 0 Vinvfirst {fanout-2}

* DINV_1 CHAIN
Xinv1 data clk inv1clkn 0 0 vpwr vpwr yinv1 whisk_sc8t__dinv_1
Xinvmid yinv1 0 0 vpwr vpwr ainv2 whisk_sc8t__inv_1
Xinv2 ainv2 clk invclkn 0 0 vpwr vpwr yinv2 whisk_sc8t__dinv_1
Xinvload yinv2 0 0 vpwr vpwr loadinv whisk_sc8t__inv_1

* DNAND2_1 CHAIN, BOTH INPUTS OF THE SECOND STAGE FROM ONE INVERTER
Xnanddrv clk 0 0 vpwr vpwr nandclkn whisk_sc8t__dclkdrv_1
Vnandfirst nandclkn nand1clkn 0
Fnandrest nandclkn 0 Vnandfirst {fanout-2}
Xnand1 data data clk nand1clkn 0 0 vpwr vpwr ynand1 whisk_sc8t__dnand2_1
Xnandmid ynand1 0 0 vpwr vpwr anand2 whisk_sc8t__inv_1
Xnand2 anand2 anand2 clk nandclkn 0 0 vpwr vpwr ynand2 whisk_sc8t__dnand2_1
Xnandload ynand2 0 0 vpwr vpwr loadnand whisk_sc8t__inv_1

* Fall: the share of VDD by which Y of the second stage fell at the end of
* both evaluations with data, taken at the higher Y. High: its lowest in the
* precharges that follow them and over the third cycle. Delay: CLK rise to
* the fall of that Y in the second cycle, printed only where it had
* precharged before it and fell.
* Rise: CLKN from 20% to 80% of VDD as CLK falls after the third cycle,
* with every gate on the driver holding Y high, printed only where CLKN
* stood below 20% before the edge and above 80% at the end.
.control
tran 2n 7u
meas tran supply find v(vpwr) at=0.5u
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply

* DINV_1
meas tran end1 find v(yinv2) at=1.999u
meas tran end2 find v(yinv2) at=3.999u
meas tran pre1 find v(yinv2) at=2.999u
meas tran pre2 find v(yinv2) at=4.999u
meas tran third min v(yinv2) from=5u to=6u
let dinv_1_fall = 1 - (end1 + end2 + abs(end1 - end2)) / 2 / supply
let lowest = (pre1 + pre2 - abs(pre1 - pre2)) / 2
let dinv_1_high = (lowest + third - abs(lowest - third)) / 2 / supply
print dinv_1_fall dinv_1_high
meas tran inv_before find v(invclkn) at=5.999u
meas tran inv_after find v(invclkn) at=6.999u
if (inv_before < low) & (inv_after > high)
  meas tran inv_rise trig v(invclkn) val=$&low td=5.9u rise=1 targ v(invclkn) val=$&high td=5.9u rise=1
  let dinv_1_rise = inv_rise
  print dinv_1_rise
end
if (end2 < half) & (pre1 > half)
  meas tran inv_delay trig v(clk) val=$&half td=2.5u rise=1 targ v(yinv2) val=$&half td=2.5u fall=1
  let dinv_1_delay = inv_delay
  print dinv_1_delay
end

* DNAND2_1
meas tran end1 find v(ynand2) at=1.999u
meas tran end2 find v(ynand2) at=3.999u
meas tran pre1 find v(ynand2) at=2.999u
meas tran pre2 find v(ynand2) at=4.999u
meas tran third min v(ynand2) from=5u to=6u
let dnand2_1_fall = 1 - (end1 + end2 + abs(end1 - end2)) / 2 / supply
let lowest = (pre1 + pre2 - abs(pre1 - pre2)) / 2
let dnand2_1_high = (lowest + third - abs(lowest - third)) / 2 / supply
print dnand2_1_fall dnand2_1_high
meas tran nand_before find v(nandclkn) at=5.999u
meas tran nand_after find v(nandclkn) at=6.999u
if (nand_before < low) & (nand_after > high)
  meas tran nand_rise trig v(nandclkn) val=$&low td=5.9u rise=1 targ v(nandclkn) val=$&high td=5.9u rise=1
  let dnand2_1_rise = nand_rise
  print dnand2_1_rise
end
if (end2 < half) & (pre1 > half)
  meas tran nand_delay trig v(clk) val=$&half td=2.5u rise=1 targ v(ynand2) val=$&half td=2.5u fall=1
  let dnand2_1_delay = nand_delay
  print dnand2_1_delay
end
.endc
.end
