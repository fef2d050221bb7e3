GAVIT design failures
=====================

Each entry: what failed, in which run, the cause, the fix. Figures are from the schematic unless
an entry says otherwise.

Logic and whole converter
-------------------------

- **The SAR core never answered in co-simulation** (a plain ngspice run of spice/gavit_logic.spice
  with pulse inputs, tt): up, dn, eoc and done stayed 0. Cause: ngspice's Verilator shim for d_cosim
  maps the first node of each vector list to the vector's most significant bit; the wrapper's
  lists were written least significant first, so ready drove rst_n. Fix: the lists in
  spice/gavit_logic.spice are written most significant bit first, with a comment saying so.
- **The logic's own test saw unknown up, dn and eoc after power-on reset** (tests/rtl/tb_gavit_sar.sv,
  first run): rst_n was low from time zero, so Icarus saw no falling edge and no asynchronous reset
  ran. Cause: the test, not the logic (a held-low reset with no edge is the simulator's case only).
  Fix: the test drives rst_n from unknown to low, as a power-on reset does; the locked reset test
  (benches/rtl_reset.sv) starts every input unknown.
- **The whole converter ran at about 340 CPU-s per simulated us** (dc16 at tt, vid 500 mV, first
  run, sparse solver): device evaluation took 77 % of the time (14,143 iterations, 4.2 ms each).
  Fix, first step: the whole-converter decks choose KLU (about 1.5x faster, code unchanged);
  the remaining cost is the DAC's driver logic, see the DAC entries.
- **A conversion stalled when the simulator's tolerances were loosened** (dc16 at tt, vid -715 mV,
  netlists of commit 4773a42, trial options vntol 1e-5 and chgtol 1e-13 beside reltol 1e-3): the
  ninth decision, with 2.05 mV (0.9 LSB) on the comparator's inputs, never ended. Both comparator
  outputs fell from vdd together and stayed at 0.879 V, above the ready NAND's 0.64 V threshold,
  so ready, the tenth decision and done never came. eoc never rose, and the ready detector's stop
  and F latches did not move. Cause: the simulator, not the comparator. chgtol 1e-13 let the step
  grow to 60-80 ps while the latch regenerated (about 20 time points in the decision's first 3 ns,
  against 56 with the decks' options of the time), and Gear integration with steps that long damps
  the latch's growing mode, so its balanced state became a stable solution that Newton accepted
  at vntol 1e-5. With abstol 1e-10, vntol 1e-5 or chgtol 1e-13 alone the conversion finished with
  the same code. A real imbalance grows in the latch instead of holding it: with the decks'
  present options the tenth decision of vid -714.84 mV, 10.5 uV on the comparator's inputs, took
  4.03 ns from clkc to ready, as the -153 uV one of vid -715 mV took 4.04 ns (trtol 3, bypass).
  Fix: none in the design. The decks keep vntol and chgtol at their defaults and take trtol 2,
  which keeps 36 to 57 time points in each decision's first 3 ns.
- **The stop latch was set before the tenth window ended** (dc16 at fast, vid 1.171875 mV,
  netlists of commit 4773a42, trial with trtol 3): done_gap read 11.79 ns against 12.94 ns at
  reltol 1e-4 and trtol 1. One step of 0.35 ns, 10.1 to 10.4 ns after the tenth ready edge, landed
  with stopb at 0.36 V and stop rising, while dl2 was still at 0 V and eoc had been high for 7 ns,
  so no input of the latch moved. clkc fell 1.1 ns before the window's end and ready with it.
  With steps of at most 0.3 ns there (reltol 1e-4, trtol 1) the latch held until dl2 rose. Cause:
  Newton settled on the other state of the latch across the long step, as the routed flops did at
  1 ns steps. Fix: the decks take trtol 2. The six inputs of done_gap at fast then gave 12.76 to
  12.91 ns, against 12.825 ns for the lowest in run E.
- **The phase change's worst device voltage read low with longer steps** (edges at tt, vinp1 1.98 V,
  vinn1 0 V, trial at reltol 1e-3): when the rails let go, 2.94 ns after clks rises, the gate of
  each n-side rail PMOS (pg_na*) overshoots vdd by 0.18 V for about 40 ps. That gives the phase
  change's worst |Vgd|, 1.6855 V on xdac.MPNA1 at reltol 1e-4 with steps of about 3 ps. At reltol
  1e-3 the steps there were about 24 ps and the same devices read 1.666 to 1.670 V. Fix: edges
  keeps reltol 1e-4. With bypass and trtol 2 it reads 1.6831 V (2.4 mV low) at 62 % of the CPU.
