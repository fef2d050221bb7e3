GAVIT sampling: the array's sampled charge against a near-Nyquist sine through the source

.param rs=500 fin=499.76e3 amp_dbfs=-0.5
.param amp={1.2*pwr(10, amp_dbfs/20)}
* The sine rises through zero at t_zero and is within 0.8 of its amplitude from t_fit0 to 690 ns.
.param tc=50n t_zero=395.3n t_fit0=100n tr=200p
* KLU and bypass, as in the whole-converter decks: the rail switches and drivers hold still while
* tracking. Each moves the fitted t_ap terms by less than the step limit below.
.option klu bypass=1

* supply, references through 20 ohm, a differential sine through rs with the 0.5 pF pin capacitance
vdd vdd 0 {vdd}
vrp vrp_s 0 1.5
vrc vrc_s 0 0.9
vrn vrn_s 0 0.3
rrp vrp_s vrefp 20
rrc vrc_s vcm 20
rrn vrn_s vrefn 20
vsp vsp 0 sin(0.9 {amp/2} {fin} 0 0 {-360*fin*t_zero})
vsn vsn 0 sin(0.9 {-amp/2} {fin} 0 0 {-360*fin*t_zero})
rsp vsp vinp {rs}
rsn vsn vinn {rs}
cpinp vinp 0 0.5p
cpinn vinn 0 0.5p

* clks low while the boosters charge, then high: both switches track for the rest of the run
vclk clk_s 0 pwl(0 0 {tc} 0 {tc+tr} {vdd})
xclkb clk_s 0 0 vdd vdd clks sky130_fd_sc_hd__buf_2
xbu 0 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2

* SWITCHES, ARRAY AND COMPARATOR
xbootp vdd 0 phi_s phi_top vinp vcm topp bppa9 bppa8 bppa7 bppa6 bppa5 bppa4 bppa3 bppa2 bppa1 bppa0
+  bppb9 bppb8 bppb7 bppb6 bppb5 bppb4 bppb3 bppb2 bppb1 bppb0 gavit_boot
xbootn vdd 0 phi_s phi_top vinn vcm topn bpna9 bpna8 bpna7 bpna6 bpna5 bpna4 bpna3 bpna2 bpna1 bpna0
+  bpnb9 bpnb8 bpnb7 bpnb6 bpnb5 bpnb4 bpnb3 bpnb2 bpnb1 bpnb0 gavit_boot
xdac vdd 0 clks vrefp vrefn zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+  zero zero zero phi_top phi_s topp topn
+  bppa9 bppa8 bppa7 bppa6 bppa5 bppa4 bppa3 bppa2 bppa1 bppa0 bppb9 bppb8 bppb7 bppb6 bppb5 bppb4
+  bppb3 bppb2 bppb1 bppb0 bpna9 bpna8 bpna7 bpna6 bpna5 bpna4 bpna3 bpna2 bpna1 bpna0
+  bpnb9 bpnb8 bpnb7 bpnb6 bpnb5 bpnb4 bpnb3 bpnb2 bpnb1 bpnb0 gavit_dac
xcomp vdd 0 topn topp zero outp outn dec gavit_comp

.save v(vsp) v(vsn) v(topp) v(topn)
+  v(bppa9) v(bppa8) v(bppa7) v(bppa6) v(bppa5) v(bppa4) v(bppa3) v(bppa2) v(bppa1) v(bppa0)
+  v(bppb9) v(bppb8) v(bppb7) v(bppb6) v(bppb5) v(bppb4) v(bppb3) v(bppb2) v(bppb1) v(bppb0)
+  v(bpna9) v(bpna8) v(bpna7) v(bpna6) v(bpna5) v(bpna4) v(bpna3) v(bpna2) v(bpna1) v(bpna0)
+  v(bpnb9) v(bpnb8) v(bpnb7) v(bpnb6) v(bpnb5) v(bpnb4) v(bpnb3) v(bpnb2) v(bpnb1) v(bpnb0)
.csparam t_fit0c={t_fit0} ampc={amp}

.control
set num_threads=1
* Steps of at most 2 ns move the fitted t_ap terms by at most 0.01 ps, 0.5 % and 2 % against 1 ns steps
* (t_ap2 by 10 % at 4 ns).
tran 0.5n 700n 0 2n

* charge-equivalent input of each side: vcm plus the bottom plates' unit-weighted mean less the top
* plate (each bit's halves hold 2^i units, the dummies one each, 1024 units a side)
let qp = 256*(v(bppa8)+v(bppb8)) + 128*(v(bppa7)+v(bppb7)) + 64*(v(bppa6)+v(bppb6))
let qp = qp + 32*(v(bppa5)+v(bppb5)) + 16*(v(bppa4)+v(bppb4)) + 8*(v(bppa3)+v(bppb3))
let qp = qp + 4*(v(bppa2)+v(bppb2)) + 2*(v(bppa1)+v(bppb1)) + v(bppa0)+v(bppb0) + v(bppa9)+v(bppb9)
let qn = 256*(v(bpna8)+v(bpnb8)) + 128*(v(bpna7)+v(bpnb7)) + 64*(v(bpna6)+v(bpnb6))
let qn = qn + 32*(v(bpna5)+v(bpnb5)) + 16*(v(bpna4)+v(bpnb4)) + 8*(v(bpna3)+v(bpnb3))
let qn = qn + 4*(v(bpna2)+v(bpnb2)) + 2*(v(bpna1)+v(bpnb1)) + v(bpna0)+v(bpnb0) + v(bpna9)+v(bpnb9)
let vsrc = v(vsp) - v(vsn)
let vq = (qp - qn)/1024 - (v(topp) - v(topn))

* both on a 0.5 ns grid for benches/model_params.py, which fits from t_fit0 on
let t_fit0_ns = t_fit0c*1e9
let amp_v = ampc
echo "t_fit0_ns = $&t_fit0_ns"
echo "amp_v = $&amp_v"
linearize vsrc vq
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata sampling.dat vsrc vq
.endc
.end
