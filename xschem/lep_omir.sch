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
T {cascode gates 0.6 V over nb} 1260 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=RNCAS2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l14 lab=rncas_1}
C {lab_pin.sym} 1600 30 0 0 {name=l15 lab=rncas_2}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=RNCAS3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 lab=rncas_2}
C {lab_pin.sym} 2000 30 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 1980 0 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 250 0 0 {name=RPREF1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 0 {name=l20 lab=vdda}
C {lab_pin.sym} 0 280 0 0 {name=l21 lab=rpref_1}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=vss}
T {60 kOhm, 0.6 V at 10 uA} 60 225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 250 0 0 {name=RPREF2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 220 0 0 {name=l23 lab=rpref_1}
C {lab_pin.sym} 400 280 0 0 {name=l24 lab=rpref_2}
C {lab_pin.sym} 380 250 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 250 0 0 {name=RPREF3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 220 0 0 {name=l26 lab=rpref_2}
C {lab_pin.sym} 800 280 0 0 {name=l27 lab=pref1}
C {lab_pin.sym} 780 250 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 250 0 0 {name=MPREF W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 280 0 0 {name=l29 lab=pb}
C {lab_pin.sym} 1180 250 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 1220 220 0 0 {name=l31 lab=pref1}
C {lab_pin.sym} 1220 250 0 0 {name=l32 lab=vdda}
T {PMOS reference diode} 1260 225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 250 0 0 {name=RPCAS1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 220 0 0 {name=l33 lab=pb}
C {lab_pin.sym} 1600 280 0 0 {name=l34 lab=ibp_omir}
C {lab_pin.sym} 1580 250 0 0 {name=l35 lab=vss}
T {cascode gates 0.2 V under pb} 1660 225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 250 0 0 {name=MDCP W=80 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 220 0 0 {name=l36 lab=sump}
C {lab_pin.sym} 1980 250 0 0 {name=l37 lab=ibn_omir}
C {lab_pin.sym} 2020 280 0 0 {name=l38 lab=dp1}
C {lab_pin.sym} 2020 250 0 0 {name=l39 lab=vss}
T {diode cascode, wide swing} 2060 225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=MDP W=80 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l40 lab=dp1}
C {lab_pin.sym} -20 500 0 0 {name=l41 lab=sump}
C {lab_pin.sym} 20 530 0 0 {name=l42 lab=dp2}
C {lab_pin.sym} 20 500 0 0 {name=l43 lab=vss}
T {diode load, about 110 uA} 60 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 500 0 0 {name=RDP L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 470 0 0 {name=l44 lab=dp2}
C {lab_pin.sym} 400 530 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 380 500 0 0 {name=l46 lab=vss}
T {5 kOhm, 0.55 V} 460 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 500 0 0 {name=MOCP W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l47 lab=outn}
C {lab_pin.sym} 780 500 0 0 {name=l48 lab=ibn_omir}
C {lab_pin.sym} 820 530 0 0 {name=l49 lab=op1}
C {lab_pin.sym} 820 500 0 0 {name=l50 lab=vss}
T {output cascode} 860 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 500 0 0 {name=MOP W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l51 lab=op1}
C {lab_pin.sym} 1180 500 0 0 {name=l52 lab=sump}
C {lab_pin.sym} 1220 530 0 0 {name=l53 lab=op2}
C {lab_pin.sym} 1220 500 0 0 {name=l54 lab=vss}
T {output mirror, a quarter} 1260 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 500 0 0 {name=ROP_1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 470 0 0 {name=l55 lab=op2}
C {lab_pin.sym} 1600 530 0 0 {name=l56 lab=rop__1}
C {lab_pin.sym} 1580 500 0 0 {name=l57 lab=vss}
T {four units, a quarter of the diode current} 1660 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 500 0 0 {name=ROP_2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 470 0 0 {name=l58 lab=rop__1}
C {lab_pin.sym} 2000 530 0 0 {name=l59 lab=rop__2}
C {lab_pin.sym} 1980 500 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 750 0 0 {name=ROP_3 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 720 0 0 {name=l61 lab=rop__2}
C {lab_pin.sym} 0 780 0 0 {name=l62 lab=rop__3}
C {lab_pin.sym} -20 750 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 750 0 0 {name=ROP_4 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 720 0 0 {name=l64 lab=rop__3}
C {lab_pin.sym} 400 780 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 380 750 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 750 0 0 {name=MDCN W=80 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 720 0 0 {name=l67 lab=sumn}
C {lab_pin.sym} 780 750 0 0 {name=l68 lab=ibn_omir}
C {lab_pin.sym} 820 780 0 0 {name=l69 lab=dn1}
C {lab_pin.sym} 820 750 0 0 {name=l70 lab=vss}
T {diode cascode, wide swing} 860 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 750 0 0 {name=MDN W=80 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 0 {name=l71 lab=dn1}
C {lab_pin.sym} 1180 750 0 0 {name=l72 lab=sumn}
C {lab_pin.sym} 1220 780 0 0 {name=l73 lab=dn2}
C {lab_pin.sym} 1220 750 0 0 {name=l74 lab=vss}
T {diode load, about 110 uA} 1260 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 750 0 0 {name=RDN L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 720 0 0 {name=l75 lab=dn2}
C {lab_pin.sym} 1600 780 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1580 750 0 0 {name=l77 lab=vss}
T {5 kOhm, 0.55 V} 1660 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 750 0 0 {name=MOCN W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 720 0 0 {name=l78 lab=outp}
C {lab_pin.sym} 1980 750 0 0 {name=l79 lab=ibn_omir}
C {lab_pin.sym} 2020 780 0 0 {name=l80 lab=on1}
C {lab_pin.sym} 2020 750 0 0 {name=l81 lab=vss}
T {output cascode} 2060 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1000 0 0 {name=MON W=20 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l82 lab=on1}
C {lab_pin.sym} -20 1000 0 0 {name=l83 lab=sumn}
C {lab_pin.sym} 20 1030 0 0 {name=l84 lab=on2}
C {lab_pin.sym} 20 1000 0 0 {name=l85 lab=vss}
T {output mirror, a quarter} 60 975 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 1000 0 0 {name=RON_1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 970 0 0 {name=l86 lab=on2}
C {lab_pin.sym} 400 1030 0 0 {name=l87 lab=ron__1}
C {lab_pin.sym} 380 1000 0 0 {name=l88 lab=vss}
T {four units, a quarter of the diode current} 460 975 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 1000 0 0 {name=RON_2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 800 970 0 0 {name=l89 lab=ron__1}
C {lab_pin.sym} 800 1030 0 0 {name=l90 lab=ron__2}
C {lab_pin.sym} 780 1000 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 1000 0 0 {name=RON_3 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 970 0 0 {name=l92 lab=ron__2}
C {lab_pin.sym} 1200 1030 0 0 {name=l93 lab=ron__3}
C {lab_pin.sym} 1180 1000 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 1000 0 0 {name=RON_4 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 970 0 0 {name=l95 lab=ron__3}
C {lab_pin.sym} 1600 1030 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 1580 1000 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1000 0 0 {name=RUPP_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 970 0 0 {name=l98 lab=vdda}
C {lab_pin.sym} 2000 1030 0 0 {name=l99 lab=upp1}
C {lab_pin.sym} 1980 1000 0 0 {name=l100 lab=vss}
T {20 kOhm, 0.6 V at 30 uA} 2060 975 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1250 0 0 {name=MUPP W=60 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1280 0 0 {name=l101 lab=upp2}
C {lab_pin.sym} -20 1250 0 0 {name=l102 lab=vcmfb}
C {lab_pin.sym} 20 1220 0 0 {name=l103 lab=upp1}
C {lab_pin.sym} 20 1250 0 0 {name=l104 lab=vdda}
T {pull-up, six times the CMFB load} 60 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1250 0 0 {name=MUPCP W=60 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1280 0 0 {name=l105 lab=outp}
C {lab_pin.sym} 380 1250 0 0 {name=l106 lab=ibp_omir}
C {lab_pin.sym} 420 1220 0 0 {name=l107 lab=upp2}
C {lab_pin.sym} 420 1250 0 0 {name=l108 lab=vdda}
T {pull-up cascode} 460 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1250 0 0 {name=RUPN_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1220 0 0 {name=l109 lab=vdda}
C {lab_pin.sym} 800 1280 0 0 {name=l110 lab=upn1}
C {lab_pin.sym} 780 1250 0 0 {name=l111 lab=vss}
T {20 kOhm, 0.6 V at 30 uA} 860 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1250 0 0 {name=MUPN W=60 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1280 0 0 {name=l112 lab=upn2}
C {lab_pin.sym} 1180 1250 0 0 {name=l113 lab=vcmfb}
C {lab_pin.sym} 1220 1220 0 0 {name=l114 lab=upn1}
C {lab_pin.sym} 1220 1250 0 0 {name=l115 lab=vdda}
T {pull-up, six times the CMFB load} 1260 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1250 0 0 {name=MUPCN W=60 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1280 0 0 {name=l116 lab=outn}
C {lab_pin.sym} 1580 1250 0 0 {name=l117 lab=ibp_omir}
C {lab_pin.sym} 1620 1220 0 0 {name=l118 lab=upn2}
C {lab_pin.sym} 1620 1250 0 0 {name=l119 lab=vdda}
T {pull-up cascode} 1660 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1250 0 0 {name=MA1 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1220 0 0 {name=l120 lab=a1}
C {lab_pin.sym} 1980 1250 0 0 {name=l121 lab=rfmid}
C {lab_pin.sym} 2020 1280 0 0 {name=l122 lab=as1}
C {lab_pin.sym} 2020 1250 0 0 {name=l123 lab=vss}
T {CMFB pair, senses the RF centre tap} 2060 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1500 0 0 {name=MA2 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l124 lab=vcmfb}
C {lab_pin.sym} -20 1500 0 0 {name=l125 lab=vocm}
C {lab_pin.sym} 20 1530 0 0 {name=l126 lab=as2}
C {lab_pin.sym} 20 1500 0 0 {name=l127 lab=vss}
T {CMFB pair, reference side} 60 1475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1500 0 0 {name=RDEG1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1470 0 0 {name=l128 lab=as1}
C {lab_pin.sym} 400 1530 0 0 {name=l129 lab=rdeg_1}
C {lab_pin.sym} 380 1500 0 0 {name=l130 lab=vss}
T {80 kOhm between the sources sets the CM loop gain} 460 1475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1500 0 0 {name=RDEG2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1470 0 0 {name=l131 lab=rdeg_1}
C {lab_pin.sym} 800 1530 0 0 {name=l132 lab=rdeg_2}
C {lab_pin.sym} 780 1500 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1500 0 0 {name=RDEG3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l134 lab=rdeg_2}
C {lab_pin.sym} 1200 1530 0 0 {name=l135 lab=rdeg_3}
C {lab_pin.sym} 1180 1500 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 1500 0 0 {name=RDEG4 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l137 lab=rdeg_3}
C {lab_pin.sym} 1600 1530 0 0 {name=l138 lab=as2}
C {lab_pin.sym} 1580 1500 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1500 0 0 {name=MAT1 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l140 lab=as1}
C {lab_pin.sym} 1980 1500 0 0 {name=l141 lab=nb}
C {lab_pin.sym} 2020 1530 0 0 {name=l142 lab=at1}
C {lab_pin.sym} 2020 1500 0 0 {name=l143 lab=vss}
T {split tail, 5 uA} 2060 1475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1750 0 0 {name=RAT1_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1720 0 0 {name=l144 lab=at1}
C {lab_pin.sym} 0 1780 0 0 {name=l145 lab=rat1__1}
C {lab_pin.sym} -20 1750 0 0 {name=l146 lab=vss}
T {80 kOhm, 0.4 V at 5 uA} 60 1725 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1750 0 0 {name=RAT1_2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1720 0 0 {name=l147 lab=rat1__1}
C {lab_pin.sym} 400 1780 0 0 {name=l148 lab=rat1__2}
C {lab_pin.sym} 380 1750 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 1750 0 0 {name=RAT1_3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1720 0 0 {name=l150 lab=rat1__2}
C {lab_pin.sym} 800 1780 0 0 {name=l151 lab=rat1__3}
C {lab_pin.sym} 780 1750 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 1750 0 0 {name=RAT1_4 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1720 0 0 {name=l153 lab=rat1__3}
C {lab_pin.sym} 1200 1780 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1180 1750 0 0 {name=l155 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1750 0 0 {name=MAT2 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1720 0 0 {name=l156 lab=as2}
C {lab_pin.sym} 1580 1750 0 0 {name=l157 lab=nb}
C {lab_pin.sym} 1620 1780 0 0 {name=l158 lab=at2}
C {lab_pin.sym} 1620 1750 0 0 {name=l159 lab=vss}
T {split tail, 5 uA} 1660 1725 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 1750 0 0 {name=RAT2_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1720 0 0 {name=l160 lab=at2}
C {lab_pin.sym} 2000 1780 0 0 {name=l161 lab=rat2__1}
C {lab_pin.sym} 1980 1750 0 0 {name=l162 lab=vss}
T {80 kOhm, 0.4 V at 5 uA} 2060 1725 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2000 0 0 {name=RAT2_2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1970 0 0 {name=l163 lab=rat2__1}
C {lab_pin.sym} 0 2030 0 0 {name=l164 lab=rat2__2}
C {lab_pin.sym} -20 2000 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2000 0 0 {name=RAT2_3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1970 0 0 {name=l166 lab=rat2__2}
C {lab_pin.sym} 400 2030 0 0 {name=l167 lab=rat2__3}
C {lab_pin.sym} 380 2000 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 2000 0 0 {name=RAT2_4 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1970 0 0 {name=l169 lab=rat2__3}
C {lab_pin.sym} 800 2030 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 780 2000 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 2000 0 0 {name=MAL1 W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2030 0 0 {name=l172 lab=a1}
C {lab_pin.sym} 1180 2000 0 0 {name=l173 lab=a1}
C {lab_pin.sym} 1220 1970 0 0 {name=l174 lab=al1}
C {lab_pin.sym} 1220 2000 0 0 {name=l175 lab=vdda}
T {CMFB load} 1260 1975 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 2000 0 0 {name=RAL1_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1970 0 0 {name=l176 lab=vdda}
C {lab_pin.sym} 1600 2030 0 0 {name=l177 lab=ral1__1}
C {lab_pin.sym} 1580 2000 0 0 {name=l178 lab=vss}
T {120 kOhm, 0.6 V at 5 uA} 1660 1975 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 2000 0 0 {name=RAL1_2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1970 0 0 {name=l179 lab=ral1__1}
C {lab_pin.sym} 2000 2030 0 0 {name=l180 lab=ral1__2}
C {lab_pin.sym} 1980 2000 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2250 0 0 {name=RAL1_3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2220 0 0 {name=l182 lab=ral1__2}
C {lab_pin.sym} 0 2280 0 0 {name=l183 lab=ral1__3}
C {lab_pin.sym} -20 2250 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2250 0 0 {name=RAL1_4 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2220 0 0 {name=l185 lab=ral1__3}
C {lab_pin.sym} 400 2280 0 0 {name=l186 lab=ral1__4}
C {lab_pin.sym} 380 2250 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 2250 0 0 {name=RAL1_5 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 2220 0 0 {name=l188 lab=ral1__4}
C {lab_pin.sym} 800 2280 0 0 {name=l189 lab=ral1__5}
C {lab_pin.sym} 780 2250 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2250 0 0 {name=RAL1_6 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2220 0 0 {name=l191 lab=ral1__5}
C {lab_pin.sym} 1200 2280 0 0 {name=l192 lab=al1}
C {lab_pin.sym} 1180 2250 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2250 0 0 {name=MAL2 W=10 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2280 0 0 {name=l194 lab=vcmfb}
C {lab_pin.sym} 1580 2250 0 0 {name=l195 lab=vcmfb}
C {lab_pin.sym} 1620 2220 0 0 {name=l196 lab=al2}
C {lab_pin.sym} 1620 2250 0 0 {name=l197 lab=vdda}
T {CMFB load mirrored to the pull-ups} 1660 2225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 2250 0 0 {name=RAL2_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2220 0 0 {name=l198 lab=vdda}
C {lab_pin.sym} 2000 2280 0 0 {name=l199 lab=ral2__1}
C {lab_pin.sym} 1980 2250 0 0 {name=l200 lab=vss}
T {120 kOhm, 0.6 V at 5 uA} 2060 2225 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2500 0 0 {name=RAL2_2 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2470 0 0 {name=l201 lab=ral2__1}
C {lab_pin.sym} 0 2530 0 0 {name=l202 lab=ral2__2}
C {lab_pin.sym} -20 2500 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 2500 0 0 {name=RAL2_3 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2470 0 0 {name=l204 lab=ral2__2}
C {lab_pin.sym} 400 2530 0 0 {name=l205 lab=ral2__3}
C {lab_pin.sym} 380 2500 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 2500 0 0 {name=RAL2_4 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 2470 0 0 {name=l207 lab=ral2__3}
C {lab_pin.sym} 800 2530 0 0 {name=l208 lab=ral2__4}
C {lab_pin.sym} 780 2500 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 2500 0 0 {name=RAL2_5 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2470 0 0 {name=l210 lab=ral2__4}
C {lab_pin.sym} 1200 2530 0 0 {name=l211 lab=ral2__5}
C {lab_pin.sym} 1180 2500 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 2500 0 0 {name=RAL2_6 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2470 0 0 {name=l213 lab=ral2__5}
C {lab_pin.sym} 1600 2530 0 0 {name=l214 lab=al2}
C {lab_pin.sym} 1580 2500 0 0 {name=l215 lab=vss}
C {capa.sym} 2000 2500 0 0 {name=CFB m=1 value=20f}
C {lab_pin.sym} 2000 2470 0 0 {name=l216 lab=vcmfb}
C {lab_pin.sym} 2000 2530 0 0 {name=l217 lab=vss}
T {wire load estimate} 2060 2475 0 0 0.18 0.18 {}
C {capa.sym} 0 2750 0 0 {name=COP m=1 value=20f}
C {lab_pin.sym} 0 2720 0 0 {name=l218 lab=outp}
C {lab_pin.sym} 0 2780 0 0 {name=l219 lab=vss}
T {wire load estimate} 60 2725 0 0 0.18 0.18 {}
C {capa.sym} 400 2750 0 0 {name=CON m=1 value=20f}
C {lab_pin.sym} 400 2720 0 0 {name=l220 lab=outn}
C {lab_pin.sym} 400 2780 0 0 {name=l221 lab=vss}
T {wire load estimate} 460 2725 0 0 0.18 0.18 {}
T {Typed out by xschem/gen/sch.py from xschem/gen/lep_omir.dev. Edit the list and type it out again.} -600 -1200 0 0 0.3 0.3 {}
