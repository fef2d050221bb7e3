# boot_stress, attempt 3

Row boot_stress, boot bench at the fast corner, vin 1.98 V, schematic.

- Before: 2.109 V (M3 of the input booster).
- Change: 40 fF MIM (4 x 4 um) on each booster's pg (to cbb) and pgt (to cbbt), and on phis2 and
  phits2, to dilute the gate-drain charge of each edge. t_gate went from 1.07 to 1.32 ns at fast.
  The same capacitors to vss gave 2.084 V.
- After: 2.076 V. What is left is within 0.1 V of the limit, each a node pushed past a rail by an
  edge: pg pulled to -0.10 V as cbb falls at turn-off (M5), the n-side b8 lines at -0.08 V from the
  input switch's turn-off charge with the 0 V over-range input, the top booster's capacitor at
  turn-off (MT4), and the kit buffers' own outputs phi_top and phi_s at 2.045 V.
- Analysis: at the fast corner vdd is 1.98 V, equal to the limit, so a device between a node at
  one rail and a node at the other has no margin, and every node held at a rail leaves it for a
  moment when a neighbouring edge couples into it. Each capacitor that slows or damps one node
  moves the worst pair to the next one. The row stays unmet with its best figure.
- At the other corners (signoff run of gavit.toml at commit b4d29fa): slow 1.892 V, tt 2.008 V in
  the top booster's group. tt gave 1.967 V before attempts 2 and 3; that rise is not analysed yet.
