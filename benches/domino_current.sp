* domino current: current that dinv_1 and dnand2_1 draw in evaluation with the inputs low

* Gear integration, because the trapezoidal rule rings in the source
* currents at the 1 us steps of the settled window, which moved that figure
* by half at tt 0.62 V
.option gmin=1e-15 method=gear

* CELLS, EACH ON ITS OWN SUPPLY AND CLOCKS, CLK RISING AT 2 US
Vinv vinv 0 {vdd}
Vinvclk invclk 0 pwl(0 0 2u 0 2.001u {vdd})
Vinvclkn invclkn 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Xinv 0 invclk invclkn 0 0 vinv vinv yinv whisk_sc8t__dinv_1

Vnand vnand 0 {vdd}
Vnandclk nandclk 0 pwl(0 0 2u 0 2.001u {vdd})
Vnandclkn nandclkn 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Xnand 0 0 nandclk nandclkn 0 0 vnand vnand ynand whisk_sc8t__dnand2_1

* LOADS, THE INTER-STAGE INVERTER ON A SUPPLY OF ITS OWN
Vload vload 0 {vdd}
Xinvload yinv 0 0 vload vload loadinv whisk_sc8t__inv_1
Xnandload ynand 0 0 vload vload loadnand whisk_sc8t__inv_1

* Current drawn from VPWR and CLK, the sources at VDD. The first figure is
* the average over 100 us of evaluation from 10 ns after the CLK edge, the
* second the average over the tenth millisecond, once the pull-up gate FP
* has recovered from the CLKN edge that coupled it below ground. FP of
* dnand2_1 is still 11 mV below ground after 2 ms.
.control
tran 100n 10.002m 0 1u
foreach cell inv nand
  meas tran vpwr avg i(v{$cell}) from=2.01u to=102u
  meas tran clk avg i(v{$cell}clk) from=2.01u to=102u
  meas tran vpwr_settled avg i(v{$cell}) from=9.002m to=10.002m
  meas tran clk_settled avg i(v{$cell}clk) from=9.002m to=10.002m
  let {$cell}_drawn = -(vpwr + clk)
  let {$cell}_settled = -(vpwr_settled + clk_settled)
end
let dinv_1 = inv_drawn
let dinv_1_settled = inv_settled
let dnand2_1 = nand_drawn
let dnand2_1_settled = nand_settled
print dinv_1 dinv_1_settled dnand2_1 dnand2_1_settled
.endc
.end
