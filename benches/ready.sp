GAVIT ready bench: gavit_ready windows, start, rearm, ready delay and lead, conversion time, current

.param vdd=1.8
.param ibias_ua=2.0
.param t_samp=250n
.param t_edge=200p

* bypass: a MOS device whose terminals moved less than the tolerances keeps its last evaluation.
* Every printed figure stays within 0.02 ns, 0.001 uA or 0.01 % of a run without it.
.option bypass=1

Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Vcm vcm 0 0.9

.include ready_fast.inc

* SLOW SETTING (250 kS/s)
Vms vdd vdds 0
Iibs vdd ibs0 {ibias_ua*1u}
Vibs ibs0 ibs 0
Vclks clksrc_s 0 pulse({vdd} 0 {t_samp} {t_edge} {t_edge} {4u-t_samp-t_edge} 4u)
Rclks clksrc_s clksi_s 100
Xclks clksi_s 0 0 vdd vdd clks_s sky130_fd_sc_hd__clkbuf_2
Vsps spsrc_s 0 0
Rsps spsrc_s spi_s 100
Xsps spi_s 0 0 vdd vdd speed_s sky130_fd_sc_hd__buf_2
Xs vdds 0 outp_s outn_s clks_s eoc_s speed_s ibs ready_s clkc_s gavit_ready
Xcs vdd 0 inp_s inn_s clkc_s outp_s outn_s dec_s gavit_comp
Xcdns clkc_s 0 0 vdd vdd cdn_s sky130_fd_sc_hd__inv_1
Xsels cdn_s seln_s rstb_s 0 0 vdd vdd sel_s seln_s sky130_fd_sc_hd__dfrbp_1
Rinp_s vcm inp_s 1k
Rinp_sel_s seln_s inp_s 100k
Rinn_s vcm inn_s 1k
Rinn_sel_s sel_s inn_s 100k
Xrsts clks_s 0 0 vdd vdd rstb_s sky130_fd_sc_hd__inv_1
Xrbs ready_s 0 0 vdd vdd rck_s sky130_fd_sc_hd__clkbuf_1
Xregs rck_s dec_s rstb_s 0 0 vdd vdd bit_s sky130_fd_sc_hd__dfrtp_1
Xc0s rck_s q0n_s rstb_s 0 0 vdd vdd q0_s q0n_s sky130_fd_sc_hd__dfrbp_1
Xc1s q0n_s q1n_s rstb_s 0 0 vdd vdd q1_s q1n_s sky130_fd_sc_hd__dfrbp_1
Xc2s q1n_s q2n_s rstb_s 0 0 vdd vdd q2_s q2n_s sky130_fd_sc_hd__dfrbp_1
Xc3s q2n_s q3n_s rstb_s 0 0 vdd vdd q3_s q3n_s sky130_fd_sc_hd__dfrbp_1
Xeas q3_s q1_s 0 0 vdd vdd eo_s sky130_fd_sc_hd__and2_1
Xebs eo_s 0 0 vdd vdd eoc_s sky130_fd_sc_hd__buf_2

* NAND THRESHOLD
* A third detector, idle (clks high): its outp falls from vdd to 0 over 100-300 ns, then its outn
* over 400-600 ns, about 9 mV/ns; the figure includes the NAND's own lag at that rate.
Vtp outp_t 0 pwl(0 {vdd} 100n {vdd} 300n 0 320n {vdd})
Vtn outn_t 0 pwl(0 {vdd} 400n {vdd} 600n 0 620n {vdd})
Xt vdd 0 outp_t outn_t vdd 0 vdd ibt ready_t clkc_t gavit_ready
Iibt vdd ibt {ibias_ua*1u}

.save v(half) v(clks_f) v(clkc_f) v(ready_f) v(dec_f) v(xf.nand) i(vmf) i(vibf)
+ v(clks_s) v(clkc_s) v(ready_s) v(xs.nand) v(xt.nand) v(outp_t) v(outn_t)

