LAPRA bias: loop gain of the replica-feedback bias by double injection at vbn
* The loop is broken between lapra_bias_amp's output (vbo) and vbn, which carries the replica
* (lapra_bias_replica, with the compensation) and every tail that vbn drives in lapra_vco: the
* five ring cells and the ten converters. vctrl comes from lapra_buffer at the row's vin, en
* through lapra_enable. The operating point is seeded on the live root (vbn = 0.8 V, vrep near
* vctrl); the replica's tail current, from its own supply, shows that it is live (design review
* F7): a dead root would carry nanoamps. Middlebrook: Vinj in series (tv = -v(vbo)/v(vbn)), then
* Iinj into vbn (ti = i into the amplifier side / i into the load side).
.include $ROOT/cells/lapra_ring.spice
.include $ROOT/cells/lapra_bias.spice
Vsup vdda 0 {vdd}
Vrep vddr 0 {vdd}
Vin vsrc 0 {vin}
Rs vsrc vin 1k
Ven en 0 {vdd}
XBUF vin vctrl en_a vdda 0 lapra_buffer
XEN en en_a en_ab vctrl vbn kick_n vdda 0 lapra_enable
XAMP vbo vbn vrep vctrl en_a vdda 0 lapra_bias_amp
Vinj vbo vbn dc 0 ac 0
Iinj 0 vbn dc 0 ac 0
XREP vrep vctrl vbn vddr 0 lapra_bias_replica
XRING op0 on0 op1 on1 op2 on2 op3 on3 op4 on4 vctrl vbn vdda 0 lapra_ring
XC0 op0 on0 t0 vbn vdda 0 lapra_d2s
XC1 op1 on1 t1 vbn vdda 0 lapra_d2s
XC2 op2 on2 t2 vbn vdda 0 lapra_d2s
XC3 op3 on3 t3 vbn vdda 0 lapra_d2s
XC4 op4 on4 t4 vbn vdda 0 lapra_d2s
XC5 on0 op0 t5 vbn vdda 0 lapra_d2s
XC6 on1 op1 t6 vbn vdda 0 lapra_d2s
XC7 on2 op2 t7 vbn vdda 0 lapra_d2s
XC8 on3 op3 t8 vbn vdda 0 lapra_d2s
XC9 on4 op4 t9 vbn vdda 0 lapra_d2s
.nodeset v(vbn)=0.8 v(vbo)=0.8
.control
set num_threads=1
op
let tail = -i(vrep) * 1e6
let err = (v(vrep) - v(vctrl)) * 1e3
echo "tail_ua = $&tail"
echo "replica_error_mv = $&err"
let vc = v(vctrl)
echo "vctrl_v = $&vc"
let vb = v(vbn)
echo "vbn_v = $&vb"
alter vinj acmag=1
ac dec 20 1k 10g
let tv = -v(vbo)/v(vbn)
wrdata tv.dat tv
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1k 10g
let ti = -i(vinj)/(1 + i(vinj))
wrdata ti.dat ti
.endc
.end
