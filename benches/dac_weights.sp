GAVIT dac_weights: bit weights, top-plate factor and residual of the DAC array in hold

.param t0=20n ts=15n tr=200p t_res=10n
* KLU: about a third less CPU than the sparse solver, the weights within 0.0015 LSB of it. Bypass was
* not kept: it moved k by 0.14 % and the b0 weights by 0.003 LSB at fast, and it spoils the .ac below.
.option klu

vdd vdd 0 {vdd}
vrp vrp_s 0 1.5
vrc vrc_s 0 0.9
vrn vrn_s 0 0.3
rrp vrp_s vrefp 20
rrc vrc_s vcm 20
rrn vrn_s vrefn 20

* clks held low: the array is in hold from the start
vclk clk_s 0 0
xclkb clk_s 0 0 vdd vdd clks sky130_fd_sc_hd__buf_2

* BIT STEPS
* Each state, held for ts, sets one bit against the bits below it, so the top plates stay within
* about one LSB of vcm, where the converter decides: state 2j raises up_j with dn of every lower
* bit, state 2j + 1 raises dn_j with up of every lower bit (j = 0 .. 8). State 18 rests and state 19
* is a plain b8 step for its residual.
vu8 u8 0 pwl(0 0 {t0+16*ts} 0 {t0+16*ts+tr} {vdd} {t0+17*ts} {vdd} {t0+17*ts+tr} 0 {t0+19*ts} 0
+ {t0+19*ts+tr} {vdd} {t0+20*ts} {vdd} {t0+20*ts+tr} 0)
vd8 d8 0 pwl(0 0 {t0+17*ts} 0 {t0+17*ts+tr} {vdd} {t0+18*ts} {vdd} {t0+18*ts+tr} 0)
vu7 u7 0 pwl(0 0 {t0+14*ts} 0 {t0+14*ts+tr} {vdd} {t0+15*ts} {vdd} {t0+15*ts+tr} 0 {t0+17*ts} 0
+ {t0+17*ts+tr} {vdd} {t0+18*ts} {vdd} {t0+18*ts+tr} 0)
vd7 d7 0 pwl(0 0 {t0+15*ts} 0 {t0+15*ts+tr} {vdd} {t0+17*ts} {vdd} {t0+17*ts+tr} 0)
vu6 u6 0 pwl(0 0 {t0+12*ts} 0 {t0+12*ts+tr} {vdd} {t0+13*ts} {vdd} {t0+13*ts+tr} 0 {t0+15*ts} 0
+ {t0+15*ts+tr} {vdd} {t0+16*ts} {vdd} {t0+16*ts+tr} 0 {t0+17*ts} 0 {t0+17*ts+tr} {vdd} {t0+18*ts}
+ {vdd} {t0+18*ts+tr} 0)
vd6 d6 0 pwl(0 0 {t0+13*ts} 0 {t0+13*ts+tr} {vdd} {t0+15*ts} {vdd} {t0+15*ts+tr} 0 {t0+16*ts} 0
+ {t0+16*ts+tr} {vdd} {t0+17*ts} {vdd} {t0+17*ts+tr} 0)
vu5 u5 0 pwl(0 0 {t0+10*ts} 0 {t0+10*ts+tr} {vdd} {t0+11*ts} {vdd} {t0+11*ts+tr} 0 {t0+13*ts} 0
+ {t0+13*ts+tr} {vdd} {t0+14*ts} {vdd} {t0+14*ts+tr} 0 {t0+15*ts} 0 {t0+15*ts+tr} {vdd} {t0+16*ts}
+ {vdd} {t0+16*ts+tr} 0 {t0+17*ts} 0 {t0+17*ts+tr} {vdd} {t0+18*ts} {vdd} {t0+18*ts+tr} 0)
vd5 d5 0 pwl(0 0 {t0+11*ts} 0 {t0+11*ts+tr} {vdd} {t0+13*ts} {vdd} {t0+13*ts+tr} 0 {t0+14*ts} 0
+ {t0+14*ts+tr} {vdd} {t0+15*ts} {vdd} {t0+15*ts+tr} 0 {t0+16*ts} 0 {t0+16*ts+tr} {vdd} {t0+17*ts}
+ {vdd} {t0+17*ts+tr} 0)
vu4 u4 0 pwl(0 0 {t0+8*ts} 0 {t0+8*ts+tr} {vdd} {t0+9*ts} {vdd} {t0+9*ts+tr} 0 {t0+11*ts} 0
+ {t0+11*ts+tr} {vdd} {t0+12*ts} {vdd} {t0+12*ts+tr} 0 {t0+13*ts} 0 {t0+13*ts+tr} {vdd} {t0+14*ts}
+ {vdd} {t0+14*ts+tr} 0 {t0+15*ts} 0 {t0+15*ts+tr} {vdd} {t0+16*ts} {vdd} {t0+16*ts+tr} 0 {t0+17*ts}
+ 0 {t0+17*ts+tr} {vdd} {t0+18*ts} {vdd} {t0+18*ts+tr} 0)
vd4 d4 0 pwl(0 0 {t0+9*ts} 0 {t0+9*ts+tr} {vdd} {t0+11*ts} {vdd} {t0+11*ts+tr} 0 {t0+12*ts} 0
+ {t0+12*ts+tr} {vdd} {t0+13*ts} {vdd} {t0+13*ts+tr} 0 {t0+14*ts} 0 {t0+14*ts+tr} {vdd} {t0+15*ts}
+ {vdd} {t0+15*ts+tr} 0 {t0+16*ts} 0 {t0+16*ts+tr} {vdd} {t0+17*ts} {vdd} {t0+17*ts+tr} 0)
vu3 u3 0 pwl(0 0 {t0+6*ts} 0 {t0+6*ts+tr} {vdd} {t0+7*ts} {vdd} {t0+7*ts+tr} 0 {t0+9*ts} 0
+ {t0+9*ts+tr} {vdd} {t0+10*ts} {vdd} {t0+10*ts+tr} 0 {t0+11*ts} 0 {t0+11*ts+tr} {vdd} {t0+12*ts}
+ {vdd} {t0+12*ts+tr} 0 {t0+13*ts} 0 {t0+13*ts+tr} {vdd} {t0+14*ts} {vdd} {t0+14*ts+tr} 0 {t0+15*ts}
+ 0 {t0+15*ts+tr} {vdd} {t0+16*ts} {vdd} {t0+16*ts+tr} 0 {t0+17*ts} 0 {t0+17*ts+tr} {vdd} {t0+18*ts}
+ {vdd} {t0+18*ts+tr} 0)
vd3 d3 0 pwl(0 0 {t0+7*ts} 0 {t0+7*ts+tr} {vdd} {t0+9*ts} {vdd} {t0+9*ts+tr} 0 {t0+10*ts} 0
+ {t0+10*ts+tr} {vdd} {t0+11*ts} {vdd} {t0+11*ts+tr} 0 {t0+12*ts} 0 {t0+12*ts+tr} {vdd} {t0+13*ts}
+ {vdd} {t0+13*ts+tr} 0 {t0+14*ts} 0 {t0+14*ts+tr} {vdd} {t0+15*ts} {vdd} {t0+15*ts+tr} 0 {t0+16*ts}
+ 0 {t0+16*ts+tr} {vdd} {t0+17*ts} {vdd} {t0+17*ts+tr} 0)
vu2 u2 0 pwl(0 0 {t0+4*ts} 0 {t0+4*ts+tr} {vdd} {t0+5*ts} {vdd} {t0+5*ts+tr} 0 {t0+7*ts} 0
+ {t0+7*ts+tr} {vdd} {t0+8*ts} {vdd} {t0+8*ts+tr} 0 {t0+9*ts} 0 {t0+9*ts+tr} {vdd} {t0+10*ts} {vdd}
+ {t0+10*ts+tr} 0 {t0+11*ts} 0 {t0+11*ts+tr} {vdd} {t0+12*ts} {vdd} {t0+12*ts+tr} 0 {t0+13*ts} 0
+ {t0+13*ts+tr} {vdd} {t0+14*ts} {vdd} {t0+14*ts+tr} 0 {t0+15*ts} 0 {t0+15*ts+tr} {vdd} {t0+16*ts}
+ {vdd} {t0+16*ts+tr} 0 {t0+17*ts} 0 {t0+17*ts+tr} {vdd} {t0+18*ts} {vdd} {t0+18*ts+tr} 0)
vd2 d2 0 pwl(0 0 {t0+5*ts} 0 {t0+5*ts+tr} {vdd} {t0+7*ts} {vdd} {t0+7*ts+tr} 0 {t0+8*ts} 0
+ {t0+8*ts+tr} {vdd} {t0+9*ts} {vdd} {t0+9*ts+tr} 0 {t0+10*ts} 0 {t0+10*ts+tr} {vdd} {t0+11*ts}
+ {vdd} {t0+11*ts+tr} 0 {t0+12*ts} 0 {t0+12*ts+tr} {vdd} {t0+13*ts} {vdd} {t0+13*ts+tr} 0 {t0+14*ts}
+ 0 {t0+14*ts+tr} {vdd} {t0+15*ts} {vdd} {t0+15*ts+tr} 0 {t0+16*ts} 0 {t0+16*ts+tr} {vdd} {t0+17*ts}
+ {vdd} {t0+17*ts+tr} 0)
vu1 u1 0 pwl(0 0 {t0+2*ts} 0 {t0+2*ts+tr} {vdd} {t0+3*ts} {vdd} {t0+3*ts+tr} 0 {t0+5*ts} 0
+ {t0+5*ts+tr} {vdd} {t0+6*ts} {vdd} {t0+6*ts+tr} 0 {t0+7*ts} 0 {t0+7*ts+tr} {vdd} {t0+8*ts} {vdd}
+ {t0+8*ts+tr} 0 {t0+9*ts} 0 {t0+9*ts+tr} {vdd} {t0+10*ts} {vdd} {t0+10*ts+tr} 0 {t0+11*ts} 0
+ {t0+11*ts+tr} {vdd} {t0+12*ts} {vdd} {t0+12*ts+tr} 0 {t0+13*ts} 0 {t0+13*ts+tr} {vdd} {t0+14*ts}
+ {vdd} {t0+14*ts+tr} 0 {t0+15*ts} 0 {t0+15*ts+tr} {vdd} {t0+16*ts} {vdd} {t0+16*ts+tr} 0 {t0+17*ts}
+ 0 {t0+17*ts+tr} {vdd} {t0+18*ts} {vdd} {t0+18*ts+tr} 0)
vd1 d1 0 pwl(0 0 {t0+3*ts} 0 {t0+3*ts+tr} {vdd} {t0+5*ts} {vdd} {t0+5*ts+tr} 0 {t0+6*ts} 0
+ {t0+6*ts+tr} {vdd} {t0+7*ts} {vdd} {t0+7*ts+tr} 0 {t0+8*ts} 0 {t0+8*ts+tr} {vdd} {t0+9*ts} {vdd}
+ {t0+9*ts+tr} 0 {t0+10*ts} 0 {t0+10*ts+tr} {vdd} {t0+11*ts} {vdd} {t0+11*ts+tr} 0 {t0+12*ts} 0
+ {t0+12*ts+tr} {vdd} {t0+13*ts} {vdd} {t0+13*ts+tr} 0 {t0+14*ts} 0 {t0+14*ts+tr} {vdd} {t0+15*ts}
+ {vdd} {t0+15*ts+tr} 0 {t0+16*ts} 0 {t0+16*ts+tr} {vdd} {t0+17*ts} {vdd} {t0+17*ts+tr} 0)
vu0 u0 0 pwl(0 0 {t0+0*ts} 0 {t0+0*ts+tr} {vdd} {t0+1*ts} {vdd} {t0+1*ts+tr} 0 {t0+3*ts} 0
+ {t0+3*ts+tr} {vdd} {t0+4*ts} {vdd} {t0+4*ts+tr} 0 {t0+5*ts} 0 {t0+5*ts+tr} {vdd} {t0+6*ts} {vdd}
+ {t0+6*ts+tr} 0 {t0+7*ts} 0 {t0+7*ts+tr} {vdd} {t0+8*ts} {vdd} {t0+8*ts+tr} 0 {t0+9*ts} 0
+ {t0+9*ts+tr} {vdd} {t0+10*ts} {vdd} {t0+10*ts+tr} 0 {t0+11*ts} 0 {t0+11*ts+tr} {vdd} {t0+12*ts}
+ {vdd} {t0+12*ts+tr} 0 {t0+13*ts} 0 {t0+13*ts+tr} {vdd} {t0+14*ts} {vdd} {t0+14*ts+tr} 0 {t0+15*ts}
+ 0 {t0+15*ts+tr} {vdd} {t0+16*ts} {vdd} {t0+16*ts+tr} 0 {t0+17*ts} 0 {t0+17*ts+tr} {vdd} {t0+18*ts}
+ {vdd} {t0+18*ts+tr} 0)
vd0 d0 0 pwl(0 0 {t0+1*ts} 0 {t0+1*ts+tr} {vdd} {t0+3*ts} {vdd} {t0+3*ts+tr} 0 {t0+4*ts} 0
+ {t0+4*ts+tr} {vdd} {t0+5*ts} {vdd} {t0+5*ts+tr} 0 {t0+6*ts} 0 {t0+6*ts+tr} {vdd} {t0+7*ts} {vdd}
+ {t0+7*ts+tr} 0 {t0+8*ts} 0 {t0+8*ts+tr} {vdd} {t0+9*ts} {vdd} {t0+9*ts+tr} 0 {t0+10*ts} 0
+ {t0+10*ts+tr} {vdd} {t0+11*ts} {vdd} {t0+11*ts+tr} 0 {t0+12*ts} 0 {t0+12*ts+tr} {vdd} {t0+13*ts}
+ {vdd} {t0+13*ts+tr} 0 {t0+14*ts} 0 {t0+14*ts+tr} {vdd} {t0+15*ts} {vdd} {t0+15*ts+tr} 0 {t0+16*ts}
+ 0 {t0+16*ts+tr} {vdd} {t0+17*ts} {vdd} {t0+17*ts+tr} 0)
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