.control
set num_threads=1
tran 0.5n 2u
* fast setting
meas tran tcsf when v(clks_f)=v(half) fall=1
meas tran tck1f when v(clkc_f)=v(half) rise=1
meas tran tnr1f when v(xf.nand)=v(half) rise=1
meas tran tnr2f when v(xf.nand)=v(half) rise=2
meas tran tnf1f when v(xf.nand)=v(half) fall=1
meas tran tcf1f when v(clkc_f)=v(half) fall=1
meas tran tck2f when v(clkc_f)=v(half) rise=2
meas tran trr1f when v(ready_f)=v(half) rise=1
meas tran trr2f when v(ready_f)=v(half) rise=2
meas tran trr10f when v(ready_f)=v(half) rise=10
meas tran tdr1f when v(dec_f)=v(half) rise=1
meas tran ivf avg i(vmf) from=0 to=1u
meas tran ibf avg i(vibf) from=0 to=1u
* slow setting
meas tran tcss when v(clks_s)=v(half) fall=1
meas tran tck1s when v(clkc_s)=v(half) rise=1
meas tran tnr1s when v(xs.nand)=v(half) rise=1
meas tran tnf1s when v(xs.nand)=v(half) fall=1
meas tran tcf1s when v(clkc_s)=v(half) fall=1
meas tran tck2s when v(clkc_s)=v(half) rise=2
meas tran trr10s when v(ready_s)=v(half) rise=10
if ( tcsf < 0 | tck1f < 0 | tnr1f < 0 | tnr2f < 0 | tnf1f < 0 | tcf1f < 0 | tck2f < 0 | trr1f < 0 | trr2f < 0 | trr10f < 0 | tdr1f < 0 )
  echo "ERROR: a fast-setting measure failed"
  quit 1
end
if ( tcss < 0 | tck1s < 0 | tnr1s < 0 | tnf1s < 0 | tcf1s < 0 | tck2s < 0 | trr10s < 0 )
  echo "ERROR: a slow-setting measure failed"
  quit 1
end
* NAND threshold: the input level at which nand crosses vdd/2, each input falling in turn; the higher
meas tran tthp when v(xt.nand)=v(half) rise=1 from=100n to=320n
meas tran tthn when v(xt.nand)=v(half) rise=1 from=400n to=620n
meas tran thp find v(outp_t) at=tthp
meas tran thn find v(outn_t) at=tthn
meas tran vhalf find v(half) at=tthp
if ( thp < 0 | thn < 0 )
  echo "ERROR: NAND threshold measure failed"
  quit 1
end
let nand_th_pct = 50*thp/vhalf
if ( thn > thp )
  let nand_th_pct = 50*thn/vhalf
end
let win_fast_ns = (tcf1f - tnr1f)*1e9
let win_slow_ns = (tcf1s - tnr1s)*1e9
let t_start_ns = (tck1f - tcsf)*1e9
let t_start_slow_ns = (tck1s - tcss)*1e9
let t_rearm_ns = (tck2f - tnf1f)*1e9
let t_rearm_slow_ns = (tck2s - tnf1s)*1e9
* nand to ready: the shorter of decision 1 (outp falls) and decision 2 (outn falls)
let t_nand_ready_ns = (trr1f - tnr1f)*1e9
if ( trr2f - tnr2f < trr1f - tnr1f )
  let t_nand_ready_ns = (trr2f - tnr2f)*1e9
end
let t_lead_ns = (trr1f - tdr1f)*1e9
let t_conv_fast_ns = (trr10f - tcsf)*1e9
let t_conv_slow_ns = (trr10s - tcss)*1e9
let i_ready_ua = (ivf + ibf)*1e6
print win_fast_ns
print win_slow_ns
print t_start_ns
print t_start_slow_ns
print t_rearm_ns
print t_rearm_slow_ns
print t_nand_ready_ns
print t_lead_ns
print t_conv_fast_ns
print t_conv_slow_ns
print i_ready_ua
print nand_th_pct
.endc
.end
