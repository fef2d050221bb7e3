# Simulation cost of the whole-converter runs

The whole-converter decks (dc16, dc4_fast, dc4_slow, sine4, edges, dc_routed, and the conversion
inside agree) simulate about 1,200 MOS devices of the switches, the DAC's drivers, the comparator,
the ready detector and the kit cells, with the SAR core in d_cosim. Device evaluation is most of
their time, so the cost follows the number of Newton iterations and what each one loads.

## Where the time went

`rusage all` after the transient of dc16 at tt (vid -715 mV, 0.7 us simulated), ngspice alone with
the start-up file that signoff writes, on the shared machine:

| | before | after |
|---|---|---|
| subcircuit and parameter expansion | 2.9 s | 2.9 s |
| time points, of which rejected | 4,392, 1,182 | 3,346, 844 |
| Newton iterations | 17,954 | 14,588 |
| transient | 86.1 s | 39.4 s |
| ngspice user CPU | 88.8 s | 43.1 s |

With that start-up file (`ng_nomodcheck`, `ngbehavior=hsa`) the expansion of the 2,048 unit
capacitors takes about 3 s. A plain ngspice run of the same deck without it spends 27 s there,
which is where the earlier estimate of 22 s came from.

## What changed

| setting | what it does | checked against the earlier run |
|---|---|---|
| DAC array as one cap_mim_m3_1 instance of N units per bit half (MF = N, passed to the kit's model as m and mult) | 56 capacitor instances in place of 2,048, about 15 % less transient time for the same steps | dac at tt: k_att 0.925159 and w8 256.1910 LSB in both, every weight within 2e-5 LSB. dc16 at tt: top plates within 1.5 uV at every decision. Mismatch below |
| `.option bypass=1` in the whole-converter decks | a MOS device whose terminals moved less than the tolerances keeps its last evaluation, about a third less device load | dc16 at tt: the same steps, top plates within 45 uV (0.02 LSB) of a reltol 1e-4 run |
| `set xtrtol=2` in their .control | ngspice sets trtol to 1 in any deck with XSPICE devices unless xtrtol is given. 2 cuts the time points by a quarter | dc16 at tt, slow and fast (below) |

The kit's model draws one mismatch term for each instance with a relative sigma of
sw_mm_cmim / sqrt(wc lc mult), so one instance with mult = N has the spread of the sum of N unit
draws. The xschem symbol passes MF only as m, so cells/gen_dac.py gives each array instance its own
format with mult as well. Had mult been left at 1, each bit half would have drawn the spread of a
single unit, 16 times too much for b8. dac_weights at slow with mismatch, seeds 1 to 8 (16 weights
a bit), gives the same spread for the per-unit array and the lumped one:

| bit | per-unit array, rms of w - 2^k (LSB) | lumped array (LSB) |
|---|---|---|
| b8 | 0.029 | 0.023 |
| b7 | 0.027 | 0.026 |
| b6 | 0.018 | 0.019 |
| b5 | 0.011 | 0.012 |
| b4 | 0.010 | 0.010 |
| b3 | 0.007 | 0.004 |
| b2 | 0.006 | 0.005 |
| b1 | 0.004 | 0.004 |
| b0 | 0.003 | 0.003 |

The planted fault tests/faults/dac_unit_count.patch now sets CPA5's MF from 32 to 16 and is still
caught: model_dnl_nominal read 8.19 LSB at tt with it.

## Checks of the options

Every lever was run on its own against the same input before it was kept, and the codes were
unchanged in every run below. The reference is reltol 1e-4 with trtol 1.

| dc16 run | top plates at each decision against the reference | last ready edge | done_gap |
|---|---|---|---|
| tt, reference | | 444.92 ns | 16.22 ns |
| tt, before (reltol 1e-3, trtol 1) | within 2 uV | 443.89 ns | 16.11 ns |
| tt, after | within 41 uV | 443.44 ns | 16.12 ns |
| tt, trtol 7 without bypass | within 7 uV | 442.69 ns | 15.61 ns |
| fast, vid 1.17 mV, reference | | 408.10 ns | 12.94 ns |
| fast, before | | 407.43 ns | 12.90 ns |
| fast, after | within 65 uV | 406.59 ns | 12.91 ns |
| fast, trtol 3 | within 16 uV | 406.62 ns | 11.79 ns |
| slow, before | | 530.49 ns | 23.51 ns |
| slow, after | | 530.35 ns | 23.44 ns |

trtol 3 and 7 were not kept. Both leave few time points where nothing switches, and a latch that
nothing drives can flip across one long step. At trtol 3 the ready detector's stop latch was set
1.1 ns before the end of the tenth window at fast, and with about 20 points in a decision's first
3 ns the comparator's latch stayed balanced when vntol and chgtol were loosened as well
(doc/failures.rst). With trtol 2 the six done_gap inputs at fast gave 12.76 to 12.91 ns.

The edges bench keeps reltol 1e-4. A 40 ps overshoot of the rail PMOS gates when the rails let go
sets the phase change's worst device voltage, and reltol 1e-3 steps over it (doc/failures.rst).
With the options kept, the full-scale phase change reads 1.6831 V at tt (1.6855 V before) and
1.8332 V at fast (1.8332 V in run E), with the same codes.

dac_ready keeps its options. Bypass there lifted the b8 residue's numerical floor from 0.00014 to
0.0017 LSB. dac and dac_weights keep theirs, since the model's weights are read to 0.005 LSB.

## Per-bench CPU

`signoff sim -j 1` at tt (the model at slow), user CPU of the whole command with set-up and the
measurement script, on the shared machine with other simulations running. Before is commit
d33fc86, after is the commit of this note. The edges case is the full-scale phase change
(vinp1 1.98 V, vinn1 0 V), ngspice alone. dc16's pair ran at the same time under the same load.

| bench (tt unless named) | simulated | before | after | figures, before and after |
|---|---|---|---|---|
| dc16, vid -715 mV | 0.7 us | 100.3 s | 42.0 s | code 206 in both, t_conv 443.89 and 443.44 ns, done_gap 16.11 and 16.12 ns, current 18.57 and 18.56 uA |
| dc4_slow, vid 333.3 mV | 2.1 us | 107.8 s | 58.8 s | code 654 in both, t_conv 1037.0 and 1036.5 ns, current 7.854 and 7.855 uA |
| sine4 | 4.52 us | 453.6 s | 208.1 s | codes 852, 193, 806, 241 in both, ready_margin 555.68 and 555.98 ns, current 25.849 and 25.818 uA, t_ap 1.8515 and 1.8588 ns |
| edges, full-scale phase change (ngspice alone) | 1.47 us | 339.3 s | 210.1 s | codes 1023 then 511 in both, stress_change 1.6855 and 1.6831 V, stress_run 1.9556 V in both |
| dc_routed, vid 235 mV | 0.7 us | 250.8 s | 168.8 s | code 613 in both, i_logic 12.63 and 12.61 uA, done_gap 16.26 and 16.20 ns. At slow code 612 and 611 (ideal 612.27, within the 1 LSB of the row) |
| dac_ready, ibias 2.0 uA | 0.45 us | 64.1 s | 53.8 s | b8 residue 0.00014042 LSB in both (DAC lumped, options unchanged) |
| model at slow, nominal run and two samples | | 152.0 s | 119.2 s | nominal DNL 0.1323 LSB in both. The samples draw other mismatch, DNL 0.118 to 0.132 and 0.118 LSB, INL 0.140 to 0.155 and 0.114 to 0.127 LSB |
| dac (block bench, DAC lumped only) | | 173.1 s | 129.6 s | k_att, w8 to w0, b8 settling and t_hold as above |

dc16 takes 60 CPU-s per simulated us here against 143 before, 0.42 of its cost, and sine4 46
against 100.

Scaled by these ratios, the whole-converter shares of run D (dc16 2,585 s, edges 2,558 s,
agree 1,446 s, sine4 1,251 s, dc4_slow 1,241 s, dc4_fast 1,024 s, dc_routed 619 s, model 1,053 s)
come to about 6,500 s from 11,800 s, some 90 CPU-minutes less for `make check` (agree taken at
0.6, its conversion being dc4_fast's deck). This is an estimate, not a run, since the whole
`signoff run` was not made here.

The dc16 figures above are from the comparator and ready detector of commit d33fc86. With the
redrawn cells (run F, clean-clone CI at commit b7aacd5) dc16 at tt, vid -715 mV, reads code 207
against the ideal 206 (the input lies 0.07 LSB below the 207 transition) and t_conv 447.0 ns, and
each dc16 run took 35.4 s of wall time with eight runs sharing 8 cores.

## The offset bench's step

comp_offset runs about twenty transients of 7 ns with a print step of 5 ps, and with no largest step
given ngspice takes the print step as its largest, so each transient has at least 1,400 points. Run F
spent 1,772 s of its run time on 123 comp_offset runs, beside those inside the model and agree
benches. With steps of at most 20 ps (`tran 5p $tst 0 20p`), the same decks of run F's samples, with
its start-up file, give:

| sample (gavit_comp.toml) | offset, 5 ps (mV) | offset, 20 ps (mV) | CPU-s, 5 ps | CPU-s, 20 ps |
|---|---|---|---|---|
| tt 1 | 0.455323 | 0.452881 | 19.3 | 3.9 |
| tt 2 | 0.030518 | 0.037842 | 14.1 | 5.7 |
| tt 3 | -0.433351 | -0.430909 | 16.2 | 3.9 |
| tt 4 | -0.885010 | -0.882568 | 13.5 | 3.9 |
| slow 1 | 0.665284 | 0.657960 | 14.3 | 4.3 |
| slow 2 | 0.150148 | 0.152589 | 13.8 | 5.4 |
| fast 1 | 0.511475 | 0.506593 | 14.5 | 4.5 |
| fast 2 | 0.081787 | 0.084228 | 17.4 | 4.1 |

The 5 ps column equals run F's printed offsets. The largest difference, 7.3 uV, is 0.7 % of the
offset sigma (1.13 mV) and 0.003 LSB; the bisection's own resolution is 2.4 uV. The inverter term
moves by at most 8 uV.

In the clean-clone CI at commit c59bd7b (run G), with that limit, the 123 comp_offset runs took
616 s against 1,772 s in run F, and make check took 177.3 CPU-minutes against 180.8: the other
benches' same runs took 10 to 25 % longer than in run F on the same machine, which is the spread of
one run's CPU time here.
