* domino hold: Y of dinv_1 and dnand2_1 over 100 us of evaluation with the inputs low, CLKN from dclkdrv_1

.option gmin=1e-15
.param fanout=16
.param start=2u edge=1n

* CLOCK
Vclk clk 0 pwl(0 0 {start} 0 {start+edge} {vdd})
Vpwr vpwr 0 {vdd}

* Each cell has a driver of its own with fanout gates on CLKN, all holding
* alike, so F draws fanout-1 times the cell's CLKN current
Xinvdrv clk 0 0 vpwr vpwr invclkn whisk_sc8t__dclkdrv_1
Vinvclkn invclkn xinvclkn 0
Finvrest invclkn 0 Vinvclkn {fanout-1}
Xnanddrv clk 0 0 vpwr vpwr nandclkn whisk_sc8t__dclkdrv_1
Vnandclkn nandclkn xnandclkn 0
Fnandrest nandclkn 0 Vnandclkn {fanout-1}

* CELLS, EACH LOADED BY THE INTER-STAGE INVERTER
Xinv 0 clk xinvclkn 0 0 vpwr vpwr yinv whisk_sc8t__dinv_1
Xinvload yinv 0 0 vpwr vpwr loadinv whisk_sc8t__inv_1
Xnand 0 0 clk xnandclkn 0 0 vpwr vpwr ynand whisk_sc8t__dnand2_1
Xnandload ynand 0 0 vpwr vpwr loadnand whisk_sc8t__inv_1

.control
tran 10n 102u
meas tran supply find v(vpwr) at=1u
meas tran inv_low min v(yinv) from=2u to=102u
meas tran nand_low min v(ynand) from=2u to=102u
let dinv_1 = inv_low / supply
let dnand2_1 = nand_low / supply
print dinv_1 dnand2_1
.endc
.end
