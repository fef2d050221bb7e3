GAVIT pin_current: DC current of the input pins while both switches track

.param vp=1.5 vn=0.3 rs=500 tc=250n t_avg=20n

* supply, references through 20 ohm, each pin held at one end of the input range through rs
vdd vdd 0 {vdd}
vrp vrp_s 0 1.5
vrc vrc_s 0 0.9
vrn vrn_s 0 0.3
rrp vrp_s vrefp 20
rrc vrc_s vcm 20
rrn vrn_s vrefn 20
vsp vsp 0 {vp}
vsn vsn 0 {vn}
rsp vsp vinp {rs}
rsn vsn vinn {rs}
cpinp vinp 0 0.5p
cpinn vinn 0 0.5p

* clks rises at 50 ps from rest, as in a whole-converter run, and tracks for a whole sampling phase
vclk clk_s 0 pwl(0 0 50p 0 250p {vdd})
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

.save v(vinp) v(vinn) i(vsp) i(vsn)
.csparam tcc={tc} t_avgc={t_avg}

.control
set num_threads=1
tran 5n $&tcc
let t_from = tcc - t_avgc
let i_p = -i(vsp)
let i_n = -i(vsn)
meas tran i_p_avg avg i_p from=$&t_from to=$&tcc
meas tran i_n_avg avg i_n from=$&t_from to=$&tcc
meas tran v_p_avg avg v(vinp) from=$&t_from to=$&tcc
meas tran v_n_avg avg v(vinn) from=$&t_from to=$&tcc

* Each pin's current in from the source over the last t_avg of the sampling phase. The switch's
* booster draws it through M8 (design review H2), so that a source of resistance rs moves the
* sampled input by rs g_pin vid.
let i_pin_p_na = 1e9*i_p_avg
let i_pin_n_na = 1e9*i_n_avg
let g_pin_ns = 1e9*(i_p_avg - i_n_avg)/(v_p_avg - v_n_avg)
echo "i_pin_p_na = $&i_pin_p_na"
echo "i_pin_n_na = $&i_pin_n_na"
echo "g_pin_ns = $&g_pin_ns"
.endc
.end
