GAVIT comp_stress: worst terminal voltage of every comparator device at a large input

.param vcm_in=0.9 vid=1.1
.param rtop=2k ctop=2.7p tper=100n t0=10n thigh=30n tedge=200p
.param vdd=1.8 ibias_ua=2.0
.param vt_channel=0.6
.csparam vddc={vdd} t0c={t0} vtc={vt_channel}

vdda vdda 0 {vdd}
vddl vddl 0 {vdd}

* +vid in the first decision, -vid in the second, changed during the reset phase
vinp inp_s 0 pwl(0 {vcm_in+vid/2} {t0+thigh+20n} {vcm_in+vid/2} {t0+thigh+20n+tedge} {vcm_in-vid/2})
vinn inn_s 0 pwl(0 {vcm_in-vid/2} {t0+thigh+20n} {vcm_in-vid/2} {t0+thigh+20n+tedge} {vcm_in+vid/2})
rinp inp_s inp {rtop}
rinn inn_s inn {rtop}
* estimate of one side of the DAC array (2.71 pF of cap_mim_m3_1 units plus wiring)
ctopp inp 0 {ctop}
ctopn inn 0 {ctop}

vclk clk_s 0 pulse(0 {vdd} {t0} {tedge} {tedge} {thigh} {tper})
xclkbuf clk_s 0 0 vddl vddl clkc sky130_fd_sc_hd__buf_2

xdut vdda 0 inp inn clkc outp outn dec gavit_comp

xnand outp outn 0 0 vddl vddl rdy sky130_fd_sc_hd__nand2_1
xflop 0 dec vddl 0 0 vddl vddl q sky130_fd_sc_hd__dfrtp_1

.save v(inp) v(inn) v(clkc) v(outp) v(outn) v(dec) v(xdut.dip) v(xdut.din) v(xdut.tl) v(xdut.sp)
+ v(xdut.sn) v(xdut.wp) v(xdut.wn) v(xdut.decn) v(xdut.clkcb)

.control
set num_threads=1
tran 10p 210n
let vh = vddc/2
meas tran tr1 when v(clkc)=$&vh rise=1
meas tran tr2 when v(clkc)=$&vh rise=2
* a decision is an output below vdd/2 10 ns after its clkc rise
let ta1 = tr1 + 10e-9
let ta2 = tr2 + 10e-9
meas tran op1 find v(outp) at=$&ta1
meas tran on1 find v(outn) at=$&ta1
meas tran op2 find v(outp) at=$&ta2
meas tran on2 find v(outn) at=$&ta2
let decisions = (op1 lt vh) + (on1 lt vh) + (op2 lt vh) + (on2 lt vh)

* from 1 ns before the first clkc rise to the end of the run, split into the reset phase (clkc low
* after its first fall) and the decision phase (the rest, each clkc rise included)
meas tran tf1 when v(clkc)=$&vh fall=1
let t1 = t0c - 1e-9
let keep = time ge t1
let rst = keep*(time gt tf1)*(v(clkc) lt vh)
let dcs = keep - rst
define mx(a, b) (a + b + abs(a - b))/2
define mn(a, b) (a + b - abs(a - b))/2
* |Vgs|, |Vgd|, |Vds|, and gate to bulk while neither end of the channel is inverted
define stn(d, g, s) mx(mx(mx(abs(d - g), abs(g - s)), abs(d - s)), abs(g)*((g - s) lt vtc)*((g - d) lt vtc))
define stp(d, g, s) mx(mx(mx(abs(d - g), abs(g - s)), abs(d - s)), abs(vddc - g)*((s - g) lt vtc)*((d - g) lt vtc))
let vd = vddc
let dip = v(xdut.dip)
let din = v(xdut.din)
let tl = v(xdut.tl)
let sp = v(xdut.sp)
let sn = v(xdut.sn)
let wp = v(xdut.wp)
let wn = v(xdut.wn)
let ck = v(clkc)
let ckb = v(xdut.clkcb)
let op = v(outp)
let on = v(outn)
let dec = v(dec)
let decn = v(xdut.decn)

