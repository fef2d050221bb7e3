* One DC conversion of the whole GAVIT converter: the body shared by the benches dc16, dc4_fast and
* dc4_slow, which set the conditions before including it:
*   speed (1 fast setting, 0 slow setting), rs (source impedance per side, ohm), tstop (run length).
* Conditions from the row: vid_mv (differential input). Corner: vdd, ibias_ua, process, temperature.
*
* What one run does (design review R8): the converter starts in its sampling phase with every bottom
* plate at the opposite full-scale input (initial conditions, no priming conversion), so sampling
* settles from the worst previous code; power-on reset is released, clks rises (the first sampling
* edge after reset arms the logic), stays high 250 ns, falls, and the converter makes its ten
* decisions. The run ends after done rises; benches/dc.py reads the code from dout and compares it
* with the ideal code floor((vid + 1.2 V)/LSB) of the source's own differential voltage.
*
* Sources (architecture, Benches and rows): input through rs per side with 0.5 pF at each pin;
* references 1.5/0.9/0.3 V through 20 ohm each; clks from a 200 ps-edge source through a kit clock
* buffer; ibias from a current source into the pin; rst_n and speed as 1.8 V logic levels.

.include ../spice/gavit.spice
.include ../spice/gavit_logic.spice
* KLU: the whole converter solves about 1.5x faster than with the default sparse solver
.option klu

.param vid_mv=0
.param lsb_v=2.34375e-3
* previous input at the opposite full scale
.param vprev_p={vid_mv >= 0 ? 0.3 : 1.5}
.param vprev_n={vid_mv >= 0 ? 1.5 : 0.3}

vdd vdd 0 {vdd}
* input source and its impedance; 0.5 pF at each pin
vsp vsp 0 {0.9 + vid_mv/2000}
vsn vsn 0 {0.9 - vid_mv/2000}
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
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done gavit

* the array's bottom plates start at the previous (opposite full-scale) input
.ic v(xadc.bppa9)={vprev_p} v(xadc.bppa8)={vprev_p} v(xadc.bppa7)={vprev_p} v(xadc.bppa6)={vprev_p}
+   v(xadc.bppa5)={vprev_p} v(xadc.bppa4)={vprev_p} v(xadc.bppa3)={vprev_p} v(xadc.bppa2)={vprev_p}
+   v(xadc.bppa1)={vprev_p} v(xadc.bppa0)={vprev_p}
+   v(xadc.bppb9)={vprev_p} v(xadc.bppb8)={vprev_p} v(xadc.bppb7)={vprev_p} v(xadc.bppb6)={vprev_p}
+   v(xadc.bppb5)={vprev_p} v(xadc.bppb4)={vprev_p} v(xadc.bppb3)={vprev_p} v(xadc.bppb2)={vprev_p}
+   v(xadc.bppb1)={vprev_p} v(xadc.bppb0)={vprev_p}
+   v(xadc.bpna9)={vprev_n} v(xadc.bpna8)={vprev_n} v(xadc.bpna7)={vprev_n} v(xadc.bpna6)={vprev_n}
+   v(xadc.bpna5)={vprev_n} v(xadc.bpna4)={vprev_n} v(xadc.bpna3)={vprev_n} v(xadc.bpna2)={vprev_n}
+   v(xadc.bpna1)={vprev_n} v(xadc.bpna0)={vprev_n}
+   v(xadc.bpnb9)={vprev_n} v(xadc.bpnb8)={vprev_n} v(xadc.bpnb7)={vprev_n} v(xadc.bpnb6)={vprev_n}
+   v(xadc.bpnb5)={vprev_n} v(xadc.bpnb4)={vprev_n} v(xadc.bpnb3)={vprev_n} v(xadc.bpnb2)={vprev_n}
+   v(xadc.bpnb1)={vprev_n} v(xadc.bpnb0)={vprev_n}

.save v(vdd) v(vsp) v(vsn) v(clks) v(done) v(xadc.ready)
+  v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.tran 0.1n {tstop} 0 1n

* The deck writes the few waveforms needed to dc.dat; benches/dc.py reads the code at done's rise
* and prints code, ideal_code, code_err_lsb and t_conv_ns.
.control
set num_threads=1
run
let vsrc = v(vsp) - v(vsn)
let ready = v(xadc.ready)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata dc.dat v(vdd) vsrc v(clks) ready v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc
