GAVIT design review
===================

The plan (architecture) was reviewed before any design work by reviewers who had no part in it and
were given only the requirements and the plan; each hunted one kind of failure by reading and hand
calculation. A second reading of the plan against the specification followed, also without
simulation. This table keeps each failing case found, its severity, the fix (or the reason for
none) and the test or run that covers it. "Not yet run" marks a run of a part that is not built
yet; such parts stand in signoff/pending.

First review (R1-R9)
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A -0.5 dBFS near-Nyquist sine moves 1.49 LSB/ns while the array's charge lags the source by
       the tracking delay t_ap (1.5-3.5 ns): judged against the clock edge, every code is 2-5 LSB off.
     - fails func_tt, func_corners
     - The sampling instant is the top switch's opening less t_ap, which sine4 solves in the same
       run from the charge sampled on the array; first sample near 45 degrees; t_ap and its spread
       are printed (t_ap is a datasheet figure).
     - sine4 (benches/sine4.sp, benches/sine4.py) at every corner; the solver's own tests
       (tests/test_sine4.py: known delay, doubled delay, swapped sign, garbled input); boot bench
       prints t_ap over 0.3-1.5 V.
   * - R2
     - dout is cleared by nothing, so in a four-state simulator it is unknown after reset.
     - fails rtl_reset
     - Power-on reset rst_n clears dout, done and the sequencer; clks remains the per-conversion reset.
     - rtl_reset (benches/rtl_reset.sv); tests/rtl/tb_gavit_sar.sv (stalled conversion keeps dout,
       done low).
   * - R3
     - dec and ready race from the same falling comparator output; the stale dec can be stored.
     - breaks function in silicon
     - ready = the NAND delayed >= 0.5 ns at the fast corner; dec is held for the whole window; the
       logic's constraints declare dec valid from t_lead before the edge.
     - ready bench prints t_nand_ready_ns and t_lead_ns at every corner; flow_setup times dec
       against ready with t_lead at 0.3 ns (the routed logic needs a delay cell at ready's root,
       flow/post_cts.tcl); dc_routed converts with the routed netlist as kit cells at
       every corner (dc_routed_code).
   * - R4
     - No plain switch passes vcm = 0.9 V at ss, 1.62 V, -40 C; a vcm return switch in the DAC is off.
     - breaks function at the slow corner
     - DAC bits as two halves resting on vrefp and vrefn (no mid-rail bottom-plate switch); top switch
       to vcm boosted from its own capacitor.
     - boot bench: on-resistance of every switch at 0.3, 0.9, 1.5 V at the slow corner; dc4_slow.
   * - R5
     - "At most vdd across two terminals" cannot hold in a bootstrapped switch; over-range input
       overstresses the discharge cascode.
     - device overstress
     - Rule per 1.8 V device: ``|Vgs|``, ``|Vgd|``, ``|Vds|`` <= 1.98 V in every phase; 5 V devices where more is
       stood off.
     - boot bench at the fast corner with vin 1.5 V and 1.98 V prints the worst terminal pair.
   * - R6
     - The dynamic comparator has no DC current, so plain .noise gives nonsense.
     - model_sndr cannot be shown
     - Noise fixture with the first stage held mid-integration; weighted by the integration time
       from the transient; labelled an estimate; the pair's drain current printed and checked.
     - comp_noise bench at every corner.
   * - R7
     - Offset budget left out the inter-stage inverters (6-10 mV referred) and short input devices.
     - fails offset_sigma
     - Split budget: pair <= 2.0 mV (L >= 1 um), inverters <= 1.4 mV referred, latch <= 0.4 mV.
     - comp_offset (30 samples) prints offset_mv and the inverter term.
   * - R8
     - CI time at 90 CPU-s per simulated us is 38-50 minutes against the 30-minute aim.
     - CI over its aim
     - DC runs that start from rest (the rails hold every line before the first sampling phase)
       and end after the last ready (<= 0.7 us fast, <= 1.2 us slow); offset by bisection in one
       run; agree one input a run.
     - README records CPU-s per simulated us and the whole sign-off run's wall time.
   * - R9
     - The window follows ibias while the DAC's time constant grows 2-3x at slow with cap high; fixed
       DC inputs sit far from the major transitions, so every row would pass a wrong design.
     - rows cannot see a real failure
     - Budget: (shortest window - logic delay) >= 8 tau of b8 at slow, cap high.
     - dac_ready bench at every corner (b8 residual at the next clkc rise, project row <= 0.1 LSB);
       DC cases 0.5 LSB either side of the mid-scale and b8 transitions at every corner (project row dc_transitions).

