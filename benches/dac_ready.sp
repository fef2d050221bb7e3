GAVIT dac_ready: DAC settling of a b8 step within one window of the ready detector
* Project row dac_ready_settle (design review R9 and S1): at every corner and at ibias 1.6, 2.0 and 2.4 uA
* (the chip's bias is independent of this block's process, so the shortest window, slow devices with
* the highest bias, is checked too), the top plates' differential voltage at the comparator's next
* clock rise after a b8 step is within 0.1 LSB of where it settles.
*
* What one run does: both sampling switches, the DAC, the comparator and the ready detector as in
* spice/gavit.spice, with the logic replaced by a kit flop clocked by ready that raises up8 at the
* first decision (clock to output, then a kit buffer, as the logic's boundary drives it); nothing
* moves after it, while the comparator goes on deciding. The settled value is taken at the
* fourth clkc rise, two windows later (a b8 step short of 8 tau at the second rise is still 100x
* further along at the fourth), in the same comparator state as at the second (just out of reset),
* so that the comparator's own pull on the top plates and its kickback cancel; two windows keep the
* slow drift of the floating top plates (junction leakage, hot) out of the figure.
* Both are read 0.2 ns before the clkc crossing. vid = +900 mV: MSB = 1, so up8 moves, and the
* second decision is 1 again, so that the comparator's history (which output fell last) is the
* same at the second clkc rise as at the fourth. Prints b8_residual_lsb (|v(t_clkc2) - v(t_clkc4)|
* in units of the b8 step / 256), t_b8_window_ns (first ready rise to the second clkc rise) and
* b8_step_mv.

.param vid_mv=900 rs=500
* KLU: the whole converter solves about 1.5x faster than with the default sparse solver
* Gear integration: with the trapezoidal rule a step of up to 1 ns rang on the stop latch of the ready
* detector and flipped it, which stalled a conversion (dc16 at tt, vid 235 mV).
.option klu method=gear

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
