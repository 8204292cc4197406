* lapra_d2s: differential-to-CMOS tap converter for LAPRA's ring.
* The ring node pair (inp, inn) swings from vdda down to vctrl. PA and PB are PMOS copies of the
* ring's symmetric loads (pfet_01v8_lvt, gate on a ring node, source at vdda): each carries a fixed
* fraction of the ring's own load current when its gate is low, so the converter's speed follows
* the ring's at every vctrl and corner. PA pulls x up while inp is low; PB's current is mirrored by
* N3/N4 (gain 1.5, as PA/PB) to pull x down while inn is low: a mirrored current comparator whose
* balance point is the inputs' crossing. An NMOS pair (M1, M2) on a tail at vbn steers a small
* current at the crossing itself, where the PMOS copies are weak at high vctrl: M1 pulls x down as
* inp rises, M2 empties the mirror node c as inn rises (N4 lets go of x at once). An inverter squares
* x and drives the logic's input cell; out follows inp. Node x swings rail to rail.
* Powered down (vbn = 0, inp = inn = vdda): no device conducts; XE1 lifts e, XKN holds x at vssa,
* so out sits at vdda (a rail) and the cell draws leakage only.
* Junction areas: single finger, 0.29 um diffusion each side: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt lapra_d2s inp inn out vbn vdda vssa
* Pull-up copy of the ring load (gate inp): same L class as the load (0.5 against 0.6) for tracking;
* W = 0.63 = 1.5 x PB, matched by the N3:N4 gain; keeps inp under 3 fF with M1 (about 2.9 fF).
XPA x inp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.63 l=0.5 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* Mirror reference copy (gate inn): minimum width, its current is the converter's only standing
* current (half the time), about 12 uA at the fastest tt ring.
XPB c inn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NMOS mirror, gain 1.5 (0.63 / 0.42). L = 0.2: short enough that node c (the mirror's pole) keeps
* up with a 1.1 GHz ring at ss, long enough to hold the gain against x's swing.
XN3 c c vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4 x c vssa vssa sky130_fd_pr__nfet_01v8 w=0.63 l=0.2 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
* Crossing pair: minimum devices (input capacitance); it decides at the crossing, PA/N4 give strength.
XM1 x inp t vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 c inn t vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Tail at vbn: W/L = 0.84/1, one ninth and a half of the ring's tail (8/1), same L so it tracks it.
* It flows only while x or c is being pulled (and from PA while inp sits at a high vctrl).
XT t vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Power-down hold: e is high only while vbn is low. XE1 is long and weak (sub-uA while on), XE2 at
* vbn overpowers it, so XKN is off whenever the ring runs and holds x at vssa when it does not.
XE1 e vbn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XE2 e vbn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XKN x e vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Output inverter: drives one sky130_fd_sc_hd input plus wire (about 5 fF). LVT PMOS so the switching
* threshold stays near mid-supply at every corner; W = 0.64 raises it just enough to even the rising
* and falling delays (x falls through the mirror, one node later than it rises).
XIP out x vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.64 l=0.35 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XIN out x vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Estimated wire loads until drawn (plain capacitors): internal nodes about 5 um of met1, output
* about 10 um to the cell boundary.
Cwx x vssa 0.5f
Cwc c vssa 0.3f
Cwo out vssa 1f
.ends lapra_d2s