Second review (S1-S4)
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The chip's ibias (+-20 %) is independent of this block's process and capacitors; the locked
       slow corner pairs slow devices with -20 %, the longest window. With +20 % the slow-corner
       window leaves about 4.6 tau: the b8 step is 2.6 LSB short at the next decision.
     - wrong or missing codes near quarter scale
     - The window is sized for >= 8 tau at slow, cap high, with ibias at 2.4 uA; the ready margin
       keeps 1.6 uA.
     - dac_ready bench at every corner and at ibias 1.6, 2.0 and 2.4 uA (project row); ready bench
       at the slow corner with ibias 2.4 uA.
   * - S2
     - A bisection that changes a parameter and resets between trials can redraw the kit's mismatch,
       so each trial tests another comparator and the spread shrinks.
     - offset_sigma passes a comparator that misses it
     - The input is stepped by alter on a source between transients, never alterparam or reset; the
       run prints an input device's threshold before and after the search and fails if it moved.
     - comp_offset, every sample.
   * - S3
     - done and the last dout bits launch on the same ready edge through separate paths; a chip that
       captures dout on done's rise can take a mix of two codes.
     - wrong codes at the chip level
     - done rises on the falling edge of ready that follows the 10th decision, a window after dout
       once F1 below was repaired (before that repair the gap was 2.7 ns).
     - tests/rtl/tb_gavit_sar.sv (done low at the 10th rising edge, high at the next fall); the
       gap on the transistors at every corner (dc16, project row done_gap, F1); the
       routed-timing check that dout settles before done: not yet run (logic flow pending).
   * - S4
     - After power-on reset the ready loop runs with clks idle; the logic would count ten ready
       edges and report a code for an input never sampled, and rst_n could rise beside a ready edge.
     - a meaningless first code
     - A flop cleared by rst_n and set by the next clks rise holds the sequencer and done in reset
       until then; the sequencer leaves reset only at a clks fall.
     - tests/rtl/tb_gavit_sar.sv (rst_n released with clks low and ready toggling); sine4 releases
       rst_n with clks idle low.

