.include ../spice/gavit.spice
.include ../spice/gavit_logic.spice
* KLU: the whole converter solves about 1.5x faster than with the default sparse solver
* Gear integration: with the trapezoidal rule a step of up to 1 ns rang on the stop latch of the ready
* detector and flipped it, which stalled a conversion (dc16 at tt, vid 235 mV).
* bypass and trtol 2 (set in .control) as in dc_conversion.inc; reltol is set by the deck.
.option klu method=gear bypass=1

* CONDITIONS
.param vinp1_v=1.98 vinn1_v=0 vid2_mv=-1.171875
.param stall=0 speed_change=0 speed_at_ns=280
.param rs=500
* pins of the first conversion, clipped to the supply (an input driven to vdd stops at vdd)
.param vp1={min(max(vinp1_v, 0), vdd)} vn1={min(max(vinn1_v, 0), vdd)}
.param vp2={0.9 + vid2_mv/2000} vn2={0.9 - vid2_mv/2000}

* CLOCK SCHEDULE
* The first period is the 1 MS/s period, so that the phase change meets the state in which the
* chip leaves a conversion.
* A stalled period ends 100 ns after its sampling edge. The stall does not depend on its length.
.param tr1=50p
.param per1=1u
.param tr2={tr1 + per1}
.param tr3={stall > 0.5 ? tr2 + 350n : 1}
.param tlast={(stall > 0.5 ? tr3 : tr2) + 250.2n}
.param tstop={tlast + 400n}
.param tspeed={tr1+speed_at_ns*1n}
.param tbias={tr2 + 290n}

vdd vdd 0 {vdd}

* input through rs per side, 0.5 pF at each pin; the second input arrives 10 ns before the next sample
vsp vsp 0 pwl(0 {vp1} {tr2-10n} {vp1} {tr2-9n} {vp2})
vsn vsn 0 pwl(0 {vn1} {tr2-10n} {vn1} {tr2-9n} {vn2})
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

* delay-cell bias into the pin; a stall takes it to zero 40 ns into the second conversion, which
* holds the window open as an undecided comparator does, and restores it at the next clks rise
iib 0 ibias pwl(0 {ibias_ua*1u} {tbias} {ibias_ua*1u} {tbias+1n} {ibias_ua*1u*(1-stall)}
+  {tr3} {ibias_ua*1u*(1-stall)} {tr3+1n} {ibias_ua*1u})

* sampling clock: 200 ps edges through a kit clock buffer, high 250 ns from each rise
vclk clk_s 0 pwl(0 0 {tr1} 0 {tr1+0.2n} {vdd} {tr1+250n} {vdd} {tr1+250.2n} 0
+  {tr2} 0 {tr2+0.2n} {vdd} {tr2+250n} {vdd} {tr2+250.2n} 0
+  {tr3} 0 {tr3+0.2n} {vdd} {tr3+250n} {vdd} {tr3+250.2n} 0)
xclkbuf clk_s 0 0 vdd vdd clks sky130_fd_sc_hd__clkbuf_4

* power-on reset released before the first sampling edge; speed pin, low for 100 ns of the first
* conversion in the speed case, from speed_at_ns after the first clks rise
vrst rst_n 0 pwl(0 0 20p 0 40p {vdd})
vspd speed 0 pwl(0 {vdd} {tspeed} {vdd} {tspeed+0.2n} {vdd*(1-speed_change)}
+  {tspeed+100n} {vdd*(1-speed_change)} {tspeed+100.2n} {vdd})

xadc vdd 0 vinp vinn vrefp vcm vrefn ibias rst_n clks speed
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done range_err gavit