- **The rails let go while the top plates were still falling** (edges at slow, both pins at 0 V,
  with the first input-range detector, working tree on commit d97bef6): 2.145 V on the b8 rail
  PMOS, its line at -0.525 V, 3.9 ns after the next clks rise. The period had set no bit, so clr
  was already high and hold fell 1.7 ns after phi_top, while the top plates were still at 1.77 V:
  the top booster's gate lifts them to vcm only 3.5 to 4 ns after clks rises at slow. Each half b
  line, let go at vrefn, followed its plate down by 0.83 V. In a converted period the plates end
  near vcm and clrd holds the rails until about 3.7 ns. Fix: hold waits for phi_top delayed 1.7
  ns AND delayed 4.3 ns, so the rails let go no sooner than 4.3 ns after the top switch closes and
  the sampling edge keeps its timing (1.859 V at slow, commit e01f6ad).

Comparator (gavit_comp)
-----------------------

- **Inter-stage inverter term 1.6 mV** (comp_offset, tt, seed 1, first cut with tail W=4 L=0.5):
  the first stage's drains fell faster than the inverters could follow; they tripped at 0.19 V with
  the pair in triode and a first-stage gain of 4.3 (budget 1.4 mV sigma). Fix: tail W=2 L=1 and
  inverter PMOS W=3; the gain is 14 at tt.
- **Decision 2.97 ns** (comp, slow, tail W=1 L=1), at the 3 ns budget. Fix: tail W=2 (2.09 ns).
- **First stage slower to reset than the outputs** (comp, slow, precharge W=1): the drains reached
  95 % at 1.14 ns, after the outputs were back high at 0.95 ns, so the ready NAND could see a reset
  comparator before its first stage was. Fix: precharge W=2 (0.60 ns against 0.62 ns).
- **dec_errors was never made** (comp, first tt run): `<` and `>` inside a .control `let` are file
  redirections in ngspice. Fix: `lt` and `gt`.
- **Reset time measured the wrong edge** (comp): `rise=1` caught the losing output recovering from
  its dip during the decision. Fix: each search starts at clkc's fall.
- **The threshold read-back of the offset search failed** (comp_offset, first run): ngspice cannot
  read `@...[param]` of an instance named with brackets. Fix: the pair's instances are named as a
  comma list (M1a,M1b).
- **A false "mismatch draw changed" alarm** (comp_offset): the threshold passes through a 6-digit
  string. Fix: compare to 1e-5 relative.
- **Timestep too small in the noise fixture** (comp_noise, 1 H hold inductor). Fix: 1 mH; the
  input-referred noise does not depend on the noiseless hold element.
- **No noise data** (comp_noise): the deck's `.save` suppressed the noise output. Fix: `save all`
  before `noise`; ngspice has no sum(), so mean times length.
- **Noise estimate 4.3 mV against 0.12 mV by hand** (comp_noise): the noise was referred to the
  source behind the top plates' RC, so it rose above 29 MHz. Fix: refer it to the comparator's pin
  with the .ac gain of that RC. The bench's ratio check against 2kT*gamma/(gm*t_int) caught it.

Ready detector (gavit_ready)
----------------------------

- **Windows after the first were 12 % longer** (an early draft, tt): the discharge device was
  switched to ground, so at each window's end it entered triode and its gate-channel charge kicked
  the shared bias gate, which took about 4 ns to recover. Fix: the mirror current is steered to
  vdd when it is not discharging the timing node, so the device stays saturated; a separate gated
  device snaps the node low.
- **Slow-setting windows 10-15 % shorter than the first** (tt and slow, 53.2 against 58.4 ns at
  tt): the slow-setting capacitor units were reset only through the speed gate and were not back
  at vdd within the rearm time. Fix: their own reset PMOS (MRY, W=4).
- **Fast-setting window 9.77 ns, under 10 ns** (crossing ff, 125 C, 1.62 V, cap low, 2.4 uA, a
  plain ngspice run with the kit's models): the discharge swing is vdd less a threshold, so the
  window shrinks with supply, on top of cap low and +20 % bias. Fix: the timing capacitor and the
  slow-setting units enlarged from 2.6 to 2.8 um a side: 10.63 ns there, 23.6 ns at the opposite
  crossing (ss, -40 C, 1.98 V, cap high, 1.6 uA).
- **A DC sweep in the ready deck ran over 20 minutes in gmin stepping** (tt): an operating point at
  every step of a deck with kit flip-flops. Fix: the NAND's threshold is taken from a slow ramp in
  the transient.

Sampling switch and DAC (gavit_boot, gavit_dac)
-----------------------------------------------

- **430-540 CPU-s per simulated us** (first boot and dac runs, tt): a 50 ps cap on the transient
  step, and a 16-transistor kit-cell driver on each of the 40 bottom-plate lines. Fix: adaptive
  steps (tran 0.5n), skewed 8-transistor NAND2/NOR2 drivers, dummies driven straight from
  hold/holdb: about 55 CPU-s per us for the DAC bench.
- **The phase generator's delay cell aborted the run at ss, 1.62 V, -40 C** (a characterisation
  run): sky130_fd_sc_hd__dlygate4sd3_1 fails the kit's model check there (its high-threshold
  device). Fix: sky130_fd_sc_hd__clkdlybuf4s50_1.