* each device as drawn in the schematic (drain, gate, source)
let s_m1a = stn(dip, v(inp), tl)
let s_m1b = stn(dip, v(inp), tl)
let s_m2a = stn(din, v(inn), tl)
let s_m2b = stn(din, v(inn), tl)
let s_m3 = stn(tl, ck, 0)
let s_m4 = stp(dip, ck, vd)
let s_m5 = stp(din, ck, vd)
let s_m6 = stp(sp, dip, vd)
let s_m7 = stn(sp, dip, 0)
let s_m8 = stp(sn, din, vd)
let s_m9 = stn(sn, din, 0)
let s_m10 = stn(wp, sp, 0)
let s_m11 = stn(wn, sn, 0)
let s_m12 = stn(op, on, wp)
let s_m13 = stn(on, op, wn)
let s_m14 = stp(op, on, vd)
let s_m15 = stp(on, op, vd)
let s_m16 = stp(op, ck, vd)
let s_m17 = stp(on, ck, vd)
let s_m18 = stp(wp, ck, vd)
let s_m19 = stp(wn, ck, vd)
let s_m20 = stp(dec, op, vd)
let s_m21 = stn(dec, op, 0)
let s_m22 = stp(decn, on, vd)
let s_m23 = stn(decn, on, 0)
let s_m24 = stp(dip, ckb, dip)
let s_m25 = stp(din, ckb, din)
let s_m26 = stp(op, ckb, op)
let s_m27 = stp(on, ckb, on)
let s_m28 = stp(wp, ckb, wp)
let s_m29 = stp(wn, ckb, wn)
let s_m30a = stp(ckb, ck, vd)
let s_m30b = stp(ckb, ck, vd)
let s_m31a = stn(ckb, ck, 0)
let s_m31b = stn(ckb, ck, 0)

let stress_max_v = 0
let stress_reset_v = 0
let stress_decision_v = 0
set worst = none
set worst_reset = none
set worst_decision = none
foreach dev m1a m1b m2a m2b m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 m16 m17 m18 m19 m20 m21 m22 m23 m24 m25 m26 m27 m28 m29 m30a m30b m31a m31b
  let e_dev = s_$dev
  let s_dev = vecmax(keep*e_dev)
  let r_dev = vecmax(rst*e_dev)
  let d_dev = vecmax(dcs*e_dev)
  echo "device $dev: $&s_dev V (reset $&r_dev V, decision $&d_dev V)"
  if s_dev gt stress_max_v
    let stress_max_v = s_dev
    set worst = $dev
  end
  if r_dev gt stress_reset_v
    let stress_reset_v = r_dev
    set worst_reset = $dev
  end
  if d_dev gt stress_decision_v
    let stress_decision_v = d_dev
    set worst_decision = $dev
  end
end
echo "worst device: $worst"

* the node furthest outside the rails in each phase
let out_reset_v = 0
let out_decision_v = 0
set node_reset = none
set node_decision = none
foreach node dip din tl sp sn wp wn op on dec decn ckb ck
  let e_node = mx($node - vd, 0 - $node)
  let r_node = vecmax(rst*e_node)
  let d_node = vecmax(dcs*e_node)
  if r_node gt out_reset_v
    let out_reset_v = r_node
    set node_reset = $node
  end
  if d_node gt out_decision_v
    let out_decision_v = d_node
    set node_decision = $node
  end
end
echo "reset edge: worst device $worst_reset at $&stress_reset_v V, node $node_reset $&out_reset_v V outside the rails"
echo "decision: worst device $worst_decision at $&stress_decision_v V, node $node_decision $&out_decision_v V outside the rails"
let node_max = vecmax(keep*mx(mx(dip, din), mx(mx(wp, wn), mx(op, on))))
let node_min = vecmin(keep*mn(mn(dip, din), mn(mn(wp, wn), mn(op, on))) + (1 - keep)*vddc)
let vdd_v = vddc
print node_max node_min vdd_v decisions stress_max_v stress_reset_v stress_decision_v
if stress_reset_v lt 0.1 or stress_decision_v lt 0.1
  echo "error: no device voltage measured in one of the phases"
  quit 1
end
.endc
.end