* WAVEFORMS
* codes and clocks; then the terminals of every 1.8 V device on a plate line or a top plate (rail
* switches and their gates, input segments, top switches, the comparator's and the range detector's
* input pairs)
.save v(vdd) v(vsp) v(vsn) v(vinp) v(vinn) v(vrefp) v(vrefn) v(vcm) v(clks) v(done)
+  v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+  v(xadc.topp) v(xadc.topn) v(xadc.xbootp.g) v(xadc.xbootn.g) v(xadc.xbootp.gt) v(xadc.xbootn.gt)
+  v(xadc.xcomp.dip) v(xadc.xcomp.din) v(xadc.xcomp.tl) v(xadc.xdac.hold) v(xadc.xdac.holdb)
+  v(xadc.xrange.xah) v(xadc.xrange.mah1) v(xadc.xrange.tlh) v(xadc.xrange.xal) v(xadc.xrange.mal1)
+  v(xadc.xrange.tll) v(range_err)
+  v(xadc.bppa9) v(xadc.bppa8) v(xadc.bppa7) v(xadc.bppa6) v(xadc.bppa5) v(xadc.bppa4) v(xadc.bppa3)
+  v(xadc.bppa2) v(xadc.bppa1) v(xadc.bppa0) v(xadc.bppb9) v(xadc.bppb8) v(xadc.bppb7) v(xadc.bppb6)
+  v(xadc.bppb5) v(xadc.bppb4) v(xadc.bppb3) v(xadc.bppb2) v(xadc.bppb1) v(xadc.bppb0)
+  v(xadc.bpna9) v(xadc.bpna8) v(xadc.bpna7) v(xadc.bpna6) v(xadc.bpna5) v(xadc.bpna4) v(xadc.bpna3)
+  v(xadc.bpna2) v(xadc.bpna1) v(xadc.bpna0) v(xadc.bpnb9) v(xadc.bpnb8) v(xadc.bpnb7) v(xadc.bpnb6)
+  v(xadc.bpnb5) v(xadc.bpnb4) v(xadc.bpnb3) v(xadc.bpnb2) v(xadc.bpnb1) v(xadc.bpnb0)
+  v(xadc.xdac.pg_pa8) v(xadc.xdac.pg_pa7) v(xadc.xdac.pg_pa6) v(xadc.xdac.pg_pa5) v(xadc.xdac.pg_pa4)
+  v(xadc.xdac.pg_pa3) v(xadc.xdac.pg_pa2) v(xadc.xdac.pg_pa1) v(xadc.xdac.pg_pa0)
+  v(xadc.xdac.pg_pb8) v(xadc.xdac.pg_pb7) v(xadc.xdac.pg_pb6) v(xadc.xdac.pg_pb5) v(xadc.xdac.pg_pb4)
+  v(xadc.xdac.pg_pb3) v(xadc.xdac.pg_pb2) v(xadc.xdac.pg_pb1) v(xadc.xdac.pg_pb0)
+  v(xadc.xdac.pg_na8) v(xadc.xdac.pg_na7) v(xadc.xdac.pg_na6) v(xadc.xdac.pg_na5) v(xadc.xdac.pg_na4)
+  v(xadc.xdac.pg_na3) v(xadc.xdac.pg_na2) v(xadc.xdac.pg_na1) v(xadc.xdac.pg_na0)
+  v(xadc.xdac.pg_nb8) v(xadc.xdac.pg_nb7) v(xadc.xdac.pg_nb6) v(xadc.xdac.pg_nb5) v(xadc.xdac.pg_nb4)
+  v(xadc.xdac.pg_nb3) v(xadc.xdac.pg_nb2) v(xadc.xdac.pg_nb1) v(xadc.xdac.pg_nb0)
+  v(xadc.xdac.ng_pa8) v(xadc.xdac.ng_pa7) v(xadc.xdac.ng_pa6) v(xadc.xdac.ng_pa5) v(xadc.xdac.ng_pa4)
+  v(xadc.xdac.ng_pa3) v(xadc.xdac.ng_pa2) v(xadc.xdac.ng_pa1) v(xadc.xdac.ng_pa0)
+  v(xadc.xdac.ng_pb8) v(xadc.xdac.ng_pb7) v(xadc.xdac.ng_pb6) v(xadc.xdac.ng_pb5) v(xadc.xdac.ng_pb4)
+  v(xadc.xdac.ng_pb3) v(xadc.xdac.ng_pb2) v(xadc.xdac.ng_pb1) v(xadc.xdac.ng_pb0)
+  v(xadc.xdac.ng_na8) v(xadc.xdac.ng_na7) v(xadc.xdac.ng_na6) v(xadc.xdac.ng_na5) v(xadc.xdac.ng_na4)
+  v(xadc.xdac.ng_na3) v(xadc.xdac.ng_na2) v(xadc.xdac.ng_na1) v(xadc.xdac.ng_na0)
+  v(xadc.xdac.ng_nb8) v(xadc.xdac.ng_nb7) v(xadc.xdac.ng_nb6) v(xadc.xdac.ng_nb5) v(xadc.xdac.ng_nb4)
+  v(xadc.xdac.ng_nb3) v(xadc.xdac.ng_nb2) v(xadc.xdac.ng_nb1) v(xadc.xdac.ng_nb0)

.csparam vddc={vdd}
.csparam tlast={tlast}
.csparam tstop={tstop}

* The run stops 3 ns after the last conversion's done rises; benches/edges.py reads edges.dat.
.control
set num_threads=1
set xtrtol=2
let vh = 0.5*vddc
stop when v(done) > $&vh when time > $&tlast
tran 0.1n $&tstop 0 1n
let tdone = time[length(time) - 1]
if tdone < tstop - 1n
  let tend = tdone + 3n
  delete all
  stop when time > $&tend
  resume
