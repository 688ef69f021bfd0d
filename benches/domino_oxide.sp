* domino oxide: the highest voltage across any gate oxide of dinv_1 and dnand2_1, and the lowest FP, CLKN from dclkdrv_1

.option gmin=1e-15
.param fanout=16

* Two clock cycles of 2 us, data rising with CLK in the first and staying
* low in the second. FN rises above VDD on the data edge, and the clock
* edges couple FP below ground.
Vclk clk 0 pulse(0 {vdd} 1u 1n 1n {1u-1n} 2u)
Vdata data 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
Vpwr vpwr 0 {vdd}

* Each cell has a driver of its own with fanout gates on CLKN, all taking
* the same data, so F draws fanout-1 times the cell's CLKN current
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

.control
tran 1n 5u
* dinv_1: gate node against each terminal of the devices it drives
let dinv_1 = 0
let across = vecmax(abs(v(clk) - v(xinv.fn)))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(clk) - v(vpwr)))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(xinvclkn) - v(xinv.fp)))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(xinvclkn) - 0))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(xinv.fn) - v(data)))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(xinv.fn) - 0))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(xinv.fn) - v(yinv)))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(xinv.fn) - v(xinvclkn)))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(xinv.fp) - v(yinv)))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(xinv.fp) - v(vpwr)))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(yinv) - v(xinv.fn)))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(yinv) - v(xinv.k1)))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(yinv) - v(xinv.k2)))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(yinv) - v(xinv.k3)))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(yinv) - v(xinvclkn)))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(yinv) - 0))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(yinv) - v(xinv.fp)))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(yinv) - v(clk)))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(yinv) - v(vpwr)))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
* dnand2_1: gate node against each terminal of the devices it drives
let dnand2_1 = 0
let across = vecmax(abs(v(clk) - v(xnand.fna)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(clk) - v(xnand.fnb)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(clk) - v(vpwr)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(xnandclkn) - v(xnand.fp)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(xnandclkn) - 0))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(xnand.fna) - v(data)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(xnand.fna) - 0))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(xnand.fna) - v(ynand)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(xnand.fna) - v(xnand.n1)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(xnand.fnb) - v(data)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(xnand.fnb) - 0))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(xnand.fnb) - v(xnand.n1)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(xnand.fnb) - v(xnandclkn)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(xnand.fp) - v(ynand)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(xnand.fp) - v(vpwr)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(ynand) - v(xnand.fna)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(ynand) - v(xnand.ka1)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(ynand) - v(xnand.ka2)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(ynand) - v(xnand.ka3)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(ynand) - v(xnand.ka4)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(ynand) - v(xnand.ka5)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(ynand) - v(xnand.fnb)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(ynand) - v(xnand.kb1)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(ynand) - v(xnand.kb2)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(ynand) - v(xnand.kb3)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(ynand) - v(xnand.kb4)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(ynand) - v(xnand.kb5)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(ynand) - v(xnandclkn)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(ynand) - 0))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(ynand) - v(xnand.fp)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(ynand) - v(clk)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(ynand) - v(vpwr)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2

* dclkdrv_1 of each cell: CLK against its output and rails
let across = vecmax(abs(v(clk) - v(invclkn)))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(clk) - v(vpwr)))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(clk) - 0))
let dinv_1 = (dinv_1 + across + abs(dinv_1 - across)) / 2
let across = vecmax(abs(v(clk) - v(nandclkn)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(clk) - v(vpwr)))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2
let across = vecmax(abs(v(clk) - 0))
let dnand2_1 = (dnand2_1 + across + abs(dnand2_1 - across)) / 2

* FP is coupled below ground through R_n as CLKN falls, and through KP_p
* as CLK falls while CLKN is still low
let dinv_1_fp = vecmin(v(xinv.fp))
let dnand2_1_fp = vecmin(v(xnand.fp))
print dinv_1 dnand2_1 dinv_1_fp dnand2_1_fp
.endc
.end
