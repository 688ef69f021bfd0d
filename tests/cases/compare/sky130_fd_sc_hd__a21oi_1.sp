* sky130_fd_sc_hd__a21oi_1, A1 to Y with A2 high and B1 low, tt 1.80 V 25 C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/sky130_fd_sc_hd__a21oi_1.spice
.option gmin=1e-15
.temp 25
.param slew=35p load=2f

* 20 to 80% of the ramp takes slew; A1 rises at 0.1 ns and falls at 2.1 ns
Vpwr vpwr 0 1.8
Vin a1 0 pwl(0 0 100p 0 {100p+slew/0.6} 1.8 2.1n 1.8 {2.1n+slew/0.6} 0)
Xcell a1 vpwr 0 0 0 vpwr vpwr y sky130_fd_sc_hd__a21oi_1
Cload y 0 {load}

.control
tran 0.2p 4.2n 0 0.2p
meas tran delay_fall trig v(a1) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran delay_rise trig v(a1) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.endc
.end
