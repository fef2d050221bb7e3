GAVIT dac: bit weights, top-plate attenuation and b8 settling of gavit_dac with both sampling switches

.param lsb=2.34375m vid1={64*lsb} rs=500
.param tc1=50n ts1=300n tc2=330n ts2=580n t8=600n tb=50n tu=22n tg=25n tend=1050n tr=200p
* bypass: a MOS device whose terminals moved less than the tolerances keeps its last evaluation. The
* weights stay within 0.002 LSB, the b8 residue within 0.0005 LSB and t_hold within 0.015 ns of a run
* without it. KLU with bypass was not kept: the b8 residue then read exactly 0 at tt.
.option bypass=1

* supply, references through 20 ohm, inputs through rs with the 0.5 pF pin capacitance
vdd vdd 0 {vdd}
vrp vrp_s 0 1.5
vrc vrc_s 0 0.9
vrn vrn_s 0 0.3
rrp vrp_s vrefp 20
rrc vrc_s vcm 20
rrn vrn_s vrefn 20
vsp vsp 0 pwl(0 {0.9+vid1/2} {tc2} {0.9+vid1/2} {tc2+tr} 0.9)
vsn vsn 0 pwl(0 {0.9-vid1/2} {tc2} {0.9-vid1/2} {tc2+tr} 0.9)
rsp vsp vinp {rs}
rsn vsn vinn {rs}
cpinp vinp 0 0.5p
cpinn vinn 0 0.5p

* clks: low while the boosters charge, high 250 ns for each sample; through a kit buffer
vclk clk_s 0 pwl(0 0 {tc1} 0 {tc1+tr} {vdd} {ts1} {vdd} {ts1+tr} 0 {tc2} 0 {tc2+tr} {vdd}
+  {ts2} {vdd} {ts2+tr} 0)
xclkb clk_s 0 0 vdd vdd clks sky130_fd_sc_hd__buf_2

