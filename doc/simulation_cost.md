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

The block benches ready, dac and dac_ready now run with bypass as well, and dac_weights and the
sampling deck with KLU (below, Block benches and the schedule of make check).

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

## Block benches and the schedule of make check

Each lever below was run on its own against the same runs before it was kept. CPU is the user time
of `signoff sim -j 1` (or of ngspice alone on the deck that signoff wrote, where named), with the
before and after runs made at the same time on the shared machine, where the same run varies by
about 25 % from one load to the next. All runs are on the extracted comparator and ready detector
at the commit of this note, before and after the change.

| lever | runs in make check | CPU-s a run, before | after | checked |
|---|---|---|---|---|
| ready_win_fast of gavit.toml on its own deck, benches/ready_fast.sp: the fast setting alone to its first window (400 ns), in place of the whole ready bench (2 us, both settings and the NAND threshold) | 6, and 6 more in the ready_window_mirror fault | 71.5 (ready at tt, ngspice alone) | 4.5 | win_fast at all six conditions within 0.013 ns of the whole bench (23.037 against 23.048 ns at slow, 1.6 uA; 12.808 against 12.806 ns at fast, 2.4 uA). With tests/faults/ready_window.patch it reads 6.968 ns at fast, 2.4 uA and the row fails |
| bypass in the ready bench (signoff/gavit_ready.toml) | 3 | 71.5 (tt, ngspice alone) | 55.9 | at tt, slow and fast every figure within 0.02 ns (win_fast 23.048 and 23.066 ns at slow), ready_rearm_slow 1.1867 and 1.1837 ns at slow, ready_current 7.9838 and 7.9832 uA at tt. reltol 1e-3 was not kept: ready_current read 8.075 uA at tt (limit 8), t_rearm 0.846 against 0.754 ns |
| bypass in dac | 3 | 105 | 64 | at every corner the weights within 0.002 LSB (w8 256.1913 and 256.1923 at tt), b8 settling within 0.0005 LSB (0.00435 and 0.00476 LSB at slow), t_hold within 0.015 ns. KLU with bypass was not kept: the b8 residue read exactly 0 at tt |
| bypass in dac_ready | 9 | 43.8 | 34.0 | the b8 residue is at the simulation's floor: at most 0.00072 LSB without bypass and 0.00125 LSB with it over the nine runs, against the row's 0.1 LSB. The floor that bypass lifted to 0.0017 LSB with the per-unit array is 0.0013 LSB with the lumped one. reltol 1e-3 as well cut the run to 13 s but lifted the floor to 0.0054 LSB at tt, and was not kept |
| sampling deck: bypass and KLU, steps of at most 2 ns in place of 1 ns | 31 model runs, 2 fault runs | 15.1 (slow sample 1, ngspice alone) | 4.3 | t_ap0 within 0.01 ps, t_ap1 within 0.3 %, t_ap2 within 1.5 % (slow samples 1 and 2, tt nominal); sampling_sdr_db within 0.01 dB. 4 ns steps moved t_ap2 by 10 % and were not kept. Every model run still fits its own t_ap terms |
| dac_weights with KLU | 31 model runs, 12 agree runs, 2 fault runs | 25.2 (transient and set-up, slow sample 1, ngspice alone) | 16.0 | weights within 0.0015 LSB (b0 at slow sample 1), k within 5e-5; at fast with nominal devices every printed figure the same. The sparse solver's own difference from a reltol 1e-5 run is 0.00014 LSB at fast. Bypass was not kept: at fast it moved k by 0.14 % and the b0 weights by 0.003 LSB, and it changed the top plate's capacitance from the .ac by 6 % |
| the model bench as a whole (both decks above) | 31, and 2 fault runs | 42.1 (slow, nominal and samples 1, 2) | 20.3 | DNL, INL and missing codes the same in the three runs and at tt; SNDR within 0.003 dB (61.2111 and 61.2141 dB, sample 1) |
| edges at reltol 5e-4 in place of 1e-4 | 7 | 118.6 | 67.2 | the seven runs: every code, done and dout the same, every device voltage within 2.6 mV (edge_f2_stress 1.6808 and 1.6797 V at tt, 1.8332 and 1.8334 V at fast; edge_cm_low_stress 2.1320 and 2.1305 V at fast; edge_cm_high_stress 1.9494 and 1.9468 V at slow). Transient iterations at tt 60,172 and 37,479 |
| boot's five switch rows at vin_v = 1.98 V, the deck's own value, so that they share boot_stress's run | 9, now 6 | 26 (run F) | 26 | their figures come from the first sample's ramp, before vin_v is applied; signoff sim of boot at tt makes two runs |

Not kept, besides those in the table: bypass in boot (12 % at tt, every figure within 0.6 mV or 0.1 %,
about 0.4 CPU-minutes a check), bypass in comp_offset (5 %, the offset moved by 9.8 uV), dc_routed at
trtol 2 with 1 ns steps (the logic's current read 8.0 uA in place of 12.45 uA), and shorter idle
tails for dc16 and dc4_slow (2.6 % and 5.6 % of their iterations, and the current figures would move).
No case of the edges bench could move to edges_codes: every run of edges carries a row that reads a
device voltage (edge_clip_high and the next-conversion rows share the runs of the stress rows).

The planted faults now cost little: ready_window_mirror reruns ready_fast six times (about 27 CPU-s
in all, against about 600 for the whole ready bench), and dac_unit_count and dac_msb_half each one
model run of about 20 CPU-s.

make check now starts the three `signoff run`s together (`-j` the machine's core count each), each
writing its own log under build/check/, and prints the three logs in order when all have ended, so
CI still sees one verdict line a configuration. The runs of the two drawn cells (about 10 CPU-minutes)
fill the cores that the converter's run leaves idle at its tail.

### Estimate for make check

Not run here. Run G (clean-clone CI at commit c59bd7b) took 177.3 CPU-minutes. Taking each changed
bench's share of run G and scaling it by the after/before ratio of the table:

| share in run G | before (CPU-s) | after (CPU-s) |
|---|---|---|
| model, 31 runs | 1,455 | 703 |
| ready, 9 runs (now 3 of ready and 6 of ready_fast) | 945 | 282 |
| edges, 7 runs | 892 | 505 |
| agree, 12 runs (dac_weights with KLU, about 7 CPU-s each) | 780 | 696 |
| dac, 3 runs (run F's 107 s a run) | 321 | 196 |
| dac_ready, 9 runs (run F's 45 s) | 405 | 314 |
| boot, 9 then 6 runs (run F's 26 s) | 234 | 156 |
| the ready_window_mirror fault, 6 runs | about 630 | about 27 |
| the two DAC faults, one model run each | about 94 | about 45 |
| sum of the above | 5,756 | 2,924 |

That is 47 CPU-minutes less, about 130 CPU-minutes for make check with the rest as in run G, with the
10 to 25 % spread of one run's CPU time on top. On 8 cores the whole run is about 16 minutes of
simulation after the 1.5-minute build, so about 20 minutes of wall time with the three runs started
together. On 2 cores it is about 65 to 70 minutes, and about 85 with the spread at its worst.

### What the clean-clone run gave

The estimate above was not borne out. Run I (.ci/run on a clean clone at commit c256714) took
197.1 CPU-minutes and 1,827 s on 8 cores. Between the estimate and run I the converter gained the
input common-mode detector gavit_range (a strobe chain of eight kit delay buffers, two latches and
an and2_4 in the comparator's clock) and a longer rail hold in the DAC's phase generator (six more
kit delay cells), and the model and agree benches gained the pins' current deck and three
slow-setting agree runs (design review H2).

| dc16 at tt, vid -715 mV, `signoff sim -j 1` on an idle machine | CPU-s (user) | subcircuit instances | iterations | time points (rejected) |
|---|---|---|---|---|
| commit 66e91f9, before gavit_range | 55.9 | 775 | 14,728 | 3,333 (843) |
| commit c256714, with gavit_range | 68.3 | 856 | 16,584 | 3,776 (995) |

So every whole-converter run costs about 22 % more, about 20 CPU-minutes of make check. Run I
also started the three sign-off runs with a job a core each, 24 jobs on 8 cores for the first ten
minutes. Run J (commit 35d0d5e) gave the two drawn cells' runs one job each beside the converter's
and took 217.1 CPU-minutes and 1,905 s, so the shared start did not cause the excess. The CPU time
of make check moved by about a tenth between runs I and J of the same design.

### Run L: the input common-mode detector's rows

Run L (.ci/run on a clean clone at commit b4c816a) took 331.5 CPU-minutes and 2,796 s on 8 cores.
Its new runs are the range bench (3 runs at nominal devices and 30 samples at slow, 296 s of wall
time in all with eight runs at once) and six dc4_fast runs for dc_cm_ends and dc_mismatch (about
720 s), about 17 CPU-minutes. A range run is a series of short transients from clks high: each
transient costs about 0.8 s, since the eight delay buffers of the strobe and the latches switch
inside it, and a sample's run of eleven costs about 9 s.

The rest of the rise came from the machine. The same dc16 deck (tt, vid -715 mV, ngspice alone with
the start-up file that signoff writes) took, within one hour:

| detector | runs at once | CPU-s (user) | iterations |
|---|---|---|---|
| commit b4c816a | 1 | 72.5 | 16,778 |
| commit b4c816a | 3 | 48.7 | 16,778 |
| commit b4c816a | 2 | 66.5 | 16,778 |
| commit cf3fa66 | 1 | 57.2 | 17,241 |
| commit cf3fa66 | 1 | 63.9 | 17,241 |

So one run's CPU time on this machine moves by half with nothing changed, and the new detector adds
no iterations. In run L a dc16 run took 117 s on average with eight at once.