Changes to the plan after the review
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The planned order on clks rising (rail switches let go before phi_s and phi_top close)
       floats the bottom-plate lines while the top plate is still free: each line is kicked by
       k*(vin_prev - vcm), past the rails (a8 at 2.3 V, 2.34 V across a device, boot bench at tt).
     - device overstress
     - phi_top closes first while the rails still hold the lines; the rails let go 1.7 ns later;
       then phi_s rises. The sampling edge (phi_top falling, then phi_s, then hold) is unchanged.
     - boot bench stress_max_v at every corner (project row boot_stress). Reviewed by reading with
       the other changes below; the phase generator's order logic was found sound, and the phase
       change after a finished code is F2.
   * - D2
     - Simulation cost: each bit half of the DAC was an array of 2^k unit cap_mim_m3_1 instances
       (2,048 in all), each with its own mismatch draw, as the plan has it. Now each half is one
       instance of the kit's cap_mim_m3_1 with m = mult = N, which the whole-converter runs need
       for their CPU budget.
     - a changed circuit or a wrong mismatch spread would move every converter and model row
     - The kit's model has an area term alone (no perimeter, series resistance or temperature
       term), so N units in parallel and one instance of m = N are the same capacitance at every
       corner; its mismatch term scales with 1/sqrt(mult), the spread of the sum of N unit draws.
       Seeds now draw other values than the per-unit array did. The drawn array must keep each unit
       a separate 1 x 1 um plate, which the kit's netgen setup merges in parallel to match m = N;
       its extracted netlist will bring the 2,048 instances back into the converter's runs.
     - Reviewed by reading and hand calculation by one reader who had no part in the change (no
       fault found); dac bench at tt (k and w8 unchanged), dac_weights at slow over 8 seeds (the
       spread of every bit's weight as with the per-unit array), doc/simulation_cost.md; the
       planted faults dac_unit_count and dac_msb_half edit N.

Review of the changes made during design (F1-F3)
------------------------------------------------

One reviewer who had no part in the design read the changed parts (D1, the `armed` flop and done on
ready's fall, the ready detector's start logic) once the whole converter worked, by reading and
hand calculation. The `armed` flop, the sequencer reset, the start and F-latch logic and the phase
generator's order logic were found sound. Each fault below was then run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - eoc sat in clkc's gate beside dl, so after the tenth decision clkc fell as soon as eoc
       arrived: done rose 2.71-2.73 ns after the last dout change (dc16, tt, eight conversions),
       where S3's fix promised a window.
     - a chip capturing dout on done's rise has about 2 ns for its bus skew
     - A stop latch takes eoc only while dl is high, at the end of the tenth window, and clks clears
       it (clkc = !dl & !F & !stop, gavit_ready), so done follows the last dout change by a window
       and dec holds through it.
     - dc16 prints done_gap_ns at every corner (project row done_gap, at least the shortest window
       of 10 ns); the routed timing of dout before done is not yet run (logic flow pending).
   * - F2
     - The logic clears up/dn about 1.1 ns after clks rises, while the rails let go at a fixed 1.7 ns,
       so the plate lines float while they and the top plate still return from the last code.
     - device overstress
     - The phase generator lets the rails go only once a NOR of the eighteen up/dn lines is high,
       2.6 ns after that, and no sooner than 1.7 ns after phi_top (gavit_dac).
     - edges bench from a clipped full-scale code at every corner: edge_f2_stress, edge_f2_lines,
       edge_f2_top, edge_clip_high, edge_clip_high_next.
   * - F3
     - Both pins at one rail: the top plates sit near vcm + 0.9 V times k (both at 0 V) or near vss
       (both at vdd), and the MSB step takes one further.
     - device stress beyond the rule; an undefined code
     - Not fixed. The README's port table states the input common-mode range that was run at both
       ends, 0.75-1.05 V (1.1 V differential at slow and fast, right codes). Both pins at 0 V put
       2.06 V on the top switch at slow; both at vdd, and vinp at vdd with vinn at 0.9 V (1.35 V),
       leave the comparator too low a common mode to decide, so that conversion ends without a
       code. The next in-range conversion is right in every case. A common-mode window detector
       that holds the conversion is the fix that the runs call for; it is listed in
       signoff/pending with these rows.
     - edges bench with both pins at 0 V and at vdd at the slow and fast corners: edge_cm_low_stress,
       edge_cm_low_next, edge_cm_high_stress, edge_cm_high_next; edge_pin_high at tt.

Review of the landed design (G1-G6)
-----------------------------------

Three reviewers read the drawn comparator and ready detector with their layout scripts, the
real-number model with its benches, and the logic with its flow, and ran only the logic's bench, the
flow, the model's driver and its tests. Each finding below was then fixed and run; G1 is still
missed at the fast corner and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The precharge and reset PMOS left their charge on the first stage's drains at each clkc
       rise, and the forming input channel drew charge from the conducting side's drain: dip rose
       0.26 V above vdd at fast, and the losing drain stayed above vdd for the window. The input
       pair and M7 to M10 saw up to 2.236 V at fast (comp_stress, extracted, commit d33fc86).
     - gate and drain overstress of 1.8 V devices in normal operation
     - An inverter makes clkcb, and PMOS dummies driven by it cancel that charge on dip and din
       (3 um) and on outp, outn, wp and wn (1 um); the tail became 1.6/0.64 um, which keeps the
       decision at slow at 2.727 ns against 3 ns and the ready detector's current within its row.
       1.906 V at tt and 1.809 V at slow; 2.056 V at fast, where every inverter output steps past
       its rail at an edge with vdd at 1.98 V (signoff/pending, doc/attempts/comp_stress_1.md).
     - comp_stress bench at +-1.1 V, rows comp_stress (at most 1.98 V, every corner) and
       comp_stress_decisions in signoff/gavit_comp.toml; comp_t_dec at slow; edges bench with the
       common mode out of range (edge_cm_high_stress, 2.130 V at fast, was 2.16 V).
   * - G2
     - speed switched the delay cell's timing node asynchronously (MTN, MTP, MPK): a speed fall
       between dl rising and start falling joins y, held at vdd, to x below its threshold.
     - a wrong bit or no code in a conversion during which speed changes
     - speed reaches the speed gate only through a latch that is transparent while clks is high
       (transmission gates with a feedback inverter, gavit_ready schematic and layout). At tt, with
       speed falling 0.5 ns before, 0.3 ns and 1 ns after the third window's end, the old cell
       lengthened that window or the next to a slow-setting window and kept the code; the new
       cell keeps every window at the fast setting's length (a copy of the dc16 deck with the
       speed source moved, extracted comparator and ready detector, run outside sign-off at commit
       d33fc86 and with the latch).
     - edges bench at tt with the speed edge at the three positions: edge_speed_window,
       edge_speed_window_next; the ready bench (signoff/gavit_ready.toml) on the redrawn cell.
   * - G3
     - flow/report.py read only the worst slacks: with dec misspelt in the SDC, dec's setup and
       hold vanished and the row passed with a better slack (0.371 against 0.059 ns); a slack of
       1e30 was read as a number.
     - the routed-timing rows can pass a logic whose dec timing is unchecked
     - The flow's final report prints dec's setup and hold, recovery and removal and ready to
       up/dn at slow and fast by name, and check_setup's findings; flow/report.py counts every
       check with no path (or a slack of magnitude 1e29 or more), every check_setup finding and
       every STA-0366 warning as untimed, withholds the worst slacks when any is untimed, and stops
       on a missing section or an unparsed line.
     - project rows flow_constraints (no untimed check) and flow_ready_updn (at most 3 ns at slow);
       planted fault tests/faults/sdc_dec_port.patch, caught by flow_constraints;
       tests/test_flow_report.py.
   * - G4
     - The linearity ramp ran with comparator noise and kT/C, which spill hits into a missing code.
     - the missing-code row passes a DAC with missing codes
     - DNL, INL and missing codes come from the static transfer (noise off); noise acts on the sines
       only.
     - planted fault tests/faults/dac_msb_half.patch (the p side's b8 half a drawn with 252 of its
       256 units, two missing codes), caught by model_missing_nominal. One unit short on one half
       moves the differential b8 weight by half a unit and leaves no missing code (DNL 0.515 LSB,
       0 missing codes, model bench at tt outside sign-off).
   * - G5
     - The model's sampler was ideal, so its SNDR was the same at 499.76 kHz and at 9.52 kHz.
     - the SNDR row cannot see the input network
     - A sampling term vid_s = vid - t_ap(vid) dvid/dt, with t_ap(vid) fitted where the slope is
       large from a tracking run of both switches, the array and the comparator through 500 ohm
       (benches/sampling.sp) at the model's own corner and sample.
     - the model bench prints the fitted t_ap terms, the SNDR at 499.76 kHz and at 9.52 kHz and the
       SNDR that the fitted term predicts; datasheet.
   * - G6
     - outp's metal2 track ran 0.3 um from clkc over about 8.4 um and outn's 0.9 um, so each clkc
       edge kicked outp more than outn (1.489 against 1.067 fF), a fixed offset of 0.17 mV at tt
       with nominal devices that the sigma rows remove.
     - a systematic offset that no row prints
     - outn's track now runs on the other side of clkc's at the same 0.3 um over the same length
       (1.845 against 1.979 fF): the nominal offset is -0.043 / -0.035 / -0.040 mV at tt / slow /
       fast. The mean of 30 samples moves by about 0.5 mV from one set of draws to another, so
       the nominal row is the one that sees the routing.
     - comp_offset prints each sample's offset; rows comp_offset_mean (30 samples, within
       +-0.75 mV, three standard errors) and comp_offset_nominal (no mismatch, within +-0.1 mV,
       which the old routing misses) in signoff/gavit_comp.toml.

Review of the repairs (H1-H2)
-----------------------------

One reviewer read the changes that fixed G1-G6 and ran comp_stress at fast with the reset edge
measured (H1). Runs of DC inputs that no bench used then showed the slow setting's transfer
compressed toward mid-scale at the fast corner, and the likely cause was taken to be the top
plates' leakage over a conversion four times as long (H2). The runs for H2 found another cause.
Its whole-converter figures are from ``signoff sim`` of dc4_fast and dc4_slow at commit 65bc3c8
(comparator and ready detector extracted, switches and DAC from their schematics). Its device
currents are from copies of the decks with more nodes saved and with 0 V sources in series with
M1, M4, M5 and M8 of a copy of the switch, run outside sign-off on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The dummies on wp and wn (M28, M29) returned their channel charge at the reset edge, one
       inverter after clkc fell, while M19 was still restoring wn: wn peaked at 2.0553 V at fast,
       and M11 saw 2.0556 V. So the cause that signoff/pending gave for comp_stress (inverter
       outputs past their rails) was not the whole one.
     - device overstress at fast, row comp_stress
     - M28 and M29 at 0.5/0.15, half of M18 and M19, the share of a turning-off switch's channel
       charge that reaches one side (doc/attempts/comp_stress_2.md): wn now peaks at 2.046 V. The
       other fix named, a slow rising edge on clkcb, lifted clkcb to 2.091 V at the clkc rise and
       was not kept. The row is set by the inter-stage inverters at the reset edge now, 2.0535 V,
       and stays pending after a third attempt (doc/attempts/comp_stress_3.md).
     - comp_stress at every corner prints the worst device and the node furthest outside the rails
       at the reset edge and at the decision (2.0535 V on M9, sn, and 2.0439 V on M6, sp, at fast;
       `signoff sim` at commit 7d10244); comp at every corner for the decision and reset times;
       the offset rows in the signoff run of gavit_comp.toml.
   * - H2
     - At the fast corner each input pin draws a DC current from its source while the switch
       tracks: 81.5 nA in at 1.5 V, 6.5 nA out at 0.9 V and 108.6 nA out at 0.3 V, a chord of
       158 nS. Two short PMOS of the booster leak at 125 C: M4 (W 2 um, L 0.15 um, off with
       Vsg = 0) discharges the boost capacitor from cbt to vdd (94 nA at vin 1.5 V, 9 nA at
       0.3 V), and M5 (W 1 um, off) leaks from vdd into pg, which M6 and M7 tie to cbb (13 nA at
       1.5 V, 120 nA at 0.3 V). M8 carries both to the pin. Through 5 kohm the pins sit 0.496 mV
       nearer each other at vid 700 mV, and the b7-referred residue at the last decision is
       0.512 mV short. The fast setting's 500 ohm gives a tenth of that. The top plates do not
       leak: the top switch passes about 1 fA, its drain junctions 54.0 and 54.7 pA to the
       substrate (0.2 uV of differential over the conversion), and the top plates stay within
       1 uV over 50 ns of a decided slow window. What the residue keeps beyond the pins' share
       (-0.06 to +0.32 mV at fast, following the code) differs between the two settings by at
       most 0.05 mV at the three inputs run in both (-420.3, 333.3 and 700 mV).
     - inside the +-2 LSB row: -0.085 % of gain at full scale (about 0.4 LSB), the code of an
       input up to 1 mV inside a transition moved toward mid-scale
     - None made in the circuit, which belongs to the switch's redraw (boot_stress). A copy of
       the switch with M4 and M5 at L = 0.5 um draws 3.8 nA at 1.5 V and 2.7 nA at 0.3 V
       (1.0 nS, a 160th) and its boosted gate droops 1.5 mV/us in place of 55 (pin_current at
       fast, outside sign-off; the boot bench and the conversions were not run with it). The
       model samples vid (1 - r_s g_pin), with g_pin from benches/pin_current.sp at its own
       corner and sample and r_s the setting's source.
     - project rows gain_err_fast and gain_err_slow (datasheet figures within +-0.2 %, from the
       runs of dc4_fast and dc4_slow at their full-scale inputs, every corner); model_agree_slow
       (vid 701.0 mV in the slow setting, every corner); tests/test_dc.py, tests/test_model.py,
       tests/test_agree.py.

dc.py reads topn - topp 1 ns before the ninth window ends, with the comparator decided and b0's
step settled, refers it to the input with the b7 step between the ends of the first two windows
(k = 0.9035 at fast), and subtracts vid - lsb S, S being the DAC sum that the code's first nine
decisions set. gain_err_pct is that error over vid. Read in the comparator's reset it moves by
up to 0.08 mV within the 0.7 ns, and the first window carries a reversible drift of +1.8 mV, the
reset comparator's floating tail pulling the conducting side's gate, which the first decision
undoes. The gain from the two full-scale runs together removes the held charge's offset of +0.04
to +0.08 mV at mid-scale (dc4_fast at 1.3 mV):

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure (%)
     - tt
     - slow
     - fast
   * - fast setting, gain_err_pct at -1123.4 / +1137.6 mV
     - -0.0128 / +0.0070
     - -0.0027 / +0.0035
     - -0.0217 / -0.0066
   * - fast setting, gain from both runs
     - -0.0028
     - +0.0004
     - -0.0141
   * - fast setting, of which the pins' current
     - below 0.0001
     - below 0.0001
     - -0.0078
   * - slow setting, gain_err_pct at -1150.8 / +1162.1 mV
     - -0.0110 / +0.0046
     - -0.0115 / -0.0018
     - -0.0903 / -0.0796
   * - slow setting, gain from both runs
     - -0.0032
     - -0.0066
     - -0.0849
   * - slow setting, of which the pins' current
     - -0.0003
     - -0.0016
     - -0.0783