- **b8 settling error 0.22 LSB** (dac, tt): the comparator sat in reset, and its floating tail
  node relaxed over about 35 ns, dragging topp by 0.9 mV through the pair's gate capacitance; not
  DAC settling. Fix: the bench holds the comparator integrating (clkc high), as at a decision:
  4.6e-4 LSB. The drift is reversible and does not touch decisions.
- **Bit weights 0.3-0.9 % high** (dac, tt, all ups stepped from vid = 0): the comparator's gate
  capacitance depends on voltage and the top plates were far from vcm. Fix: each bit measured as
  (up - dn)/2, symmetric about vcm, with k from a +-64 LSB sample: w8 = 256.2, the others within
  0.03 %.
- **ron_in 304 ohm at 0.3 V** (boot, tt): the crossing measure caught the spike on vinp at clks
  rise, when the plate lines dump their charge onto the pin. Fix: the measures start at 60 ns.
- **Plate line a8 at 2.3 V, 2.34 V across a device** (boot, tt): the rails let go as phi_top
  closed, so the floating lines were kicked by k*(vin_prev - vcm) past the rails. Fix: on clks
  rising, phi_top closes first while the rails still hold the lines; the rails let go 1.7 ns later,
  then phi_s rises (a change of the planned order, doc/design_review.rst D1).
- **The boost capacitor's bottom plate dipped to -0.52 V at turn-on** (boot, tt; M5/M6 at 2.32 V):
  the discharge device M9 fought M3 and the clamp M1 let go early. Fix: sequenced inverters (M9 off
  first, M5/M6 on a delayed phi_s, M1 on phi_s delayed five inverters); M1 6 um, M3 2 um.
- **Gate to boost-capacitor bottom 2.19 V at turn-off** (boot, tt): M1 clamped that node while the
  gate was still boosted. Fix: M1 delayed on both edges, stronger discharge (M2 and M9 W = 4):
  1.92 V at tt.
- **The stress measure was incomplete** (boot, fast): the bench's device list was older than the
  sequencing inverters; it missed MI3-MI10 and MTI3-MTI10 and gave M1, M5 and M6 their old gates,
  so it printed 2.09 V where the real worst was 2.44 V. Fix: every 1.8 V device of both switches and
  of the b8 lines with the terminals from its netlist, printed in four groups.
- **Delay inverters kicked past the rails** (boot, corrected measure; 2.44 V fast, 2.23 V tt,
  2.04 V slow): L=1 stages loaded only by the next L=1 gate, so phis2's edge drove phib3 to -0.46 V
  through the channel capacitance. Fix (attempt 1): L=0.15 stages, each loaded by a 4x4 um MIM
  capacitor (about 40 fF); that group now 2.06 / 1.90 / 1.74 V, timing and t_gate as before.
- **One buffer held all eighteen up/dn lines of the boot bench** and dipped to -0.1 V at hold's edge,
  pulling a b8 driver's floating node below ground; the converter gives each line its own kit
  buffer. Fix: the bench does the same.
- **Open: about 2.15 V at the fast corner** (boot, vin 1.5 and 1.98 V), against 1.98 V (design
  review R5). At vdd = 1.98 V, equal to the limit, every rail-to-rail node overshoots at its edges,
  the kit cells' own outputs included (phi_s 2.04 V, clki 2.07 V, hold 2.00 V): the worst pairs are
  a b8 driver's series NMOS (drain to source, at hold's edge), an n-side rail PMOS (gate to drain
  with the line at the 0 V over-range input) and M3/M7 as phi_s rises. Making them 5 V devices would
  spend the DAC's settling budget; slower edges shrink the overshoot but never remove it. Listed in
  signoff/pending (boot_stress) with its figure; the row is not eased.
- **The slow setting's transfer 0.085 % short at full scale at the fast corner** (dc4_slow at fast,
  commit 65bc3c8, extracted comparator and ready detector; design review H2): the input pins draw
  a DC current while tracking, 81.5 nA in at 1.5 V and 108.6 nA out at 0.3 V (pin_current), which
  the 5 kohm source turns into 0.90 mV less input at 1.15 V. Cause: M4 and M5 of the booster, PMOS
  of L = 0.15 um held off at 125 C, leak from the boost capacitor into vdd and from vdd through
  pg into cbb, and M8 carries both to the pin; not the top plates. Fix: none made. M4 and M5 at
  L = 0.5 um cut the pins' conductance from 158 to 1.0 nS in a copy of the switch (pin_current at
  fast, outside sign-off), for the switch's redraw. The model carries the term, and rows
  gain_err_fast and gain_err_slow print the gain.

Whole converter, project benches
--------------------------------

- **dc4_slow gave no code at the slow corner** (full sign-off run, 4 of 12 runs): the slow
  setting's conversion ends 1,280 ns after the period start there (ready bench: 1,030 ns from clks
  fall to the 10th ready), and done rises one window later, after the run's end at 1.2 us (the
  design review's R8 length). Cause: the run length, not the converter (the conversion is inside
  its 2 us budget). Fix: dc4_slow runs 1.5 us.
- **dac_ready saw 1.09 LSB of "settling error"** (full sign-off run, fast, 1.6 uA): its settled value
  was taken 150 ns later with the comparator stopped in reset, where the comparator's floating
  internal node pulls the top plates. Fix: the settled value is taken at a later clkc rise, in the
  same comparator state. A second effect showed then: with vid = +300 mV the second decision had
  the opposite polarity to the first, and the top plates at the second clkc rise differed by
  0.21 mV (0.1 LSB) from the third and later rises at the fast corner: the comparator's kickback
  depends on which output fell last, and its trace outlasts the 1 ns reset. It is an error of the
  comparator at the converter's input, not DAC settling; the DC and sine benches include it. The
  bench now uses vid = +900 mV (both decisions 1), which isolates the DAC: residual 0.0009 to
  0.008 LSB at 2.4 uA.
- **dac_ready jittered up to 0.072 LSB** (CI run, slow, 2.0 uA, while 1.6 and 2.4 uA gave 0.005 and
  0.002): read at clkc's 50 % crossing, the top plates already carry the start of the comparator's
  kickback, whose share at the crossing instant varies from one rise to the next (+-0.15 mV). Fix:
  both values are read 0.2 ns before the crossing, what the comparator starts to integrate: the
  rises then agree within 3 uV, and that case gives 0.0007 LSB.

Comparator layout (gavit_comp)
------------------------------

- **LVS found one nfet more in the layout** (signoff extract, first drawn quad): the dummies at the
  ends of each quad row had their gates on vss and both diffusions on tl, a device that netgen keeps
  and counts. Fix: the dummy gates go to tl as well, so each dummy is wholly shorted and dropped.
- **tl extracted as vss** (signoff extract, the next run): the Magic script loaded the
  gavit_comp.mag of the earlier run and painted over it, so the li that had tied the dummy gates
  to the substrate ring was still there. Fix: the script deletes gavit_comp.mag before it loads the
  cell.
