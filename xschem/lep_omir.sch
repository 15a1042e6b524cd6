v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lep_omir, diode loads, 1:4 output mirrors and CMFB} -2400 -1120 0 0 0.4 0.4 {}
N -2400 -1000 1300 -1000 {lab=vdda}
N -2400 -200 1300 -200 {lab=vss}
N -760 -1000 -760 -960 {lab=vdda}
N 760 -1000 760 -960 {lab=vdda}

N -2200 -850 -2280 -850 {lab=pref1}
N -2200 -820 -2100 -820 {lab=vdda}
N -2240 -820 -2240 -770 {lab=ibp_omir}
N -2240 -770 -2200 -770 {lab=ibp_omir}
N -2200 -790 -2200 -770 {lab=ibp_omir}
N -2200 -770 -2200 -720 {lab=ibp_omir}
N -2200 -720 -2200 -650 {lab=ibp_omir}
N -2200 -720 -1710 -720 {lab=ibp_omir}
N -1710 -720 -1710 -820 {lab=ibp_omir}
N -1710 -820 -1690 -820 {lab=ibp_omir}

N -1650 -850 -1730 -850 {lab=pt1}
N -1650 -820 -1550 -820 {lab=vdda}
N -1650 -790 -1650 -520 {lab=nb}
N -1650 -520 -1650 -470 {lab=nb}
N -1650 -470 -1650 -450 {lab=nb}
N -1690 -420 -1690 -470 {lab=nb}
N -1690 -470 -1650 -470 {lab=nb}
N -1650 -520 -1550 -520 {lab=nb}
N -1650 -420 -1550 -420 {lab=vss}

N -2400 -560 -2200 -560 {lab=ibn_omir}
N -2200 -560 -2200 -545 {lab=ibn_omir}
N -2200 -545 -2200 -530 {lab=ibn_omir}
N -2240 -500 -2240 -545 {lab=ibn_omir}
N -2240 -545 -2200 -545 {lab=ibn_omir}
N -2200 -500 -2100 -500 {lab=vss}

N -1200 -650 -1100 -650 {lab=sump}
N -1100 -650 -960 -650 {lab=sump}
N -1100 -650 -1100 -590 {lab=sump}
N -960 -650 -960 -460 {lab=sump}
N -1100 -560 -1200 -560 {lab=vss}
N -1100 -530 -1100 -490 {lab=dp1}
N -1100 -460 -1200 -460 {lab=vss}
N -1060 -460 -960 -460 {lab=sump}
N -960 -460 -800 -460 {lab=sump}

N -760 -900 -760 -870 {lab=upn1}
N -760 -840 -880 -840 {lab=vdda}
N -760 -810 -760 -770 {lab=upn2}
N -760 -740 -880 -740 {lab=vdda}
N -760 -710 -760 -660 {lab=outn}
N -760 -660 -760 -590 {lab=outn}
N -760 -660 -600 -660 {lab=outn}
N -600 -660 -500 -660 {lab=outn}
N -760 -560 -660 -560 {lab=vss}
N -760 -530 -760 -490 {lab=op1}
N -760 -460 -660 -460 {lab=vss}

N 1200 -650 1100 -650 {lab=sumn}
N 1100 -650 960 -650 {lab=sumn}
N 1100 -650 1100 -590 {lab=sumn}
N 960 -650 960 -460 {lab=sumn}
N 1100 -560 1200 -560 {lab=vss}
N 1100 -530 1100 -490 {lab=dn1}
N 1100 -460 1200 -460 {lab=vss}
N 1060 -460 960 -460 {lab=sumn}
N 960 -460 800 -460 {lab=sumn}

N 760 -900 760 -870 {lab=upp1}
N 760 -840 880 -840 {lab=vdda}
N 760 -810 760 -770 {lab=upp2}
N 760 -740 880 -740 {lab=vdda}
N 760 -710 760 -660 {lab=outp}
N 760 -660 760 -590 {lab=outp}
N 760 -660 600 -660 {lab=outp}
N 600 -660 500 -660 {lab=outp}
N 760 -560 660 -560 {lab=vss}
N 760 -530 760 -490 {lab=on1}
N 760 -460 660 -460 {lab=vss}

