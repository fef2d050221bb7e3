GAVIT boot: on-resistance, tracking delay, gate rise and device stress of gavit_boot in its DAC

.param vin_v=1.98 rs=500
.param vin_s={min(vin_v, vdd)}
.param tc1=50n ts1=300n tr0=55n tr1=255n v0=0.1 v1=1.6 t2=320n tc2=350n ts2=600n tend=700n tr=200p

* supply, references through 20 ohm, inputs through rs with the 0.5 pF pin capacitance
vdd vdd 0 {vdd}
vrp vrp_s 0 1.5
vrc vrc_s 0 0.9
vrn vrn_s 0 0.3
rrp vrp_s vrefp 20
rrc vrc_s vcm 20
rrn vrn_s vrefn 20
vsp vsp 0 pwl(0 {v0} {tr0} {v0} {tr1} {v1} {t2} {v1} {t2+tr} {vin_s})
vsn vsn 0 pwl(0 0.9 {t2} 0.9 {t2+tr} 0)
rsp vsp vinp {rs}
rsn vsn vinn {rs}
cpinp vinp 0 0.5p
cpinn vinn 0 0.5p

* clks through a kit buffer: low while the boosters charge, then two 250 ns samples
vclk clk_s 0 pwl(0 0 {tc1} 0 {tc1+tr} {vdd} {ts1} {vdd} {ts1+tr} 0 {tc2} 0 {tc2+tr} {vdd}
+  {ts2} {vdd} {ts2+tr} 0)
xclkb clk_s 0 0 vdd vdd clks sky130_fd_sc_hd__buf_2
* up/dn held low, each line through its own kit buffer as the logic drives it (halves a on vrefp,
* b on vrefn in hold)
xbu8 0 0 0 vdd vdd zu8 sky130_fd_sc_hd__buf_2
xbu7 0 0 0 vdd vdd zu7 sky130_fd_sc_hd__buf_2
xbu6 0 0 0 vdd vdd zu6 sky130_fd_sc_hd__buf_2
xbu5 0 0 0 vdd vdd zu5 sky130_fd_sc_hd__buf_2
xbu4 0 0 0 vdd vdd zu4 sky130_fd_sc_hd__buf_2
xbu3 0 0 0 vdd vdd zu3 sky130_fd_sc_hd__buf_2
xbu2 0 0 0 vdd vdd zu2 sky130_fd_sc_hd__buf_2
xbu1 0 0 0 vdd vdd zu1 sky130_fd_sc_hd__buf_2
xbu0 0 0 0 vdd vdd zu0 sky130_fd_sc_hd__buf_2
xbd8 0 0 0 vdd vdd zd8 sky130_fd_sc_hd__buf_2
xbd7 0 0 0 vdd vdd zd7 sky130_fd_sc_hd__buf_2
xbd6 0 0 0 vdd vdd zd6 sky130_fd_sc_hd__buf_2
xbd5 0 0 0 vdd vdd zd5 sky130_fd_sc_hd__buf_2
xbd4 0 0 0 vdd vdd zd4 sky130_fd_sc_hd__buf_2
xbd3 0 0 0 vdd vdd zd3 sky130_fd_sc_hd__buf_2
xbd2 0 0 0 vdd vdd zd2 sky130_fd_sc_hd__buf_2
xbd1 0 0 0 vdd vdd zd1 sky130_fd_sc_hd__buf_2
xbd0 0 0 0 vdd vdd zd0 sky130_fd_sc_hd__buf_2

