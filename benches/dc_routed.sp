GAVIT dc_routed: one DC conversion, fast setting, 500 ohm source, the logic as its routed kit cells
.param speed=1 rs=500 tstop=0.7u
.param vid_mv=235
.include ../spice/gavit.spice
* written by make flow (flow/gen_routed_spice.py)
.include ../build/flow/gavit_sar_routed.spice
* the options and the circuit below are dc_conversion.inc's, where their reasons are given, except
* the step limit and trtol, which keeps ngspice's default of 7 in a deck without XSPICE devices
.option klu reltol=1e-3 method=gear bypass=1

.param lsb_v=2.34375e-3

* The routed logic stands in for gavit_logic with its vdd port left open. Its cells take the global
* vdd_logic from a source of their own, so that the logic's current can be measured.
.global vdd_logic
.subckt gavit_logic vdd vss ready dec clks rst_n
+  up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 eoc
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
xsar vdd_logic vss ready dec clks rst_n
+  up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 eoc
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done gavit_sar_routed
.ends gavit_logic

vdd vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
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
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done range_err gavit

.save v(vdd) v(vsp) v(vsn) v(clks) v(done) v(xadc.ready) i(vlogic)
+  v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+  v(vinp) v(vinn) v(xadc.topp) v(xadc.topn) v(xadc.clkc)
* Steps of at most 0.2 ns, not dc_conversion.inc's 1 ns. With 1 ns steps every routed flop took its D
* about 13 ns after a ready edge with no input moving (a numerical flip of the held master latches),
* which ended the conversion one decision early.
.tran 0.1n {tstop} 0 0.2n

.control
set num_threads=1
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
meas tran i_logic_avg avg i(vlogic)
let i_logic_ua = -1e6 * i_logic_avg
print i_logic_ua
.endc
.end
