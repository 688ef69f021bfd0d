* domino arrival: precharge and evaluation of dinv_1 and dnand2_1 with data arriving late after CLK, CLKN from dclkdrv_1

.option gmin=1e-15
.param fanout=16
.param arrival=0 edge=1n

* CLK rises at 1 us and stays high for 1 us after the latest data edge
Vclk clk 0 pwl(0 0 1u 0 {1u+edge} {vdd})
Vdata data 0 pwl(0 0 {1u+arrival*1n} 0 {1u+arrival*1n+edge} {vdd})
Vpwr vpwr 0 {vdd}

* Each cell has a driver of its own with fanout gates on CLKN, all taking
* the same late data, so F draws fanout-1 times the cell's CLKN current
Xinvdrv clk 0 0 vpwr vpwr invclkn whisk_sc8t__dclkdrv_1
Vinvclkn invclkn xinvclkn 0
Finvrest invclkn 0 Vinvclkn {fanout-1}
Xnanddrv clk 0 0 vpwr vpwr nandclkn whisk_sc8t__dclkdrv_1
Vnandclkn nandclkn xnandclkn 0
Fnandrest nandclkn 0 Vnandclkn {fanout-1}

* CELLS, EACH LOADED BY THE INTER-STAGE INVERTER
Xinv data clk xinvclkn 0 0 vpwr vpwr yinv whisk_sc8t__dinv_1
Xinvload yinv 0 0 vpwr vpwr loadinv whisk_sc8t__inv_1
Xnand data data clk xnandclkn 0 0 vpwr vpwr ynand whisk_sc8t__dnand2_1
Xnandload ynand 0 0 vpwr vpwr loadnand whisk_sc8t__inv_1

* Each figure is Y over VDD 1 us after the data edge: near 0 where the
* cell evaluated, near 1 where its keeper had drained FN first.
.control
foreach delay 0 1 2 5 10 20 50 100 200 500 1000
  alterparam arrival = $delay
  reset
  let stop = 2e-6 + $delay * 1e-9
  let end = stop - 1e-9
  tran 1n $&stop
  meas tran supply find v(vpwr) at=0.5u
  meas tran inv_end find v(yinv) at=$&end
  meas tran nand_end find v(ynand) at=$&end
  let dinv_1_{$delay}ns = inv_end / supply
  let dnand2_1_{$delay}ns = nand_end / supply
  print dinv_1_{$delay}ns dnand2_1_{$delay}ns
end
.endc
.end
