GAVIT dac_ready: DAC settling of a b8 step within one window of the ready detector

* vid 900 mV gives the MSB 1 (up8 moves) and the second decision 1 again, so the comparator's last
* decision is the same at the second clkc rise as at the fourth
.param vid_mv=900 rs=500
* KLU: the whole converter solves about 1.5x faster than with the default sparse solver
* Gear integration: with the trapezoidal rule a step of up to 1 ns rang on the stop latch of the ready
* detector and flipped it, which stalled a conversion (dc16 at tt, vid 235 mV).
* bypass: a MOS device whose terminals moved less than the tolerances keeps its last evaluation. It
* lifts the b8 residue's numerical floor from 0.0007 to 0.0013 LSB at worst, against the row's 0.1 LSB
* (reltol 1e-3 would lift it to 0.005 LSB).
.option klu method=gear bypass=1

vdd vdd 0 {vdd}
vsp vsp 0 {0.9 + vid_mv/2000}
vsn vsn 0 {0.9 - vid_mv/2000}
rsp vsp vinp {rs}
rsn vsn vinn {rs}
cpinp vinp 0 0.5p
cpinn vinn 0 0.5p
vrp vrp_s 0 1.5
vrc vrc_s 0 0.9
vrn vrn_s 0 0.3
rrp vrp_s vrefp 20
rrc vrc_s vcm 20
rrn vrn_s vrefn 20
iib 0 ibias {ibias_ua*1u}
vclk clk_s 0 pulse(0 {vdd} 50p 200p 200p 250n 1u)
xclkbuf clk_s 0 0 vdd vdd clks sky130_fd_sc_hd__clkbuf_4
vspd speed 0 {vdd}

xbootp vdd 0 phi_s phi_top vinp vcm topp bppa9 bppa8 bppa7 bppa6 bppa5 bppa4 bppa3 bppa2 bppa1 bppa0
+  bppb9 bppb8 bppb7 bppb6 bppb5 bppb4 bppb3 bppb2 bppb1 bppb0 gavit_boot
xbootn vdd 0 phi_s phi_top vinn vcm topn bpna9 bpna8 bpna7 bpna6 bpna5 bpna4 bpna3 bpna2 bpna1 bpna0
+  bpnb9 bpnb8 bpnb7 bpnb6 bpnb5 bpnb4 bpnb3 bpnb2 bpnb1 bpnb0 gavit_boot
xdac vdd 0 clks vrefp vrefn up8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 phi_top phi_s topp topn
+  bppa9 bppa8 bppa7 bppa6 bppa5 bppa4 bppa3 bppa2 bppa1 bppa0 bppb9 bppb8 bppb7 bppb6 bppb5 bppb4 bppb3 bppb2 bppb1 bppb0
+  bpna9 bpna8 bpna7 bpna6 bpna5 bpna4 bpna3 bpna2 bpna1 bpna0 bpnb9 bpnb8 bpnb7 bpnb6 bpnb5 bpnb4 bpnb3 bpnb2 bpnb1 bpnb0 gavit_dac
xcomp vdd 0 topn topp clkc outp outn dec gavit_comp
xready vdd 0 outp outn clks eoc speed ibias ready clkc gavit_ready
* the logic's stand-in: a kit flop clocked by ready, reset while clks is high, raises up8 at the
* first decision and holds it; eoc stays low, so the comparator goes on deciding every window
xclkn clks 0 0 vdd vdd clks_n sky130_fd_sc_hd__inv_1
xff8 ready vdd clks_n 0 0 vdd vdd q8 sky130_fd_sc_hd__dfrtp_1
xbu8 q8 0 0 vdd vdd up8 sky130_fd_sc_hd__buf_2
xbue 0 0 0 vdd vdd eoc sky130_fd_sc_hd__buf_2

.save v(vdd) v(topp) v(topn) v(clkc) v(ready) v(clks) v(up8)
.tran 0.1n 450n 0 1n

.control
set num_threads=1
run
meas tran vdd_v find v(vdd) at=1n
let vh = vdd_v/2
meas tran t_fall when v(clks)=$&vh fall=1
meas tran t_c1 when v(clkc)=$&vh rise=1 from=$&t_fall
meas tran t_r1 when v(ready)=$&vh rise=1 from=$&t_fall
meas tran t_c2 when v(clkc)=$&vh rise=2 from=$&t_fall
* The settled value is read at the fourth clkc rise, in the same comparator state as the second, so
* the comparator's pull and kickback cancel. A later rise would add the floating top plates' leakage.
meas tran t_end when v(clkc)=$&vh rise=4 from=$&t_fall
let t_before = t_r1
let vtop = v(topn) - v(topp)
meas tran v_before find vtop at=$&t_before
* read 0.2 ns before each clkc crossing: the value that the comparator starts to integrate, before
* its own kickback, which begins ahead of the 50 % point and would add a 0.07 LSB jitter
let t_c2q = t_c2 - 0.2n
let t_endq = t_end - 0.2n
meas tran v_c2 find vtop at=$&t_c2q
meas tran v_end find vtop at=$&t_endq
let b8_step_mv = abs(v_end - v_before)*1e3
let b8_residual_lsb = abs(v_c2 - v_end)/(abs(v_end - v_before)/256)
let t_b8_window_ns = (t_c2 - t_r1)*1e9
print b8_residual_lsb t_b8_window_ns b8_step_mv
.endc
.end