At the slow corner the pins' share in the slow setting (18.6 uV at 1.15 V) is not leakage:
pin_current gives g_pin 0.078 nS there, 0.4 uV through 5 kohm, and 0.298 nS at tt, against
158.4 nS at fast (nominal devices; 0.22 to 0.37 nS over 22 mismatch samples of the model bench at
tt). g_pin is the chord between pins at 1.5 and 0.3 V. The current's slope is steeper near the
ends, so at vid 0.6 V the pins' error is 0.88 of what the chord gives.

The agree bench, in the slow setting at 701.0 mV (0.22 mV above the 810/811 transition), gives
811 / 811 / 810 on transistors at tt / slow / fast and the same codes from the model. With g_pin
set to 0 the model gives 811 at fast. A run outside the row, at -987.6 mV in the slow setting at
fast, gave 91 on transistors and 90 from the model: that input lies 0.88 mV below the 90/91
transition, which the transistors crossed and the model, whose pins' term moves it by 0.78 mV,
did not. The code-following part of the residue is not in the model.

Review of the input common-mode detector (J1)
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - gavit_range's 'both low' level was a size ratio: 0.80 V at slow, spread 46 mV, above the
       plates' 0.75 V rest at 1.05 V.
     - no code in range
     - PMOS stacks against 0.5 V from vcm and vrefn.
     - range_*, dc_cm_ends, dc_mismatch