- **comp_offset could not run on the extracted netlist** (signoff sim of gavit_comp.toml, tt: "no
  such device or model name m.xdut.xm1a"): its check that the mismatch draw holds during the
  search read the threshold shift of xm1a, a schematic name that Magic's numbered devices do not
  keep. Fix: after the search, the two ends of the final bracket are decided again and must still
  decide apart. The check names no device.

Ready detector, drawn and extracted (gavit_ready)
-------------------------------------------------

- **done rose 2.7 ns after the last dout change** (dc16 at tt, vid 598.8 mV, schematic; design
  review F1): eoc sat in clkc's NAND3 beside dl, so after the tenth decision clkc fell as soon as
  eoc arrived and the comparator reset before the window ended, taking dec with it. Fix: a stop
  latch takes eoc only while dl is high, at the end of the tenth window, and clks clears it
  (clkc = !dl & !F & !stop). The gap is now 12.3 ns at fast, 15.7 ns at tt and 24.4 ns at slow
  (project row done_gap, at least 10 ns).
- **Every device of the first Magic script was drawn twice its size** (signoff extract, LVS):
  Magic's `box values` takes lambda unless the snap is internal. Fix: the script sets
  `snap internal` first.
- **Extracted window 43 ns against 16 ns on the schematic** (ready bench on the first extracted
  layout, tt): one metal2 track a net along a 156 um row, the MIM units at its far end and metal1
  columns across a 20 um channel put 28 fF of wiring on x (27 fF in all on the schematic) and
  20-33 fF on dl, dlb, Fb and clks; rearm 2.3 ns, current 11 uA. Fix, in steps: nets that do not
  overlap share a track (11 tracks instead of 41) and the tracks lie over the rows, the loop's
  devices are placed in loop order, x runs alone over the NMOS guard ring with its PMOS devices in
  an n-well pocket of the NMOS row and CX over the row beside them, and the F and stop latches take
  a buffered dl (dl2 = !dlb), so that the weak threshold inverter drives only MFB and the dl
  inverter. At tt: 7.5 fF of wiring on x, window 22.7 ns, rearm 1.12 ns; area 2,335 um2 from
  6,065 um2.
- **Extracted window 33.3 ns at slow, rearm 1.77 and 1.80 ns, current 8.63 uA at tt** (signoff run
  of gavit_ready.toml with the extracted comparator as load, against 25 ns, 1.2 ns and 8 uA; the
  schematic gives 22.4 ns, 0.88 ns and 6.0 uA). The drawn wiring on x (7.5 fF beside 18 fF of CX)
  and on dl (4.6 fF) lengthened the window by about 5 ns and 2 ns at slow, because the weak
  threshold inverter crosses later with more load on dl. Every device had its own column along a
  120 um row, so start, dlb, dl2, enb and en ran 25 to 55 um.
  Fix, attempt 1: the NMOS and PMOS of the logic share columns and the groups follow the rearm
  loop (row 78 um, area 1,525 um2). Window 31.7 ns and rearm 1.57 ns at slow (ready bench run on
  the extracted layout).
  Attempt 2: CX from 2.8 to 1.8 um a side (7.6 fF), sized with the drawn wiring on x, and a
  stronger rearm path (MNS2 1 um, MPD 1.26 um, MNC1-MNC3 1.5 um, MPK1 3 um). The signoff run then
  passed every row but the current, 8.10 uA.
  Attempt 3: en and c1 were moved off the tracks beside enb and dlb, which switch the other way
  (2.7 fF between en and enb), and the ready chain went from L=0.8 to L=0.6. The last signoff
  run on the extracted layout passes with a window of 12.5, 15.6 and 22.7 ns at fast, tt and slow,
  a rearm of 1.12 ns (1.16 ns in the slow setting) at slow and 7.86 uA at tt.
- **The schematic window is 7.7 ns at fast with 2.4 uA** (signoff sim of gavit.toml, bench ready,
  schematic of gavit_ready, against at least 10 ns; 14.3 ns at slow with 1.6 uA). CX is sized for
  the 6.5 fF of drawn wiring on x, which the schematic does not have, and no single CX keeps both
  views within 10-25 ns because that wiring is about as large as CX itself. Fix: gavit.toml
  simulates gavit_ready from its extraction, as it does gavit_comp, so every whole-converter row
  sees the detector that is drawn. The schematic alone no longer meets the window.
- **A conversion stalled after its fourth decision** (dc16 at tt, vid 235 mV, and sine4 at tt,
  comparator extracted): the stop latch flipped with eoc low, in a single 0.37 ns step at the
  instant dl began to rise, and clkc stayed low. No node drives it there. With a step limit of
  0.5 ns or with Gear integration the same netlist converts to the right code, so the flip is the
  trapezoidal rule ringing on the latch's stiff nodes after the long steps of a quiet window. Fix:
  the whole-converter decks integrate with Gear (same CPU time).

Whole converter: phase change, edge cases and device stress
-----------------------------------------------------------

- **Plate lines 0.26 V past vdd at the phase change after a full-scale code** (edges, slow, vinp
  at vdd and vinn at vss, first run; top plate 0.24 V past vdd, worst device 1.88 V): the logic
  clears up/dn about 1.1 ns after clks rises (sequencer reset and the core's delay), while the
  rails let go at a fixed 1.7 ns, so the lines floated while they and the top plate were still
  returning from the code (design review F2). At tt and fast nothing passed the rails, but every
  line was let go part way (b8 half b at 1.26 V on its way from 1.5 to 0.3 V, tt). Fix: the phase
  generator lets the rails go only once a NOR of the eighteen up/dn lines is high, delayed, and
  no sooner than 1.7 ns after phi_top. Lines past the rails at the phase change: 0.26 to 0 V at
  slow, 0 before and after at tt and fast.
- **Lines still let go part way with 0.9 ns after the clear** (edges, tt, first cut of that fix):
  the drivers turn a rail switch on through their weak series devices, and b8's line needs about
  1.5 ns from the clear to reach its rail; it was let go at 0.81 V. Fix: 2.6 ns (six
  clkdlybuf4s50_1) from the clear to the release.
- **Top plate 0.24 V past vdd at slow on clks rising** (edges, slow, after the fix above): the
  lines return to rest while the top switch's boosted gate is still on its way up (1.5 V at the
  clear, 2.36 V 2 ns later), so the top plate follows them up to 1.86 V before the switch pulls it
  back to vcm. Only NMOS drains and gates sit on the top plate and none exceeds its rule (worst
  device 1.65 V over the phase change), so no fix; the project row holds the top plates below
  vss, where the top switch's drain junction would conduct.
- **boot_stress, attempt 2: 2.156 to 2.109 V** (boot, fast, vin 1.98 V). The worst pair was a b8
  driver's series NMOS: with the line resting on vrefn the NAND2's stack node sat at vss under
  hold's device, and hold's falling edge pushed it to -0.18 V, with pg at vdd above it (2.16 V);
  the NOR2's stack node likewise went to 2.10 V. Change: in every line driver the hold-gated device
  of each stack sits at the output and the select-gated one at the rail, so the stack node rests a
  threshold away from the rail when hold switches. Worst pair after it: M3 of the input booster,
  its gate pg kicked to 2.08 V by phis2's edge through M5 and M6 (2.11 V).
- **boot_stress, attempt 3: 2.109 to 2.076 V** (boot, fast, vin 1.98 V). Change: 40 fF MIM (4 x 4
  um) on each booster's pg (to cbb) and pgt (to cbbt), and on phis2 and phits2, to dilute the
  gate-drain charge of each edge; t_gate 1.07 to 1.32 ns at fast. The same capacitors to vss gave
  2.084 V. What is left, each within 0.1 V of the rule and each a node pushed past a rail by an
  edge: pg pulled to -0.10 V as cbb falls at turn-off (M5, 2.076 V); the n-side b8 lines at -0.08 V
  from the input switch's turn-off charge with the 0 V over-range input, against their rail
  PMOS's gate at 1.994 V (2.075 V); the top booster's capacitor at 2.10 V at turn-off (MT4); and
  the kit buffers' own outputs phi_top and phi_s at 2.045 V, which put 2.045 V on the gate of every
  inverter they drive.
- **boot_stress is not met: analysis** (after attempts 1 to 3, best 2.076 V at fast). At the fast
  corner vdd is 1.98 V, equal to the rule, so a device between a node at one rail and a node at
  the other has no margin at all, and every node held at a rail leaves it for a moment when a
  neighbouring edge couples into it through a gate-drain or junction capacitance. The kit's own
  buffers do so by 0.045 to 0.065 V at their outputs, which alone puts the gates they drive past
  the rule, and each capacitor added to slow or damp one node (attempts 1 and 3) moved the worst
  pair to the next node. Meeting 1.98 V at vdd = 1.98 V would need every rail-to-rail node of the
  phase generator, the boosters and the 36 line drivers to stay within 1 mV of its rail, which
  no CMOS gate with a real input edge does. The row stays unmet with its best figure (2.076 V at
  fast). In the signoff run of gavit.toml at commit b4d29fa slow gives 1.892 V and tt 2.008 V, in
  the top booster's group; tt gave 1.967 V before attempts 2 and 3, and that rise is not analysed
  yet.
- **Both pins at 0 V put 2.06 V on the top switch** (edges, slow, both pins at 0 V, then an
  in-range conversion): the top plates sample at vcm + 0.9 V times k and the MSB step lifts topp to
  2.06 V with the top switch's gate at 0 (and 2.04 V on the comparator's input pair, gate to
  source). Both pins at vdd (fast) leave the top plates at -0.13 V and the comparator's tail at
  -0.2 V, 2.18 V across its input pair, and that conversion never ends (the next clks ends it). The
  next in-range conversion is right in every case (design review F3). Not fixed: the input
  common-mode range is stated instead, and a common-mode window detector is the fix these runs
  call for.
