v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gavit_ready: ready detector, current-starved delay cell and clkc generator (sky130A 1.8 V devices)} -600 -700 0 0 0.5 0.5 {}
T {nand = NAND(outp, outn), skewed low; ready = nand through four inverters.
start = NOR(clks, NOR(nand, F)); the latch F is set by clks and cleared by dl2, a buffered dl.
Delay cell: x is held at vdd while start = 0; while start = 1 the mirrored ibias discharges x, and dl
rises once x passes the threshold inverter. speed = 0, latched while clks is high, joins five more units to x.
clkc = !dl & !F & !stop. stop takes eoc when dl2 rises, so after the tenth decision clkc falls only
at the end of the tenth window; clks clears it.
NAND and clkc sequence after "A Study of SAR ADC and Implementation of 10-bit Asynchronous Design",
sections 5.3 and 5.4.} -600 -640 0 0 0.3 0.3 {}
C {iopin.sym} -560 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -560 80 0 0 {name=p3 lab=outp}
C {ipin.sym} -560 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -560 160 0 0 {name=p5 lab=clks}
C {ipin.sym} -560 200 0 0 {name=p6 lab=eoc}
C {ipin.sym} -560 240 0 0 {name=p7 lab=speed}
C {ipin.sym} -560 280 0 0 {name=p8 lab=ibias}
C {opin.sym} -560 320 0 0 {name=p9 lab=ready}
C {opin.sym} -560 360 0 0 {name=p10 lab=clkc}

