GAVIT sine4: power-up, then four conversions of a near-Nyquist sine at 1 MS/s

.include ../spice/gavit.spice
.include ../spice/gavit_logic.spice
* KLU: the whole converter solves about 1.5x faster than with the default sparse solver.
* reltol 1e-3, bypass and trtol 2 (set in .control) as in dc_conversion.inc, where their reasons are
* given.
* Gear integration: with the trapezoidal rule a step of up to 1 ns rang on the stop latch of the ready
* detector and flipped it, which stalled a conversion (dc16 at tt, vid 235 mV).
.option klu reltol=1e-3 method=gear bypass=1

.param speed=1 rs=500
.param fin=490k
.param amp_v={1.2*10**(-0.5/20)}
* phase (degrees) that puts the source at 45 degrees at 750 ns, the first sampling edge
.param t_s1=750n
.param phase_deg={45 - 360*fin*t_s1}

* supply and references ramp together from 0 (power-up)
vdd vdd 0 pwl(0 0 200n {vdd})
vrp vrp_s 0 pwl(0 0 200n 1.5)
vrc vrc_s 0 pwl(0 0 200n 0.9)
vrn vrn_s 0 pwl(0 0 200n 0.3)
rrp vrp_s vrefp 20
rrc vrc_s vcm 20
rrn vrn_s vrefn 20
* differential sine through 500 ohm per side, 0.5 pF at each pin
vsp vsp 0 sin(0.9 {amp_v/2} {fin} 0 0 {phase_deg})
vsn vsn 0 sin(0.9 {-amp_v/2} {fin} 0 0 {phase_deg})
rsp vsp vinp {rs}
rsn vsn vinn {rs}
cpinp vinp 0 0.5p
cpinn vinn 0 0.5p
* delay-cell bias: a current into the pin
iib 0 ibias {ibias_ua*1u}
* sampling clock from 500 ns: 200 ps edges through a kit clock buffer, high for 250 ns of each 1 us
vclk clk_s 0 pulse(0 {vdd} 500n 200p 200p 250n 1u)
xclkbuf clk_s 0 0 vdd vdd clks sky130_fd_sc_hd__clkbuf_4
* power-on reset, released at 300 ns with clks idle low; speed pin high (fast setting)
vrst rst_n 0 pwl(0 0 300n 0 301n {vdd})
vspd speed 0 pwl(0 0 200n {vdd})

xadc vdd 0 vinp vinn vrefp vcm vrefn ibias rst_n clks speed
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done range_err gavit

.save v(vdd) v(vsp) v(vsn) v(clks) v(done) v(xadc.ready) v(xadc.phi_top)
+  v(xadc.bppa8) v(xadc.bppb8) v(xadc.bpna8) v(xadc.bpnb8)
+  v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+  i(vdd) i(vrp) i(vrc) i(vrn)
.tran 0.1n 4.52u 0 1n

.control
set num_threads=1
set xtrtol=2
run
let vsrc = v(vsp) - v(vsn)
let vsamp = (v(xadc.bppa8) + v(xadc.bppb8) - v(xadc.bpna8) - v(xadc.bpnb8))/2
let phi_top = v(xadc.phi_top)
let ready = v(xadc.ready)
let i_vdd = -i(vdd)
let i_vrefp = -i(vrp)
let i_vcm = -i(vrc)
let i_vrefn = -i(vrn)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata sine4.dat v(vdd) vsrc vsamp v(clks) phi_top ready v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) i_vdd i_vrefp i_vcm i_vrefn
.endc
.end