* ARRAY WITH ITS LOAD
xdac vdd 0 clks vrefp vrefn up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+  phi_top phi_s topp topn
+  bppa9 bppa8 bppa7 bppa6 bppa5 bppa4 bppa3 bppa2 bppa1 bppa0 bppb9 bppb8 bppb7 bppb6 bppb5 bppb4
+  bppb3 bppb2 bppb1 bppb0 bpna9 bpna8 bpna7 bpna6 bpna5 bpna4 bpna3 bpna2 bpna1 bpna0
+  bpnb9 bpnb8 bpnb7 bpnb6 bpnb5 bpnb4 bpnb3 bpnb2 bpnb1 bpnb0 gavit_dac
xclkcb vdd 0 0 vdd vdd clkc sky130_fd_sc_hd__buf_2
xcomp vdd 0 topn topp clkc outp outn dec gavit_comp

* Ties of 1 Tohm give the floating top plates a DC level for the .ac run (drift below 1 uV in the transient).
rtiep topp vcm 1e12
rtien topn vcm 1e12
* The probe is a 0 A source in the transient; the .ac run reads the top plate's total capacitance through it.
iprobe 0 topp dc 0 ac 1
.ic v(topp)=0.9 v(topn)=0.9

.save v(topp) v(topn) v(up8)
.csparam vddc={vdd} t0c={t0} tsc={ts} tresc={t_res}