- **vinp at vdd with vinn at 0.9 V gives no code** (edges, tt, vid +0.9 V at 1.35 V common mode):
  both top plates converge near 0.46 V, where the comparator's NMOS pair no longer decides within
  a window; the conversion runs until the next clks rise, done stays low and dout keeps its code,
  and the next conversion is right. The common-mode range that the runs support stops short of
  1.35 V. Not fixed.
- **The comparator's first-stage drains overshoot vdd** (edges, every run): at each clkc rise the
  precharge devices' gate-drain charge lifts din and dip above vdd (2.16 V at fast, 1.95 V at tt)
  while the tail node dips below vss, 2.23 V from drain to source of the input pair at fast and
  2.0 V at tt with a full-scale input. The edges rows that hold the whole run (edge_cm_*_stress)
  see it; gavit_comp is not changed here.
- **DAC weights read from full-size steps were off by up to 0.09 LSB** (first version of the
  dac_weights deck, slow, nominal devices): each bit was moved alone, so the top plates swung up to
  0.3 V a side, and the comparator's gate capacitance on them changes with voltage. b8 read
  256.094 LSB and the smaller bits short by the same total, an error the converter never sees
  because its top plates sit near vcm at every decision. Fix: each state now sets a bit against
  every lower bit in the other direction, so the plates stay within about one LSB of vcm, and the
  weights follow by a running sum (256.0 +- 0.005 LSB with nominal devices).
- **dec missed setup in the routed logic** (make flow, slow corner, first run): with dec settled
  only t_lead = 0.3 ns before ready, its path through the port buffer and the enable multiplexer
  (about 1.3 ns) missed setup by 0.35 ns. Fix: flow/post_cts.tcl puts a delay cell
  (clkdlybuf4s25_1) at the root of ready's tree. ready to up/dn grows from 2.0 to 2.63 ns at slow,
  inside the 3 ns budget, and logic_delay in spice/gavit_logic.spice follows it (2.7 ns).
- **The routed flops took data with no input moving** (dc_routed, tt, first run with the
  conversion decks' settings): at reltol 1e-3 and steps up to 1 ns every routed flop changed state
  about 13 ns after a ready edge, and the conversion ended one decision early (its code still
  right by chance). Fix: dc_routed limits the step to 0.2 ns (about 1.4 times the CPU). The other
  whole-converter decks co-simulate the logic and hold no transistor flop on a signal path, and
  dac_ready's one flop runs at reltol 1e-4.
- **The flow balanced clks as a clock through the reset gates** (make flow, first run): declared
  on the clks port, the clock ran into the sequencer's asynchronous resets and the tree builder
  put 25 delay buffers on them. Fix: the clock is declared on the armed flop's clock pin alone,
  and the reset paths are timed against ready or false-pathed, each with its reason in the SDC.

Model and the logic's flow report
---------------------------------

- **The flow rows passed a logic whose dec was never timed** (design review G3, flow run with
  dec misspelt in the SDC): OpenSTA warned STA-0366 and dropped dec's input delays, so dec's setup
  and hold against ready vanished and flow_setup read 0.371 ns where the real worst is 0.059 ns.
  flow/report.py read the worst slacks alone, and would have read OpenSTA's 1e30 (no path) as a
  slack. Fix: flow/final_report.tcl prints dec's setup and hold, the reset's recovery and removal
  and ready to up/dn by name and every check_setup finding; flow/report.py counts each untimed
  check, finding and SDC object not found in any log as untimed_checks (row flow_constraints),
  and then gives no worst slack. The planted fault sdc_dec_port gives untimed_checks = 10 and
  leaves flow_setup and flow_hold without a value.
- **model_missing could not see a missing code** (design review G4, model bench with both MSB
  weights at 255): the ramp ran with comparator noise and kT/C, which spread hits into the missing
  code, so DNL read -0.971 and no code was missing. Fix: the ramp runs on the static transfer (no
  noise, as the agree bench), and noise acts on the sines only. With the p side's b8 half a four
  units short (planted fault dac_msb_half) the nominal run at tt gives w_dn_8 = 254.49 LSB and 2
  missing codes. One unit short gives w_dn_8 = 255.62 LSB, DNL 0.515 LSB and no missing code,
  since one half of one side moves the differential weight by half a unit.
- **The model's SNDR did not depend on the input frequency** (design review G5): the sampler took
  vinp - vinn at the clks fall, so the near-Nyquist SNDR tested nothing of the source impedance or
  the switch. Fix: benches/sampling.sp tracks a 499.76 kHz sine through 500 ohm with both switches
  and the array, and the model samples vid - t_ap(vid) dvid/dt with t_ap fitted on it.
- **The model's source slope was read 0.5 ns late** (model driver in Verilator, first cut of the
  sampling term, ideal parameters with t_ap0 = 2 ns): the copy of vid delayed by a nonblocking
  assignment with an intra-assignment delay held the value of 0.5 ns before the clks fall, not of
  2 ns before it, and a 1 V/us slope left every code as it was. Fix: the model keeps the source's
  recent changes with their times and looks the value up.

- **The noise fixture's transient stopped at its first step for some mismatch samples** (model
  bench, `signoff sim` of signoff/gavit.toml at commit 3be7ce1 at tt, samples 8 and 21 of 30, and
  the clean-clone CI run at commit 7c8c14f at slow, samples 2, 11, 15, 17, 19 and 29): ngspice
  reported "Timestep too small" at 0.05 to 0.1 ps on a node of the fixture comparator (sp, tl, or
  its latch outputs), comp_noise printed no figure, and model.py stopped that sample's run, as it
  must. The same deck with the comparator of commit d97bef6 stops too (tt, sample 8). Cause: the
  fixture's clock was high through the transient, which only times the real comparator, so its
  first stage, held near the inverters' threshold by the hold sources, and its latch started from
  a high-gain point. Fix: the fixture's clock is low through the transient and is raised by alter
  before the operating points and .noise. At slow, samples 2 and 11 now give 144.9 and 143.7 uV,
  and sample 1 gives 145.054 uV against 145.053 uV before (ngspice alone on the decks that run
  wrote).

Comparator device stress and routing offset (gavit_comp)
--------------------------------------------------------

- **Comparator devices above the 1.98 V rule in normal operation** (comp_stress at +-1.1 V on the
  extracted comparator of commit d33fc86): 2.236 V at fast and 2.031 V at tt on M7, whose gate is
  dip, and 1.874 V at slow on M10. Cause: as clkc rises the precharge and reset PMOS (M4, M5, M16
  to M19) leave their channel and overlap charge on nodes that then float, and on the conducting
  side the input pair's channel, forming as the tail pulls tl down, draws its electrons from dip.
  dip rose 0.26 V above vdd for about 0.3 ns at fast, and wn stayed 0.19 V above vdd for the whole
  window on the losing side. Fix: an inverter on clkc makes clkcb, and a PMOS dummy with drain and
  source on each of dip and din (3 um) and outp, outn, wp and wn (1 um) takes the charge back as
  clkcb falls. The worst device voltage is now 1.906 V at tt and 1.809 V at slow. At fast it is
  2.056 V, not met: the step that every inverter output takes past its rail at an edge (sp and sn
  as dip rises at reset, clkcb, outp and outn) remains, and the clkc driver itself reaches
  2.000 V.
