v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gavit_boot: bootstrapped sampling switch of one side of GAVIT (hand-written).
Input switch: one clock-boosted NMOS (gate g = vin + vdd*Cb/(Cb+Cg)) split into twenty
segments, one per bottom-plate line bpaX/bpbX (9 = dummy, 8 = b8 ... 0 = b0), each W/L in
proportion to the capacitance of its line (units plus estimated wire and switch junctions),
so that every plate tracks vin with one time constant. Top switch: NMOS from top to vcm, boosted
from its own capacitor (gate gt = vcm + vdd*Cbt/(Cbt+Cgt)): at ss, 1.62 V, -40 C a plain NMOS or
PMOS does not conduct at 0.9 V (design review R4). Topology of both boosters: Electronics vol. 9,
article 1100 (2020), section 3.1. phi_s / phi_top high = on.
Stress (design review R5): every 1.8 V device sees |Vgs|, |Vgd|, |Vds| <= vdd in every phase; the
two discharge cascodes, which stand off the boosted gate, are 5 V devices (nfet_g5v0d10v5).} -1200 -1120 0 0 0.3 0.3 {}
C {iopin.sym} -1200 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -1200 -740 0 0 {name=p3 lab=phi_s}
C {ipin.sym} -1200 -710 0 0 {name=p4 lab=phi_top}
C {iopin.sym} -1200 -680 0 0 {name=p5 lab=vin}
C {iopin.sym} -1200 -650 0 0 {name=p6 lab=vcm}
C {iopin.sym} -1200 -620 0 0 {name=p7 lab=top}
C {iopin.sym} -1200 -590 0 0 {name=p8 lab=bpa9}
C {iopin.sym} -1200 -560 0 0 {name=p9 lab=bpa8}
C {iopin.sym} -1200 -530 0 0 {name=p10 lab=bpa7}
C {iopin.sym} -1200 -500 0 0 {name=p11 lab=bpa6}
C {iopin.sym} -1200 -470 0 0 {name=p12 lab=bpa5}
C {iopin.sym} -1200 -440 0 0 {name=p13 lab=bpa4}
C {iopin.sym} -1200 -410 0 0 {name=p14 lab=bpa3}
C {iopin.sym} -1200 -380 0 0 {name=p15 lab=bpa2}
C {iopin.sym} -1200 -350 0 0 {name=p16 lab=bpa1}
C {iopin.sym} -1200 -320 0 0 {name=p17 lab=bpa0}
C {iopin.sym} -1200 -290 0 0 {name=p18 lab=bpb9}
C {iopin.sym} -1200 -260 0 0 {name=p19 lab=bpb8}
C {iopin.sym} -1200 -230 0 0 {name=p20 lab=bpb7}
C {iopin.sym} -1200 -200 0 0 {name=p21 lab=bpb6}
C {iopin.sym} -1200 -170 0 0 {name=p22 lab=bpb5}
C {iopin.sym} -1200 -140 0 0 {name=p23 lab=bpb4}
C {iopin.sym} -1200 -110 0 0 {name=p24 lab=bpb3}
C {iopin.sym} -1200 -80 0 0 {name=p25 lab=bpb2}
C {iopin.sym} -1200 -50 0 0 {name=p26 lab=bpb1}
C {iopin.sym} -1200 -20 0 0 {name=p27 lab=bpb0}
T {---- input switch booster (phi_s) ----} -800 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -700 0 0 {name=MI1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -780 -730 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -820 -700 0 0 {name=l2 lab=phi_s}
C {lab_pin.sym} -780 -670 0 1 {name=l3 lab=phib}
C {lab_pin.sym} -780 -700 0 1 {name=l4 lab=vdd}
T {MI1/MI2 W=2/1 L=0.15: phib inverter; drives M9 (discharge off first when phi_s rises) and MI3/MI4 (about 5 fF)} -740 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 -600 0 0 {name=MI2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -780 -630 0 1 {name=l5 lab=phib}
C {lab_pin.sym} -820 -600 0 0 {name=l6 lab=phi_s}
C {lab_pin.sym} -780 -570 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -780 -600 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -800 -480 0 0 {name=M1 L=0.15 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -780 -510 0 1 {name=l9 lab=cbb}
C {lab_pin.sym} -820 -480 0 0 {name=l10 lab=m1g}
C {lab_pin.sym} -780 -450 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -780 -480 0 1 {name=l12 lab=vss}
T {M1 W=6 nf=2 L=0.15: returns Cb's bottom plate to vss in hold; gate m1g (off only after M3 has lifted g, on only after M9 has discharged g; wide enough that the current which charges g through M3 cannot push cbb below vss)} -740 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -360 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -780 -390 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -820 -360 0 0 {name=l14 lab=g}
C {lab_pin.sym} -780 -330 0 1 {name=l15 lab=cbt}
C {lab_pin.sym} -780 -360 0 1 {name=l16 lab=cbt}
T {M4 W=2 L=0.15: charges Cb's top plate to vdd while g is low; gate on g, n-well on cbt so it is off (Vgs=0) when boosted} -740 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -240 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -780 -270 0 1 {name=l17 lab=cbt}
C {lab_pin.sym} -820 -240 0 0 {name=l18 lab=pg}
C {lab_pin.sym} -780 -210 0 1 {name=l19 lab=g}
C {lab_pin.sym} -780 -240 0 1 {name=l20 lab=cbt}
T {M3 W=2 L=0.15: passes cbt to the switch gate g; about 0.5 ns against the 0.15 pF gate load (10 ns allowed), slow enough that its charging current does not pull cbb below vss} -740 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 -120 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -780 -150 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -820 -120 0 0 {name=l22 lab=phis2}
C {lab_pin.sym} -780 -90 0 1 {name=l23 lab=pg}
C {lab_pin.sym} -780 -120 0 1 {name=l24 lab=vdd}
T {M5 W=1 L=0.15: holds M3's gate at vdd in hold (M3 off); gate phis2, after M9 has let go of g} -740 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -780 -30 0 1 {name=l25 lab=pg}
C {lab_pin.sym} -820 0 0 0 {name=l26 lab=phis2}
C {lab_pin.sym} -780 30 0 1 {name=l27 lab=cbb}
C {lab_pin.sym} -780 0 0 1 {name=l28 lab=vss}
T {M6 W=1 L=0.15: starts M3 by pulling pg to cbb (held at vss by M1) on phis2, after M9 is off} -740 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 120 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -780 90 0 1 {name=l29 lab=pg}
C {lab_pin.sym} -820 120 0 0 {name=l30 lab=g}
C {lab_pin.sym} -780 150 0 1 {name=l31 lab=cbb}
C {lab_pin.sym} -780 120 0 1 {name=l32 lab=vss}
T {M7 W=1 L=0.15: keeps pg = cbb = vin once M6 is cut off above vdd - Vth, so M3 sees Vsg = vdd} -740 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 240 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -780 210 0 1 {name=l33 lab=vin}
C {lab_pin.sym} -820 240 0 0 {name=l34 lab=g}
C {lab_pin.sym} -780 270 0 1 {name=l35 lab=cbb}
C {lab_pin.sym} -780 240 0 1 {name=l36 lab=vss}
T {M8 lvt W=2 L=0.15: connects Cb's bottom plate to vin (boosted like the switch), lifts it within 1 ns} -740 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -800 360 0 0 {name=M2 L=0.5 W=4 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -780 330 0 1 {name=l37 lab=g}
C {lab_pin.sym} -820 360 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -780 390 0 1 {name=l39 lab=xd}
C {lab_pin.sym} -780 360 0 1 {name=l40 lab=vss}
T {M2 5 V W=4 nf=2 L=0.5: discharge cascode; stands off g = vin + vdd (up to 3.9 V), which no 1.8 V device may (R5)} -740 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 480 0 0 {name=M9 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -780 450 0 1 {name=l41 lab=xd}
C {lab_pin.sym} -820 480 0 0 {name=l42 lab=phib}
C {lab_pin.sym} -780 510 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -780 480 0 1 {name=l44 lab=vss}
T {M9 W=4 nf=2 L=0.15: discharges g, and Cb through M3, in hold (switch off within 0.5 ns of phi_s falling, before M1 acts); drain held below vdd - Vth by M2} -740 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 620 0 0 {name=XCB model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} -800 590 0 0 {name=l45 lab=cbt}
C {lab_pin.sym} -800 650 0 0 {name=l46 lab=cbb}
T {Cb MIM 24x24 um (1.2 pF): > 5x the gate load g (segments, M3/M4/M7/M8, M2 junction, wire: about 0.15 pF);
boost vdd*Cb/(Cb+Cg) = 0.88 vdd. Top plate (c0) on cbt, the m3 plate with its substrate load on cbb} -740 600 0 0 0.2 0.2 {}
C {devices/capa.sym} -600 620 0 0 {name=CWG m=1 value=20f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} -600 590 0 0 {name=l47 lab=g}
C {lab_pin.sym} -600 650 0 0 {name=l48 lab=vss}
C {devices/capa.sym} -500 620 0 0 {name=CWT m=1 value=15f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} -500 590 0 0 {name=l49 lab=cbt}
C {lab_pin.sym} -500 650 0 0 {name=l50 lab=vss}
T {CWG 20 fF, CWT 15 fF: ESTIMATED wire loads (g routed to twenty segments; cbt: n-well of M3/M4 and routing), until drawn} -740 680 0 0 0.2 0.2 {}
T {---- input switch segments: lvt NMOS, D = vin, G = g, S = plate line; W/L in proportion to the line's
capacitance (2^k units of 2.65 fF + estimated 5 fF + 0.1 fF/unit wire + rail switch junctions):
b8 725 fF : 53.3 (W=8 nf=2) ... b0 8.6 fF : 0.63 (W=0.42 L=0.67). All together 29 ohm at ss, 1.62 V, -40 C;
lvt because its on-resistance moves only 12 % over vin 0.3-1.5 V (body effect), keeping the t_ap
change far under 0.15 ns. Off leakage only loads the rail switches (the plates are driven in hold).} 0 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -640 0 0 {name=MSA9 L=0.67 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -670 0 1 {name=l51 lab=vin}
C {lab_pin.sym} -20 -640 0 0 {name=l52 lab=g}
C {lab_pin.sym} 20 -610 0 1 {name=l53 lab=bpa9}
C {lab_pin.sym} 20 -640 0 1 {name=l54 lab=vss}
T {dummy a: W=0.42 L=0.67 (1 unit line)} 60 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -520 0 0 {name=MSA8 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -550 0 1 {name=l55 lab=vin}
C {lab_pin.sym} -20 -520 0 0 {name=l56 lab=g}
C {lab_pin.sym} 20 -490 0 1 {name=l57 lab=bpa8}
C {lab_pin.sym} 20 -520 0 1 {name=l58 lab=vss}
T {b8 a: W=8 nf=2 L=0.15 (256 units)} 60 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=MSA7 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -430 0 1 {name=l59 lab=vin}
C {lab_pin.sym} -20 -400 0 0 {name=l60 lab=g}
C {lab_pin.sym} 20 -370 0 1 {name=l61 lab=bpa7}
C {lab_pin.sym} 20 -400 0 1 {name=l62 lab=vss}
T {b7 a: W=4 L=0.15 (128 units)} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -280 0 0 {name=MSA6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -310 0 1 {name=l63 lab=vin}
C {lab_pin.sym} -20 -280 0 0 {name=l64 lab=g}
C {lab_pin.sym} 20 -250 0 1 {name=l65 lab=bpa6}
C {lab_pin.sym} 20 -280 0 1 {name=l66 lab=vss}
T {b6 a: W=2 L=0.15 (64 units)} 60 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -160 0 0 {name=MSA5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -190 0 1 {name=l67 lab=vin}
C {lab_pin.sym} -20 -160 0 0 {name=l68 lab=g}
C {lab_pin.sym} 20 -130 0 1 {name=l69 lab=bpa5}
C {lab_pin.sym} 20 -160 0 1 {name=l70 lab=vss}
T {b5 a: W=1 L=0.15 (32 units)} 60 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -40 0 0 {name=MSA4 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -70 0 1 {name=l71 lab=vin}
C {lab_pin.sym} -20 -40 0 0 {name=l72 lab=g}
C {lab_pin.sym} 20 -10 0 1 {name=l73 lab=bpa4}
C {lab_pin.sym} 20 -40 0 1 {name=l74 lab=vss}
T {b4 a: W=0.55 L=0.15 (16 units)} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 80 0 0 {name=MSA3 L=0.2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 50 0 1 {name=l75 lab=vin}
C {lab_pin.sym} -20 80 0 0 {name=l76 lab=g}
C {lab_pin.sym} 20 110 0 1 {name=l77 lab=bpa3}
C {lab_pin.sym} 20 80 0 1 {name=l78 lab=vss}
T {b3 a: W=0.42 L=0.2 (8 units)} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MSA2 L=0.34 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l79 lab=vin}
C {lab_pin.sym} -20 200 0 0 {name=l80 lab=g}
C {lab_pin.sym} 20 230 0 1 {name=l81 lab=bpa2}
C {lab_pin.sym} 20 200 0 1 {name=l82 lab=vss}
T {b2 a: W=0.42 L=0.34 (4 units)} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MSA1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=l83 lab=vin}
C {lab_pin.sym} -20 320 0 0 {name=l84 lab=g}
C {lab_pin.sym} 20 350 0 1 {name=l85 lab=bpa1}
C {lab_pin.sym} 20 320 0 1 {name=l86 lab=vss}
T {b1 a: W=0.42 L=0.5 (2 units)} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=MSA0 L=0.67 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 410 0 1 {name=l87 lab=vin}
C {lab_pin.sym} -20 440 0 0 {name=l88 lab=g}
C {lab_pin.sym} 20 470 0 1 {name=l89 lab=bpa0}
C {lab_pin.sym} 20 440 0 1 {name=l90 lab=vss}
T {b0 a: W=0.42 L=0.67 (1 unit)} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -640 0 0 {name=MSB9 L=0.67 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -670 0 1 {name=l91 lab=vin}
C {lab_pin.sym} 380 -640 0 0 {name=l92 lab=g}
C {lab_pin.sym} 420 -610 0 1 {name=l93 lab=bpb9}
C {lab_pin.sym} 420 -640 0 1 {name=l94 lab=vss}
T {dummy b: W=0.42 L=0.67 (1 unit)} 460 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -520 0 0 {name=MSB8 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -550 0 1 {name=l95 lab=vin}
C {lab_pin.sym} 380 -520 0 0 {name=l96 lab=g}
C {lab_pin.sym} 420 -490 0 1 {name=l97 lab=bpb8}
C {lab_pin.sym} 420 -520 0 1 {name=l98 lab=vss}
T {b8 b: W=8 nf=2 L=0.15 (256 units)} 460 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -400 0 0 {name=MSB7 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -430 0 1 {name=l99 lab=vin}
C {lab_pin.sym} 380 -400 0 0 {name=l100 lab=g}
C {lab_pin.sym} 420 -370 0 1 {name=l101 lab=bpb7}
C {lab_pin.sym} 420 -400 0 1 {name=l102 lab=vss}
T {b7 b: W=4 L=0.15 (128 units)} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -280 0 0 {name=MSB6 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -310 0 1 {name=l103 lab=vin}
C {lab_pin.sym} 380 -280 0 0 {name=l104 lab=g}
C {lab_pin.sym} 420 -250 0 1 {name=l105 lab=bpb6}
C {lab_pin.sym} 420 -280 0 1 {name=l106 lab=vss}
T {b6 b: W=2 L=0.15 (64 units)} 460 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -160 0 0 {name=MSB5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -190 0 1 {name=l107 lab=vin}
C {lab_pin.sym} 380 -160 0 0 {name=l108 lab=g}
C {lab_pin.sym} 420 -130 0 1 {name=l109 lab=bpb5}
C {lab_pin.sym} 420 -160 0 1 {name=l110 lab=vss}
T {b5 b: W=1 L=0.15 (32 units)} 460 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -40 0 0 {name=MSB4 L=0.15 W=0.55 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -70 0 1 {name=l111 lab=vin}
C {lab_pin.sym} 380 -40 0 0 {name=l112 lab=g}
C {lab_pin.sym} 420 -10 0 1 {name=l113 lab=bpb4}
C {lab_pin.sym} 420 -40 0 1 {name=l114 lab=vss}
T {b4 b: W=0.55 L=0.15 (16 units)} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 80 0 0 {name=MSB3 L=0.2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 50 0 1 {name=l115 lab=vin}
C {lab_pin.sym} 380 80 0 0 {name=l116 lab=g}
C {lab_pin.sym} 420 110 0 1 {name=l117 lab=bpb3}
C {lab_pin.sym} 420 80 0 1 {name=l118 lab=vss}
T {b3 b: W=0.42 L=0.2 (8 units)} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MSB2 L=0.34 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 1 {name=l119 lab=vin}
C {lab_pin.sym} 380 200 0 0 {name=l120 lab=g}
C {lab_pin.sym} 420 230 0 1 {name=l121 lab=bpb2}
C {lab_pin.sym} 420 200 0 1 {name=l122 lab=vss}
T {b2 b: W=0.42 L=0.34 (4 units)} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 320 0 0 {name=MSB1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 290 0 1 {name=l123 lab=vin}
C {lab_pin.sym} 380 320 0 0 {name=l124 lab=g}
C {lab_pin.sym} 420 350 0 1 {name=l125 lab=bpb1}
C {lab_pin.sym} 420 320 0 1 {name=l126 lab=vss}
T {b1 b: W=0.42 L=0.5 (2 units)} 460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 440 0 0 {name=MSB0 L=0.67 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 410 0 1 {name=l127 lab=vin}
C {lab_pin.sym} 380 440 0 0 {name=l128 lab=g}
C {lab_pin.sym} 420 470 0 1 {name=l129 lab=bpb0}
C {lab_pin.sym} 420 440 0 1 {name=l130 lab=vss}
T {b0 b: W=0.42 L=0.67 (1 unit)} 460 420 0 0 0.2 0.2 {}
T {---- top switch and its booster (phi_top) ----} 900 -820 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -700 0 0 {name=MT L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -730 0 1 {name=l131 lab=top}
C {lab_pin.sym} 880 -700 0 0 {name=l132 lab=gt}
C {lab_pin.sym} 920 -670 0 1 {name=l133 lab=vcm}
C {lab_pin.sym} 920 -700 0 1 {name=l134 lab=vss}
T {MT W=16 nf=4 L=0.15: top plate to vcm, about 75 ohm at ss, 1.62 V, -40 C (budget 200); regular Vt, not lvt,
because the top plate holds the sample: its off leakage at 125 C stays under 1 nA} 960 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -580 0 0 {name=MTI1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -610 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 880 -580 0 0 {name=l136 lab=phi_top}
C {lab_pin.sym} 920 -550 0 1 {name=l137 lab=phitb}
C {lab_pin.sym} 920 -580 0 1 {name=l138 lab=vdd}
T {MTI1/MTI2 W=1/0.5 L=0.15: phitb inverter; drives MT9 and MTI3/MTI4 only} 960 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -460 0 0 {name=MTI2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -490 0 1 {name=l139 lab=phitb}
C {lab_pin.sym} 880 -460 0 0 {name=l140 lab=phi_top}
C {lab_pin.sym} 920 -430 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 920 -460 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -340 0 0 {name=MT1 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -370 0 1 {name=l143 lab=cbbt}
C {lab_pin.sym} 880 -340 0 0 {name=l144 lab=mt1g}
C {lab_pin.sym} 920 -310 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 920 -340 0 1 {name=l146 lab=vss}
T {MT1 W=3: Cbt bottom plate to vss in hold; gate mt1g (late off, late on, as M1)} 960 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -220 0 0 {name=MT4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -250 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 880 -220 0 0 {name=l148 lab=gt}
C {lab_pin.sym} 920 -190 0 1 {name=l149 lab=cbtt}
C {lab_pin.sym} 920 -220 0 1 {name=l150 lab=cbtt}
T {MT4 W=1: charges Cbt top plate to vdd while gt is low; n-well on cbtt} 960 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MT3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -130 0 1 {name=l151 lab=cbtt}
C {lab_pin.sym} 880 -100 0 0 {name=l152 lab=pgt}
C {lab_pin.sym} 920 -70 0 1 {name=l153 lab=gt}
C {lab_pin.sym} 920 -100 0 1 {name=l154 lab=cbtt}
T {MT3 W=1: passes cbtt to gt (50 fF gate load) in about 0.3 ns} 960 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 20 0 0 {name=MT5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -10 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 880 20 0 0 {name=l156 lab=phits2}
C {lab_pin.sym} 920 50 0 1 {name=l157 lab=pgt}
C {lab_pin.sym} 920 20 0 1 {name=l158 lab=vdd}
T {MT5 W=1: MT3 off in hold; gate phits2} 960 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 140 0 0 {name=MT6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 110 0 1 {name=l159 lab=pgt}
C {lab_pin.sym} 880 140 0 0 {name=l160 lab=phits2}
C {lab_pin.sym} 920 170 0 1 {name=l161 lab=cbbt}
C {lab_pin.sym} 920 140 0 1 {name=l162 lab=vss}
T {MT6 W=1: starts MT3 on phits2, after MT9 is off} 960 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MT7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 230 0 1 {name=l163 lab=pgt}
C {lab_pin.sym} 880 260 0 0 {name=l164 lab=gt}
C {lab_pin.sym} 920 290 0 1 {name=l165 lab=cbbt}
C {lab_pin.sym} 920 260 0 1 {name=l166 lab=vss}
T {MT7 W=1: keeps pgt = cbbt = vcm (MT3 at Vsg = vdd)} 960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 380 0 0 {name=MT8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 350 0 1 {name=l167 lab=vcm}
C {lab_pin.sym} 880 380 0 0 {name=l168 lab=gt}
C {lab_pin.sym} 920 410 0 1 {name=l169 lab=cbbt}
C {lab_pin.sym} 920 380 0 1 {name=l170 lab=vss}
T {MT8 W=1: lifts Cbt's bottom plate to vcm, so gt = vcm + vdd*Cbt/(Cbt+Cgt)} 960 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 500 0 0 {name=MT2 L=0.5 W=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 470 0 1 {name=l171 lab=gt}
C {lab_pin.sym} 880 500 0 0 {name=l172 lab=vdd}
C {lab_pin.sym} 920 530 0 1 {name=l173 lab=xdt}
C {lab_pin.sym} 920 500 0 1 {name=l174 lab=vss}
T {MT2 5 V W=2 L=0.5: discharge cascode, stands off gt = vcm + vdd (R5)} 960 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 620 0 0 {name=MT9 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 590 0 1 {name=l175 lab=xdt}
C {lab_pin.sym} 880 620 0 0 {name=l176 lab=phitb}
C {lab_pin.sym} 920 650 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 920 620 0 1 {name=l178 lab=vss}
T {MT9 W=2: turns MT off within 0.5 ns of phi_top falling, before phi_s falls (bottom-plate sampling)} 960 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 760 0 0 {name=XCBT model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 730 0 0 {name=l179 lab=cbtt}
C {lab_pin.sym} 900 790 0 0 {name=l180 lab=cbbt}
T {Cbt MIM 14x14 um (0.4 pF): about 8x the gate load gt (MT 16 um, MT3/MT4/MT7/MT8, MT2 junction, wire: 50 fF)} 960 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 880 0 0 {name=CWGT m=1 value=5f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1100 850 0 0 {name=l181 lab=gt}
C {lab_pin.sym} 1100 910 0 0 {name=l182 lab=vss}
C {devices/capa.sym} 1200 880 0 0 {name=CWTT m=1 value=10f footprint=1206 device="estimated wire load"}
C {lab_pin.sym} 1200 850 0 0 {name=l183 lab=cbtt}
C {lab_pin.sym} 1200 910 0 0 {name=l184 lab=vss}
T {CWGT 5 fF, CWTT 10 fF: ESTIMATED wire and n-well loads, until drawn} 960 940 0 0 0.2 0.2 {}
T {---- input booster sequencing: phis2 = phi delayed two inverters (M5/M6 act after the discharge is off); m1g = phi_s delayed five inverters, inverted: the bottom-plate clamp M1 acts only after the boost transistor (on) or the discharge (off) has acted ----} -1300 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 1000 0 0 {name=MI3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1280 970 0 1 {name=l301 lab=vdd}
C {lab_pin.sym} -1320 1000 0 1 {name=l302 lab=phib}
C {lab_pin.sym} -1280 1030 0 1 {name=l303 lab=phis2}
C {lab_pin.sym} -1280 1000 0 1 {name=l304 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1150 1000 0 0 {name=MI4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1130 970 0 1 {name=l305 lab=phis2}
C {lab_pin.sym} -1170 1000 0 1 {name=l306 lab=phib}
C {lab_pin.sym} -1130 1030 0 1 {name=l307 lab=vss}
C {lab_pin.sym} -1130 1000 0 1 {name=l308 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1000 1000 0 0 {name=MI5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -980 970 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} -1020 1000 0 1 {name=l310 lab=phis2}
C {lab_pin.sym} -980 1030 0 1 {name=l311 lab=phib3}
C {lab_pin.sym} -980 1000 0 1 {name=l312 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -850 1000 0 0 {name=MI6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -830 970 0 1 {name=l313 lab=phib3}
C {lab_pin.sym} -870 1000 0 1 {name=l314 lab=phis2}
C {lab_pin.sym} -830 1030 0 1 {name=l315 lab=vss}
C {lab_pin.sym} -830 1000 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -700 1000 0 0 {name=MI7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -680 970 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} -720 1000 0 1 {name=l318 lab=phib3}
C {lab_pin.sym} -680 1030 0 1 {name=l319 lab=phis4}
C {lab_pin.sym} -680 1000 0 1 {name=l320 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -550 1000 0 0 {name=MI8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -530 970 0 1 {name=l321 lab=phis4}
C {lab_pin.sym} -570 1000 0 1 {name=l322 lab=phib3}
C {lab_pin.sym} -530 1030 0 1 {name=l323 lab=vss}
C {lab_pin.sym} -530 1000 0 1 {name=l324 lab=vss}
T {MI3/MI4 W=1/0.5: phis2 drives the gates of two switches. MI5-MI8 W=0.42 L=0.15 with XCD1/XCD2: delay stages, about 0.5 ns each at tt.
Minimum length, not long and weak: an L=1 stage's 3.7 fF of channel coupled each input edge into an output that only
a 3.7 fF gate loaded (phib3 kicked to -0.46 V, 2.44 V across MI7 at ff); here the delay is the 40 fF MIM load, which takes
about 0.4 fF of Miller charge, and the next stage sees a slow edge.} -1300 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 1400 0 0 {name=XCD1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} -1000 1370 0 0 {name=l517 lab=phib3}
C {lab_pin.sym} -1000 1430 0 0 {name=l518 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -850 1400 0 0 {name=XCD2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} -850 1370 0 0 {name=l519 lab=phis4}
C {lab_pin.sym} -850 1430 0 0 {name=l520 lab=vss}
T {XCD1/XCD2 MIM 4x4 um (40 fF): the delay of MI5-MI8 (charged by 0.42 um devices); 100x the Miller charge of a stage} -1000 1460 0 0 0.2 0.2 {}
T {---- top booster sequencing: phits2 = phi delayed two inverters (M5/M6 act after the discharge is off); mt1g = phi_top delayed five inverters, inverted: the bottom-plate clamp MT1 acts only after MT3 (on) or the discharge (off) has acted ----} 600 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MTI3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 970 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 580 1000 0 1 {name=l342 lab=phitb}
C {lab_pin.sym} 620 1030 0 1 {name=l343 lab=phits2}
C {lab_pin.sym} 620 1000 0 1 {name=l344 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 1000 0 0 {name=MTI4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 970 0 1 {name=l345 lab=phits2}
C {lab_pin.sym} 730 1000 0 1 {name=l346 lab=phitb}
C {lab_pin.sym} 770 1030 0 1 {name=l347 lab=vss}
C {lab_pin.sym} 770 1000 0 1 {name=l348 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1000 0 0 {name=MTI5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 970 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 880 1000 0 1 {name=l350 lab=phits2}
C {lab_pin.sym} 920 1030 0 1 {name=l351 lab=phitb3}
C {lab_pin.sym} 920 1000 0 1 {name=l352 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1050 1000 0 0 {name=MTI6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1070 970 0 1 {name=l353 lab=phitb3}
C {lab_pin.sym} 1030 1000 0 1 {name=l354 lab=phits2}
C {lab_pin.sym} 1070 1030 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 1070 1000 0 1 {name=l356 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MTI7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 970 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} 1180 1000 0 1 {name=l358 lab=phitb3}
C {lab_pin.sym} 1220 1030 0 1 {name=l359 lab=phits4}
C {lab_pin.sym} 1220 1000 0 1 {name=l360 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1000 0 0 {name=MTI8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1370 970 0 1 {name=l361 lab=phits4}
C {lab_pin.sym} 1330 1000 0 1 {name=l362 lab=phitb3}
C {lab_pin.sym} 1370 1030 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 1370 1000 0 1 {name=l364 lab=vss}
T {MTI3/MTI4 W=1/0.5: phits2 drives the gates of two switches. MTI5-MTI8 W=0.42 L=0.15 with XCD3/XCD4: delay stages, about 0.5 ns each
at tt; minimum length with a MIM load for the same reason as MI5-MI8 (a Miller kick of about 1 %, not 25 %).} 600 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1400 0 0 {name=XCD3 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l521 lab=phitb3}
C {lab_pin.sym} 900 1430 0 0 {name=l522 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 1400 0 0 {name=XCD4 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 1370 0 0 {name=l523 lab=phits4}
C {lab_pin.sym} 1050 1430 0 0 {name=l524 lab=vss}
T {XCD3/XCD4 MIM 4x4 um (40 fF): the delay of MTI5-MTI8} 900 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1300 1200 0 0 {name=MI9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1280 1170 0 1 {name=l501 lab=vdd}
C {lab_pin.sym} -1320 1200 0 1 {name=l502 lab=phis4}
C {lab_pin.sym} -1280 1230 0 1 {name=l503 lab=m1g}
C {lab_pin.sym} -1280 1200 0 1 {name=l504 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1150 1200 0 0 {name=MI10 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -1130 1170 0 1 {name=l505 lab=m1g}
C {lab_pin.sym} -1170 1200 0 1 {name=l506 lab=phis4}
C {lab_pin.sym} -1130 1230 0 1 {name=l507 lab=vss}
C {lab_pin.sym} -1130 1200 0 1 {name=l508 lab=vss}
T {MI9/MI10 W=1/0.5: m1g = phi delayed five inverters, inverted: the bottom-plate clamp lets go after the boost transistor is on and returns only after the discharge has taken the switch gate down (no terminal pair above vdd)} -1300 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MTI9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1170 0 1 {name=l509 lab=vdd}
C {lab_pin.sym} 580 1200 0 1 {name=l510 lab=phits4}
C {lab_pin.sym} 620 1230 0 1 {name=l511 lab=mt1g}
C {lab_pin.sym} 620 1200 0 1 {name=l512 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 1200 0 0 {name=MTI10 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 1170 0 1 {name=l513 lab=mt1g}
C {lab_pin.sym} 730 1200 0 1 {name=l514 lab=phits4}
C {lab_pin.sym} 770 1230 0 1 {name=l515 lab=vss}
C {lab_pin.sym} 770 1200 0 1 {name=l516 lab=vss}
T {MTI9/MTI10 W=1/0.5: mt1g = phi delayed five inverters, inverted: the bottom-plate clamp lets go after the boost transistor is on and returns only after the discharge has taken the switch gate down (no terminal pair above vdd)} 600 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1000 1560 0 0 {name=XCP1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} -1000 1530 0 0 {name=l601 lab=pg}
C {lab_pin.sym} -1000 1590 0 0 {name=l602 lab=cbb}
C {sky130_fd_pr/cap_mim_m3_1.sym} -850 1560 0 0 {name=XCP2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} -850 1530 0 0 {name=l603 lab=phis2}
C {lab_pin.sym} -850 1590 0 0 {name=l604 lab=vss}
T {XCP1 MIM 4x4 um (40 fF) from M3's gate pg to cbb, XCP2 40 fF on phis2: each edge of phis2 (and of phib before it) reaches pg and phis2
through 1 um of gate-drain overlap; with only about 5 fF on the node that put it 0.08-0.10 V past vdd, more than the 1.98 V rule
leaves at vdd = 1.98 V (design review R5). Both take about 0.2 ns more of the gate's rise (budget 10 ns).} -1000 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1560 0 0 {name=XCP3 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1530 0 0 {name=l605 lab=pgt}
C {lab_pin.sym} 900 1590 0 0 {name=l606 lab=cbbt}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 1560 0 0 {name=XCP4 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 1530 0 0 {name=l607 lab=phits2}
C {lab_pin.sym} 1050 1590 0 0 {name=l608 lab=vss}
T {XCP3/XCP4 MIM 4x4 um (40 fF) on pgt (to cbbt) and phits2: as XCP1/XCP2} 900 1620 0 0 0.2 0.2 {}
