v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1000 0 0 {name=p1 lab=sump}
C {iopin.sym} -600 -970 0 0 {name=p2 lab=sumn}
C {iopin.sym} -600 -940 0 0 {name=p3 lab=outp}
C {iopin.sym} -600 -910 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 -880 0 0 {name=p5 lab=rfmid}
C {iopin.sym} -600 -850 0 0 {name=p6 lab=vocm}
C {iopin.sym} -600 -820 0 0 {name=p7 lab=ibp_omir}
C {iopin.sym} -600 -790 0 0 {name=p8 lab=ibn_omir}
C {iopin.sym} -600 -760 0 0 {name=p9 lab=vdda}
C {iopin.sym} -600 -730 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RNREF1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=nref1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=rnref_1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {40 kOhm, 0.4 V at 10 uA} 60 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=RNREF2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l4 lab=rnref_1}
C {lab_pin.sym} 400 30 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MNREF W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 780 0 0 0 {name=l8 lab=nb}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=nref1}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vss}
T {NMOS reference diode} 860 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=RNCAS1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l11 lab=ibn_omir}
C {lab_pin.sym} 1200 30 0 0 {name=l12 lab=rncas_1}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=vss}
T {cascode gates 1.2 V over nb} 1260 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=RNCAS2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l14 lab=rncas_1}
C {lab_pin.sym} 1600 30 0 0 {name=l15 lab=rncas_2}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=RNCAS3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 lab=rncas_2}
C {lab_pin.sym} 2000 30 0 0 {name=l18 lab=rncas_3}
C {lab_pin.sym} 1980 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 250 0 0 {name=RNCAS4 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 0 {name=l20 lab=rncas_3}
C {lab_pin.sym} 0 280 0 0 {name=l21 lab=rncas_4}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 250 0 0 {name=RNCAS5 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 220 0 0 {name=l23 lab=rncas_4}
C {lab_pin.sym} 400 280 0 0 {name=l24 lab=rncas_5}
C {lab_pin.sym} 380 250 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 250 0 0 {name=RNCAS6 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 220 0 0 {name=l26 lab=rncas_5}
C {lab_pin.sym} 800 280 0 0 {name=l27 lab=nb}
C {lab_pin.sym} 780 250 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 250 0 0 {name=RPREF1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 220 0 0 {name=l29 lab=vdda}
C {lab_pin.sym} 1200 280 0 0 {name=l30 lab=rpref_1}
C {lab_pin.sym} 1180 250 0 0 {name=l31 lab=vss}
T {60 kOhm, 0.6 V at 10 uA} 1260 225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 250 0 0 {name=RPREF2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 220 0 0 {name=l32 lab=rpref_1}
C {lab_pin.sym} 1600 280 0 0 {name=l33 lab=rpref_2}
C {lab_pin.sym} 1580 250 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 250 0 0 {name=RPREF3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 220 0 0 {name=l35 lab=rpref_2}
C {lab_pin.sym} 2000 280 0 0 {name=l36 lab=pref1}
C {lab_pin.sym} 1980 250 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 500 0 0 {name=MPREF W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l38 lab=pb}
C {lab_pin.sym} -20 500 0 0 {name=l39 lab=pb}
C {lab_pin.sym} 20 470 0 0 {name=l40 lab=pref1}
C {lab_pin.sym} 20 500 0 0 {name=l41 lab=vdda}
T {PMOS reference diode} 60 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 500 0 0 {name=RPCAS1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 470 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 400 530 0 0 {name=l43 lab=ibp_omir}
C {lab_pin.sym} 380 500 0 0 {name=l44 lab=vss}
T {cascode gates 0.2 V under pb} 460 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 500 0 0 {name=MDCP W=80 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l45 lab=sump}
C {lab_pin.sym} 780 500 0 0 {name=l46 lab=ibn_omir}
C {lab_pin.sym} 820 530 0 0 {name=l47 lab=dp1}
C {lab_pin.sym} 820 500 0 0 {name=l48 lab=vss}
T {diode cascode, wide swing} 860 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 500 0 0 {name=MDP W=80 L=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l49 lab=dp1}
C {lab_pin.sym} 1180 500 0 0 {name=l50 lab=sump}
C {lab_pin.sym} 1220 530 0 0 {name=l51 lab=dp2}
C {lab_pin.sym} 1220 500 0 0 {name=l52 lab=vss}
T {diode load, about 110 uA} 1260 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 500 0 0 {name=RDP_1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 470 0 0 {name=l53 lab=dp2}
C {lab_pin.sym} 1600 530 0 0 {name=l54 lab=rdp__1}
C {lab_pin.sym} 1580 500 0 0 {name=l55 lab=vss}
T {10 kOhm, 1.1 V, so flicker is divided by (1 + gm R) squared} 1660 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 500 0 0 {name=RDP_2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 470 0 0 {name=l56 lab=rdp__1}
C {lab_pin.sym} 2000 530 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1980 500 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 750 0 0 {name=MOCP W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l59 lab=outn}
C {lab_pin.sym} -20 750 0 0 {name=l60 lab=ibn_omir}
C {lab_pin.sym} 20 780 0 0 {name=l61 lab=op1}
C {lab_pin.sym} 20 750 0 0 {name=l62 lab=vss}
T {output cascode} 60 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 750 0 0 {name=MOP W=20 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l63 lab=op1}
C {lab_pin.sym} 380 750 0 0 {name=l64 lab=sump}
C {lab_pin.sym} 420 780 0 0 {name=l65 lab=op2}
C {lab_pin.sym} 420 750 0 0 {name=l66 lab=vss}
T {output mirror, a quarter} 460 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 750 0 0 {name=ROP_1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 720 0 0 {name=l67 lab=op2}
C {lab_pin.sym} 800 780 0 0 {name=l68 lab=rop__1}
C {lab_pin.sym} 780 750 0 0 {name=l69 lab=vss}
T {eight units, a quarter of the diode current} 860 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 750 0 0 {name=ROP_2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 720 0 0 {name=l70 lab=rop__1}
C {lab_pin.sym} 1200 780 0 0 {name=l71 lab=rop__2}
C {lab_pin.sym} 1180 750 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 750 0 0 {name=ROP_3 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 720 0 0 {name=l73 lab=rop__2}
C {lab_pin.sym} 1600 780 0 0 {name=l74 lab=rop__3}
C {lab_pin.sym} 1580 750 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 750 0 0 {name=ROP_4 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 720 0 0 {name=l76 lab=rop__3}
C {lab_pin.sym} 2000 780 0 0 {name=l77 lab=rop__4}
C {lab_pin.sym} 1980 750 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1000 0 0 {name=ROP_5 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 0 {name=l79 lab=rop__4}
C {lab_pin.sym} 0 1030 0 0 {name=l80 lab=rop__5}
C {lab_pin.sym} -20 1000 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 1000 0 0 {name=ROP_6 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 970 0 0 {name=l82 lab=rop__5}
C {lab_pin.sym} 400 1030 0 0 {name=l83 lab=rop__6}
C {lab_pin.sym} 380 1000 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 1000 0 0 {name=ROP_7 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 970 0 0 {name=l85 lab=rop__6}
C {lab_pin.sym} 800 1030 0 0 {name=l86 lab=rop__7}
C {lab_pin.sym} 780 1000 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 1000 0 0 {name=ROP_8 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 970 0 0 {name=l88 lab=rop__7}
C {lab_pin.sym} 1200 1030 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1180 1000 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1000 0 0 {name=MDCN W=80 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l91 lab=sumn}
C {lab_pin.sym} 1580 1000 0 0 {name=l92 lab=ibn_omir}
C {lab_pin.sym} 1620 1030 0 0 {name=l93 lab=dn1}
C {lab_pin.sym} 1620 1000 0 0 {name=l94 lab=vss}
T {diode cascode, wide swing} 1660 975 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1000 0 0 {name=MDN W=80 L=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l95 lab=dn1}
C {lab_pin.sym} 1980 1000 0 0 {name=l96 lab=sumn}
C {lab_pin.sym} 2020 1030 0 0 {name=l97 lab=dn2}
C {lab_pin.sym} 2020 1000 0 0 {name=l98 lab=vss}
T {diode load, about 110 uA} 2060 975 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1250 0 0 {name=RDN_1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1220 0 0 {name=l99 lab=dn2}
C {lab_pin.sym} 0 1280 0 0 {name=l100 lab=rdn__1}
C {lab_pin.sym} -20 1250 0 0 {name=l101 lab=vss}
T {10 kOhm, 1.1 V, so flicker is divided by (1 + gm R) squared} 60 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 1250 0 0 {name=RDN_2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1220 0 0 {name=l102 lab=rdn__1}
C {lab_pin.sym} 400 1280 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 380 1250 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1250 0 0 {name=MOCN W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1220 0 0 {name=l105 lab=outp}
C {lab_pin.sym} 780 1250 0 0 {name=l106 lab=ibn_omir}
C {lab_pin.sym} 820 1280 0 0 {name=l107 lab=on1}
C {lab_pin.sym} 820 1250 0 0 {name=l108 lab=vss}
T {output cascode} 860 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1250 0 0 {name=MON W=20 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=l109 lab=on1}
C {lab_pin.sym} 1180 1250 0 0 {name=l110 lab=sumn}
C {lab_pin.sym} 1220 1280 0 0 {name=l111 lab=on2}
C {lab_pin.sym} 1220 1250 0 0 {name=l112 lab=vss}
T {output mirror, a quarter} 1260 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 1250 0 0 {name=RON_1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1220 0 0 {name=l113 lab=on2}
C {lab_pin.sym} 1600 1280 0 0 {name=l114 lab=ron__1}
C {lab_pin.sym} 1580 1250 0 0 {name=l115 lab=vss}
T {eight units, a quarter of the diode current} 1660 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1250 0 0 {name=RON_2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1220 0 0 {name=l116 lab=ron__1}
C {lab_pin.sym} 2000 1280 0 0 {name=l117 lab=ron__2}
C {lab_pin.sym} 1980 1250 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1500 0 0 {name=RON_3 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 0 {name=l119 lab=ron__2}
C {lab_pin.sym} 0 1530 0 0 {name=l120 lab=ron__3}
C {lab_pin.sym} -20 1500 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 1500 0 0 {name=RON_4 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1470 0 0 {name=l122 lab=ron__3}
C {lab_pin.sym} 400 1530 0 0 {name=l123 lab=ron__4}
C {lab_pin.sym} 380 1500 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 1500 0 0 {name=RON_5 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1470 0 0 {name=l125 lab=ron__4}
C {lab_pin.sym} 800 1530 0 0 {name=l126 lab=ron__5}
C {lab_pin.sym} 780 1500 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 1500 0 0 {name=RON_6 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l128 lab=ron__5}
C {lab_pin.sym} 1200 1530 0 0 {name=l129 lab=ron__6}
C {lab_pin.sym} 1180 1500 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 1500 0 0 {name=RON_7 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l131 lab=ron__6}
C {lab_pin.sym} 1600 1530 0 0 {name=l132 lab=ron__7}
C {lab_pin.sym} 1580 1500 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1500 0 0 {name=RON_8 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1470 0 0 {name=l134 lab=ron__7}
C {lab_pin.sym} 2000 1530 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1980 1500 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1750 0 0 {name=RUPP_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1720 0 0 {name=l137 lab=vdda}
C {lab_pin.sym} 0 1780 0 0 {name=l138 lab=upp1}
C {lab_pin.sym} -20 1750 0 0 {name=l139 lab=vss}
T {20 kOhm, 0.6 V at 30 uA} 60 1725 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1750 0 0 {name=MUPP W=60 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1780 0 0 {name=l140 lab=upp2}
C {lab_pin.sym} 380 1750 0 0 {name=l141 lab=vcmfb}
C {lab_pin.sym} 420 1720 0 0 {name=l142 lab=upp1}
C {lab_pin.sym} 420 1750 0 0 {name=l143 lab=vdda}
T {pull-up, six times the CMFB load} 460 1725 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1750 0 0 {name=MUPCP W=60 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1780 0 0 {name=l144 lab=outp}
C {lab_pin.sym} 780 1750 0 0 {name=l145 lab=ibp_omir}
C {lab_pin.sym} 820 1720 0 0 {name=l146 lab=upp2}
C {lab_pin.sym} 820 1750 0 0 {name=l147 lab=vdda}
T {pull-up cascode} 860 1725 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1750 0 0 {name=RUPN_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1720 0 0 {name=l148 lab=vdda}
C {lab_pin.sym} 1200 1780 0 0 {name=l149 lab=upn1}
C {lab_pin.sym} 1180 1750 0 0 {name=l150 lab=vss}
T {20 kOhm, 0.6 V at 30 uA} 1260 1725 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1750 0 0 {name=MUPN W=60 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1780 0 0 {name=l151 lab=upn2}
C {lab_pin.sym} 1580 1750 0 0 {name=l152 lab=vcmfb}
C {lab_pin.sym} 1620 1720 0 0 {name=l153 lab=upn1}
C {lab_pin.sym} 1620 1750 0 0 {name=l154 lab=vdda}
T {pull-up, six times the CMFB load} 1660 1725 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1750 0 0 {name=MUPCN W=60 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1780 0 0 {name=l155 lab=outn}
C {lab_pin.sym} 1980 1750 0 0 {name=l156 lab=ibp_omir}
C {lab_pin.sym} 2020 1720 0 0 {name=l157 lab=upn2}
C {lab_pin.sym} 2020 1750 0 0 {name=l158 lab=vdda}
T {pull-up cascode} 2060 1725 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2000 0 0 {name=MA1 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l159 lab=a1}
C {lab_pin.sym} -20 2000 0 0 {name=l160 lab=rfmid}
C {lab_pin.sym} 20 2030 0 0 {name=l161 lab=as1}
C {lab_pin.sym} 20 2000 0 0 {name=l162 lab=vss}
T {CMFB pair, senses the RF centre tap} 60 1975 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2000 0 0 {name=MA2 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l163 lab=vcmfb}
C {lab_pin.sym} 380 2000 0 0 {name=l164 lab=vocm}
C {lab_pin.sym} 420 2030 0 0 {name=l165 lab=as2}
C {lab_pin.sym} 420 2000 0 0 {name=l166 lab=vss}
T {CMFB pair, reference side} 460 1975 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 2000 0 0 {name=RDEG1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1970 0 0 {name=l167 lab=as1}
C {lab_pin.sym} 800 2030 0 0 {name=l168 lab=rdeg_1}
C {lab_pin.sym} 780 2000 0 0 {name=l169 lab=vss}
T {80 kOhm between the sources sets the CM loop gain} 860 1975 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2000 0 0 {name=RDEG2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1970 0 0 {name=l170 lab=rdeg_1}
C {lab_pin.sym} 1200 2030 0 0 {name=l171 lab=rdeg_2}
C {lab_pin.sym} 1180 2000 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 2000 0 0 {name=RDEG3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1970 0 0 {name=l173 lab=rdeg_2}
C {lab_pin.sym} 1600 2030 0 0 {name=l174 lab=rdeg_3}
C {lab_pin.sym} 1580 2000 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 2000 0 0 {name=RDEG4 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1970 0 0 {name=l176 lab=rdeg_3}
C {lab_pin.sym} 2000 2030 0 0 {name=l177 lab=as2}
C {lab_pin.sym} 1980 2000 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2250 0 0 {name=MAT1 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2220 0 0 {name=l179 lab=as1}
C {lab_pin.sym} -20 2250 0 0 {name=l180 lab=nb}
C {lab_pin.sym} 20 2280 0 0 {name=l181 lab=at1}
C {lab_pin.sym} 20 2250 0 0 {name=l182 lab=vss}
T {split tail, 5 uA} 60 2225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2250 0 0 {name=RAT1_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2220 0 0 {name=l183 lab=at1}
C {lab_pin.sym} 400 2280 0 0 {name=l184 lab=rat1__1}
C {lab_pin.sym} 380 2250 0 0 {name=l185 lab=vss}
T {80 kOhm, 0.4 V at 5 uA} 460 2225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 2250 0 0 {name=RAT1_2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 2220 0 0 {name=l186 lab=rat1__1}
C {lab_pin.sym} 800 2280 0 0 {name=l187 lab=rat1__2}
C {lab_pin.sym} 780 2250 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2250 0 0 {name=RAT1_3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2220 0 0 {name=l189 lab=rat1__2}
C {lab_pin.sym} 1200 2280 0 0 {name=l190 lab=rat1__3}
C {lab_pin.sym} 1180 2250 0 0 {name=l191 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 2250 0 0 {name=RAT1_4 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2220 0 0 {name=l192 lab=rat1__3}
C {lab_pin.sym} 1600 2280 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1580 2250 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2250 0 0 {name=MAT2 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2220 0 0 {name=l195 lab=as2}
C {lab_pin.sym} 1980 2250 0 0 {name=l196 lab=nb}
C {lab_pin.sym} 2020 2280 0 0 {name=l197 lab=at2}
C {lab_pin.sym} 2020 2250 0 0 {name=l198 lab=vss}
T {split tail, 5 uA} 2060 2225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2500 0 0 {name=RAT2_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2470 0 0 {name=l199 lab=at2}
C {lab_pin.sym} 0 2530 0 0 {name=l200 lab=rat2__1}
C {lab_pin.sym} -20 2500 0 0 {name=l201 lab=vss}
T {80 kOhm, 0.4 V at 5 uA} 60 2475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2500 0 0 {name=RAT2_2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2470 0 0 {name=l202 lab=rat2__1}
C {lab_pin.sym} 400 2530 0 0 {name=l203 lab=rat2__2}
C {lab_pin.sym} 380 2500 0 0 {name=l204 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 2500 0 0 {name=RAT2_3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 2470 0 0 {name=l205 lab=rat2__2}
C {lab_pin.sym} 800 2530 0 0 {name=l206 lab=rat2__3}
C {lab_pin.sym} 780 2500 0 0 {name=l207 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2500 0 0 {name=RAT2_4 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2470 0 0 {name=l208 lab=rat2__3}
C {lab_pin.sym} 1200 2530 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 1180 2500 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2500 0 0 {name=MAL1 W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2530 0 0 {name=l211 lab=a1}
C {lab_pin.sym} 1580 2500 0 0 {name=l212 lab=a1}
C {lab_pin.sym} 1620 2470 0 0 {name=l213 lab=al1}
C {lab_pin.sym} 1620 2500 0 0 {name=l214 lab=vdda}
T {CMFB load} 1660 2475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 2500 0 0 {name=RAL1_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2470 0 0 {name=l215 lab=vdda}
C {lab_pin.sym} 2000 2530 0 0 {name=l216 lab=ral1__1}
C {lab_pin.sym} 1980 2500 0 0 {name=l217 lab=vss}
T {120 kOhm, 0.6 V at 5 uA} 2060 2475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2750 0 0 {name=RAL1_2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2720 0 0 {name=l218 lab=ral1__1}
C {lab_pin.sym} 0 2780 0 0 {name=l219 lab=ral1__2}
C {lab_pin.sym} -20 2750 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2750 0 0 {name=RAL1_3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2720 0 0 {name=l221 lab=ral1__2}
C {lab_pin.sym} 400 2780 0 0 {name=l222 lab=ral1__3}
C {lab_pin.sym} 380 2750 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 2750 0 0 {name=RAL1_4 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 2720 0 0 {name=l224 lab=ral1__3}
C {lab_pin.sym} 800 2780 0 0 {name=l225 lab=ral1__4}
C {lab_pin.sym} 780 2750 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2750 0 0 {name=RAL1_5 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2720 0 0 {name=l227 lab=ral1__4}
C {lab_pin.sym} 1200 2780 0 0 {name=l228 lab=ral1__5}
C {lab_pin.sym} 1180 2750 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 2750 0 0 {name=RAL1_6 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2720 0 0 {name=l230 lab=ral1__5}
C {lab_pin.sym} 1600 2780 0 0 {name=l231 lab=al1}
C {lab_pin.sym} 1580 2750 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2750 0 0 {name=MAL2 W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2780 0 0 {name=l233 lab=vcmfb}
C {lab_pin.sym} 1980 2750 0 0 {name=l234 lab=vcmfb}
C {lab_pin.sym} 2020 2720 0 0 {name=l235 lab=al2}
C {lab_pin.sym} 2020 2750 0 0 {name=l236 lab=vdda}
T {CMFB load mirrored to the pull-ups} 2060 2725 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3000 0 0 {name=RAL2_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2970 0 0 {name=l237 lab=vdda}
C {lab_pin.sym} 0 3030 0 0 {name=l238 lab=ral2__1}
C {lab_pin.sym} -20 3000 0 0 {name=l239 lab=vss}
T {120 kOhm, 0.6 V at 5 uA} 60 2975 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 3000 0 0 {name=RAL2_2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2970 0 0 {name=l240 lab=ral2__1}
C {lab_pin.sym} 400 3030 0 0 {name=l241 lab=ral2__2}
C {lab_pin.sym} 380 3000 0 0 {name=l242 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 3000 0 0 {name=RAL2_3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 2970 0 0 {name=l243 lab=ral2__2}
C {lab_pin.sym} 800 3030 0 0 {name=l244 lab=ral2__3}
C {lab_pin.sym} 780 3000 0 0 {name=l245 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 3000 0 0 {name=RAL2_4 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2970 0 0 {name=l246 lab=ral2__3}
C {lab_pin.sym} 1200 3030 0 0 {name=l247 lab=ral2__4}
C {lab_pin.sym} 1180 3000 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 3000 0 0 {name=RAL2_5 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2970 0 0 {name=l249 lab=ral2__4}
C {lab_pin.sym} 1600 3030 0 0 {name=l250 lab=ral2__5}
C {lab_pin.sym} 1580 3000 0 0 {name=l251 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 3000 0 0 {name=RAL2_6 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2970 0 0 {name=l252 lab=ral2__5}
C {lab_pin.sym} 2000 3030 0 0 {name=l253 lab=al2}
C {lab_pin.sym} 1980 3000 0 0 {name=l254 lab=vss}
C {capa.sym} 0 3250 0 0 {name=CFB m=1 value=20f}
C {lab_pin.sym} 0 3220 0 0 {name=l255 lab=vcmfb}
C {lab_pin.sym} 0 3280 0 0 {name=l256 lab=vss}
T {wire load estimate} 60 3225 0 0 0.18 0.18 {}
C {capa.sym} 400 3250 0 0 {name=COP m=1 value=20f}
C {lab_pin.sym} 400 3220 0 0 {name=l257 lab=outp}
C {lab_pin.sym} 400 3280 0 0 {name=l258 lab=vss}
T {wire load estimate} 460 3225 0 0 0.18 0.18 {}
C {capa.sym} 800 3250 0 0 {name=CON m=1 value=20f}
C {lab_pin.sym} 800 3220 0 0 {name=l259 lab=outn}
C {lab_pin.sym} 800 3280 0 0 {name=l260 lab=vss}
T {wire load estimate} 860 3225 0 0 0.18 0.18 {}
T {Typed out by xschem/gen/sch.py from xschem/gen/lep_omir.dev. Edit the list and type it out again.} -600 -1200 0 0 0.3 0.3 {}