* p side switch with 0 V current probes on its vcm port and on each of its twenty plate lines
vmt vcm vcmp 0
xbootp vdd 0 phi_s phi_top vinp vcmp topp sa9 sa8 sa7 sa6 sa5 sa4 sa3 sa2 sa1 sa0
+  sb9 sb8 sb7 sb6 sb5 sb4 sb3 sb2 sb1 sb0 gavit_boot
vma9 sa9 bppa9 0
vma8 sa8 bppa8 0
vma7 sa7 bppa7 0
vma6 sa6 bppa6 0
vma5 sa5 bppa5 0
vma4 sa4 bppa4 0
vma3 sa3 bppa3 0
vma2 sa2 bppa2 0
vma1 sa1 bppa1 0
vma0 sa0 bppa0 0
vmb9 sb9 bppb9 0
vmb8 sb8 bppb8 0
vmb7 sb7 bppb7 0
vmb6 sb6 bppb6 0
vmb5 sb5 bppb5 0
vmb4 sb4 bppb4 0
vmb3 sb3 bppb3 0
vmb2 sb2 bppb2 0
vmb1 sb1 bppb1 0
vmb0 sb0 bppb0 0
xbootn vdd 0 phi_s phi_top vinn vcm topn bpna9 bpna8 bpna7 bpna6 bpna5 bpna4 bpna3 bpna2 bpna1 bpna0
+  bpnb9 bpnb8 bpnb7 bpnb6 bpnb5 bpnb4 bpnb3 bpnb2 bpnb1 bpnb0 gavit_boot
xdac vdd 0 clks vrefp vrefn zu8 zu7 zu6 zu5 zu4 zu3 zu2 zu1 zu0 zd8 zd7 zd6 zd5 zd4 zd3
+  zd2 zd1 zd0 phi_top phi_s topp topn
+  bppa9 bppa8 bppa7 bppa6 bppa5 bppa4 bppa3 bppa2 bppa1 bppa0 bppb9 bppb8 bppb7 bppb6 bppb5 bppb4
+  bppb3 bppb2 bppb1 bppb0 bpna9 bpna8 bpna7 bpna6 bpna5 bpna4 bpna3 bpna2 bpna1 bpna0
+  bpnb9 bpnb8 bpnb7 bpnb6 bpnb5 bpnb4 bpnb3 bpnb2 bpnb1 bpnb0 gavit_dac
xclkcb 0 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
xcomp vdd 0 topn topp clkc outp outn dec gavit_comp

.save v(vsp) v(vinp) v(vinn) v(vcm) v(vcmp) v(topp) v(topn) v(phi_s) v(phi_top) v(vrefp) v(vrefn)
+  v(sa9) v(sa8) v(sa7) v(sa6) v(sa5) v(sa4) v(sa3) v(sa2) v(sa1) v(sa0)
+  v(sb9) v(sb8) v(sb7) v(sb6) v(sb5) v(sb4) v(sb3) v(sb2) v(sb1) v(sb0)
+  i(vmt) i(vma9) i(vma8) i(vma7) i(vma6) i(vma5) i(vma4) i(vma3) i(vma2) i(vma1) i(vma0)
+  i(vmb9) i(vmb8) i(vmb7) i(vmb6) i(vmb5) i(vmb4) i(vmb3) i(vmb2) i(vmb1) i(vmb0)
+  v(bpna8) v(bpnb8)
+  v(xbootp.g) v(xbootp.cbt) v(xbootp.cbb) v(xbootp.pg) v(xbootp.phib) v(xbootp.xd)
+  v(xbootp.gt) v(xbootp.cbtt) v(xbootp.cbbt) v(xbootp.pgt) v(xbootp.phitb) v(xbootp.xdt)
+  v(xbootn.g) v(xbootn.cbt) v(xbootn.cbb) v(xbootn.pg) v(xbootn.phib) v(xbootn.xd)
+  v(xbootn.gt) v(xbootn.cbtt) v(xbootn.cbbt) v(xbootn.pgt) v(xbootn.phitb) v(xbootn.xdt)
+  v(xdac.pg_pa8) v(xdac.ng_pa8) v(xdac.pg_pb8) v(xdac.ng_pb8)
+  v(xdac.pg_na8) v(xdac.ng_na8) v(xdac.pg_nb8) v(xdac.ng_nb8)
+  v(bpna0) v(bpna1) v(bpna2) v(bpna3) v(bpna4) v(bpna5) v(bpna6) v(bpna7) v(bpna9) v(bpnb0) v(bpnb1)
+  v(bpnb2) v(bpnb3) v(bpnb4) v(bpnb5) v(bpnb6) v(bpnb7) v(bpnb9) v(xbootn.m1g) v(xbootn.mt1g)
+  v(xbootn.phib3) v(xbootn.phis2) v(xbootn.phis4) v(xbootn.phitb3) v(xbootn.phits2) v(xbootn.phits4)
+  v(xbootp.m1g) v(xbootp.mt1g) v(xbootp.phib3) v(xbootp.phis2) v(xbootp.phis4) v(xbootp.phitb3)
+  v(xbootp.phits2) v(xbootp.phits4) v(xdac.dnb8) v(xdac.hold) v(xdac.holdb) v(xdac.nx_na8)
+  v(xdac.nx_nb8) v(xdac.nx_pa8) v(xdac.nx_pb8) v(xdac.px_na8) v(xdac.px_nb8) v(xdac.px_pa8)
+  v(xdac.px_pb8) v(xdac.upb8) v(zu8) v(zd8)

