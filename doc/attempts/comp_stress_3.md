# comp_stress, attempt 3

Row comp_stress of signoff/gavit_comp.toml, bench comp_stress at the fast corner, on the extracted
netlist of the attempt-2 cell (commit 7d10244) with device widths and lengths edited in that
netlist, each run by ngspice alone on the deck that `signoff sim` wrote (2.052 V for the unedited
cell there, against 2.0535 V in `signoff sim` itself). None of these changes was redrawn.

- Before: 2.0535 V on M9 and M7 at the reset edge (sp and sn 73 mV above vdd).
- Changes tried, each on its own:

| change | sp, sn peak | row | worst device and node after the change |
|---|---|---|---|
| attempt 2 as drawn | 2.052 V | 2.052 V | M9 (sn) |
| inter-stage inverters at L 0.25 um (M6, M8 3/0.25; M7, M9 2/0.25) | 2.003 V | 2.052 V | M31a (clkcb 2.052 V as dip rises at reset) |
| the same at half the width (1.5/0.25 and 1/0.25) | 2.012 V | 2.050 V | M31a (clkcb), then wn 2.046 V and outn 2.042 V |
| precharge PMOS M4, M5 at 1.5/0.15 (slower dip rise) | 2.034 V | 2.048 V | M31a (clkcb); the comp bench's reset at slow is 1.028 ns against 1 ns |
| 5 fF on each of sp and sn | 2.050 V | 2.050 V | M9 (sn) |

- After: no change kept. The shorter inverters take sp and sn to within 23 mV of vdd, but the row
  moves by less than 3 mV, and L 0.25 um would raise the inverters' mismatch against the budget of
  design review R7 (not run). The slower precharge misses comp_reset at slow.
- Analysis: at the fast corner vdd is 1.98 V, equal to the rule, so any node that leaves a rail
  by a millivolt puts a device over it. Five edges each leave a node 40 to 75 mV outside a rail,
  and each is an inverter or switch output held by a device that is turning off while its input
  moves: sp and sn as dip and din rise at reset, clkcb as dip's dummies (M24, M25, gates on clkcb)
  follow dip up, wn as M19 restores it, outp and outn as M16 and M17 turn off at the clkc rise,
  and sp and sn below vss as dip and din fall in the decision. The clock that drives the cell
  (a kit buf_2 in the bench, the ready detector's inverter in the converter) itself overshoots to
  2.003 V at its falling edge, which puts 2.003 V on the tail M3's gate to source, so no sizing
  inside the comparator meets the row at 1.98 V. Each change that damps one node hands the worst
  to the next, as boot_stress found in the switch. The row stays unmet with its best figure,
  2.0535 V at fast (attempt 2).
