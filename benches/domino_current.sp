* domino current: current that dinv_1 and dnand2_1 draw from every source while held, evaluated and precharged, CLKN from dclkdrv_1

* Gear integration, because the trapezoidal rule rings in the source
* currents at the 1 us steps of the settled windows
.option gmin=1e-15 method=gear
.param fanout=16

* CLK rises at 2 us and falls at 10.002 ms. The evaluated copy of each cell
* takes its data 10 ns after CLK rise and drops it with CLK, as the
* inverter of an earlier stage would. The held copy keeps its inputs low.
Vclk clk 0 pwl(0 0 2u 0 2.001u {vdd} 10.002m {vdd} 10.003m 0)
Vdata data 0 pwl(0 0 2.01u 0 2.011u {vdd} 10.002m {vdd} 10.003m 0)
Vpwr vpwr 0 {vdd}

* Every pin of a measured cell is fed through a sense source of its own,
* so i(V) is the current into the pin. Each copy has a driver of its own
* with fanout gates on CLKN in the same state, and F draws fanout-1 times
* the copy's CLKN current.
.subckt sense clk data vpwr pwr clkin clkn a
Vpwr vpwr pwr 0
Vclk clk clkin 0
Vdata data a 0
Xdrv clk 0 0 vpwr vpwr drv whisk_sc8t__dclkdrv_1
Vclkn drv clkn 0
Frest drv 0 Vclkn {fanout-1}
.ends sense

* DINV_1
Xinvhs clk 0 vpwr invhp invhc invhn invha sense
Xinvh invha invhc invhn 0 0 invhp invhp yinvh whisk_sc8t__dinv_1
Xinves clk data vpwr invep invec inven invea sense
Xinve invea invec inven 0 0 invep invep yinve whisk_sc8t__dinv_1

* DNAND2_1, BOTH INPUTS ON ONE SENSE SOURCE
Xnandhs clk 0 vpwr nandhp nandhc nandhn nandha sense
Xnandh nandha nandha nandhc nandhn 0 0 nandhp nandhp ynandh whisk_sc8t__dnand2_1
Xnandes clk data vpwr nandep nandec nanden nandea sense
Xnande nandea nandea nandec nanden 0 0 nandep nandep ynande whisk_sc8t__dnand2_1

* LOADS, THE INTER-STAGE INVERTER ON A SUPPLY OF ITS OWN
Vload vload 0 {vdd}
Xinvhload yinvh 0 0 vload vload loadinvh whisk_sc8t__inv_1
Xinveload yinve 0 0 vload vload loadinve whisk_sc8t__inv_1
Xnandhload ynandh 0 0 vload vload loadnandh whisk_sc8t__inv_1
Xnandeload ynande 0 0 vload vload loadnande whisk_sc8t__inv_1

* Each source figure is the current into a pin, and each total the power
* of all pins over VDD, so a pin near ground adds nothing to it. CELL is
* the held copy's total over 100 us from 10 ns after CLK rise. Held
* (CELL_settled) and evaluated are averaged over the tenth millisecond of
* evaluation, precharge over the second 100 us after CLK falls, on the copy
* that evaluated.
.control
tran 100n 10.202m 0 1u
meas tran supply find v(vpwr) at=1u
foreach copy invh inve nandh nande
  let vpwr = i(v.x{$copy}s.vpwr)
  let clk = i(v.x{$copy}s.vclk)
  let clkn = i(v.x{$copy}s.vclkn)
  let inputs = i(v.x{$copy}s.vdata)
  let total = (v({$copy}p) * vpwr + v({$copy}c) * clk + v({$copy}n) * clkn + v({$copy}a) * inputs) / supply
  meas tran {$copy}_early avg total from=2.01u to=102u
  foreach source vpwr clk clkn inputs total
    meas tran {$copy}_settled_{$source} avg {$source} from=9.002m to=10.002m
    meas tran {$copy}_precharge_{$source} avg {$source} from=10.102m to=10.202m
  end
end

let dinv_1 = invh_early
let dinv_1_settled = invh_settled_total
let dinv_1_evaluated = inve_settled_total
let dinv_1_precharge = inve_precharge_total
let dnand2_1 = nandh_early
let dnand2_1_settled = nandh_settled_total
let dnand2_1_evaluated = nande_settled_total
let dnand2_1_precharge = nande_precharge_total
print dinv_1 dinv_1_settled dinv_1_evaluated dinv_1_precharge
print dnand2_1 dnand2_1_settled dnand2_1_evaluated dnand2_1_precharge
foreach source vpwr clk clkn inputs
  let dinv_1_held_{$source} = invh_settled_{$source}
  let dinv_1_evaluated_{$source} = inve_settled_{$source}
  let dinv_1_precharge_{$source} = inve_precharge_{$source}
  let dnand2_1_held_{$source} = nandh_settled_{$source}
  let dnand2_1_evaluated_{$source} = nande_settled_{$source}
  let dnand2_1_precharge_{$source} = nande_precharge_{$source}
  print dinv_1_held_{$source} dinv_1_evaluated_{$source} dinv_1_precharge_{$source}
  print dnand2_1_held_{$source} dnand2_1_evaluated_{$source} dnand2_1_precharge_{$source}
end
.endc
.end