.csparam vddc={vdd}

.control
set num_threads=1
tran 0.5n 700n
let vdd0 = vddc
let vh = 0.5*vddc

* ---- on-resistance, all twenty segments in parallel, and the top switch ----
let gin = i(vma9)/(v(vinp)-v(sa9)+1e-9) + i(vma8)/(v(vinp)-v(sa8)+1e-9)
let gin = gin + i(vma7)/(v(vinp)-v(sa7)+1e-9) + i(vma6)/(v(vinp)-v(sa6)+1e-9)
let gin = gin + i(vma5)/(v(vinp)-v(sa5)+1e-9) + i(vma4)/(v(vinp)-v(sa4)+1e-9)
let gin = gin + i(vma3)/(v(vinp)-v(sa3)+1e-9) + i(vma2)/(v(vinp)-v(sa2)+1e-9)
let gin = gin + i(vma1)/(v(vinp)-v(sa1)+1e-9) + i(vma0)/(v(vinp)-v(sa0)+1e-9)
let gin = gin + i(vmb9)/(v(vinp)-v(sb9)+1e-9) + i(vmb8)/(v(vinp)-v(sb8)+1e-9)
let gin = gin + i(vmb7)/(v(vinp)-v(sb7)+1e-9) + i(vmb6)/(v(vinp)-v(sb6)+1e-9)
let gin = gin + i(vmb5)/(v(vinp)-v(sb5)+1e-9) + i(vmb4)/(v(vinp)-v(sb4)+1e-9)
let gin = gin + i(vmb3)/(v(vinp)-v(sb3)+1e-9) + i(vmb2)/(v(vinp)-v(sb2)+1e-9)
let gin = gin + i(vmb1)/(v(vinp)-v(sb1)+1e-9) + i(vmb0)/(v(vinp)-v(sb0)+1e-9)
let ron_in = 1/gin
let ron_t = abs(v(topp)-v(vcmp))/(abs(i(vmt))+1e-15)
meas tran tp03 when v(vinp)=0.3 td=60n rise=1
meas tran tp09 when v(vinp)=0.9 td=60n rise=1
meas tran tp15 when v(vinp)=1.5 td=60n rise=1
meas tran ri03 find ron_in at=$&tp03
meas tran ri09 find ron_in at=$&tp09
meas tran ri15 find ron_in at=$&tp15
meas tran rt03 find ron_t at=$&tp03
meas tran rt09 find ron_t at=$&tp09
meas tran rt15 find ron_t at=$&tp15
define mx(a, b) (a + b + abs(a - b))/2
let ron_in_03_ohm = ri03
let ron_in_09_ohm = ri09
let ron_in_15_ohm = ri15
let ron_in_max_ohm = mx(mx(ri03, ri09), ri15)
let ron_top_ohm = mx(mx(rt03, rt09), rt15)