* bit k (k = 8 .. 0, b8 first, i = 8 - k): up_k high from t8 + i*tb for tu, then dn_k high from
* t8 + i*tb + tg for tu; each through a kit buffer as the logic drives it
vu8 u8 0 pwl(0 0 {t8+0*tb} 0 {t8+0*tb+tr} {vdd} {t8+0*tb+tu} {vdd} {t8+0*tb+tu+tr} 0)
vd8 d8 0 pwl(0 0 {t8+0*tb+tg} 0 {t8+0*tb+tg+tr} {vdd} {t8+0*tb+tg+tu} {vdd} {t8+0*tb+tg+tu+tr} 0)
vu7 u7 0 pwl(0 0 {t8+1*tb} 0 {t8+1*tb+tr} {vdd} {t8+1*tb+tu} {vdd} {t8+1*tb+tu+tr} 0)
vd7 d7 0 pwl(0 0 {t8+1*tb+tg} 0 {t8+1*tb+tg+tr} {vdd} {t8+1*tb+tg+tu} {vdd} {t8+1*tb+tg+tu+tr} 0)
vu6 u6 0 pwl(0 0 {t8+2*tb} 0 {t8+2*tb+tr} {vdd} {t8+2*tb+tu} {vdd} {t8+2*tb+tu+tr} 0)
vd6 d6 0 pwl(0 0 {t8+2*tb+tg} 0 {t8+2*tb+tg+tr} {vdd} {t8+2*tb+tg+tu} {vdd} {t8+2*tb+tg+tu+tr} 0)
vu5 u5 0 pwl(0 0 {t8+3*tb} 0 {t8+3*tb+tr} {vdd} {t8+3*tb+tu} {vdd} {t8+3*tb+tu+tr} 0)
vd5 d5 0 pwl(0 0 {t8+3*tb+tg} 0 {t8+3*tb+tg+tr} {vdd} {t8+3*tb+tg+tu} {vdd} {t8+3*tb+tg+tu+tr} 0)
vu4 u4 0 pwl(0 0 {t8+4*tb} 0 {t8+4*tb+tr} {vdd} {t8+4*tb+tu} {vdd} {t8+4*tb+tu+tr} 0)
vd4 d4 0 pwl(0 0 {t8+4*tb+tg} 0 {t8+4*tb+tg+tr} {vdd} {t8+4*tb+tg+tu} {vdd} {t8+4*tb+tg+tu+tr} 0)
vu3 u3 0 pwl(0 0 {t8+5*tb} 0 {t8+5*tb+tr} {vdd} {t8+5*tb+tu} {vdd} {t8+5*tb+tu+tr} 0)
vd3 d3 0 pwl(0 0 {t8+5*tb+tg} 0 {t8+5*tb+tg+tr} {vdd} {t8+5*tb+tg+tu} {vdd} {t8+5*tb+tg+tu+tr} 0)
vu2 u2 0 pwl(0 0 {t8+6*tb} 0 {t8+6*tb+tr} {vdd} {t8+6*tb+tu} {vdd} {t8+6*tb+tu+tr} 0)
vd2 d2 0 pwl(0 0 {t8+6*tb+tg} 0 {t8+6*tb+tg+tr} {vdd} {t8+6*tb+tg+tu} {vdd} {t8+6*tb+tg+tu+tr} 0)
vu1 u1 0 pwl(0 0 {t8+7*tb} 0 {t8+7*tb+tr} {vdd} {t8+7*tb+tu} {vdd} {t8+7*tb+tu+tr} 0)
vd1 d1 0 pwl(0 0 {t8+7*tb+tg} 0 {t8+7*tb+tg+tr} {vdd} {t8+7*tb+tg+tu} {vdd} {t8+7*tb+tg+tu+tr} 0)
vu0 u0 0 pwl(0 0 {t8+8*tb} 0 {t8+8*tb+tr} {vdd} {t8+8*tb+tu} {vdd} {t8+8*tb+tu+tr} 0)
vd0 d0 0 pwl(0 0 {t8+8*tb+tg} 0 {t8+8*tb+tg+tr} {vdd} {t8+8*tb+tg+tu} {vdd} {t8+8*tb+tg+tu+tr} 0)
xbu8 u8 0 0 vdd vdd up8 sky130_fd_sc_hd__buf_2
xbu7 u7 0 0 vdd vdd up7 sky130_fd_sc_hd__buf_2
xbu6 u6 0 0 vdd vdd up6 sky130_fd_sc_hd__buf_2
xbu5 u5 0 0 vdd vdd up5 sky130_fd_sc_hd__buf_2
xbu4 u4 0 0 vdd vdd up4 sky130_fd_sc_hd__buf_2
xbu3 u3 0 0 vdd vdd up3 sky130_fd_sc_hd__buf_2
xbu2 u2 0 0 vdd vdd up2 sky130_fd_sc_hd__buf_2
xbu1 u1 0 0 vdd vdd up1 sky130_fd_sc_hd__buf_2
xbu0 u0 0 0 vdd vdd up0 sky130_fd_sc_hd__buf_2
xbd8 d8 0 0 vdd vdd dn8 sky130_fd_sc_hd__buf_2
xbd7 d7 0 0 vdd vdd dn7 sky130_fd_sc_hd__buf_2
xbd6 d6 0 0 vdd vdd dn6 sky130_fd_sc_hd__buf_2
xbd5 d5 0 0 vdd vdd dn5 sky130_fd_sc_hd__buf_2
xbd4 d4 0 0 vdd vdd dn4 sky130_fd_sc_hd__buf_2
xbd3 d3 0 0 vdd vdd dn3 sky130_fd_sc_hd__buf_2
xbd2 d2 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_2
xbd1 d1 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_2
xbd0 d0 0 0 vdd vdd dn0 sky130_fd_sc_hd__buf_2

