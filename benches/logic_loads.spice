* lapra_logic_inputs: the logic's input cells as the analog sees them, on the logic's supply
* (vddd): one sky130_fd_sc_hd__buf_1 on each tap, on clk_s and on en, each with 2 fF of estimated
* wire. Their outputs (y*) are what the co-simulated logic reads through adc_bridge.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt lapra_logic_inputs t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 clk en y0 y1 y2 y3 y4 y5 y6 y7 y8 y9
+ yclk yen vddd vssd
XB0 t0 vssd vssd vddd vddd y0 sky130_fd_sc_hd__buf_1
XB1 t1 vssd vssd vddd vddd y1 sky130_fd_sc_hd__buf_1
XB2 t2 vssd vssd vddd vddd y2 sky130_fd_sc_hd__buf_1
XB3 t3 vssd vssd vddd vddd y3 sky130_fd_sc_hd__buf_1
XB4 t4 vssd vssd vddd vddd y4 sky130_fd_sc_hd__buf_1
XB5 t5 vssd vssd vddd vddd y5 sky130_fd_sc_hd__buf_1
XB6 t6 vssd vssd vddd vddd y6 sky130_fd_sc_hd__buf_1
XB7 t7 vssd vssd vddd vddd y7 sky130_fd_sc_hd__buf_1
XB8 t8 vssd vssd vddd vddd y8 sky130_fd_sc_hd__buf_1
XB9 t9 vssd vssd vddd vddd y9 sky130_fd_sc_hd__buf_1
XBC clk vssd vssd vddd vddd yclk sky130_fd_sc_hd__buf_1
XBE en vssd vssd vddd vddd yen sky130_fd_sc_hd__buf_1
Cw0 t0 vssd 2f
Cw1 t1 vssd 2f
Cw2 t2 vssd 2f
Cw3 t3 vssd 2f
Cw4 t4 vssd 2f
Cw5 t5 vssd 2f
Cw6 t6 vssd 2f
Cw7 t7 vssd 2f
Cw8 t8 vssd 2f
Cw9 t9 vssd 2f
Cwc clk vssd 2f
Cwe en vssd 2f
.ends lapra_logic_inputs