* ---- tracking delay: the charge-equivalent voltage against the source ----
let q = 256*(v(sa8)+v(sb8)) + 128*(v(sa7)+v(sb7)) + 64*(v(sa6)+v(sb6))
let q = q + 32*(v(sa5)+v(sb5)) + 16*(v(sa4)+v(sb4)) + 8*(v(sa3)+v(sb3))
let q = q + 4*(v(sa2)+v(sb2)) + 2*(v(sa1)+v(sb1)) + v(sa0)+v(sb0) + v(sa9)+v(sb9)
let veq = 0.9 + q/1024 - v(topp)
meas tran ts03 when v(vsp)=0.3 td=60n rise=1
meas tran ts09 when v(vsp)=0.9 td=60n rise=1
meas tran ts15 when v(vsp)=1.5 td=60n rise=1
meas tran tq03 when veq=0.3 td=60n rise=1
meas tran tq09 when veq=0.9 td=60n rise=1
meas tran tq15 when veq=1.5 td=60n rise=1
let ta03 = tq03 - ts03
let ta09 = tq09 - ts09
let ta15 = tq15 - ts15
let t_ap_ns = ta09*1e9
let tamax = mx(mx(ta03, ta09), ta15)
let tamin = -mx(mx(-ta03, -ta09), -ta15)
let t_ap_spread_ns = (tamax - tamin)*1e9

* ---- boosted gates: rise time and boost (Cb against its gate load) ----
let bin = v(xbootp.g) - v(vinp)
let btop = v(xbootp.gt) - v(vcmp)
meas tran bin_ss find bin at=150n
meas tran btop_ss find btop at=150n
let bin95 = 0.95*bin_ss
let btop95 = 0.95*btop_ss
meas tran t_ps when v(phi_s)=$&vh rise=1
meas tran t_pt when v(phi_top)=$&vh rise=1
meas tran t_bin when bin=$&bin95 rise=1
meas tran t_btop when btop=$&btop95 rise=1
let t_gate_in_ns = (t_bin - t_ps)*1e9
let t_gate_top_ns = (t_btop - t_pt)*1e9
let t_gate_ns = mx(t_gate_in_ns, t_gate_top_ns)
let boost_in_v = bin_ss
let boost_top_v = btop_ss
let rin = bin_ss/(vdd0 - bin_ss)
let rtop = btop_ss/(vdd0 - btop_ss)
let boost_ratio = -mx(-rin, -rtop)

