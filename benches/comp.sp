GAVIT comp: decision time, reset time, charge per decision, non-deciding dip

.param vcm=0.9 lsb_mv=2.34375 vid_lsb=0.5
.param rtop=2k ctop=2.7p tper=100n t0=10n thigh=30n tedge=200p
.param vdd=1.8 ibias_ua=2.0
.param vstep={vid_lsb*lsb_mv*1e-3/2}
* the same values for .control
.csparam vddc={vdd} t0c={t0} tperc={tper}

* comparator supply alone (its current is measured); the loads and drivers have their own
vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* differential input: the sign alternates during each reset phase (DAC-like steps)
vinp inp_s 0 pwl(0 {vcm+vstep} {t0+thigh+20n} {vcm+vstep} {t0+thigh+20n+tedge} {vcm-vstep}
+ {t0+tper+thigh+20n} {vcm-vstep} {t0+tper+thigh+20n+tedge} {vcm+vstep}
+ {t0+2*tper+thigh+20n} {vcm+vstep} {t0+2*tper+thigh+20n+tedge} {vcm-vstep})
vinn inn_s 0 pwl(0 {vcm-vstep} {t0+thigh+20n} {vcm-vstep} {t0+thigh+20n+tedge} {vcm+vstep}
+ {t0+tper+thigh+20n} {vcm+vstep} {t0+tper+thigh+20n+tedge} {vcm-vstep}
+ {t0+2*tper+thigh+20n} {vcm-vstep} {t0+2*tper+thigh+20n+tedge} {vcm+vstep})
rinp inp_s inp {rtop}
rinn inn_s inn {rtop}
* estimate of one side of the DAC array (2.71 pF of cap_mim_m3_1 units plus wiring)
ctopp inp 0 {ctop}
ctopn inn 0 {ctop}

* clkc: pulse with real edges through the ready detector's kind of driver
vclk clk_s 0 pulse(0 {vdd} {t0} {tedge} {tedge} {thigh} {tper})
xclkbuf clk_s 0 0 vddl vddl clkc sky130_fd_sc_hd__buf_2

xdut vdda 0 inp inn clkc outp outn dec gavit_comp

* ADC loads: the ready NAND on outp/outn, the logic's boundary flop D pin on dec
xnand outp outn 0 0 vddl vddl rdy sky130_fd_sc_hd__nand2_1
xflop 0 dec vddl 0 0 vddl vddl q sky130_fd_sc_hd__dfrtp_1

* NAND threshold of each pin: one input ramps slowly, the other sits high
vramp ramp 0 pwl(0 0 {t0+4*tper} {vdd})
xthra ramp vddl 0 0 vddl vddl thra sky130_fd_sc_hd__nand2_1
xthrb vddl ramp 0 0 vddl vddl thrb sky130_fd_sc_hd__nand2_1

.save v(clkc) v(outp) v(outn) v(dec) v(ramp) v(thra) v(thrb) v(xdut.dip) v(xdut.din) i(vdda)

.control
set num_threads=1
tran 10p 410n
let vh = vddc/2
let v90 = 0.9*vddc
let v95 = 0.95*vddc
let tstart = t0c
let tstop = t0c+4*tperc
* clkc edges of the four decisions
meas tran tr1 when v(clkc)=$&vh rise=1
meas tran tr2 when v(clkc)=$&vh rise=2
meas tran tr3 when v(clkc)=$&vh rise=3
meas tran tr4 when v(clkc)=$&vh rise=4
meas tran tf1 when v(clkc)=$&vh fall=1
meas tran tf2 when v(clkc)=$&vh fall=2
meas tran tf3 when v(clkc)=$&vh fall=3
meas tran tf4 when v(clkc)=$&vh fall=4
* falling output of each decision (+: outp, -: outn)
meas tran to1 when v(outp)=$&vh fall=1
meas tran to2 when v(outn)=$&vh fall=1
meas tran to3 when v(outp)=$&vh fall=2
meas tran to4 when v(outn)=$&vh fall=2
* low output back high after clkc falls (searched from that fall on)
meas tran tu1 when v(outp)=$&v90 rise=1 td=$&tf1
meas tran tu2 when v(outn)=$&v90 rise=1 td=$&tf2
meas tran tu3 when v(outp)=$&v90 rise=1 td=$&tf3
meas tran tu4 when v(outn)=$&v90 rise=1 td=$&tf4
* both stage-1 drains precharged again (the later of the two)
meas tran tpp1 when v(xdut.dip)=$&v95 rise=1 td=$&tf1
meas tran tpn1 when v(xdut.din)=$&v95 rise=1 td=$&tf1
meas tran tpp2 when v(xdut.dip)=$&v95 rise=1 td=$&tf2
meas tran tpn2 when v(xdut.din)=$&v95 rise=1 td=$&tf2
* non-deciding output's lowest level in each clkc-high phase
meas tran mn1 min v(outn) from=$&tr1 to=$&tf1
meas tran mn2 min v(outp) from=$&tr2 to=$&tf2
meas tran mn3 min v(outn) from=$&tr3 to=$&tf3
meas tran mn4 min v(outp) from=$&tr4 to=$&tf4
* dec 10 ns after each rise
let ta1 = tr1+10n
meas tran d1 find v(dec) at=$&ta1
let ta2 = tr2+10n
meas tran d2 find v(dec) at=$&ta2
let ta3 = tr3+10n
meas tran d3 find v(dec) at=$&ta3
let ta4 = tr4+10n
meas tran d4 find v(dec) at=$&ta4
* NAND switching thresholds (input level where the output crosses vdd/2)
meas tran tta when v(thra)=$&vh fall=1
meas tran ttb when v(thrb)=$&vh fall=1
meas tran thr_a find v(ramp) at=$&tta
meas tran thr_b find v(ramp) at=$&ttb
* comparator supply current over four whole periods
meas tran iavg avg i(vdda) from=$&tstart to=$&tstop

let t_dec_ns = 1e9*max(max(to1-tr1, to2-tr2), max(to3-tr3, to4-tr4))
let t_reset_ns = 1e9*max(max(tu1-tf1, tu2-tf2), max(tu3-tf3, tu4-tf4))
let t_prech_ns = 1e9*max(max(tpp1-tf1, tpn1-tf1), max(tpp2-tf2, tpn2-tf2))
let i_avg_ua = -1e6*iavg
let q_dec_fc = i_avg_ua*1e-6*tperc*1e15
let dip_margin_mv = 1e3*min(min(mn1-thr_b, mn3-thr_b), min(mn2-thr_a, mn4-thr_a))
let thr_a_mv = 1e3*thr_a
let thr_b_mv = 1e3*thr_b
let dec_errors = (d1 lt vh) + (d2 gt vh) + (d3 lt vh) + (d4 gt vh)
print t_dec_ns t_reset_ns t_prech_ns i_avg_ua q_dec_fc dip_margin_mv thr_a_mv thr_b_mv dec_errors
if dec_errors gt 0
  echo "error: the comparator took a wrong decision at 0.5 LSB"
  quit 1
end
if t_dec_ns lt 0.01
  echo "error: decision time not measured"
  quit 1
end
.endc
.end
