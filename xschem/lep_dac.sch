v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lep_dac, 7-bit binary trim DAC} -600 -1100 0 0 0.2 0.2 {}
C {ipin.sym} -600 -980 0 0 {name=p1 lab=trim0}
C {ipin.sym} -600 -960 0 0 {name=p2 lab=trim1}
C {ipin.sym} -600 -940 0 0 {name=p3 lab=trim2}
C {ipin.sym} -600 -920 0 0 {name=p4 lab=trim3}
C {ipin.sym} -600 -900 0 0 {name=p5 lab=trim4}
C {ipin.sym} -600 -880 0 0 {name=p6 lab=trim5}
C {ipin.sym} -600 -860 0 0 {name=p7 lab=trim6}
C {ipin.sym} -600 -840 0 0 {name=p8 lab=cal}
C {iopin.sym} -600 -820 0 0 {name=p9 lab=sump}
C {iopin.sym} -600 -800 0 0 {name=p10 lab=sumn}
C {iopin.sym} -600 -780 0 0 {name=p11 lab=ib_dac}
C {iopin.sym} -600 -760 0 0 {name=p12 lab=dvdd}
C {iopin.sym} -600 -740 0 0 {name=p13 lab=vdda}
C {iopin.sym} -600 -720 0 0 {name=p14 lab=vss}
T {reference, 56 units from 10 uA at ib_dac} -460 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -560 -700 0 0 {name=RB1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -560 -730 0 1 {name=l1 lab=ib_dac}
C {lab_pin.sym} -560 -670 0 1 {name=l2 lab=rb1}
C {lab_pin.sym} -580 -700 0 0 {name=l3 lab=vss}
T {5 x 5k, lifts the cascode gate 0.25 V above
vg_sink} -530 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -560 -620 0 0 {name=RB2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -560 -650 0 1 {name=l4 lab=rb1}
C {lab_pin.sym} -560 -590 0 1 {name=l5 lab=rb2}
C {lab_pin.sym} -580 -620 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -560 -540 0 0 {name=RB3 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -560 -570 0 1 {name=l7 lab=rb2}
C {lab_pin.sym} -560 -510 0 1 {name=l8 lab=rb3}
C {lab_pin.sym} -580 -540 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -560 -460 0 0 {name=RB4 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -560 -490 0 1 {name=l10 lab=rb3}
C {lab_pin.sym} -560 -430 0 1 {name=l11 lab=rb4}
C {lab_pin.sym} -580 -460 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -560 -380 0 0 {name=RB5 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -560 -410 0 1 {name=l13 lab=rb4}
C {lab_pin.sym} -560 -350 0 1 {name=l14 lab=vg_sink}
C {lab_pin.sym} -580 -380 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -300 0 0 {name=MCR W=56 L=1 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -330 0 1 {name=l16 lab=vg_sink}
C {lab_pin.sym} -420 -300 0 0 {name=l17 lab=ib_dac}
C {lab_pin.sym} -380 -270 0 1 {name=l18 lab=ref_casc}
C {lab_pin.sym} -380 -300 0 1 {name=l19 lab=vss}
T {cascode, 1 um of W per unit like every bit} -360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 -150 0 0 {name=MSWR W=14 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -180 0 1 {name=l20 lab=ref_casc}
C {lab_pin.sym} -420 -150 0 0 {name=l21 lab=dvdd}
C {lab_pin.sym} -380 -120 0 1 {name=l22 lab=ref_drain}
C {lab_pin.sym} -380 -150 0 1 {name=l23 lab=vss}
T {always-on copy of the bit switches, same Ron
per unit} -360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 0 0 0 {name=MR[55:0] W=6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l24 lab=ref_drain}
C {lab_pin.sym} -420 0 0 0 {name=l25 lab=vg_sink}
C {lab_pin.sym} -380 30 0 1 {name=l26 lab=ref_source}
C {lab_pin.sym} -380 0 0 1 {name=l27 lab=vss}
T {unit sink 6/20, 120 um2 each for 0.3 %
current matching} -360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -400 150 0 0 {name=RR[55:0] L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -400 120 0 1 {name=l28 lab=ref_source}
C {lab_pin.sym} -400 180 0 1 {name=l29 lab=vss}
C {lab_pin.sym} -420 150 0 0 {name=l30 lab=vss}
T {0.7 MOhm unit, 0.12 V drop, sets the noise
floor} -370 190 0 0 0.2 0.2 {}
T {bit 0, 1 unit} -60 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -650 0 0 {name=MIP0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -680 0 1 {name=l31 lab=dvdd}
C {lab_pin.sym} -20 -650 0 0 {name=l32 lab=trim0}
C {lab_pin.sym} 20 -620 0 1 {name=l33 lab=trim0_b}
C {lab_pin.sym} 20 -650 0 1 {name=l34 lab=dvdd}
T {1.8 V inverter for the complement} 40 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -530 0 0 {name=MIN0 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -560 0 1 {name=l35 lab=trim0_b}
C {lab_pin.sym} -20 -530 0 0 {name=l36 lab=trim0}
C {lab_pin.sym} 20 -500 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 20 -530 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -300 0 0 {name=MCP0 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l39 lab=sump}
C {lab_pin.sym} -20 -300 0 0 {name=l40 lab=ib_dac}
C {lab_pin.sym} 20 -270 0 1 {name=l41 lab=casp0}
C {lab_pin.sym} 20 -300 0 1 {name=l42 lab=vss}
T {cascode to sump} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 -300 0 0 {name=MCN0 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 -330 0 1 {name=l43 lab=sumn}
C {lab_pin.sym} 140 -300 0 0 {name=l44 lab=ib_dac}
C {lab_pin.sym} 180 -270 0 1 {name=l45 lab=casn0}
C {lab_pin.sym} 180 -300 0 1 {name=l46 lab=vss}
T {cascode to sumn} 200 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -150 0 0 {name=MSWP0 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l47 lab=casp0}
C {lab_pin.sym} -20 -150 0 0 {name=l48 lab=trim0}
C {lab_pin.sym} 20 -120 0 1 {name=l49 lab=drain0}
C {lab_pin.sym} 20 -150 0 1 {name=l50 lab=vss}
T {Switch W is 0.25 um per unit. Sitting on the
sink drain (0.37 V), it keeps 1.25 V of VGS
at dvdd 1.62 V, ss_cold.} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 -150 0 0 {name=MSWN0 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 180 -180 0 1 {name=l51 lab=casn0}
C {lab_pin.sym} 140 -150 0 0 {name=l52 lab=trim0_b}
C {lab_pin.sym} 180 -120 0 1 {name=l53 lab=drain0}
C {lab_pin.sym} 180 -150 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MS0 W=6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l55 lab=drain0}
C {lab_pin.sym} -20 0 0 0 {name=l56 lab=vg_sink}
C {lab_pin.sym} 20 30 0 1 {name=l57 lab=source0}
C {lab_pin.sym} 20 0 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 150 0 0 {name=RS0 L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 120 0 1 {name=l59 lab=source0}
C {lab_pin.sym} 0 180 0 1 {name=l60 lab=vss}
C {lab_pin.sym} -20 150 0 0 {name=l61 lab=vss}
T {bit 1, 2 units} 340 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -650 0 0 {name=MIP1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -680 0 1 {name=l62 lab=dvdd}
C {lab_pin.sym} 380 -650 0 0 {name=l63 lab=trim1}
C {lab_pin.sym} 420 -620 0 1 {name=l64 lab=trim1_b}
C {lab_pin.sym} 420 -650 0 1 {name=l65 lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -530 0 0 {name=MIN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -560 0 1 {name=l66 lab=trim1_b}
C {lab_pin.sym} 380 -530 0 0 {name=l67 lab=trim1}
C {lab_pin.sym} 420 -500 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 420 -530 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -300 0 0 {name=MCP1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l70 lab=sump}
C {lab_pin.sym} 380 -300 0 0 {name=l71 lab=ib_dac}
C {lab_pin.sym} 420 -270 0 1 {name=l72 lab=casp1}
C {lab_pin.sym} 420 -300 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -300 0 0 {name=MCN1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 -330 0 1 {name=l74 lab=sumn}
C {lab_pin.sym} 540 -300 0 0 {name=l75 lab=ib_dac}
C {lab_pin.sym} 580 -270 0 1 {name=l76 lab=casn1}
C {lab_pin.sym} 580 -300 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -150 0 0 {name=MSWP1 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l78 lab=casp1}
C {lab_pin.sym} 380 -150 0 0 {name=l79 lab=trim1}
C {lab_pin.sym} 420 -120 0 1 {name=l80 lab=drain1}
C {lab_pin.sym} 420 -150 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -150 0 0 {name=MSWN1 W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 580 -180 0 1 {name=l82 lab=casn1}
C {lab_pin.sym} 540 -150 0 0 {name=l83 lab=trim1_b}
C {lab_pin.sym} 580 -120 0 1 {name=l84 lab=drain1}
C {lab_pin.sym} 580 -150 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MS1[1:0] W=6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l86 lab=drain1}
C {lab_pin.sym} 380 0 0 0 {name=l87 lab=vg_sink}
C {lab_pin.sym} 420 30 0 1 {name=l88 lab=source1}
C {lab_pin.sym} 420 0 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 150 0 0 {name=RS1[1:0] L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 120 0 1 {name=l90 lab=source1}
C {lab_pin.sym} 400 180 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 380 150 0 0 {name=l92 lab=vss}
T {bit 2, 4 units} 740 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -650 0 0 {name=MIP2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -680 0 1 {name=l93 lab=dvdd}
C {lab_pin.sym} 780 -650 0 0 {name=l94 lab=trim2}
C {lab_pin.sym} 820 -620 0 1 {name=l95 lab=trim2_b}
C {lab_pin.sym} 820 -650 0 1 {name=l96 lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -530 0 0 {name=MIN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -560 0 1 {name=l97 lab=trim2_b}
C {lab_pin.sym} 780 -530 0 0 {name=l98 lab=trim2}
C {lab_pin.sym} 820 -500 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 820 -530 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -300 0 0 {name=MCP2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l101 lab=sump}
C {lab_pin.sym} 780 -300 0 0 {name=l102 lab=ib_dac}
C {lab_pin.sym} 820 -270 0 1 {name=l103 lab=casp2}
C {lab_pin.sym} 820 -300 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 -300 0 0 {name=MCN2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 -330 0 1 {name=l105 lab=sumn}
C {lab_pin.sym} 940 -300 0 0 {name=l106 lab=ib_dac}
C {lab_pin.sym} 980 -270 0 1 {name=l107 lab=casn2}
C {lab_pin.sym} 980 -300 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -150 0 0 {name=MSWP2 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l109 lab=casp2}
C {lab_pin.sym} 780 -150 0 0 {name=l110 lab=trim2}
C {lab_pin.sym} 820 -120 0 1 {name=l111 lab=drain2}
C {lab_pin.sym} 820 -150 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 -150 0 0 {name=MSWN2 W=1.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 -180 0 1 {name=l113 lab=casn2}
C {lab_pin.sym} 940 -150 0 0 {name=l114 lab=trim2_b}
C {lab_pin.sym} 980 -120 0 1 {name=l115 lab=drain2}
C {lab_pin.sym} 980 -150 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MS2[3:0] W=6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l117 lab=drain2}
C {lab_pin.sym} 780 0 0 0 {name=l118 lab=vg_sink}
C {lab_pin.sym} 820 30 0 1 {name=l119 lab=source2}
C {lab_pin.sym} 820 0 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 150 0 0 {name=RS2[3:0] L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 120 0 1 {name=l121 lab=source2}
C {lab_pin.sym} 800 180 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 780 150 0 0 {name=l123 lab=vss}
T {bit 3, 8 units} 1140 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -650 0 0 {name=MIP3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -680 0 1 {name=l124 lab=dvdd}
C {lab_pin.sym} 1180 -650 0 0 {name=l125 lab=trim3}
C {lab_pin.sym} 1220 -620 0 1 {name=l126 lab=trim3_b}
C {lab_pin.sym} 1220 -650 0 1 {name=l127 lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -530 0 0 {name=MIN3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -560 0 1 {name=l128 lab=trim3_b}
C {lab_pin.sym} 1180 -530 0 0 {name=l129 lab=trim3}
C {lab_pin.sym} 1220 -500 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1220 -530 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -300 0 0 {name=MCP3 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l132 lab=sump}
C {lab_pin.sym} 1180 -300 0 0 {name=l133 lab=ib_dac}
C {lab_pin.sym} 1220 -270 0 1 {name=l134 lab=casp3}
C {lab_pin.sym} 1220 -300 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 -300 0 0 {name=MCN3 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 -330 0 1 {name=l136 lab=sumn}
C {lab_pin.sym} 1340 -300 0 0 {name=l137 lab=ib_dac}
C {lab_pin.sym} 1380 -270 0 1 {name=l138 lab=casn3}
C {lab_pin.sym} 1380 -300 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -150 0 0 {name=MSWP3 W=2.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l140 lab=casp3}
C {lab_pin.sym} 1180 -150 0 0 {name=l141 lab=trim3}
C {lab_pin.sym} 1220 -120 0 1 {name=l142 lab=drain3}
C {lab_pin.sym} 1220 -150 0 1 {name=l143 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 -150 0 0 {name=MSWN3 W=2.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1380 -180 0 1 {name=l144 lab=casn3}
C {lab_pin.sym} 1340 -150 0 0 {name=l145 lab=trim3_b}
C {lab_pin.sym} 1380 -120 0 1 {name=l146 lab=drain3}
C {lab_pin.sym} 1380 -150 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MS3[7:0] W=6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l148 lab=drain3}
C {lab_pin.sym} 1180 0 0 0 {name=l149 lab=vg_sink}
C {lab_pin.sym} 1220 30 0 1 {name=l150 lab=source3}
C {lab_pin.sym} 1220 0 0 1 {name=l151 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 150 0 0 {name=RS3[7:0] L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 120 0 1 {name=l152 lab=source3}
C {lab_pin.sym} 1200 180 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 1180 150 0 0 {name=l154 lab=vss}
T {bit 4, 16 units} 1540 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -650 0 0 {name=MIP4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -680 0 1 {name=l155 lab=dvdd}
C {lab_pin.sym} 1580 -650 0 0 {name=l156 lab=trim4}
C {lab_pin.sym} 1620 -620 0 1 {name=l157 lab=trim4_b}
C {lab_pin.sym} 1620 -650 0 1 {name=l158 lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -530 0 0 {name=MIN4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -560 0 1 {name=l159 lab=trim4_b}
C {lab_pin.sym} 1580 -530 0 0 {name=l160 lab=trim4}
C {lab_pin.sym} 1620 -500 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1620 -530 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -300 0 0 {name=MCP4 W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l163 lab=sump}
C {lab_pin.sym} 1580 -300 0 0 {name=l164 lab=ib_dac}
C {lab_pin.sym} 1620 -270 0 1 {name=l165 lab=casp4}
C {lab_pin.sym} 1620 -300 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 -300 0 0 {name=MCN4 W=16 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -330 0 1 {name=l167 lab=sumn}
C {lab_pin.sym} 1740 -300 0 0 {name=l168 lab=ib_dac}
C {lab_pin.sym} 1780 -270 0 1 {name=l169 lab=casn4}
C {lab_pin.sym} 1780 -300 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -150 0 0 {name=MSWP4 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l171 lab=casp4}
C {lab_pin.sym} 1580 -150 0 0 {name=l172 lab=trim4}
C {lab_pin.sym} 1620 -120 0 1 {name=l173 lab=drain4}
C {lab_pin.sym} 1620 -150 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 -150 0 0 {name=MSWN4 W=4.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -180 0 1 {name=l175 lab=casn4}
C {lab_pin.sym} 1740 -150 0 0 {name=l176 lab=trim4_b}
C {lab_pin.sym} 1780 -120 0 1 {name=l177 lab=drain4}
C {lab_pin.sym} 1780 -150 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MS4[15:0] W=6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l179 lab=drain4}
C {lab_pin.sym} 1580 0 0 0 {name=l180 lab=vg_sink}
C {lab_pin.sym} 1620 30 0 1 {name=l181 lab=source4}
C {lab_pin.sym} 1620 0 0 1 {name=l182 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 150 0 0 {name=RS4[15:0] L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 120 0 1 {name=l183 lab=source4}
C {lab_pin.sym} 1600 180 0 1 {name=l184 lab=vss}
C {lab_pin.sym} 1580 150 0 0 {name=l185 lab=vss}
T {bit 5, 32 units} 1940 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -650 0 0 {name=MIP5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -680 0 1 {name=l186 lab=dvdd}
C {lab_pin.sym} 1980 -650 0 0 {name=l187 lab=trim5}
C {lab_pin.sym} 2020 -620 0 1 {name=l188 lab=trim5_b}
C {lab_pin.sym} 2020 -650 0 1 {name=l189 lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -530 0 0 {name=MIN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -560 0 1 {name=l190 lab=trim5_b}
C {lab_pin.sym} 1980 -530 0 0 {name=l191 lab=trim5}
C {lab_pin.sym} 2020 -500 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 2020 -530 0 1 {name=l193 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -300 0 0 {name=MCP5 W=32 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l194 lab=sump}
C {lab_pin.sym} 1980 -300 0 0 {name=l195 lab=ib_dac}
C {lab_pin.sym} 2020 -270 0 1 {name=l196 lab=casp5}
C {lab_pin.sym} 2020 -300 0 1 {name=l197 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 -300 0 0 {name=MCN5 W=32 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2180 -330 0 1 {name=l198 lab=sumn}
C {lab_pin.sym} 2140 -300 0 0 {name=l199 lab=ib_dac}
C {lab_pin.sym} 2180 -270 0 1 {name=l200 lab=casn5}
C {lab_pin.sym} 2180 -300 0 1 {name=l201 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 -150 0 0 {name=MSWP5 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 1 {name=l202 lab=casp5}
C {lab_pin.sym} 1980 -150 0 0 {name=l203 lab=trim5}
C {lab_pin.sym} 2020 -120 0 1 {name=l204 lab=drain5}
C {lab_pin.sym} 2020 -150 0 1 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 -150 0 0 {name=MSWN5 W=8.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2180 -180 0 1 {name=l206 lab=casn5}
C {lab_pin.sym} 2140 -150 0 0 {name=l207 lab=trim5_b}
C {lab_pin.sym} 2180 -120 0 1 {name=l208 lab=drain5}
C {lab_pin.sym} 2180 -150 0 1 {name=l209 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=MS5[31:0] W=6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l210 lab=drain5}
C {lab_pin.sym} 1980 0 0 0 {name=l211 lab=vg_sink}
C {lab_pin.sym} 2020 30 0 1 {name=l212 lab=source5}
C {lab_pin.sym} 2020 0 0 1 {name=l213 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 150 0 0 {name=RS5[31:0] L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 120 0 1 {name=l214 lab=source5}
C {lab_pin.sym} 2000 180 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 1980 150 0 0 {name=l216 lab=vss}
T {bit 6, 64 units} 2340 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -650 0 0 {name=MIP6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -680 0 1 {name=l217 lab=dvdd}
C {lab_pin.sym} 2380 -650 0 0 {name=l218 lab=trim6}
C {lab_pin.sym} 2420 -620 0 1 {name=l219 lab=trim6_b}
C {lab_pin.sym} 2420 -650 0 1 {name=l220 lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -530 0 0 {name=MIN6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -560 0 1 {name=l221 lab=trim6_b}
C {lab_pin.sym} 2380 -530 0 0 {name=l222 lab=trim6}
C {lab_pin.sym} 2420 -500 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 2420 -530 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -300 0 0 {name=MCP6 W=64 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l225 lab=sump}
C {lab_pin.sym} 2380 -300 0 0 {name=l226 lab=ib_dac}
C {lab_pin.sym} 2420 -270 0 1 {name=l227 lab=casp6}
C {lab_pin.sym} 2420 -300 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 -300 0 0 {name=MCN6 W=64 L=1 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 -330 0 1 {name=l229 lab=sumn}
C {lab_pin.sym} 2540 -300 0 0 {name=l230 lab=ib_dac}
C {lab_pin.sym} 2580 -270 0 1 {name=l231 lab=casn6}
C {lab_pin.sym} 2580 -300 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -150 0 0 {name=MSWP6 W=16.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -180 0 1 {name=l233 lab=casp6}
C {lab_pin.sym} 2380 -150 0 0 {name=l234 lab=trim6}
C {lab_pin.sym} 2420 -120 0 1 {name=l235 lab=drain6}
C {lab_pin.sym} 2420 -150 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2560 -150 0 0 {name=MSWN6 W=16.0 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2580 -180 0 1 {name=l237 lab=casn6}
C {lab_pin.sym} 2540 -150 0 0 {name=l238 lab=trim6_b}
C {lab_pin.sym} 2580 -120 0 1 {name=l239 lab=drain6}
C {lab_pin.sym} 2580 -150 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 0 0 0 {name=MS6[63:0] W=6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l241 lab=drain6}
C {lab_pin.sym} 2380 0 0 0 {name=l242 lab=vg_sink}
C {lab_pin.sym} 2420 30 0 1 {name=l243 lab=source6}
C {lab_pin.sym} 2420 0 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 150 0 0 {name=RS6[63:0] L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 120 0 1 {name=l245 lab=source6}
C {lab_pin.sym} 2400 180 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 2380 150 0 0 {name=l247 lab=vss}
T {cal unit, to sumn while cal is high, else
parked on vdda} 2840 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -650 0 0 {name=MIPC W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -680 0 1 {name=l248 lab=dvdd}
C {lab_pin.sym} 2880 -650 0 0 {name=l249 lab=cal}
C {lab_pin.sym} 2920 -620 0 1 {name=l250 lab=cal_b}
C {lab_pin.sym} 2920 -650 0 1 {name=l251 lab=dvdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -530 0 0 {name=MINC W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -560 0 1 {name=l252 lab=cal_b}
C {lab_pin.sym} 2880 -530 0 0 {name=l253 lab=cal}
C {lab_pin.sym} 2920 -500 0 1 {name=l254 lab=vss}
C {lab_pin.sym} 2920 -530 0 1 {name=l255 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 -300 0 0 {name=MCC W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2920 -330 0 1 {name=l256 lab=sumn}
C {lab_pin.sym} 2880 -300 0 0 {name=l257 lab=ib_dac}
C {lab_pin.sym} 2920 -270 0 1 {name=l258 lab=casn_cal}
C {lab_pin.sym} 2920 -300 0 1 {name=l259 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 -150 0 0 {name=MSWC W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2920 -180 0 1 {name=l260 lab=casn_cal}
C {lab_pin.sym} 2880 -150 0 0 {name=l261 lab=cal}
C {lab_pin.sym} 2920 -120 0 1 {name=l262 lab=drain_cal}
C {lab_pin.sym} 2920 -150 0 1 {name=l263 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3060 -150 0 0 {name=MSWK W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3080 -180 0 1 {name=l264 lab=vdda}
C {lab_pin.sym} 3040 -150 0 0 {name=l265 lab=cal_b}
C {lab_pin.sym} 3080 -120 0 1 {name=l266 lab=drain_cal}
C {lab_pin.sym} 3080 -150 0 1 {name=l267 lab=vss}
T {park switch keeps the unit drawing current,
which holds the load on vg_sink constant} 3100 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 0 0 0 {name=MSC W=6 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l268 lab=drain_cal}
C {lab_pin.sym} 2880 0 0 0 {name=l269 lab=vg_sink}
C {lab_pin.sym} 2920 30 0 1 {name=l270 lab=source_cal}
C {lab_pin.sym} 2920 0 0 1 {name=l271 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 150 0 0 {name=RSC L=700 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2900 120 0 1 {name=l272 lab=source_cal}
C {lab_pin.sym} 2900 180 0 1 {name=l273 lab=vss}
C {lab_pin.sym} 2880 150 0 0 {name=l274 lab=vss}
C {capa.sym} -400 420 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} -400 390 0 1 {name=l275 lab=vg_sink}
C {lab_pin.sym} -400 450 0 1 {name=l276 lab=vss}
T {wire-load estimate, vg_sink} -380 410 0 0 0.2 0.2 {}
C {capa.sym} -100 420 0 0 {name=C2 m=1 value=10f}
C {lab_pin.sym} -100 390 0 1 {name=l277 lab=ref_drain}
C {lab_pin.sym} -100 450 0 1 {name=l278 lab=vss}
T {wire-load estimate, ref_drain} -80 410 0 0 0.2 0.2 {}
C {capa.sym} 200 420 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} 200 390 0 1 {name=l279 lab=drain6}
C {lab_pin.sym} 200 450 0 1 {name=l280 lab=vss}
T {wire-load estimate, drain6} 220 410 0 0 0.2 0.2 {}
C {capa.sym} 500 420 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 500 390 0 1 {name=l281 lab=drain5}
C {lab_pin.sym} 500 450 0 1 {name=l282 lab=vss}
T {wire-load estimate, drain5} 520 410 0 0 0.2 0.2 {}
C {capa.sym} 800 420 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 800 390 0 1 {name=l283 lab=drain4}
C {lab_pin.sym} 800 450 0 1 {name=l284 lab=vss}
T {wire-load estimate, drain4} 820 410 0 0 0.2 0.2 {}
C {capa.sym} 1100 420 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 1100 390 0 1 {name=l285 lab=drain3}
C {lab_pin.sym} 1100 450 0 1 {name=l286 lab=vss}
T {wire-load estimate, drain3} 1120 410 0 0 0.2 0.2 {}
C {capa.sym} 1400 420 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 1400 390 0 1 {name=l287 lab=drain2}
C {lab_pin.sym} 1400 450 0 1 {name=l288 lab=vss}
T {wire-load estimate, drain2} 1420 410 0 0 0.2 0.2 {}
C {capa.sym} 1700 420 0 0 {name=C8 m=1 value=2f}
C {lab_pin.sym} 1700 390 0 1 {name=l289 lab=drain1}
C {lab_pin.sym} 1700 450 0 1 {name=l290 lab=vss}
T {wire-load estimate, drain1} 1720 410 0 0 0.2 0.2 {}
C {capa.sym} 2000 420 0 0 {name=C9 m=1 value=2f}
C {lab_pin.sym} 2000 390 0 1 {name=l291 lab=drain0}
C {lab_pin.sym} 2000 450 0 1 {name=l292 lab=vss}
T {wire-load estimate, drain0} 2020 410 0 0 0.2 0.2 {}
C {capa.sym} 2300 420 0 0 {name=C10 m=1 value=2f}
C {lab_pin.sym} 2300 390 0 1 {name=l293 lab=drain_cal}
C {lab_pin.sym} 2300 450 0 1 {name=l294 lab=vss}
T {wire-load estimate, drain_cal} 2320 410 0 0 0.2 0.2 {}
C {capa.sym} 2600 420 0 0 {name=C11 m=1 value=5f}
C {lab_pin.sym} 2600 390 0 1 {name=l295 lab=casp6}
C {lab_pin.sym} 2600 450 0 1 {name=l296 lab=vss}
T {wire-load estimate, casp6} 2620 410 0 0 0.2 0.2 {}
C {capa.sym} 2900 420 0 0 {name=C12 m=1 value=5f}
C {lab_pin.sym} 2900 390 0 1 {name=l297 lab=casn6}
C {lab_pin.sym} 2900 450 0 1 {name=l298 lab=vss}
T {wire-load estimate, casn6} 2920 410 0 0 0.2 0.2 {}
T {Typed out by xschem/gen/dac_bias.py. Edit the script and type it out again.} -600 -1250 0 0 0.3 0.3 {}