- **Decision 3.00 ns at slow with the dummies** (comp, slow, extracted, tail 2/1): the dummies
  hold a channel through the decision and add their gate capacitance to the nodes they guard, and
  the trunks grew to reach them. Fix: tail W/L 2.5 rather than 2 (2.727 ns, against 2.691 ns
  before the dummies).
- **Ready detector current 8.008 uA against its 8 uA row** (signoff run of gavit_ready.toml, tt,
  with the comparator's tail at 2/0.8): the clkcb inverter's gates and the longer clkc trunk added
  to the load that the detector's clkc driver charges at every decision. Fix: the tail drawn
  1.6/0.64, the same W/L on 0.58 um2 less gate (7.939 uA).
- **A systematic offset of 0.17 mV from the layout** (comp_offset with no mismatch, extracted,
  commit d33fc86): 0.172 mV at tt, 0.189 mV at slow and 0.126 mV at fast, against -0.009 mV for the
  schematic. The sigma rows cannot see it, and the mean of 30 samples (0.155 mV) lies within its
  standard error of about 0.2 mV. Cause: outp's gate track ran 0.3 um from clkc's over 8.4 um and
  outn's 0.9 um, so each clkc edge kicked outp more. Fix: outn's track moved to the other side of
  clkc's, 0.3 um from it over the same length, with dip and din taken to the inverter gates on
  metal1. With the dummies and a 2/0.8 tail the offset was 0.138 mV at tt before the move and
  -0.045 mV after it. The final cell gives -0.043, -0.035 and -0.040 mV at tt, slow and fast, and
  the row comp_offset_nominal holds it within 0.1 mV.

Input common-mode detector (gavit_range)
----------------------------------------

- **The 'both low' level followed the corner, not a voltage** (range bench on the cell of commit
  cf3fa66, `signoff sim`, nominal devices): 0.663 V at tt and 0.508 V at fast. At slow both top
  plates at 0.1 V had not raised range_err 12 ns after the clks fall. 29 of 30 mismatch samples
  at slow stopped at the same check, and the one that ended (sample 8) gave 0.800 V and flagged
  with both plates at 0.75 V, their rest at 1.05 V common mode. Cause: the L latch compared topp and topn, two 0.42/0.15 um NMOS side by
  side, against one 0.42/4 um NMOS on vcm, so its level was a ratio of sizes. At ss and -40 C
  all three sit near threshold, where that ratio is worth little gate voltage, and with the
  plates low only the long device conducts, so the latch is slow as well. Fix: the L latch is now
  a PMOS latch, a stack of two 0.42/0.15 um PMOS on topp and topn against the same stack on
  vlow = 0.5 V, taken from vcm and vrefn by three equal res_high_po units. The level is
  0.501 / 0.504 / 0.508 V at slow / tt / fast, and over 30 mismatch samples 0.445 to 0.543 V at
  slow, 0.448 to 0.550 V at tt and 0.430 to 0.564 V at fast (sigma 24, 28 and 37 mV), at least
  0.18 V below the lowest rest in range (0.741 V at fast). The slow figures are from run L, the
  clean-clone CI at commit b4c816a; the tt and fast samples are from `signoff sim` of the same
  commit, outside sign-off. In dc4_fast's deck the old cell still gave code
  512 at slow, 1.05 V common mode and vid +0.5 LSB (its latch decided for the plates there), and
  short runs of the whole converter at slow, 0.9 V common mode, vid +0.5 LSB, to 25 ns after the
  clks fall, raised no flag for mismatch seeds 1 to 329 (a later flag was not looked for). So the
  whole-converter rows added with the fix (dc_cm_ends, dc_mismatch) pass with either cell, and
  the detector's own rows show the fault.
- **The PMOS latch's tail put 2.137 V on an input device at the phase change** (edges, fast, both
  pins at vdd, a version of the fix whose strobe ended 0.9 ns after clks rose, not committed): as
  eb rose, the tail's gate-drain capacitance lifted tll to 2.149 V while the top switch was still
  bringing topn up from -0.11 V. Fix: the strobe is now clks delayed by the eight buffers and
  inverted, so it ends 3.4 ns after clks rises, with the plates back near vcm. The run's worst
  device is then MAL1 at 2.1017 V, its drain at vdd over topp at -0.121 V, beside the
  comparator's M2 at 2.1011 V (2.101 V before), within the 2.6 mV to which the edges bench reads
  device voltages.