* ---- stress: worst |Vgs|, |Vgd|, |Vds| of every 1.8 V device over the run (D, G, S), each device
* with the terminals that the netlist gives it (vdd and vss are ideal sources: vddc and 0) ----
* Gate to bulk is left out, because a gate more than vdd above its bulk has a channel then. The 5 V
* cascodes M2 and MT2 are not 1.8 V devices and are left out too.
define st(d, g, s) vecmax(mx(mx(abs(d - g), abs(g - s)), abs(d - s)))
* input booster, p then n side: MI1 MI2 M1 M4 M3 M5 M6 M7 M8 M9, then the twenty segments
let sb = 0
let sb = mx(sb, st(v(xbootp.phib), v(phi_s), vddc))
let sb = mx(sb, st(v(xbootp.phib), v(phi_s), 0))
let sb = mx(sb, st(v(xbootp.cbb), v(xbootp.m1g), 0))
let sb = mx(sb, st(v(xbootp.cbt), v(xbootp.g), vddc))
let sb = mx(sb, st(v(xbootp.g), v(xbootp.pg), v(xbootp.cbt)))
let sb = mx(sb, st(v(xbootp.pg), v(xbootp.phis2), vddc))
let sb = mx(sb, st(v(xbootp.pg), v(xbootp.phis2), v(xbootp.cbb)))
let sb = mx(sb, st(v(xbootp.pg), v(xbootp.g), v(xbootp.cbb)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(xbootp.cbb)))
let sb = mx(sb, st(v(xbootp.xd), v(xbootp.phib), 0))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sa9)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sa8)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sa7)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sa6)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sa5)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sa4)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sa3)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sa2)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sa1)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sa0)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sb9)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sb8)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sb7)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sb6)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sb5)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sb4)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sb3)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sb2)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sb1)))
let sb = mx(sb, st(v(vinp), v(xbootp.g), v(sb0)))
let sb = mx(sb, st(v(xbootn.phib), v(phi_s), vddc))
let sb = mx(sb, st(v(xbootn.phib), v(phi_s), 0))
let sb = mx(sb, st(v(xbootn.cbb), v(xbootn.m1g), 0))
let sb = mx(sb, st(v(xbootn.cbt), v(xbootn.g), vddc))
let sb = mx(sb, st(v(xbootn.g), v(xbootn.pg), v(xbootn.cbt)))
let sb = mx(sb, st(v(xbootn.pg), v(xbootn.phis2), vddc))
let sb = mx(sb, st(v(xbootn.pg), v(xbootn.phis2), v(xbootn.cbb)))
let sb = mx(sb, st(v(xbootn.pg), v(xbootn.g), v(xbootn.cbb)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(xbootn.cbb)))
let sb = mx(sb, st(v(xbootn.xd), v(xbootn.phib), 0))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpna9)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpna8)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpna7)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpna6)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpna5)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpna4)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpna3)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpna2)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpna1)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpna0)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpnb9)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpnb8)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpnb7)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpnb6)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpnb5)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpnb4)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpnb3)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpnb2)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpnb1)))
let sb = mx(sb, st(v(vinn), v(xbootn.g), v(bpnb0)))
let stress_in_v = sb
* top booster, p then n side: MT MTI1 MTI2 MT1 MT4 MT3 MT5 MT6 MT7 MT8 MT9
let sb = 0
let sb = mx(sb, st(v(topp), v(xbootp.gt), v(vcmp)))
let sb = mx(sb, st(v(xbootp.phitb), v(phi_top), vddc))
let sb = mx(sb, st(v(xbootp.phitb), v(phi_top), 0))
let sb = mx(sb, st(v(xbootp.cbbt), v(xbootp.mt1g), 0))
let sb = mx(sb, st(v(xbootp.cbtt), v(xbootp.gt), vddc))
let sb = mx(sb, st(v(xbootp.gt), v(xbootp.pgt), v(xbootp.cbtt)))
let sb = mx(sb, st(v(xbootp.pgt), v(xbootp.phits2), vddc))
let sb = mx(sb, st(v(xbootp.pgt), v(xbootp.phits2), v(xbootp.cbbt)))
let sb = mx(sb, st(v(xbootp.pgt), v(xbootp.gt), v(xbootp.cbbt)))
let sb = mx(sb, st(v(vcmp), v(xbootp.gt), v(xbootp.cbbt)))
let sb = mx(sb, st(v(xbootp.xdt), v(xbootp.phitb), 0))
let sb = mx(sb, st(v(topn), v(xbootn.gt), v(vcm)))
let sb = mx(sb, st(v(xbootn.phitb), v(phi_top), vddc))
let sb = mx(sb, st(v(xbootn.phitb), v(phi_top), 0))
let sb = mx(sb, st(v(xbootn.cbbt), v(xbootn.mt1g), 0))
let sb = mx(sb, st(v(xbootn.cbtt), v(xbootn.gt), vddc))
let sb = mx(sb, st(v(xbootn.gt), v(xbootn.pgt), v(xbootn.cbtt)))
let sb = mx(sb, st(v(xbootn.pgt), v(xbootn.phits2), vddc))
let sb = mx(sb, st(v(xbootn.pgt), v(xbootn.phits2), v(xbootn.cbbt)))
let sb = mx(sb, st(v(xbootn.pgt), v(xbootn.gt), v(xbootn.cbbt)))
let sb = mx(sb, st(v(vcm), v(xbootn.gt), v(xbootn.cbbt)))
let sb = mx(sb, st(v(xbootn.xdt), v(xbootn.phitb), 0))
let stress_top_v = sb
* sequencing inverters, p then n side: MI3 MI4 MI5 MI6 MI7 MI8 MI9 MI10 MTI3 MTI4 MTI5 MTI6 MTI7 MTI8 MTI9 MTI10
let sb = 0
let sb = mx(sb, st(v(xbootp.phis2), v(xbootp.phib), vddc))
let sb = mx(sb, st(v(xbootp.phis2), v(xbootp.phib), 0))
let sb = mx(sb, st(v(xbootp.phib3), v(xbootp.phis2), vddc))
let sb = mx(sb, st(v(xbootp.phib3), v(xbootp.phis2), 0))
let sb = mx(sb, st(v(xbootp.phis4), v(xbootp.phib3), vddc))
let sb = mx(sb, st(v(xbootp.phis4), v(xbootp.phib3), 0))
let sb = mx(sb, st(v(xbootp.m1g), v(xbootp.phis4), vddc))
let sb = mx(sb, st(v(xbootp.m1g), v(xbootp.phis4), 0))
let sb = mx(sb, st(v(xbootp.phits2), v(xbootp.phitb), vddc))
let sb = mx(sb, st(v(xbootp.phits2), v(xbootp.phitb), 0))
let sb = mx(sb, st(v(xbootp.phitb3), v(xbootp.phits2), vddc))
let sb = mx(sb, st(v(xbootp.phitb3), v(xbootp.phits2), 0))
let sb = mx(sb, st(v(xbootp.phits4), v(xbootp.phitb3), vddc))
let sb = mx(sb, st(v(xbootp.phits4), v(xbootp.phitb3), 0))
let sb = mx(sb, st(v(xbootp.mt1g), v(xbootp.phits4), vddc))
let sb = mx(sb, st(v(xbootp.mt1g), v(xbootp.phits4), 0))
let sb = mx(sb, st(v(xbootn.phis2), v(xbootn.phib), vddc))
let sb = mx(sb, st(v(xbootn.phis2), v(xbootn.phib), 0))
let sb = mx(sb, st(v(xbootn.phib3), v(xbootn.phis2), vddc))
let sb = mx(sb, st(v(xbootn.phib3), v(xbootn.phis2), 0))
let sb = mx(sb, st(v(xbootn.phis4), v(xbootn.phib3), vddc))
let sb = mx(sb, st(v(xbootn.phis4), v(xbootn.phib3), 0))
let sb = mx(sb, st(v(xbootn.m1g), v(xbootn.phis4), vddc))
let sb = mx(sb, st(v(xbootn.m1g), v(xbootn.phis4), 0))
let sb = mx(sb, st(v(xbootn.phits2), v(xbootn.phitb), vddc))
let sb = mx(sb, st(v(xbootn.phits2), v(xbootn.phitb), 0))
let sb = mx(sb, st(v(xbootn.phitb3), v(xbootn.phits2), vddc))
let sb = mx(sb, st(v(xbootn.phitb3), v(xbootn.phits2), 0))
let sb = mx(sb, st(v(xbootn.phits4), v(xbootn.phitb3), vddc))
let sb = mx(sb, st(v(xbootn.phits4), v(xbootn.phitb3), 0))
let sb = mx(sb, st(v(xbootn.mt1g), v(xbootn.phits4), vddc))
let sb = mx(sb, st(v(xbootn.mt1g), v(xbootn.phits4), 0))
let stress_seq_v = sb
* b8 lines (gavit_dac), pa pb na nb: MP MN, NAND2 MDA MDB MDC MDD, NOR2 MDE MDF MDG MDH
let sb = 0
let sb = mx(sb, st(v(sa8), v(xdac.pg_pa8), v(vrefp)))
let sb = mx(sb, st(v(sa8), v(xdac.ng_pa8), v(vrefn)))
let sb = mx(sb, st(v(xdac.pg_pa8), v(xdac.hold), vddc))
let sb = mx(sb, st(v(xdac.pg_pa8), v(xdac.dnb8), vddc))
let sb = mx(sb, st(v(xdac.pg_pa8), v(xdac.hold), v(xdac.nx_pa8)))
let sb = mx(sb, st(v(xdac.nx_pa8), v(xdac.dnb8), 0))
let sb = mx(sb, st(v(xdac.ng_pa8), v(xdac.holdb), 0))
let sb = mx(sb, st(v(xdac.ng_pa8), v(xdac.dnb8), 0))
let sb = mx(sb, st(v(xdac.px_pa8), v(xdac.dnb8), vddc))
let sb = mx(sb, st(v(xdac.ng_pa8), v(xdac.holdb), v(xdac.px_pa8)))
let sb = mx(sb, st(v(sb8), v(xdac.pg_pb8), v(vrefp)))
let sb = mx(sb, st(v(sb8), v(xdac.ng_pb8), v(vrefn)))
let sb = mx(sb, st(v(xdac.pg_pb8), v(xdac.hold), vddc))
let sb = mx(sb, st(v(xdac.pg_pb8), v(zu8), vddc))
let sb = mx(sb, st(v(xdac.pg_pb8), v(xdac.hold), v(xdac.nx_pb8)))
let sb = mx(sb, st(v(xdac.nx_pb8), v(zu8), 0))
let sb = mx(sb, st(v(xdac.ng_pb8), v(xdac.holdb), 0))
let sb = mx(sb, st(v(xdac.ng_pb8), v(zu8), 0))
let sb = mx(sb, st(v(xdac.px_pb8), v(zu8), vddc))
let sb = mx(sb, st(v(xdac.ng_pb8), v(xdac.holdb), v(xdac.px_pb8)))
let sb = mx(sb, st(v(bpna8), v(xdac.pg_na8), v(vrefp)))
let sb = mx(sb, st(v(bpna8), v(xdac.ng_na8), v(vrefn)))
let sb = mx(sb, st(v(xdac.pg_na8), v(xdac.hold), vddc))
let sb = mx(sb, st(v(xdac.pg_na8), v(xdac.upb8), vddc))
let sb = mx(sb, st(v(xdac.pg_na8), v(xdac.hold), v(xdac.nx_na8)))
let sb = mx(sb, st(v(xdac.nx_na8), v(xdac.upb8), 0))
let sb = mx(sb, st(v(xdac.ng_na8), v(xdac.holdb), 0))
let sb = mx(sb, st(v(xdac.ng_na8), v(xdac.upb8), 0))
let sb = mx(sb, st(v(xdac.px_na8), v(xdac.upb8), vddc))
let sb = mx(sb, st(v(xdac.ng_na8), v(xdac.holdb), v(xdac.px_na8)))
let sb = mx(sb, st(v(bpnb8), v(xdac.pg_nb8), v(vrefp)))
let sb = mx(sb, st(v(bpnb8), v(xdac.ng_nb8), v(vrefn)))
let sb = mx(sb, st(v(xdac.pg_nb8), v(xdac.hold), vddc))
let sb = mx(sb, st(v(xdac.pg_nb8), v(zd8), vddc))
let sb = mx(sb, st(v(xdac.pg_nb8), v(xdac.hold), v(xdac.nx_nb8)))
let sb = mx(sb, st(v(xdac.nx_nb8), v(zd8), 0))
let sb = mx(sb, st(v(xdac.ng_nb8), v(xdac.holdb), 0))
let sb = mx(sb, st(v(xdac.ng_nb8), v(zd8), 0))
let sb = mx(sb, st(v(xdac.px_nb8), v(zd8), vddc))
let sb = mx(sb, st(v(xdac.ng_nb8), v(xdac.holdb), v(xdac.px_nb8)))
let stress_rail_v = sb
let stress_max_v = mx(mx(stress_in_v, stress_top_v), mx(stress_seq_v, stress_rail_v))

print ron_in_03_ohm ron_in_09_ohm ron_in_15_ohm ron_in_max_ohm ron_top_ohm
print t_ap_ns t_ap_spread_ns
print t_gate_in_ns t_gate_top_ns t_gate_ns boost_in_v boost_top_v boost_ratio
print stress_in_v stress_top_v stress_seq_v stress_rail_v stress_max_v
.endc
.end