.control
set num_threads=1
tran 1n 320n
let lsb = 2.4/1024
let d = v(topp) - v(topn)
let t_rest = t0c - 1n
meas tran d_rest find d at=$&t_rest

* bit weights in volts at the top plates, each from its state against the lower bits
let sum_up = 0
let sum_dn = 0
let j = 0
while j le 8
  set b = "$&j"
  let t_u = t0c + (2*j + 1)*tsc - 0.5n
  let t_d = t0c + (2*j + 2)*tsc - 0.5n
  meas tran d_u find d at=$&t_u
  meas tran d_d find d at=$&t_d
  let v_up_$b = d_u - d_rest + sum_dn
  let v_dn_$b = d_rest - d_d + sum_up
  let sum_up = sum_up + v_up_$b
  let sum_dn = sum_dn + v_dn_$b
  let j = j + 1
end

* top-plate factor from the sum of every step: both sides less their two dummy units of 1024
let k_top = (sum_up + sum_dn)/(2.4*(1022/1024))
echo "k_top = $&k_top"
let j = 8
while j ge 0
  set b = "$&j"
  let w_up = v_up_$b/(k_top*lsb)
  let w_dn = v_dn_$b/(k_top*lsb)
  echo "w_up_$b = $&w_up"
  echo "w_dn_$b = $&w_dn"
  let j = j - 1
end

* residual of a plain b8 step t_res after its edge at the DAC pin
let vh = vddc/2
let t_from = t0c + 18*tsc
meas tran t_u8 when v(up8)=$&vh rise=1 from=$&t_from
let t_u8r = t_u8 + tresc
let t_u8e = t0c + 20*tsc - 0.5n
let t_u8b = t0c + 19*tsc - 0.5n
meas tran d_u8r find d at=$&t_u8r
meas tran d_u8e find d at=$&t_u8e
meas tran d_u8b find d at=$&t_u8b
let residual_frac = abs(d_u8r - d_u8e)/abs(d_u8e - d_u8b)
echo "residual_frac = $&residual_frac"

* top plate's total capacitance at 1 MHz, rails and drivers at their operating point
ac lin 1 1meg 1meg
let c_top = 1/(2*pi*1e6*abs(v(topp)))
let c_top_pf = 1e12*c_top
echo "c_top_pf = $&c_top_pf"
.endc
.end
