GAVIT range: flag levels of the input common-mode detector, its clock gate and its kick on the plates

* CONDITIONS
* top plates' rest 14 ns after the clks fall (dc4_fast's deck, vid 0.5 LSB): at 0.9 V common mode at
* slow, and the lowest in range, at 1.05 V common mode at fast (0.751 V at slow)
.param rest_v=0.896 low_end_v=0.741
* search=1 adds the 'both high' level, the clock gate and the kick to the 'both low' level and the
* in-range flags
.param search=1
.param rtop=100 ctop=2.8p
.param vdd=1.8 ibias_ua=2.0
* the same values for the control block: search ranges, bisection steps, times after the clks fall
.csparam vddc={vdd} restc={rest_v} lowendc={low_end_v} searchc={search}
.csparam low_lo=0.1 low_hi=1.0 high_lo=1.1 high_hi=2.0 nbis=8
.csparam tfall=2n tread=12n tclkr=13n tstop=12.2n tkick0=1n tkick1=12n lsb=2.34375e-3 k_top=0.9

vdd vdd 0 {vdd}

* top plates through rtop from sources set by alter, each through a kit NMOS whose gate (vdd + 1.2 V,
* as the top switch's boosted gate) falls over the nanosecond before the clks fall in the kick runs
vtp topp_s 0 dc {rest_v}
vtn topn_s 0 dc {rest_v}
rtp topp_s topp_r {rtop}
rtn topn_s topn_r {rtop}
vsw gsw 0 pwl(0 {vdd + 1.2} 1 {vdd + 1.2})
xswp topp_r gsw topp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
xswn topn_r gsw topn 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
* estimate of one side of the DAC array (2.71 pF of cap_mim_m3_1 units plus wiring)
ctopp topp 0 {ctop}
ctopn topn 0 {ctop}

* references through 20 ohm
vrp vrp_s 0 1.5
vrc vrc_s 0 0.9
vrn vrn_s 0 0.3
rrp vrp_s vrefp 20
rrc vrc_s vcm 20
rrn vrn_s vrefn 20

* clks falls once, 2 ns in, through the converter's clock buffer; clkr, the ready detector's clock,
* stays low until alter gives it a pulse
vclk clk_s 0 pwl(0 {vdd} 1.9n {vdd} 2.1n 0)
xclkbuf clk_s 0 0 vdd vdd clks sky130_fd_sc_hd__clkbuf_4
vclkr clkr_s 0 pwl(0 0 1 0)
xclkr clkr_s 0 0 vdd vdd clkr sky130_fd_sc_hd__buf_2

xdut vdd 0 clks topp topn vrefp vcm vrefn clkr clkc range_err gavit_range

* loads: the comparator on clkc and the plates, a kit inverter on range_err
xcomp vdd 0 topn topp clkc outp outn dec gavit_comp
xload range_err 0 0 vdd vdd range_err_b sky130_fd_sc_hd__inv_1

.save v(range_err) v(clkc) v(topp) v(topn)

.control
set num_threads=1
* Results live in shell variables: destroy all, after each run, removes the run's vectors. Every
* run is a fresh transient from clks high, and range_err is read 12 ns after the clks fall, before
* the earliest first clkc rise.
let vhalf = vddc/2
set vh = "$&vhalf"
let t_read = tfall + tread
set tr = "$&t_read"
let t_stop = tfall + tstop
set ts = "$&t_stop"

* BOTH LOW: the search's low end must flag; bisection toward the highest plate voltage that flags
set lo = "$&low_lo"
set hi = "$&low_hi"
alter vtp dc = $lo
alter vtn dc = $lo
tran 10p $ts 0 200p
meas tran re find v(range_err) at=$tr
if re lt $vh
  echo "error: both plates at the low end of the search do not flag"
  quit 1
end
destroy all
set kk = 0
while $kk lt $&nbis
  let mid = ($lo + $hi)/2
  set md = "$&mid"
  alter vtp dc = $md
  alter vtn dc = $md
  tran 10p $ts 0 200p
  meas tran re find v(range_err) at=$tr
  if re gt $vh
    set lo = "$md"
  else
    set hi = "$md"
  end
  destroy all
  let kn = $kk + 1
  set kk = "$&kn"
end
echo "low_level_v = $lo"

* IN RANGE: both plates at their rest for 0.9 V and for 1.05 V common mode
alter vtp dc = $&restc
alter vtn dc = $&restc
tran 10p $ts 0 200p
meas tran re find v(range_err) at=$tr
let flags = re gt $vh
echo "rest_flags = $&flags"
destroy all
alter vtp dc = $&lowendc
alter vtn dc = $&lowendc
tran 10p $ts 0 200p
meas tran re find v(range_err) at=$tr
let flags = re gt $vh
echo "low_end_flags = $&flags"
destroy all
if searchc lt 0.5
  quit 0
end

* BOTH HIGH: the search's high end must flag; bisection toward the lowest plate voltage that flags
set lo = "$&high_lo"
set hi = "$&high_hi"
alter vtp dc = $hi
alter vtn dc = $hi
tran 10p $ts 0 200p
meas tran re find v(range_err) at=$tr
if re lt $vh
  echo "error: both plates at the high end of the search do not flag"
  quit 1
end
destroy all
set kk = 0
while $kk lt $&nbis
  let mid = ($lo + $hi)/2
  set md = "$&mid"
  alter vtp dc = $md
  alter vtn dc = $md
  tran 10p $ts 0 200p
  meas tran re find v(range_err) at=$tr
  if re gt $vh
    set hi = "$md"
  else
    set lo = "$md"
  end
  destroy all
  let kn = $kk + 1
  set kk = "$&kn"
end
echo "high_level_v = $hi"

* CLOCK GATE: clkr pulses from 13 ns after the clks fall; clkc must follow it in range and stay low
* with both plates low
let t_r0 = tfall + tclkr
let t_r1 = t_r0 + 0.2n
let t_r2 = t_r0 + 3n
let t_r3 = t_r2 + 0.2n
let t_c0 = t_r0 - 0.5n
let t_gate = t_r3 + 1n
set tc0 = "$&t_c0"
set tg = "$&t_gate"
alter @vclkr[pwl] = [ 0 0 $&t_r0 0 $&t_r1 $&vddc $&t_r2 $&vddc $&t_r3 0 ]
alter vtp dc = $&restc
alter vtn dc = $&restc
tran 10p $tg 0 200p
meas tran clkc_max max v(clkc) from=$tc0 to=$tg
let errors = clkc_max lt $vh
set clkc_errors = "$&errors"
destroy all
alter vtp dc = $&low_lo
alter vtn dc = $&low_lo
tran 10p $tg 0 200p
meas tran clkc_max max v(clkc) from=$tc0 to=$tg
let errors = $clkc_errors + (clkc_max gt $vh)
echo "clkc_errors = $&errors"
destroy all
alter @vclkr[pwl] = [ 0 0 1 0 ]

* KICK: the plates float from the clks fall; the change of their difference from 1 ns after it
* (before the strobe) to 12 ns after it, referred to the input with the plates' lowest attenuation,
* worst of four plate pairs
compose kickp values 0.9 0.75 0.5 1.3
compose kickn values 0.9 0.75 1.3 0.5
let t_open = tfall - 1n
let t_k0 = tfall + tkick0
let t_k1 = tfall + tkick1
let gsw_hi = vddc + 1.2
set tk0 = "$&t_k0"
set tk1 = "$&t_k1"
alter @vsw[pwl] = [ 0 $&gsw_hi $&t_open $&gsw_hi $&tfall 0 ]
set kick_lsb = 0
set kk = 0
while $kk lt 4
  let vpp = kickp[$kk]
  let vpn = kickn[$kk]
  alter vtp dc = $&vpp
  alter vtn dc = $&vpn
  tran 10p $ts 0 200p
  let dtop = v(topp) - v(topn)
  meas tran d0 find dtop at=$tk0
  meas tran d1 find dtop at=$tk1
  let kick = abs(d1 - d0)/(k_top*lsb)
  if kick gt $kick_lsb
    set kick_lsb = "$&kick"
  end
  destroy all
  let kn = $kk + 1
  set kk = "$&kn"
end
echo "kick_lsb = $kick_lsb"
.endc
.end
