.include ../spice/gavit.spice
.include ../spice/gavit_logic.spice
* KLU: the whole converter solves about 1.5x faster than with the default sparse solver.
* reltol 1e-3 (the block benches keep 1e-4) halves the time points. With the settings below, the top
* plates' difference at every decision stays within 65 uV (0.03 LSB) of a reltol 1e-4, trtol 1 run
* of the same input at fast, and the last ready edge within 1.6 ns.
* Gear integration: with the trapezoidal rule a step of up to 1 ns rang on the stop latch of the ready
* detector and flipped it, which stalled a conversion (dc16 at tt, vid 235 mV).
* bypass: a MOS device whose terminal voltages moved less than the tolerances keeps its last
* evaluation, which cuts the device load, most of the run's time, by about a third.
.option klu reltol=1e-3 method=gear bypass=1

.param vid_mv=0 vcm_in_v=0.9
.param lsb_v=2.34375e-3

vdd vdd 0 {vdd}
* input source and its impedance; 0.5 pF at each pin
vsp vsp 0 {vcm_in_v + vid_mv/2000}
vsn vsn 0 {vcm_in_v - vid_mv/2000}
rsp vsp vinp {rs}
rsn vsn vinn {rs}
cpinp vinp 0 0.5p
cpinn vinn 0 0.5p
* references through 20 ohm
vrp vrp_s 0 1.5
vrc vrc_s 0 0.9
vrn vrn_s 0 0.3
rrp vrp_s vrefp 20
rrc vrc_s vcm 20
rrn vrn_s vrefn 20
* delay-cell bias: a current into the pin
iib 0 ibias {ibias_ua*1u}
* sampling clock: 200 ps edges through a kit clock buffer; high for the first 250 ns
vclk clk_s 0 pulse(0 {vdd} 50p 200p 200p 250n {speed > 0.5 ? 1u : 4u})
xclkbuf clk_s 0 0 vdd vdd clks sky130_fd_sc_hd__clkbuf_4
* power-on reset released before the first sampling edge; speed pin
vrst rst_n 0 pwl(0 0 20p 0 40p {vdd})
vspd speed 0 {speed * vdd}

xadc vdd 0 vinp vinn vrefp vcm vrefn ibias rst_n clks speed
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done range_err gavit

* The converter starts at rest: until clks first rises the rails hold every half a on vrefp and
* every half b on vrefn, so each bottom line steps by up to 1.2 V when sampling starts. A conversion
* that follows a full-scale code is the edge bench's case.
.save v(vdd) v(vsp) v(vsn) v(clks) v(done) v(xadc.ready)
+  v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+  v(vinp) v(vinn) v(xadc.topp) v(xadc.topn) v(xadc.clkc)
+  i(vdd) i(vrp) i(vrc) i(vrn)
.tran 0.1n {tstop} 0 1n
.csparam period_s={speed > 0.5 ? 1u : 4u} tstop_s={tstop} ibias_a={ibias_ua*1u}

.control
set num_threads=1
* ngspice sets trtol to 1 in any deck with XSPICE devices (the logic's d_cosim core) unless xtrtol is
* set. trtol 2 cuts the time points by a quarter. Longer steps flip latches that nothing drives: at
* trtol 3 one step of 0.35 ns set the ready detector's stop latch early in the tenth window at fast
* (done_gap 1.1 ns short), and with about 20 points in a decision's first 3 ns (trtol 7, or chgtol
* 1e-13) and vntol 1e-5 the comparator's latch stayed balanced and the conversion stalled.
set xtrtol=2
run
let vsrc = v(vsp) - v(vsn)
let ready = v(xadc.ready)
let vpin = v(vinp) - v(vinn)
let vcmp = v(xadc.topn) - v(xadc.topp)
let clkc = v(xadc.clkc)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata dc.dat v(vdd) vsrc v(clks) ready v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) vpin vcmp clkc

* current over one whole period of the setting, from rest: the charge of the run, then the idle
* current from 20 ns after done to the end for the rest of the period, and the bias pin's current
let i_all = -(i(vdd) + i(vrp) + i(vrc) + i(vrn))
let vh = v(vdd)[0]/2
meas tran t_done when v(done)=$&vh rise=1
let t_idle = t_done + 20n
if t_idle ge tstop_s - 20n
  echo "error: done rises too late for the idle current"
  quit 1
end
meas tran q_run integ i_all from=0 to=$&tstop_s
meas tran i_idle avg i_all from=$&t_idle to=$&tstop_s
let current_ua = 1e6*((q_run + i_idle*(period_s - tstop_s))/period_s + ibias_a)
let idle_ua = 1e6*(i_idle + ibias_a)
echo "current_ua = $&current_ua"
echo "idle_ua = $&idle_ua"
.endc
