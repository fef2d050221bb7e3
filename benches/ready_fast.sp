GAVIT ready_fast: gavit_ready's first window in the fast setting, loaded by the comparator

.param vdd=1.8
.param ibias_ua=2.0
.param t_samp=250n
.param t_edge=200p

* bypass as in the ready bench
.option bypass=1

Vdd vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Vcm vcm 0 0.9

.include ready_fast.inc

.save v(half) v(clkc_f) v(xf.nand)

.control
set num_threads=1
* The first window ends by 310 ns at every corner; 400 ns leaves room for a window of 100 ns.
tran 0.5n 400n
meas tran tnr1f when v(xf.nand)=v(half) rise=1
meas tran tcf1f when v(clkc_f)=v(half) fall=1
if ( tnr1f < 0 | tcf1f < 0 )
  echo "ERROR: the first window's measure failed"
  quit 1
end
let win_fast_ns = (tcf1f - tnr1f)*1e9
print win_fast_ns
.endc
.end