N -250 -870 -330 -870 {lab=al1}
N -250 -840 -150 -840 {lab=vdda}
N -290 -840 -290 -790 {lab=a1}
N -290 -790 -250 -790 {lab=a1}
N -250 -810 -250 -790 {lab=a1}
N -250 -790 -250 -590 {lab=a1}
N -400 -560 -290 -560 {lab=rfmid}
N -250 -560 -150 -560 {lab=vss}
N -250 -530 -250 -490 {lab=as1}
N -250 -490 -250 -430 {lab=as1}
N -250 -400 -350 -400 {lab=vss}
N 0 -520 -60 -520 {lab=rdeg[3:1],as1}
N 0 -460 60 -460 {lab=as2,rdeg[3:1]}
N -210 -400 0 -400 {lab=nb}
N 0 -400 210 -400 {lab=nb}
N 250 -870 330 -870 {lab=al2}
N 250 -840 150 -840 {lab=vdda}
N 290 -840 290 -790 {lab=vcmfb}
N 290 -790 250 -790 {lab=vcmfb}
N 250 -810 250 -790 {lab=vcmfb}
N 250 -790 250 -590 {lab=vcmfb}
N 290 -790 340 -790 {lab=vcmfb}
N 400 -560 290 -560 {lab=vocm}
N 250 -560 150 -560 {lab=vss}
N 250 -530 250 -490 {lab=as2}
N 250 -490 250 -430 {lab=as2}
N 250 -400 350 -400 {lab=vss}

C {iopin.sym} -1200 -650 0 1 {name=p1 lab=sump}
C {iopin.sym} 1200 -650 0 0 {name=p2 lab=sumn}
C {opin.sym} 500 -660 0 1 {name=p3 lab=outp}
C {opin.sym} -500 -660 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -560 0 0 {name=p5 lab=rfmid}
C {ipin.sym} 400 -560 0 1 {name=p6 lab=vocm}
C {iopin.sym} -2200 -650 0 0 {name=p7 lab=ibp_omir}
C {iopin.sym} -2400 -560 0 1 {name=p8 lab=ibn_omir}
C {iopin.sym} -2400 -1000 0 1 {name=p9 lab=vdda}
C {iopin.sym} -2400 -200 0 1 {name=p10 lab=vss}

