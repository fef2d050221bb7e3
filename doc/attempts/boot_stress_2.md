# boot_stress, attempt 2

Row boot_stress, boot bench at the fast corner, vin 1.98 V, schematic.

- Before: 2.156 V. With a b8 line resting on vrefn, the NAND2's stack node of its driver sat at vss
  under hold's device, and hold's falling edge pushed it to -0.18 V with pg at vdd above it. The
  NOR2's stack node went to 2.10 V the same way.
- Change: in every line driver the hold-gated device of each stack sits at the output and the
  select-gated one at the rail, so the stack node rests a threshold away from the rail when hold
  switches.
- After: 2.109 V. Worst pair M3 of the input booster, its gate pg kicked to 2.08 V by phis2's edge
  through M5 and M6.
