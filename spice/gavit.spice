* gavit: the GAVIT converter, 10-bit differential asynchronous SAR ADC (the level above the leaves).
*
* .subckt gavit vdd vss vinp vinn vrefp vcm vrefn ibias rst_n clks speed
* +  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
*
* vdd, vss      one supply for analog and logic, 1.62-1.98 V
* vinp, vinn    differential input, 0.3-1.5 V each about 0.9 V; full scale vinp-vinn = +-1.2 V
* vrefp/vcm/vrefn  references 1.5 / 0.9 / 0.3 V from the chip; vcm feeds only the top switches
* ibias         delay-cell bias, 2 uA +-20 % into the pin
* rst_n         power-on reset, low clears dout, done and the sequencer
* clks          sampling clock, high for the first 250 ns of every period
* speed         1: 1 MS/s from a 500 ohm driver; 0: 250 kS/s from a 5 kohm source
* dout9..dout0  offset binary, code = floor((vid + 1.2 V)/LSB) clipped to 0..1023
* done          rises when dout holds a new code; falls at the next clks rise
*
* Blocks (architecture: shared plan, section Blocks): gavit_boot per side, gavit_dac, gavit_comp,
* gavit_ready are xschem leaves (cells/); gavit_logic is spice/gavit_logic.spice (SAR core in d_cosim
* with kit cells at its boundary). The comparator sees inp = topn and inn = topp: with bottom-plate
* sampling topp = vcm - k*(vinp - vcm), so dec = 1 when vinp - vinn is above the DAC level.

.subckt gavit vdd vss vinp vinn vrefp vcm vrefn ibias rst_n clks speed
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done

* p-side sampling switch: vinp onto the p array's bottom plates, top plate topp to vcm
xbootp vdd vss phi_s phi_top vinp vcm topp bppa9 bppa8 bppa7 bppa6 bppa5 bppa4 bppa3 bppa2 bppa1 bppa0 bppb9 bppb8 bppb7 bppb6 bppb5 bppb4 bppb3 bppb2 bppb1 bppb0 gavit_boot
* n-side sampling switch: vinn onto the n array's bottom plates, top plate topn to vcm
xbootn vdd vss phi_s phi_top vinn vcm topn bpna9 bpna8 bpna7 bpna6 bpna5 bpna4 bpna3 bpna2 bpna1 bpna0 bpnb9 bpnb8 bpnb7 bpnb6 bpnb5 bpnb4 bpnb3 bpnb2 bpnb1 bpnb0 gavit_boot
* both capacitor arrays, their rail switches and the phase generator (phi_top, then phi_s, then hold)
xdac vdd vss clks vrefp vrefn up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 phi_top phi_s topp topn
+  bppa9 bppa8 bppa7 bppa6 bppa5 bppa4 bppa3 bppa2 bppa1 bppa0 bppb9 bppb8 bppb7 bppb6 bppb5 bppb4 bppb3 bppb2 bppb1 bppb0 bpna9 bpna8 bpna7 bpna6 bpna5 bpna4 bpna3 bpna2 bpna1 bpna0 bpnb9 bpnb8 bpnb7 bpnb6 bpnb5 bpnb4 bpnb3 bpnb2 bpnb1 bpnb0 gavit_dac
* comparator on the top plates; dec = buffered outp to the logic
xcomp vdd vss topn topp clkc outp outn dec gavit_comp
* ready detector: NAND of the comparator outputs, window from ibias and speed, comparator clock clkc
xready vdd vss outp outn clks eoc speed ibias ready clkc gavit_ready
* SAR register and sequencer clocked by ready
xlogic vdd vss ready dec clks rst_n up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 eoc
+  dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done gavit_logic
.ends gavit