* the DUT as in the converter: both sampling switches, the DAC, the comparator as the top plates' load
xbootp vdd 0 phi_s phi_top vinp vcm topp bppa9 bppa8 bppa7 bppa6 bppa5 bppa4 bppa3 bppa2 bppa1 bppa0
+  bppb9 bppb8 bppb7 bppb6 bppb5 bppb4 bppb3 bppb2 bppb1 bppb0 gavit_boot
xbootn vdd 0 phi_s phi_top vinn vcm topn bpna9 bpna8 bpna7 bpna6 bpna5 bpna4 bpna3 bpna2 bpna1 bpna0
+  bpnb9 bpnb8 bpnb7 bpnb6 bpnb5 bpnb4 bpnb3 bpnb2 bpnb1 bpnb0 gavit_boot
xdac vdd 0 clks vrefp vrefn up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  phi_top phi_s topp topn
+  bppa9 bppa8 bppa7 bppa6 bppa5 bppa4 bppa3 bppa2 bppa1 bppa0 bppb9 bppb8 bppb7 bppb6 bppb5 bppb4
+  bppb3 bppb2 bppb1 bppb0 bpna9 bpna8 bpna7 bpna6 bpna5 bpna4 bpna3 bpna2 bpna1 bpna0
+  bpnb9 bpnb8 bpnb7 bpnb6 bpnb5 bpnb4 bpnb3 bpnb2 bpnb1 bpnb0 gavit_dac
xclkcb vdd 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
xcomp vdd 0 topn topp clkc outp outn dec gavit_comp

.save v(topp) v(topn) v(up8) v(clks) v(xdac.hold)

.csparam vddc={vdd}

.control
set num_threads=1
tran 0.5n 1050n
let vh = 0.5*vddc
let lsbk = 2.34375e-3
* clks fall to hold (phase generator: phi_top, then phi_s, then hold), in period 2
meas tran t_cf when v(clks)=$&vh fall=2
meas tran t_h when v(xdac.hold)=$&vh rise=2
let d = v(topp) - v(topn)
meas tran d_s find d at=318n
meas tran d_0 find d at=598n
* k from the two samples: d = -k*vid + offset (vid = 64 LSB, then 0)
let k_att = (d_0 - d_s)/(64*lsbk)
let lsbt = k_att*lsbk
let off_lsb = d_0/lsbt
* b8 settling: 7 ns after the up8 edge at the DAC pin, against its value 21 ns after the step
meas tran t_u8 when v(up8)=$&vh rise=1
let t_u8s = t_u8 + 7e-9
meas tran d_8s find d at=$&t_u8s
* Each weight is half the difference of the up and dn states, which sit symmetrically about vcm as
* the code transitions do, so the comparator gates' voltage-dependent load cancels from it.
meas tran du8 find d at=621n
meas tran dd8 find d at=646n
let w8_lsb = (du8 - dd8)/(2*lsbt)
meas tran du7 find d at=671n
meas tran dd7 find d at=696n
let w7_lsb = (du7 - dd7)/(2*lsbt)
meas tran du6 find d at=721n
meas tran dd6 find d at=746n
let w6_lsb = (du6 - dd6)/(2*lsbt)
meas tran du5 find d at=771n
meas tran dd5 find d at=796n
let w5_lsb = (du5 - dd5)/(2*lsbt)
meas tran du4 find d at=821n
meas tran dd4 find d at=846n
let w4_lsb = (du4 - dd4)/(2*lsbt)
meas tran du3 find d at=871n
meas tran dd3 find d at=896n
let w3_lsb = (du3 - dd3)/(2*lsbt)
meas tran du2 find d at=921n
meas tran dd2 find d at=946n
let w2_lsb = (du2 - dd2)/(2*lsbt)
meas tran du1 find d at=971n
meas tran dd1 find d at=996n
let w1_lsb = (du1 - dd1)/(2*lsbt)
meas tran du0 find d at=1021n
meas tran dd0 find d at=1046n
let w0_lsb = (du0 - dd0)/(2*lsbt)
let b8_settle_err_lsb = abs(d_8s - du8)/lsbt
let t_hold_ns = (t_h - t_cf)*1e9
print k_att off_lsb
print w8_lsb w7_lsb w6_lsb w5_lsb w4_lsb w3_lsb w2_lsb w1_lsb w0_lsb
print b8_settle_err_lsb t_hold_ns
.endc
.end
