v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gavit_comp: two-stage dynamic latched comparator with inverters between its stages
(A Study of SAR ADC and Implementation of 10-bit Asynchronous Design, section 5.2).
clkc low resets: dip, din, wp, wn, outp and outn at vdd, sp = sn = 0, dec = 0.
clkc high decides: the tail discharges dip and din at rates set by inp and inn, the faster drain
makes sp or sn rise first, M10 or M11 pulls its latch source down and the latch regenerates.
v(inp) > v(inn) gives outp = 0 and dec = 1. Nothing conducts once the decision is made.
Each precharge and reset switch has a dummy on its drain driven by clkcb, so that no node is left
above vdd when clkc rises.
Offset budget: pair 2.0, inverters 1.4, latch 0.4 mV sigma. Kit mismatch is threshold only,
3.356 mV um (nfet) and 5.856 mV um (pfet) over sqrt(W L).} -700 -1400 0 0 0.3 0.3 {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -820 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -780 0 0 {name=p4 lab=inn}
C {ipin.sym} -600 -740 0 0 {name=p5 lab=clkc}
C {opin.sym} -450 -700 0 0 {name=p6 lab=outp}
C {opin.sym} -450 -660 0 0 {name=p7 lab=outn}
C {opin.sym} -450 -620 0 0 {name=p8 lab=dec}
T {INPUT PAIR, COMMON-CENTROID QUAD} -100 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -880 0 0 {name=M1a L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 -910 20 -930 {lab=dip}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=dip}
N -20 -880 -60 -880 {lab=inp}
C {lab_pin.sym} -60 -880 0 0 {name=l2 lab=inp}
N 20 -850 20 -830 {lab=tl}
C {lab_pin.sym} 20 -830 0 1 {name=l3 lab=tl}
C {lab_pin.sym} 20 -880 0 1 {name=l4 lab=vss}
T {M1a 8/1 nf=2
inp side, one diagonal of the quad. L=1 keeps
the kit's short-device mismatch factor near 1;
16 um a side gives 1.26 mV pair sigma (budget 2.0)} 90 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -720 0 0 {name=M1b L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 -750 20 -770 {lab=dip}
C {lab_pin.sym} 20 -770 0 1 {name=l5 lab=dip}
N -20 -720 -60 -720 {lab=inp}
C {lab_pin.sym} -60 -720 0 0 {name=l6 lab=inp}
N 20 -690 20 -670 {lab=tl}
C {lab_pin.sym} 20 -670 0 1 {name=l7 lab=tl}
C {lab_pin.sym} 20 -720 0 1 {name=l8 lab=vss}
T {M1b 8/1 nf=2
inp side, the other corner of its diagonal} 90 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=M2a L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 -590 20 -610 {lab=din}
C {lab_pin.sym} 20 -610 0 1 {name=l9 lab=din}
N -20 -560 -60 -560 {lab=inn}
C {lab_pin.sym} -60 -560 0 0 {name=l10 lab=inn}
N 20 -530 20 -510 {lab=tl}
C {lab_pin.sym} 20 -510 0 1 {name=l11 lab=tl}
C {lab_pin.sym} 20 -560 0 1 {name=l12 lab=vss}
T {M2a 8/1 nf=2
inn side, the other diagonal, as M1a} 90 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M2b L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 -430 20 -450 {lab=din}
C {lab_pin.sym} 20 -450 0 1 {name=l13 lab=din}
N -20 -400 -60 -400 {lab=inn}
C {lab_pin.sym} -60 -400 0 0 {name=l14 lab=inn}
N 20 -370 20 -350 {lab=tl}
C {lab_pin.sym} 20 -350 0 1 {name=l15 lab=tl}
C {lab_pin.sym} 20 -400 0 1 {name=l16 lab=vss}
T {M2b 8/1 nf=2
inn side, as M1a} 90 -430 0 0 0.2 0.2 {}
T {TAIL} -100 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=M3 L=0.64 W=1.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 20 -210 20 -230 {lab=tl}
C {lab_pin.sym} 20 -230 0 1 {name=l17 lab=tl}
N -20 -180 -60 -180 {lab=clkc}
C {lab_pin.sym} -60 -180 0 0 {name=l18 lab=clkc}
N 20 -150 20 -130 {lab=vss}
C {lab_pin.sym} 20 -130 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 -180 0 1 {name=l20 lab=vss}
T {M3 1.6/0.64 nf=1
gated by clkc: the pair in moderate inversion. W/L 2.5
rather than 2 wins back the 0.3 ns that the dummies'
load costs at slow (decision 3.0 ns with 2/1); the small
gate keeps clkc's load as it was with the clkcb inverter on it} 90 -210 0 0 0.2 0.2 {}
T {PRECHARGE} 900 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -880 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1020 -850 1020 -830 {lab=dip}
C {lab_pin.sym} 1020 -830 0 1 {name=l21 lab=dip}
N 980 -880 940 -880 {lab=clkc}
C {lab_pin.sym} 940 -880 0 0 {name=l22 lab=clkc}
N 1020 -910 1020 -930 {lab=vdd}
C {lab_pin.sym} 1020 -930 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1020 -880 0 1 {name=l24 lab=vdd}
T {M4 2/0.15 nf=1
dip at 95 % of vdd 0.6 ns after clkc falls
(slow), with the outputs} 1090 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -720 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1020 -690 1020 -670 {lab=din}
C {lab_pin.sym} 1020 -670 0 1 {name=l25 lab=din}
N 980 -720 940 -720 {lab=clkc}
C {lab_pin.sym} 940 -720 0 0 {name=l26 lab=clkc}
N 1020 -750 1020 -770 {lab=vdd}
C {lab_pin.sym} 1020 -770 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 -720 0 1 {name=l28 lab=vdd}
T {M5 2/0.15 nf=1
precharge of din, as M4} 1090 -750 0 0 0.2 0.2 {}
T {INTER-STAGE INVERTERS} 900 -610 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=M6 L=0.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1020 -470 1020 -450 {lab=sp}
C {lab_pin.sym} 1020 -450 0 1 {name=l29 lab=sp}
N 980 -500 940 -500 {lab=dip}
C {lab_pin.sym} 940 -500 0 0 {name=l30 lab=dip}
N 1020 -530 1020 -550 {lab=vdd}
C {lab_pin.sym} 1020 -550 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 -500 0 1 {name=l32 lab=vdd}
T {M6 3/0.5 nf=1
not minimum, for switching-point matching;
wider than M7 to raise the switching point} 1090 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -340 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1020 -370 1020 -390 {lab=sp}
C {lab_pin.sym} 1020 -390 0 1 {name=l33 lab=sp}
N 980 -340 940 -340 {lab=dip}
C {lab_pin.sym} 940 -340 0 0 {name=l34 lab=dip}
N 1020 -310 1020 -290 {lab=vss}
C {lab_pin.sym} 1020 -290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1020 -340 0 1 {name=l36 lab=vss}
T {M7 2/0.5 nf=1
2/0.5 for the offset budget: inverter term
0.37 mV at tt (budget 1.4 mV)} 1090 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -180 0 0 {name=M8 L=0.5 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1020 -150 1020 -130 {lab=sn}
C {lab_pin.sym} 1020 -130 0 1 {name=l37 lab=sn}
N 980 -180 940 -180 {lab=din}
C {lab_pin.sym} 940 -180 0 0 {name=l38 lab=din}
N 1020 -210 1020 -230 {lab=vdd}
C {lab_pin.sym} 1020 -230 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1020 -180 0 1 {name=l40 lab=vdd}
T {M8 3/0.5 nf=1
as M6} 1090 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -20 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1020 -50 1020 -70 {lab=sn}
C {lab_pin.sym} 1020 -70 0 1 {name=l41 lab=sn}
N 980 -20 940 -20 {lab=din}
C {lab_pin.sym} 940 -20 0 0 {name=l42 lab=din}
N 1020 10 1020 30 {lab=vss}
C {lab_pin.sym} 1020 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1020 -20 0 1 {name=l44 lab=vss}
T {M9 2/0.5 nf=1
as M7} 1090 -50 0 0 0.2 0.2 {}
T {SECOND STAGE} 1900 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -880 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2020 -910 2020 -930 {lab=wp}
C {lab_pin.sym} 2020 -930 0 1 {name=l45 lab=wp}
N 1980 -880 1940 -880 {lab=sp}
C {lab_pin.sym} 1940 -880 0 0 {name=l46 lab=sp}
N 2020 -850 2020 -830 {lab=vss}
C {lab_pin.sym} 2020 -830 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2020 -880 0 1 {name=l48 lab=vss}
T {M10 2/0.15 nf=1
pulls wp once sp rises; its mismatch is
divided by the gains ahead} 2090 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -720 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2020 -750 2020 -770 {lab=wn}
C {lab_pin.sym} 2020 -770 0 1 {name=l49 lab=wn}
N 1980 -720 1940 -720 {lab=sn}
C {lab_pin.sym} 1940 -720 0 0 {name=l50 lab=sn}
N 2020 -690 2020 -670 {lab=vss}
C {lab_pin.sym} 2020 -670 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2020 -720 0 1 {name=l52 lab=vss}
T {M11 2/0.15 nf=1
as M10} 2090 -750 0 0 0.2 0.2 {}
T {LATCH} 1900 -610 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -500 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2020 -530 2020 -550 {lab=outp}
C {lab_pin.sym} 2020 -550 0 1 {name=l53 lab=outp}
N 1980 -500 1940 -500 {lab=outn}
C {lab_pin.sym} 1940 -500 0 0 {name=l54 lab=outn}
N 2020 -470 2020 -450 {lab=wp}
C {lab_pin.sym} 2020 -450 0 1 {name=l55 lab=wp}
C {lab_pin.sym} 2020 -500 0 1 {name=l56 lab=vss}
T {M12 1/0.15 nf=1
minimum length for regeneration; mismatch
referred through both gains ahead} 2090 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -340 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2020 -370 2020 -390 {lab=outn}
C {lab_pin.sym} 2020 -390 0 1 {name=l57 lab=outn}
N 1980 -340 1940 -340 {lab=outp}
C {lab_pin.sym} 1940 -340 0 0 {name=l58 lab=outp}
N 2020 -310 2020 -290 {lab=wn}
C {lab_pin.sym} 2020 -290 0 1 {name=l59 lab=wn}
C {lab_pin.sym} 2020 -340 0 1 {name=l60 lab=vss}
T {M13 1/0.15 nf=1
as M12} 2090 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -180 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2020 -150 2020 -130 {lab=outp}
C {lab_pin.sym} 2020 -130 0 1 {name=l61 lab=outp}
N 1980 -180 1940 -180 {lab=outn}
C {lab_pin.sym} 1940 -180 0 0 {name=l62 lab=outn}
N 2020 -210 2020 -230 {lab=vdd}
C {lab_pin.sym} 2020 -230 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2020 -180 0 1 {name=l64 lab=vdd}
T {M14 2/0.15 nf=1
twice the NMOS: the losing output stays
above 1.3 V, clear of the ready NAND} 2090 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -20 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2020 10 2020 30 {lab=outn}
C {lab_pin.sym} 2020 30 0 1 {name=l65 lab=outn}
N 1980 -20 1940 -20 {lab=outp}
C {lab_pin.sym} 1940 -20 0 0 {name=l66 lab=outp}
N 2020 -50 2020 -70 {lab=vdd}
C {lab_pin.sym} 2020 -70 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2020 -20 0 1 {name=l68 lab=vdd}
T {M15 2/0.15 nf=1
as M14} 2090 -50 0 0 0.2 0.2 {}
T {RESETS} 2900 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -880 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3020 -850 3020 -830 {lab=outp}
C {lab_pin.sym} 3020 -830 0 1 {name=l69 lab=outp}
N 2980 -880 2940 -880 {lab=clkc}
C {lab_pin.sym} 2940 -880 0 0 {name=l70 lab=clkc}
N 3020 -910 3020 -930 {lab=vdd}
C {lab_pin.sym} 3020 -930 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 3020 -880 0 1 {name=l72 lab=vdd}
T {M16 1/0.15 nf=1
outp back high in 0.6 ns at slow} 3090 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -720 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3020 -690 3020 -670 {lab=outn}
C {lab_pin.sym} 3020 -670 0 1 {name=l73 lab=outn}
N 2980 -720 2940 -720 {lab=clkc}
C {lab_pin.sym} 2940 -720 0 0 {name=l74 lab=clkc}
N 3020 -750 3020 -770 {lab=vdd}
C {lab_pin.sym} 3020 -770 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 3020 -720 0 1 {name=l76 lab=vdd}
T {M17 1/0.15 nf=1
as M16} 3090 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -560 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3020 -530 3020 -510 {lab=wp}
C {lab_pin.sym} 3020 -510 0 1 {name=l77 lab=wp}
N 2980 -560 2940 -560 {lab=clkc}
C {lab_pin.sym} 2940 -560 0 0 {name=l78 lab=clkc}
N 3020 -590 3020 -610 {lab=vdd}
C {lab_pin.sym} 3020 -610 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 3020 -560 0 1 {name=l80 lab=vdd}
T {M18 1/0.15 nf=1
the latch starts from a defined state} 3090 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -400 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3020 -370 3020 -350 {lab=wn}
C {lab_pin.sym} 3020 -350 0 1 {name=l81 lab=wn}
N 2980 -400 2940 -400 {lab=clkc}
C {lab_pin.sym} 2940 -400 0 0 {name=l82 lab=clkc}
N 3020 -430 3020 -450 {lab=vdd}
C {lab_pin.sym} 3020 -450 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 3020 -400 0 1 {name=l84 lab=vdd}
T {M19 1/0.15 nf=1
as M18} 3090 -430 0 0 0.2 0.2 {}
T {DEC AND MATCHED-LOAD INVERTERS} 2900 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -180 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3020 -150 3020 -130 {lab=dec}
C {lab_pin.sym} 3020 -130 0 1 {name=l85 lab=dec}
N 2980 -180 2940 -180 {lab=outp}
C {lab_pin.sym} 2940 -180 0 0 {name=l86 lab=outp}
N 3020 -210 3020 -230 {lab=vdd}
C {lab_pin.sym} 3020 -230 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 3020 -180 0 1 {name=l88 lab=vdd}
T {M20 1/0.15 nf=1
dec = not outp, to the logic's flop D pin} 3090 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -20 0 0 {name=M21 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3020 -50 3020 -70 {lab=dec}
C {lab_pin.sym} 3020 -70 0 1 {name=l89 lab=dec}
N 2980 -20 2940 -20 {lab=outp}
C {lab_pin.sym} 2940 -20 0 0 {name=l90 lab=outp}
N 3020 10 3020 30 {lab=vss}
C {lab_pin.sym} 3020 30 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3020 -20 0 1 {name=l92 lab=vss}
T {M21 0.5/0.15 nf=1
minimum: dec only has to fall at reset} 3090 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 140 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3020 170 3020 190 {lab=decn}
C {lab_pin.sym} 3020 190 0 1 {name=l93 lab=decn}
N 2980 140 2940 140 {lab=outn}
C {lab_pin.sym} 2940 140 0 0 {name=l94 lab=outn}
N 3020 110 3020 90 {lab=vdd}
C {lab_pin.sym} 3020 90 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 3020 140 0 1 {name=l96 lab=vdd}
T {M22 1/0.15 nf=1
gives outn the load of outp; decn unused} 3090 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 3020 270 3020 250 {lab=decn}
C {lab_pin.sym} 3020 250 0 1 {name=l97 lab=decn}
N 2980 300 2940 300 {lab=outn}
C {lab_pin.sym} 2940 300 0 0 {name=l98 lab=outn}
N 3020 330 3020 350 {lab=vss}
C {lab_pin.sym} 3020 350 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 3020 300 0 1 {name=l100 lab=vss}
T {M23 0.5/0.15 nf=1
as M21} 3090 270 0 0 0.2 0.2 {}
T {CHARGE-CANCELLING DUMMIES} 3900 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -880 0 0 {name=M24 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 4020 -910 4020 -930 {lab=dip}
C {lab_pin.sym} 4020 -930 0 1 {name=l102 lab=dip}
N 3980 -880 3940 -880 {lab=clkcb}
C {lab_pin.sym} 3940 -880 0 0 {name=l103 lab=clkcb}
N 4020 -850 4020 -830 {lab=dip}
C {lab_pin.sym} 4020 -830 0 1 {name=l104 lab=dip}
C {lab_pin.sym} 4020 -880 0 1 {name=l105 lab=vdd}
T {M24 3/0.15 nf=1
source and drain on dip: takes back the charge that
M4 and the input pair put on dip as clkc rises. At 3 um
the losing side waits 0.23 V below vdd at fast rather
than 0.05 V above it; 2 um left the conducting side's
peak 0.1 V above vdd at fast} 4090 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -720 0 0 {name=M25 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 4020 -750 4020 -770 {lab=din}
C {lab_pin.sym} 4020 -770 0 1 {name=l106 lab=din}
N 3980 -720 3940 -720 {lab=clkcb}
C {lab_pin.sym} 3940 -720 0 0 {name=l107 lab=clkcb}
N 4020 -690 4020 -670 {lab=din}
C {lab_pin.sym} 4020 -670 0 1 {name=l108 lab=din}
C {lab_pin.sym} 4020 -720 0 1 {name=l109 lab=vdd}
T {M25 3/0.15 nf=1
as M24, on din} 4090 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -560 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 4020 -590 4020 -610 {lab=outp}
C {lab_pin.sym} 4020 -610 0 1 {name=l110 lab=outp}
N 3980 -560 3940 -560 {lab=clkcb}
C {lab_pin.sym} 3940 -560 0 0 {name=l111 lab=clkcb}
N 4020 -530 4020 -510 {lab=outp}
C {lab_pin.sym} 4020 -510 0 1 {name=l112 lab=outp}
C {lab_pin.sym} 4020 -560 0 1 {name=l113 lab=vdd}
T {M26 1/0.15 nf=1
cancels M16 on outp; the width of the switch,
since clkcb falls while M16 still conducts} 4090 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -400 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 4020 -430 4020 -450 {lab=outn}
C {lab_pin.sym} 4020 -450 0 1 {name=l114 lab=outn}
N 3980 -400 3940 -400 {lab=clkcb}
C {lab_pin.sym} 3940 -400 0 0 {name=l115 lab=clkcb}
N 4020 -370 4020 -350 {lab=outn}
C {lab_pin.sym} 4020 -350 0 1 {name=l116 lab=outn}
C {lab_pin.sym} 4020 -400 0 1 {name=l117 lab=vdd}
T {M27 1/0.15 nf=1
as M26, on outn} 4090 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -240 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 4020 -270 4020 -290 {lab=wp}
C {lab_pin.sym} 4020 -290 0 1 {name=l118 lab=wp}
N 3980 -240 3940 -240 {lab=clkcb}
C {lab_pin.sym} 3940 -240 0 0 {name=l119 lab=clkcb}
N 4020 -210 4020 -190 {lab=wp}
C {lab_pin.sym} 4020 -190 0 1 {name=l120 lab=wp}
C {lab_pin.sym} 4020 -240 0 1 {name=l121 lab=vdd}
T {M28 0.5/0.15 nf=1
cancels M18: wp floats above vdd for the
whole window on the losing side without it.
Half of M18, the share of M18's channel that
reaches wp: at 1/0.15 its charge returned at
the reset edge lifted wp to 2.055 V at fast} 4090 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -80 0 0 {name=M29 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 4020 -110 4020 -130 {lab=wn}
C {lab_pin.sym} 4020 -130 0 1 {name=l122 lab=wn}
N 3980 -80 3940 -80 {lab=clkcb}
C {lab_pin.sym} 3940 -80 0 0 {name=l123 lab=clkcb}
N 4020 -50 4020 -30 {lab=wn}
C {lab_pin.sym} 4020 -30 0 1 {name=l124 lab=wn}
C {lab_pin.sym} 4020 -80 0 1 {name=l125 lab=vdd}
T {M29 0.5/0.15 nf=1
as M28, on wn} 4090 -110 0 0 0.2 0.2 {}
T {CLKC COMPLEMENT} 4900 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -880 0 0 {name=M30a L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 5020 -910 5020 -930 {lab=vdd}
C {lab_pin.sym} 5020 -930 0 1 {name=l126 lab=vdd}
N 4980 -880 4940 -880 {lab=clkc}
C {lab_pin.sym} 4940 -880 0 0 {name=l127 lab=clkc}
N 5020 -850 5020 -830 {lab=clkcb}
C {lab_pin.sym} 5020 -830 0 1 {name=l128 lab=clkcb}
C {lab_pin.sym} 5020 -880 0 1 {name=l129 lab=vdd}
T {M30a 1/0.15 nf=1
clkcb = not clkc for the dummies, drawn as two
halves, one on each side of the axis; 2/2 in all
so that clkcb falls with the end of the clkc edge} 5090 -910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -720 0 0 {name=M30b L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 5020 -750 5020 -770 {lab=vdd}
C {lab_pin.sym} 5020 -770 0 1 {name=l130 lab=vdd}
N 4980 -720 4940 -720 {lab=clkc}
C {lab_pin.sym} 4940 -720 0 0 {name=l131 lab=clkc}
N 5020 -690 5020 -670 {lab=clkcb}
C {lab_pin.sym} 5020 -670 0 1 {name=l132 lab=clkcb}
C {lab_pin.sym} 5020 -720 0 1 {name=l133 lab=vdd}
T {M30b 1/0.15 nf=1
the other half of M30a} 5090 -750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -560 0 0 {name=M31a L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 5020 -590 5020 -610 {lab=clkcb}
C {lab_pin.sym} 5020 -610 0 1 {name=l134 lab=clkcb}
N 4980 -560 4940 -560 {lab=clkc}
C {lab_pin.sym} 4940 -560 0 0 {name=l135 lab=clkc}
N 5020 -530 5020 -510 {lab=vss}
C {lab_pin.sym} 5020 -510 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 5020 -560 0 1 {name=l137 lab=vss}
T {M31a 1/0.15 nf=1
pulls clkcb down as clkc rises} 5090 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -400 0 0 {name=M31b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 5020 -430 5020 -450 {lab=clkcb}
C {lab_pin.sym} 5020 -450 0 1 {name=l138 lab=clkcb}
N 4980 -400 4940 -400 {lab=clkc}
C {lab_pin.sym} 4940 -400 0 0 {name=l139 lab=clkc}
N 5020 -370 5020 -350 {lab=vss}
C {lab_pin.sym} 5020 -350 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 5020 -400 0 1 {name=l141 lab=vss}
T {M31b 1/0.15 nf=1
the other half of M31a} 5090 -430 0 0 0.2 0.2 {}