C {sky130_fd_pr/res_high_po_0p35.sym} -2200 -930 0 0 {name=RPREF[3:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -2200 -960 0 0 {name=l1 lab=rpref[2:1],vdda}
C {lab_pin.sym} -2200 -900 0 0 {name=l2 lab=pref1,rpref[2:1]}
C {lab_pin.sym} -2220 -930 0 0 {name=l3 lab=vss}
T {60 kOhm, 0.6 V at 10 uA,
the same drop as the pull-ups} -2070 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -2220 -820 0 0 {name=MPREF W=6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -2280 -850 0 0 {name=l4 lab=pref1}
C {lab_pin.sym} -2100 -820 0 1 {name=l5 lab=vdda}
T {low W/L diode, so ibp_omir sits
one VDSAT plus margin beyond what
the pull-up cascodes need, and it
tracks VGS and overdrive over corners} -2020 -830 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} -1650 -930 0 0 {name=RPT[3:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1650 -960 0 0 {name=l6 lab=rpt[2:1],vdda}
C {lab_pin.sym} -1650 -900 0 0 {name=l7 lab=pt1,rpt[2:1]}
C {lab_pin.sym} -1670 -930 0 0 {name=l8 lab=vss}
T {60 kOhm, as RPREF} -1520 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -1670 -820 0 0 {name=MPT W=6 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1730 -850 0 0 {name=l9 lab=pt1}
C {lab_pin.sym} -1550 -820 0 1 {name=l10 lab=vdda}
T {copies the 10 uA into
the tail reference} -1460 -830 0 0 0.2 0.2 {}
C {lab_pin.sym} -1550 -520 0 1 {name=l11 lab=nb}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1670 -420 0 0 {name=MNREF W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1550 -420 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -1650 -390 0 0 {name=l13 lab=nref1}
T {tail reference, makes nb
for the CMFB tails} -1460 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -1650 -330 0 0 {name=RNREF[2:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -1650 -360 0 0 {name=l14 lab=rnref[1],nref1}
C {lab_pin.sym} -1650 -300 0 0 {name=l15 lab=vss,rnref[1]}
C {lab_pin.sym} -1670 -330 0 0 {name=l16 lab=vss}
T {40 kOhm, 0.4 V at 10 uA} -1520 -350 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} -2220 -500 0 0 {name=MNB W=4 L=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -2100 -500 0 1 {name=l17 lab=vss}
C {lab_pin.sym} -2200 -470 0 0 {name=l18 lab=nbs}
T {low W/L diode, ibn_omir is the
gate of the diode and mirror cascodes} -2040 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -2200 -330 0 0 {name=RNB[6:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -2200 -360 0 0 {name=l19 lab=rnb[5:1],nbs}
C {lab_pin.sym} -2200 -300 0 0 {name=l20 lab=vss,rnb[5:1]}
C {lab_pin.sym} -2220 -330 0 0 {name=l21 lab=vss}
T {120 kOhm, 1.2 V at 10 uA,
the same drop as the mirrors} -2070 -350 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1080 -560 0 1 {name=MDCP W=640 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1200 -560 0 0 {name=l22 lab=vss}
C {lab_pin.sym} -1060 -560 0 1 {name=l23 lab=ibn_omir}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -1080 -460 0 1 {name=MDP W=640 L=4 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -1200 -460 0 0 {name=l24 lab=vss}
C {lab_pin.sym} -1100 -430 0 0 {name=l25 lab=dp2}
C {sky130_fd_pr/res_high_po_0p69.sym} -1100 -330 0 0 {name=RDP[2:1] L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -1100 -360 0 0 {name=l26 lab=rdp[1],dp2}
C {lab_pin.sym} -1100 -300 0 0 {name=l27 lab=vss,rdp[1]}
C {lab_pin.sym} -1120 -330 0 0 {name=l28 lab=vss}

C {sky130_fd_pr/res_high_po_0p35.sym} -760 -930 0 0 {name=RUPN_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -780 -930 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -740 -840 0 1 {name=MUPN W=120 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -880 -840 0 0 {name=l30 lab=vdda}
C {lab_pin.sym} -720 -840 0 1 {name=l31 lab=vcmfb}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -740 -740 0 1 {name=MUPCN W=120 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -880 -740 0 0 {name=l32 lab=vdda}
C {lab_pin.sym} -720 -740 0 1 {name=l33 lab=ibp_omir}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -780 -560 0 0 {name=MOCP W=160 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -800 -560 0 0 {name=l34 lab=ibn_omir}
C {lab_pin.sym} -660 -560 0 1 {name=l35 lab=vss}
T {output cascode} -585 -575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -780 -460 0 0 {name=MOP W=160 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -660 -460 0 1 {name=l36 lab=vss}
C {lab_pin.sym} -760 -430 0 0 {name=l37 lab=op2}
T {output mirror, a quarter} -585 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -760 -330 0 0 {name=ROP[8:1] L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -760 -360 0 0 {name=l38 lab=rop[7:1],op2}
C {lab_pin.sym} -760 -300 0 0 {name=l39 lab=vss,rop[7:1]}
C {lab_pin.sym} -780 -330 0 0 {name=l40 lab=vss}
T {eight units, a quarter
of the diode current} -585 -350 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -560 0 0 {name=MDCN W=640 L=1 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1200 -560 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1060 -560 0 0 {name=l42 lab=ibn_omir}
T {diode cascode, wide swing} 1260 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -460 0 0 {name=MDN W=640 L=4 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1200 -460 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1100 -430 0 1 {name=l44 lab=dn2}
T {diode load, about 110 uA,
0.2 V overdrive, 2560 um2
for flicker} 1260 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1100 -330 0 1 {name=RDN[2:1] L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -360 0 1 {name=l45 lab=rdn[1],dn2}
C {lab_pin.sym} 1100 -300 0 1 {name=l46 lab=vss,rdn[1]}
C {lab_pin.sym} 1120 -330 0 1 {name=l47 lab=vss}
T {10 kOhm, 1.1 V, so flicker is
divided by (1 + gm R) squared} 1260 -350 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 760 -930 0 1 {name=RUPP_1 L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 -930 0 1 {name=l48 lab=vss}
T {20 kOhm, 0.6 V at 30 uA} 830 -965 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -840 0 0 {name=MUPP W=120 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 -840 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 720 -840 0 0 {name=l50 lab=vcmfb}
T {pull-up, six times the CMFB load,
W/L 60 for a low overdrive} 890 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -740 0 0 {name=MUPCP W=120 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 880 -740 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 720 -740 0 0 {name=l52 lab=ibp_omir}
T {pull-up cascode} 890 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 -560 0 1 {name=MOCN W=160 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 800 -560 0 1 {name=l53 lab=ibn_omir}
C {lab_pin.sym} 660 -560 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 -460 0 1 {name=MON W=160 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -460 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 760 -430 0 1 {name=l56 lab=on2}
C {sky130_fd_pr/res_high_po_0p69.sym} 760 -330 0 1 {name=RON[8:1] L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 760 -360 0 1 {name=l57 lab=ron[7:1],on2}
C {lab_pin.sym} 760 -300 0 1 {name=l58 lab=vss,ron[7:1]}
C {lab_pin.sym} 780 -330 0 1 {name=l59 lab=vss}

C {sky130_fd_pr/res_high_po_0p35.sym} -250 -930 0 0 {name=RAL1[6:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -250 -960 0 0 {name=l60 lab=ral1[5:1],vdda}
C {lab_pin.sym} -250 -900 0 0 {name=l61 lab=al1,ral1[5:1]}
C {lab_pin.sym} -270 -930 0 0 {name=l62 lab=vss}
T {120 kOhm, 0.6 V at 5 uA} -120 -950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -270 -840 0 0 {name=MAL1 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -330 -870 0 0 {name=l63 lab=al1}
C {lab_pin.sym} -150 -840 0 1 {name=l64 lab=vdda}
T {CMFB load} -390 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -270 -560 0 0 {name=MA1 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -150 -560 0 1 {name=l65 lab=vss}
T {CMFB pair, senses the RF centre tap} -480 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} -250 -490 0 1 {name=l66 lab=as1}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -490 0 0 {name=RDEG[4:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -60 -520 0 0 {name=l67 lab=rdeg[3:1],as1}
C {lab_pin.sym} 60 -460 0 1 {name=l68 lab=as2,rdeg[3:1]}
C {lab_pin.sym} -20 -490 0 0 {name=l69 lab=vss}
T {80 kOhm between the sources
sets the CM loop gain} 20 -445 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -230 -400 0 1 {name=MAT1 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -350 -400 0 0 {name=l70 lab=vss}
C {lab_pin.sym} -250 -370 0 0 {name=l71 lab=at1}
C {lab_wire.sym} 0 -400 0 0 {name=l72 lab=nb}
T {split tail, 5 uA, half of MNREF} -480 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -250 -300 0 0 {name=RAT1[4:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -250 -330 0 0 {name=l73 lab=rat1[3:1],at1}
C {lab_pin.sym} -250 -270 0 0 {name=l74 lab=vss,rat1[3:1]}
C {lab_pin.sym} -270 -300 0 0 {name=l75 lab=vss}
T {80 kOhm, 0.4 V at 5 uA} -120 -310 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po_0p35.sym} 250 -930 0 1 {name=RAL2[6:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 250 -960 0 1 {name=l76 lab=ral2[5:1],vdda}
C {lab_pin.sym} 250 -900 0 1 {name=l77 lab=al2,ral2[5:1]}
C {lab_pin.sym} 270 -930 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 270 -840 0 1 {name=MAL2 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 330 -870 0 1 {name=l79 lab=al2}
C {lab_pin.sym} 150 -840 0 0 {name=l80 lab=vdda}
C {lab_pin.sym} 340 -790 0 1 {name=l81 lab=vcmfb}
T {CMFB load mirrored
to the pull-ups} 420 -850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 270 -560 0 1 {name=MA2 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 150 -560 0 0 {name=l83 lab=vss}
T {CMFB pair, reference side} 300 -610 0 0 0.2 0.2 {}
C {lab_pin.sym} 250 -490 0 0 {name=l84 lab=as2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 230 -400 0 0 {name=MAT2 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 350 -400 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 250 -370 0 1 {name=l86 lab=at2}
C {sky130_fd_pr/res_high_po_0p35.sym} 250 -300 0 1 {name=RAT2[4:1] L=19.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 250 -330 0 1 {name=l87 lab=rat2[3:1],at2}
C {lab_pin.sym} 250 -270 0 1 {name=l88 lab=vss,rat2[3:1]}
C {lab_pin.sym} 270 -300 0 1 {name=l89 lab=vss}