end
let vsrc = v(vsp) - v(vsn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata edges.dat v(vdd) vsrc v(clks) v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4)
+ v(dout3) v(dout2) v(dout1) v(dout0) v(vcm) v(vinn) v(vinp) v(vrefn) v(vrefp) v(xadc.bpna0)
+ v(xadc.bpna1) v(xadc.bpna2) v(xadc.bpna3) v(xadc.bpna4) v(xadc.bpna5) v(xadc.bpna6) v(xadc.bpna7)
+ v(xadc.bpna8) v(xadc.bpna9) v(xadc.bpnb0) v(xadc.bpnb1) v(xadc.bpnb2) v(xadc.bpnb3) v(xadc.bpnb4)
+ v(xadc.bpnb5) v(xadc.bpnb6) v(xadc.bpnb7) v(xadc.bpnb8) v(xadc.bpnb9) v(xadc.bppa0) v(xadc.bppa1)
+ v(xadc.bppa2) v(xadc.bppa3) v(xadc.bppa4) v(xadc.bppa5) v(xadc.bppa6) v(xadc.bppa7) v(xadc.bppa8)
+ v(xadc.bppa9) v(xadc.bppb0) v(xadc.bppb1) v(xadc.bppb2) v(xadc.bppb3) v(xadc.bppb4) v(xadc.bppb5)
+ v(xadc.bppb6) v(xadc.bppb7) v(xadc.bppb8) v(xadc.bppb9) v(xadc.topn) v(xadc.topp) v(xadc.xbootn.g)
+ v(xadc.xbootn.gt) v(xadc.xbootp.g) v(xadc.xbootp.gt) v(xadc.xcomp.din) v(xadc.xcomp.dip)
+ v(xadc.xcomp.tl) v(xadc.xrange.xah) v(xadc.xrange.mah1) v(xadc.xrange.tlh) v(xadc.xrange.xal)
+ v(xadc.xrange.mal1) v(xadc.xrange.tll) v(range_err)
+ v(xadc.xdac.hold) v(xadc.xdac.holdb) v(xadc.xdac.ng_na0) v(xadc.xdac.ng_na1)
+ v(xadc.xdac.ng_na2) v(xadc.xdac.ng_na3) v(xadc.xdac.ng_na4) v(xadc.xdac.ng_na5)
+ v(xadc.xdac.ng_na6) v(xadc.xdac.ng_na7) v(xadc.xdac.ng_na8) v(xadc.xdac.ng_nb0)
+ v(xadc.xdac.ng_nb1) v(xadc.xdac.ng_nb2) v(xadc.xdac.ng_nb3) v(xadc.xdac.ng_nb4)
+ v(xadc.xdac.ng_nb5) v(xadc.xdac.ng_nb6) v(xadc.xdac.ng_nb7) v(xadc.xdac.ng_nb8)
+ v(xadc.xdac.ng_pa0) v(xadc.xdac.ng_pa1) v(xadc.xdac.ng_pa2) v(xadc.xdac.ng_pa3)
+ v(xadc.xdac.ng_pa4) v(xadc.xdac.ng_pa5) v(xadc.xdac.ng_pa6) v(xadc.xdac.ng_pa7)
+ v(xadc.xdac.ng_pa8) v(xadc.xdac.ng_pb0) v(xadc.xdac.ng_pb1) v(xadc.xdac.ng_pb2)
+ v(xadc.xdac.ng_pb3) v(xadc.xdac.ng_pb4) v(xadc.xdac.ng_pb5) v(xadc.xdac.ng_pb6)
+ v(xadc.xdac.ng_pb7) v(xadc.xdac.ng_pb8) v(xadc.xdac.pg_na0) v(xadc.xdac.pg_na1)
+ v(xadc.xdac.pg_na2) v(xadc.xdac.pg_na3) v(xadc.xdac.pg_na4) v(xadc.xdac.pg_na5)
+ v(xadc.xdac.pg_na6) v(xadc.xdac.pg_na7) v(xadc.xdac.pg_na8) v(xadc.xdac.pg_nb0)
+ v(xadc.xdac.pg_nb1) v(xadc.xdac.pg_nb2) v(xadc.xdac.pg_nb3) v(xadc.xdac.pg_nb4)
+ v(xadc.xdac.pg_nb5) v(xadc.xdac.pg_nb6) v(xadc.xdac.pg_nb7) v(xadc.xdac.pg_nb8)
+ v(xadc.xdac.pg_pa0) v(xadc.xdac.pg_pa1) v(xadc.xdac.pg_pa2) v(xadc.xdac.pg_pa3)
+ v(xadc.xdac.pg_pa4) v(xadc.xdac.pg_pa5) v(xadc.xdac.pg_pa6) v(xadc.xdac.pg_pa7)
+ v(xadc.xdac.pg_pa8) v(xadc.xdac.pg_pb0) v(xadc.xdac.pg_pb1) v(xadc.xdac.pg_pb2)
+ v(xadc.xdac.pg_pb3) v(xadc.xdac.pg_pb4) v(xadc.xdac.pg_pb5) v(xadc.xdac.pg_pb6)
+ v(xadc.xdac.pg_pb7) v(xadc.xdac.pg_pb8)
.endc
