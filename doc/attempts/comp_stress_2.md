# comp_stress, attempt 2

Row comp_stress of signoff/gavit_comp.toml, bench comp_stress at the fast corner (ff, 1.98 V,
125 C), extracted layout. The bench now prints the worst device and the node furthest outside the
rails separately for the reset phase (clkc low after its first fall) and the decision phase.

- Before (commit d97bef6, design review H1): 2.0556 V on M11, set at the reset edge. clkc falls
  with wn at 1.545 V and M19 pulling it up, and clkcb rises about 95 ps later. The wn dummy M29
  (1/0.15) then returns its whole channel charge onto wn while M19 restores it, and wn peaks at
  2.0553 V. M29 was as wide as M19, although a switch that turns off leaves only about half of its
  channel charge on each side, so at the reset edge M29 returned about twice the charge that M19
  had taken at the decision edge.
- Change: M28 and M29 at 0.5/0.15, half of M18 and M19, in the schematic and the layout script
  (commit 7d10244). The losing side's wn still stays below vdd through the window (1.878 V at its
  highest at fast, against 1.868 V with the full-size dummy).
- Also run, not kept: the other fix that H1 names, a slow rising edge on clkcb with the fast fall
  kept (M30a/M30b at L 0.5 and 1.0 um, W 1 um, in the extracted netlist). wn fell to 2.024 V
  at L 0.5, but clkcb, now held high by a weaker PMOS, overshot to 2.091 V (L 0.5) and 2.157 V
  (L 1.0) when clkc rises, so the row rose to 2.091 and 2.157 V on M31a.
- After (`signoff sim signoff/gavit_comp.toml comp_stress` at commit 7d10244, extracted): 2.0535 V
  at fast, set at the reset edge on M9 and M7 (sn and sp 73 mV above vdd as din and dip rise);
  wn peaks at 2.046 V. The decision phase's worst is 2.0439 V on M6 (sp 64 mV below vss as dip
  falls). tt 1.906 V (M6, decision), slow 1.809 V (M6, decision). The comp bench at the same
  commit: decision time 2.276 / 2.725 / 2.130 ns and reset 0.546 / 0.763 / 0.458 ns at tt / slow
  / fast, unchanged within 3 ps.
- Analysis: H1's charge is removed, and the row now sits on the inter-stage inverters at the reset
  edge. As dip rises, M6 (3/0.5, in triode with its drain at vdd) turns off and returns half of its
  channel charge onto sp before M7 turns on. Attempt 3 takes that on.
