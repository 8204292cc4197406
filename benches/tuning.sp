LAPRA tuning: ring frequency against input, through the buffer, bias and converters
* lapra_core with en raised through a real edge (so the bias loop starts through lapra_enable,
* never from the dead operating point), the taps loaded by the logic's input cells
* (sky130_fd_sc_hd__buf_1 on vddd). vin steps from 0.9 to 1.5 V in 13 steps of 50 mV through
* 1 kOhm, then to 0 V (the fastest ring, fabs); each plateau lasts 120 ns, the first 300 ns.
* benches/tuning_post.py finds the plateaus in v(vsrc) and measures t0's frequency on each.
.include $ROOT/cells/lapra_ring.spice
.include $ROOT/cells/lapra_vco.spice
.include $ROOT/cells/lapra_core.spice
.include $ROOT/benches/logic_loads.spice
Vsup vdda 0 {vdd}
Vdig vddd 0 {vddd}
Ven enx 0 pulse(0 {vdd} 10n 0.2n 0.2n 1 2)
Ren enx en 100
Vin vsrc 0 pwl(0 0.9 300n 0.9 301n 0.95 420n 0.95 421n 1.0 540n 1.0 541n 1.05 660n 1.05 661n 1.1
+ 780n 1.1 781n 1.15 900n 1.15 901n 1.2 1020n 1.2 1021n 1.25 1140n 1.25 1141n 1.3 1260n 1.3
+ 1261n 1.35 1380n 1.35 1381n 1.4 1500n 1.4 1501n 1.45 1620n 1.45 1621n 1.5 1740n 1.5 1741n 0
+ 1860n 0)
Rs vsrc vin 1k
XDUT vin en t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 vdda 0 lapra_core
XLD t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 0 en y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 yclk yen vddd 0 lapra_logic_inputs
.control
set num_threads=1
save v(t0) v(vsrc)
tran 20p 1860n 0 20p
wrdata tuning.dat v(t0) v(vsrc)
.endc
.end