T {SKEWED NAND} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA1 W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPA2 W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 280 0 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=outn}
N 20 30 20 80 {lab=nand}
N 280 30 280 80 {lab=nand}
N 20 80 150 80 {lab=nand}
N 150 80 280 80 {lab=nand}
N 150 80 150 130 {lab=nand}
C {lab_pin.sym} 280 80 0 1 {name=l7 lab=nand}
C {sky130_fd_pr/nfet_01v8.sym} 130 160 0 0 {name=MNA1 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 110 160 0 0 {name=l8 lab=outp}
C {lab_pin.sym} 150 160 0 1 {name=l9 lab=vss}
N 150 190 150 270 {lab=na}
C {lab_pin.sym} 150 190 0 1 {name=l10 lab=na}
C {sky130_fd_pr/nfet_01v8.sym} 130 300 0 0 {name=MNA2 W=2 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 110 300 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 150 300 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 150 330 0 1 {name=l13 lab=vss}
T {MPA1, MPA2 W=0.42 L=0.5 nf=1: weak pull-ups, so nand fires only once
the falling output is past mid-rail (report cited above, section 5.3)
MNA1, MNA2 W=2 L=0.15 nf=1: wide series pull-down against the weak
pull-up; switching point 0.64 V at tt, 0.61 V at slow} 340 120 0 0 0.2 0.2 {}

T {READY DELAY CHAIN} 0 440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 560 0 0 {name=MPR1 W=0.42 L=0.6 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNR1 W=0.42 L=0.6 nf=1 model=nfet_01v8 spiceprefix=X}
N -20 560 -20 630 {lab=nand}
N -20 630 -20 700 {lab=nand}
C {lab_pin.sym} -20 630 0 0 {name=l14 lab=nand}
N 20 590 20 630 {lab=r1}
N 20 630 20 670 {lab=r1}
N 20 630 180 630 {lab=r1}
C {lab_pin.sym} 20 530 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 560 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 730 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 560 0 0 {name=MPR2 W=0.42 L=0.6 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MNR2 W=0.42 L=0.6 nf=1 model=nfet_01v8 spiceprefix=X}
N 180 560 180 630 {lab=r1}
C {lab_pin.sym} 180 630 0 0 {name=l19 lab=r1}
N 180 630 180 700 {lab=r1}
N 220 590 220 630 {lab=r2}
N 220 630 220 670 {lab=r2}
N 220 630 380 630 {lab=r2}
C {lab_pin.sym} 220 530 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 220 560 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 220 700 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 220 730 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 560 0 0 {name=MPR3 W=0.42 L=0.6 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MNR3 W=0.42 L=0.6 nf=1 model=nfet_01v8 spiceprefix=X}
N 380 560 380 630 {lab=r2}
C {lab_pin.sym} 380 630 0 0 {name=l24 lab=r2}
N 380 630 380 700 {lab=r2}
N 420 590 420 630 {lab=r3}
N 420 630 420 670 {lab=r3}
N 420 630 580 630 {lab=r3}
C {lab_pin.sym} 420 530 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 420 560 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 420 700 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 420 730 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 560 0 0 {name=MPR4 W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MNR4 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
N 580 560 580 630 {lab=r3}
C {lab_pin.sym} 580 630 0 0 {name=l29 lab=r3}
N 580 630 580 700 {lab=r3}
N 620 590 620 630 {lab=ready}
N 620 630 620 670 {lab=ready}
C {lab_pin.sym} 620 630 0 1 {name=l30 lab=ready}
C {lab_pin.sym} 620 530 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 620 560 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 620 700 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 620 730 0 1 {name=l34 lab=vss}
T {MPR1-MPR3, MNR1-MNR3 W=0.42 L=0.6 nf=1: delay inverters; nand to ready 0.79 ns at fast
(at least 0.5 ns, so dec has settled at the register, design review R3), 1.74 ns at slow (extracted layout)
MPR4 W=1, MNR4 W=0.5, L=0.15 nf=1: ready driver, a sharp edge into the logic's clock buffer} 0 780 0 0 0.2 0.2 {}

T {START AND F LATCH} 1300 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPN1 W=1.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l37 lab=nand}
N 1320 30 1320 70 {lab=n1a}
C {lab_pin.sym} 1320 70 0 1 {name=l38 lab=n1a}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=MPN2 W=1.5 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 100 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1280 100 0 0 {name=l40 lab=F}
N 1320 130 1320 160 {lab=n1}
N 1320 160 1320 190 {lab=n1}
N 1320 160 1480 160 {lab=n1}
N 1480 160 1480 190 {lab=n1}
C {lab_pin.sym} 1480 160 0 1 {name=l41 lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 1300 220 0 0 {name=MNN1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 220 0 0 {name=l42 lab=nand}
C {lab_pin.sym} 1320 220 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1320 250 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 220 0 0 {name=MNN2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 220 0 0 {name=l45 lab=F}
C {lab_pin.sym} 1480 220 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1480 250 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MPS1 W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1720 0 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l50 lab=clks}
N 1720 30 1720 70 {lab=sta}
C {lab_pin.sym} 1720 70 0 1 {name=l51 lab=sta}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=MPS2 W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 100 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1680 100 0 0 {name=l53 lab=n1}
N 1720 130 1720 160 {lab=start}
N 1720 160 1720 190 {lab=start}
N 1720 160 1880 160 {lab=start}
N 1880 160 1880 190 {lab=start}
C {lab_pin.sym} 1880 160 0 1 {name=l54 lab=start}
C {sky130_fd_pr/nfet_01v8.sym} 1700 220 0 0 {name=MNS1 W=0.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 220 0 0 {name=l55 lab=clks}
C {lab_pin.sym} 1720 220 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1720 250 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1860 220 0 0 {name=MNS2 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 220 0 0 {name=l58 lab=n1}
C {lab_pin.sym} 1880 220 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1880 250 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 420 0 0 {name=MPF1 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 390 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1320 420 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 1280 420 0 0 {name=l63 lab=dl2}
N 1320 450 1320 490 {lab=fa}
C {lab_pin.sym} 1320 490 0 1 {name=l64 lab=fa}
C {sky130_fd_pr/pfet_01v8.sym} 1300 520 0 0 {name=MPF2 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 520 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1280 520 0 0 {name=l66 lab=Fb}
N 1320 550 1320 580 {lab=F}
N 1320 580 1320 610 {lab=F}
N 1320 580 1480 580 {lab=F}
N 1480 580 1480 610 {lab=F}
C {lab_pin.sym} 1480 580 0 1 {name=l67 lab=F}
C {sky130_fd_pr/nfet_01v8.sym} 1300 640 0 0 {name=MNF1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 640 0 0 {name=l68 lab=dl2}
C {lab_pin.sym} 1320 640 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1320 670 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 640 0 0 {name=MNF2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 640 0 0 {name=l71 lab=Fb}
C {lab_pin.sym} 1480 640 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 1480 670 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 420 0 0 {name=MPF3 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 390 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 1720 420 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1680 420 0 0 {name=l76 lab=clks}
N 1720 450 1720 490 {lab=fba}
C {lab_pin.sym} 1720 490 0 1 {name=l77 lab=fba}
C {sky130_fd_pr/pfet_01v8.sym} 1700 520 0 0 {name=MPF4 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 520 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1680 520 0 0 {name=l79 lab=F}
N 1720 550 1720 580 {lab=Fb}
N 1720 580 1720 610 {lab=Fb}
N 1720 580 1880 580 {lab=Fb}
N 1880 580 1880 610 {lab=Fb}
C {lab_pin.sym} 1880 580 0 1 {name=l80 lab=Fb}
C {sky130_fd_pr/nfet_01v8.sym} 1700 640 0 0 {name=MNF3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 640 0 0 {name=l81 lab=clks}
C {lab_pin.sym} 1720 640 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1720 670 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1860 640 0 0 {name=MNF4 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 640 0 0 {name=l84 lab=F}
C {lab_pin.sym} 1880 640 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1880 670 0 1 {name=l86 lab=vss}
T {MPN1, MPN2 W=1.5, MNN1, MNN2 W=0.42, L=0.15 nf=1: n1 = NOR(nand, F); the series pull-up's rise starts the rearm
MPS1, MPS2 W=2, MNS1 W=0.5, MNS2 W=1, L=0.15 nf=1: start = NOR(clks, n1); it drives MRS, MRY, MFS and the steering
enable, and MNS2 pulls it down at the rearm
MPF1-MPF4 W=0.84, MNF1-MNF4 W=0.42, L=0.15 nf=1: F latch, minimum logic. F = NOR(dl, Fb), Fb = NOR(clks, F):
clks high sets F, so the first window runs from clks falling; the first dl clears it} 1300 720 0 0 0.2 0.2 {}

T {BIAS MIRROR AND STEERING} 2300 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MB0 W=1 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
N 2280 200 2280 140 {lab=ibias}
N 2280 140 2320 140 {lab=ibias}
N 2320 140 2320 170 {lab=ibias}
C {lab_pin.sym} 2280 140 0 0 {name=l87 lab=ibias}
C {lab_pin.sym} 2320 200 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 2320 230 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=MB1 W=1 L=4 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 200 0 0 {name=l90 lab=ibias}
C {lab_pin.sym} 2520 200 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2520 230 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 60 0 0 {name=MSW W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l93 lab=x}
C {lab_pin.sym} 2480 60 0 0 {name=l94 lab=en}
C {lab_pin.sym} 2520 60 0 1 {name=l95 lab=vss}
N 2520 90 2520 130 {lab=m}
N 2520 130 2520 170 {lab=m}
N 2520 130 2720 130 {lab=m}
N 2720 130 2720 90 {lab=m}
C {lab_pin.sym} 2620 130 0 1 {name=l96 lab=m}
C {sky130_fd_pr/nfet_01v8.sym} 2700 60 0 0 {name=MSD W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 30 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 2680 60 0 0 {name=l98 lab=enb}
C {lab_pin.sym} 2720 60 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 440 0 0 {name=MPEN1 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 410 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 2320 440 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2280 440 0 0 {name=l102 lab=start}
C {sky130_fd_pr/pfet_01v8.sym} 2460 440 0 0 {name=MPEN2 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 410 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 2480 440 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 2440 440 0 0 {name=l105 lab=dlb}
N 2320 470 2320 510 {lab=enb}
N 2480 470 2480 510 {lab=enb}
N 2320 510 2400 510 {lab=enb}
N 2400 510 2480 510 {lab=enb}
N 2400 510 2400 550 {lab=enb}
C {lab_pin.sym} 2480 510 0 1 {name=l106 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 2380 580 0 0 {name=MNEN1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 580 0 0 {name=l107 lab=start}
C {lab_pin.sym} 2400 580 0 1 {name=l108 lab=vss}
N 2400 610 2400 670 {lab=ena}
C {lab_pin.sym} 2400 670 0 1 {name=l109 lab=ena}
C {sky130_fd_pr/nfet_01v8.sym} 2380 700 0 0 {name=MNEN2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 700 0 0 {name=l110 lab=dlb}
C {lab_pin.sym} 2400 700 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2400 730 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 460 0 0 {name=MPEN3 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 600 0 0 {name=MNEN3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
N 2680 460 2680 530 {lab=enb}
N 2680 530 2680 600 {lab=enb}
C {lab_pin.sym} 2680 530 0 0 {name=l113 lab=enb}
N 2720 490 2720 530 {lab=en}
N 2720 530 2720 570 {lab=en}
C {lab_pin.sym} 2720 530 0 1 {name=l114 lab=en}
C {lab_pin.sym} 2720 430 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 2720 460 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 2720 600 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2720 630 0 1 {name=l118 lab=vss}
T {MB0 W=1 L=4 nf=1: bias diode taking ibias; L=4 for matching (about 2 % current sigma) and output resistance
MB1 W=1 L=4 nf=1: mirror 1:1 to MB0, the window current
MSW W=0.42 L=0.15 nf=1: steers the mirror current to x while en
MSD W=0.42 L=0.15 nf=1: steers it to vdd otherwise, so MB1 never leaves saturation and never kicks the bias gate
MPEN1, MPEN2, MNEN1, MNEN2 W=0.42 L=0.15 nf=1: enb = NAND(start, dlb), minimum
MPEN3, MNEN3 W=0.42 L=0.15 nf=1: en = !enb, minimum} 2300 800 0 0 0.2 0.2 {}

T {CURRENT-STARVED DELAY CELL} 3300 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=MRS W=2 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 3320 0 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 3280 0 0 0 {name=l121 lab=start}
N 3320 30 3320 100 {lab=x}
N 3320 100 3450 100 {lab=x}
N 3450 100 3450 130 {lab=x}
N 3320 100 3320 210 {lab=x}
C {lab_pin.sym} 3390 100 0 1 {name=l122 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3450 160 0 0 {name=CX model=cap_mim_m3_1 W=1.8 L=1.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 3450 190 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 240 0 0 {name=MFB W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 240 0 0 {name=l124 lab=dl}
C {lab_pin.sym} 3320 240 0 1 {name=l125 lab=vss}
N 3320 270 3320 330 {lab=xf}
C {lab_pin.sym} 3320 330 0 1 {name=l126 lab=xf}
C {sky130_fd_pr/nfet_01v8.sym} 3300 360 0 0 {name=MFS W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 360 0 0 {name=l127 lab=start}
C {lab_pin.sym} 3320 360 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 3320 390 0 1 {name=l129 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3700 100 0 0 {name=MTN W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 70 0 1 {name=l130 lab=x}
C {lab_pin.sym} 3680 100 0 0 {name=l131 lab=spdb}
C {lab_pin.sym} 3720 100 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 100 0 0 {name=MTP W=1 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 70 0 1 {name=l133 lab=x}
C {lab_pin.sym} 3880 100 0 0 {name=l134 lab=sl}
C {lab_pin.sym} 3920 100 0 1 {name=l135 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4100 100 0 0 {name=MPK W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 70 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 4080 100 0 0 {name=l137 lab=spdb}
C {lab_pin.sym} 4120 100 0 1 {name=l138 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4300 100 0 0 {name=MRY W=4 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4320 70 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 4280 100 0 0 {name=l140 lab=start}
C {lab_pin.sym} 4320 100 0 1 {name=l141 lab=vdd}
N 3720 130 3720 180 {lab=y}
N 3920 130 3920 180 {lab=y}
N 4120 130 4120 180 {lab=y}
N 4320 130 4320 180 {lab=y}
N 3720 180 3920 180 {lab=y}
N 3920 180 4000 180 {lab=y}
N 4000 180 4120 180 {lab=y}
N 4120 180 4320 180 {lab=y}
N 4000 180 4000 270 {lab=y}
C {lab_pin.sym} 4320 180 0 1 {name=l142 lab=y}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 300 0 0 {name=CY[4:0] model=cap_mim_m3_1 W=2.8 L=2.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 4000 330 0 1 {name=l143 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4300 260 0 0 {name=MPSP W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4300 400 0 0 {name=MNSP W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
N 4280 260 4280 330 {lab=sn}
N 4280 330 4280 400 {lab=sn}
C {lab_pin.sym} 4280 330 0 0 {name=l144 lab=sn}
N 4320 290 4320 330 {lab=spdb}
N 4320 330 4320 370 {lab=spdb}
C {lab_pin.sym} 4320 330 0 1 {name=l145 lab=spdb}
C {lab_pin.sym} 4320 230 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 4320 260 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 4320 400 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 4320 430 0 1 {name=l149 lab=vss}
T {MRS W=2 L=0.15 nf=1: reset of x, back past the threshold within 1 ns (rearm 1.12 ns at slow, extracted layout)
CX W=L=1.8: timing capacitor, 7.6 fF beside about 9 fF of devices and 6.5 fF of drawn wiring on x; sized on the
extracted layout, where the window is 12.5 ns at fast and 22.7 ns at slow
MFB, MFS W=0.42 L=0.15 nf=1: once dl rises x snaps low (no slow crossing); MFS is off in reset so MRS never fights MFB
MTN, MTP W=1 L=0.15 nf=1: speed gate, a full-swing transmission gate from x to the slow-setting units
MPK W=0.42 L=0.15 nf=1: parks the slow-setting units at vdd when speed = 1
MRY W=4 L=0.15 nf=1: resets the slow-setting units to vdd within 1 ns, not through the speed gate
CY[4:0] W=L=2.8: five slow-setting units of 17 fF (slow-setting window 75 ns at tt, extracted layout)
MPSP, MNSP W=0.42 L=0.15 nf=1: inverter of the latched speed, minimum} 3300 480 0 0 0.2 0.2 {}

T {THRESHOLD INVERTER} 3300 780 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 900 0 0 {name=MPT W=0.42 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1040 0 0 {name=MNT W=0.42 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X}
N 3280 900 3280 970 {lab=x}
N 3280 970 3280 1040 {lab=x}
C {lab_pin.sym} 3280 970 0 0 {name=l150 lab=x}
N 3320 930 3320 970 {lab=dl}
N 3320 970 3320 1010 {lab=dl}
C {lab_pin.sym} 3320 970 0 1 {name=l151 lab=dl}
C {lab_pin.sym} 3320 870 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 3320 900 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 3320 1040 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 3320 1070 0 1 {name=l155 lab=vss}
N 3320 970 3480 970 {lab=dl}
C {sky130_fd_pr/pfet_01v8.sym} 3500 900 0 0 {name=MPD W=1.26 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1040 0 0 {name=MND W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
N 3480 900 3480 970 {lab=dl}
N 3480 970 3480 1040 {lab=dl}
C {lab_pin.sym} 3480 970 0 0 {name=l156 lab=dl}
N 3520 930 3520 970 {lab=dlb}
N 3520 970 3520 1010 {lab=dlb}
C {lab_pin.sym} 3520 970 0 1 {name=l157 lab=dlb}
C {lab_pin.sym} 3520 870 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 3520 900 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 3520 1040 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 3520 1070 0 1 {name=l161 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 900 0 0 {name=MPD2 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1040 0 0 {name=MND2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
N 3680 900 3680 970 {lab=dlb}
N 3680 970 3680 1040 {lab=dlb}
C {lab_pin.sym} 3680 970 0 0 {name=l219 lab=dlb}
N 3720 930 3720 970 {lab=dl2}
N 3720 970 3720 1010 {lab=dl2}
C {lab_pin.sym} 3720 970 0 1 {name=l220 lab=dl2}
C {lab_pin.sym} 3720 870 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 3720 900 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 3720 1040 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 3720 1070 0 1 {name=l224 lab=vss}
N 3520 970 3680 970 {lab=dlb}
T {MPT, MNT W=0.42 L=0.5 nf=1: threshold inverter on x (about 0.6 V); L=0.5 limits its crowbar current while x slews
MPD W=1.26, MND W=0.42, L=0.15 nf=1: dl inverter; dlb's rise is on the rearm path
MPD2 W=0.84, MND2 W=0.42, L=0.15 nf=1: dl2 = !dlb drives the F latch and the stop latch, so the weak threshold
inverter sees only MFB and the dl inverter beside it} 3300 1120 0 0 0.2 0.2 {}

T {CLKC GENERATOR AND END-OF-CONVERSION STOP} 4800 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=MPE1 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 4820 0 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 4780 0 0 0 {name=l164 lab=eoc}
C {sky130_fd_pr/pfet_01v8.sym} 4960 0 0 0 {name=MPE2 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 -30 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 4980 0 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 4940 0 0 0 {name=l167 lab=dl2}
N 4820 30 4820 60 {lab=sa}
N 4980 30 4980 60 {lab=sa}
N 4820 60 4900 60 {lab=sa}
N 4900 60 4980 60 {lab=sa}
N 4900 60 4900 100 {lab=sa}
C {lab_pin.sym} 4900 100 0 1 {name=l168 lab=sa}
C {sky130_fd_pr/pfet_01v8.sym} 4880 130 0 0 {name=MPE3 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 130 0 0 {name=l169 lab=stop}
C {lab_pin.sym} 4900 130 0 1 {name=l170 lab=vdd}
N 4900 160 4900 200 {lab=stopb}
N 4900 200 4900 230 {lab=stopb}
N 4900 200 5080 200 {lab=stopb}
N 5080 200 5080 230 {lab=stopb}
C {lab_pin.sym} 5080 200 0 1 {name=l171 lab=stopb}
C {sky130_fd_pr/nfet_01v8.sym} 4880 260 0 0 {name=MNE1 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 260 0 0 {name=l172 lab=eoc}
C {lab_pin.sym} 4900 260 0 1 {name=l173 lab=vss}
N 4900 290 4900 350 {lab=sb}
C {lab_pin.sym} 4900 350 0 1 {name=l174 lab=sb}
C {sky130_fd_pr/nfet_01v8.sym} 4880 380 0 0 {name=MNE2 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4860 380 0 0 {name=l175 lab=dl2}
C {lab_pin.sym} 4900 380 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 4900 410 0 1 {name=l177 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5060 260 0 0 {name=MNE3 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5040 260 0 0 {name=l178 lab=stop}
C {lab_pin.sym} 5080 260 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 5080 290 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5300 0 0 0 {name=MPE4 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 -30 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 5320 0 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 5280 0 0 0 {name=l183 lab=clks}
N 5320 30 5320 70 {lab=sc}
C {lab_pin.sym} 5320 70 0 1 {name=l184 lab=sc}
C {sky130_fd_pr/pfet_01v8.sym} 5300 100 0 0 {name=MPE5 W=0.84 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 100 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 5280 100 0 0 {name=l186 lab=stopb}
N 5320 130 5320 160 {lab=stop}
N 5320 160 5320 190 {lab=stop}
N 5320 160 5480 160 {lab=stop}
N 5480 160 5480 190 {lab=stop}
C {lab_pin.sym} 5480 160 0 1 {name=l187 lab=stop}
C {sky130_fd_pr/nfet_01v8.sym} 5300 220 0 0 {name=MNE4 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5280 220 0 0 {name=l188 lab=clks}
C {lab_pin.sym} 5320 220 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 5320 250 0 1 {name=l190 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5460 220 0 0 {name=MNE5 W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5440 220 0 0 {name=l191 lab=stopb}
C {lab_pin.sym} 5480 220 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 5480 250 0 1 {name=l193 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4800 540 0 0 {name=MPC1 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 510 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 4820 540 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 4780 540 0 0 {name=l196 lab=dlb}
C {sky130_fd_pr/pfet_01v8.sym} 4960 540 0 0 {name=MPC2 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 510 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 4980 540 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 4940 540 0 0 {name=l199 lab=Fb}
C {sky130_fd_pr/pfet_01v8.sym} 5120 540 0 0 {name=MPC3 W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5140 510 0 1 {name=l200 lab=vdd}
C {lab_pin.sym} 5140 540 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 5100 540 0 0 {name=l202 lab=stopb}
N 4820 570 4820 600 {lab=c1}
N 4980 570 4980 600 {lab=c1}
N 5140 570 5140 600 {lab=c1}
N 4820 600 4980 600 {lab=c1}
N 4980 600 5140 600 {lab=c1}
N 4980 600 4980 650 {lab=c1}
C {lab_pin.sym} 5140 600 0 1 {name=l203 lab=c1}
C {sky130_fd_pr/nfet_01v8.sym} 4960 680 0 0 {name=MNC1 W=1.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4940 680 0 0 {name=l204 lab=dlb}
C {lab_pin.sym} 4980 680 0 1 {name=l205 lab=vss}
N 4980 710 4980 750 {lab=c1a}
C {lab_pin.sym} 4980 750 0 1 {name=l206 lab=c1a}
C {sky130_fd_pr/nfet_01v8.sym} 4960 780 0 0 {name=MNC2 W=1.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4940 780 0 0 {name=l207 lab=Fb}
C {lab_pin.sym} 4980 780 0 1 {name=l208 lab=vss}
N 4980 810 4980 850 {lab=c1b}
C {lab_pin.sym} 4980 850 0 1 {name=l209 lab=c1b}
C {sky130_fd_pr/nfet_01v8.sym} 4960 880 0 0 {name=MNC3 W=1.5 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4940 880 0 0 {name=l210 lab=stopb}
C {lab_pin.sym} 4980 880 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 4980 910 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5300 580 0 0 {name=MPK1 W=3 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5300 720 0 0 {name=MNK1 W=1 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
N 5280 580 5280 650 {lab=c1}
N 5280 650 5280 720 {lab=c1}
C {lab_pin.sym} 5280 650 0 0 {name=l213 lab=c1}
N 5320 610 5320 650 {lab=clkc}
N 5320 650 5320 690 {lab=clkc}
C {lab_pin.sym} 5320 650 0 1 {name=l214 lab=clkc}
C {lab_pin.sym} 5320 550 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 5320 580 0 1 {name=l216 lab=vdd}
C {lab_pin.sym} 5320 720 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 5320 750 0 1 {name=l218 lab=vss}
T {MPE1-MPE3 W=0.84, MNE1-MNE3 W=0.42, L=0.15 nf=1: stopb = AOI21(dl2 & eoc, stop); eoc is taken only while dl2 is high,
at the end of the tenth window, so the comparator holds the last decision (and dec) for a whole window before it resets
MPE4, MPE5 W=0.84, MNE4, MNE5 W=0.42, L=0.15 nf=1: stop = NOR(clks, stopb), cleared by clks
MPC1-MPC3 W=0.42, MNC1-MNC3 W=1.5, L=0.15 nf=1: c1 = NAND3(dlb, Fb, stopb); dlb, the last to arrive, at the top of the stack
MPK1 W=3, MNK1 W=1, L=0.15 nf=1: clkc driver into about 30 fF of comparator clock; its rise ends the rearm} 4800 980 0 0 0.2 0.2 {}
T {SPEED LATCH} 3300 1280 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1400 0 0 {name=MPLC W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 1400 0 0 {name=l300 lab=clks}
C {lab_pin.sym} 3320 1430 0 1 {name=l301 lab=clksb}
C {lab_pin.sym} 3320 1370 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 3320 1400 0 1 {name=l303 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1540 0 0 {name=MNLC W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 1540 0 0 {name=l304 lab=clks}
C {lab_pin.sym} 3320 1510 0 1 {name=l305 lab=clksb}
C {lab_pin.sym} 3320 1570 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 3320 1540 0 1 {name=l307 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3550 1540 0 0 {name=MNLT W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3530 1540 0 0 {name=l308 lab=clks}
C {lab_pin.sym} 3570 1510 0 1 {name=l309 lab=sn}
C {lab_pin.sym} 3570 1570 0 1 {name=l310 lab=speed}
C {lab_pin.sym} 3570 1540 0 1 {name=l311 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3550 1400 0 0 {name=MPLT W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3530 1400 0 0 {name=l312 lab=clksb}
C {lab_pin.sym} 3570 1430 0 1 {name=l313 lab=sn}
C {lab_pin.sym} 3570 1370 0 1 {name=l314 lab=speed}
C {lab_pin.sym} 3570 1400 0 1 {name=l315 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3800 1400 0 0 {name=MPLF W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 1400 0 0 {name=l316 lab=spdb}
C {lab_pin.sym} 3820 1430 0 1 {name=l317 lab=sl}
C {lab_pin.sym} 3820 1370 0 1 {name=l318 lab=vdd}
C {lab_pin.sym} 3820 1400 0 1 {name=l319 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 1540 0 0 {name=MNLF W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3780 1540 0 0 {name=l320 lab=spdb}
C {lab_pin.sym} 3820 1510 0 1 {name=l321 lab=sl}
C {lab_pin.sym} 3820 1570 0 1 {name=l322 lab=vss}
C {lab_pin.sym} 3820 1540 0 1 {name=l323 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4050 1540 0 0 {name=MNLH W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4030 1540 0 0 {name=l324 lab=clksb}
C {lab_pin.sym} 4070 1510 0 1 {name=l325 lab=sn}
C {lab_pin.sym} 4070 1570 0 1 {name=l326 lab=sl}
C {lab_pin.sym} 4070 1540 0 1 {name=l327 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4050 1400 0 0 {name=MPLH W=0.42 L=0.15 nf=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4030 1400 0 0 {name=l328 lab=clks}
C {lab_pin.sym} 4070 1430 0 1 {name=l329 lab=sn}
C {lab_pin.sym} 4070 1370 0 1 {name=l330 lab=sl}
C {lab_pin.sym} 4070 1400 0 1 {name=l331 lab=vdd}
T {speed reaches the delay cell only through this latch, transparent while clks is high, so a speed
edge during a conversion never switches the speed gate beside a window (design review G2)
MPLC, MNLC W=0.42 L=0.15 nf=1: clksb for the transmission gates, minimum
MNLT, MPLT W=0.42 L=0.15 nf=1: input gate, speed to sn while clks = 1; no fight with the feedback gate
MPLF, MNLF W=0.42 L=0.15 nf=1: sl = !spdb, the latched speed for MTP and the feedback
MNLH, MPLH W=0.42 L=0.15 nf=1: feedback gate, sl to sn while clks = 0} 3300 1660 0 0 0.2 0.2 {}
