v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lep_bias, bias distribution with vcm and
vocm} -600 -1100 0 0 0.2 0.2 {}
C {ipin.sym} -600 -980 0 0 {name=p1 lab=ibias}
C {ipin.sym} -600 -960 0 0 {name=p2 lab=cal_hv}
C {ipin.sym} -600 -940 0 0 {name=p3 lab=cal_hv_b}
C {iopin.sym} -600 -920 0 0 {name=p4 lab=ib_sf}
C {iopin.sym} -600 -900 0 0 {name=p5 lab=ibp_core}
C {iopin.sym} -600 -880 0 0 {name=p6 lab=ibn_core}
C {iopin.sym} -600 -860 0 0 {name=p7 lab=ibp_omir}
C {iopin.sym} -600 -840 0 0 {name=p8 lab=ibn_omir}
C {iopin.sym} -600 -820 0 0 {name=p9 lab=ib_dac}
C {iopin.sym} -600 -800 0 0 {name=p10 lab=ib_comp}
C {iopin.sym} -600 -780 0 0 {name=p11 lab=vcm}
C {iopin.sym} -600 -760 0 0 {name=p12 lab=vocm}
C {iopin.sym} -600 -740 0 0 {name=p13 lab=vdda}
C {iopin.sym} -600 -720 0 0 {name=p14 lab=vss}
T {nmos reference, ibias is the cascode gate} -460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -560 -100 0 0 {name=RBN1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -560 -130 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -560 -70 0 1 {name=l2 lab=rbn1}
C {lab_pin.sym} -580 -100 0 0 {name=l3 lab=vss}
T {3 x 5k, 0.15 V of cascode bias} -530 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -560 -20 0 0 {name=RBN2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -560 -50 0 1 {name=l4 lab=rbn1}
C {lab_pin.sym} -560 10 0 1 {name=l5 lab=rbn2}
C {lab_pin.sym} -580 -20 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -560 60 0 0 {name=RBN3 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -560 30 0 1 {name=l7 lab=rbn2}
C {lab_pin.sym} -560 90 0 1 {name=l8 lab=ngate}
C {lab_pin.sym} -580 60 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 0 0 0 {name=MNC_ref W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l10 lab=ngate}
C {lab_pin.sym} -320 0 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} -280 30 0 1 {name=l12 lab=nmid_ref}
C {lab_pin.sym} -280 0 0 1 {name=l13 lab=vss}
T {wide cascode, low VGS} -260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -300 150 0 0 {name=MN_ref W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 120 0 1 {name=l14 lab=nmid_ref}
C {lab_pin.sym} -320 150 0 0 {name=l15 lab=ngate}
C {lab_pin.sym} -280 180 0 1 {name=l16 lab=nsrc_ref}
C {lab_pin.sym} -280 150 0 1 {name=l17 lab=vss}
T {40/4 mirror, 160 um2 for matching} -260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} -300 300 0 0 {name=RN_ref L=64 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -300 270 0 1 {name=l18 lab=nsrc_ref}
C {lab_pin.sym} -300 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -320 300 0 0 {name=l20 lab=vss}
T {15 kOhm, 0.15 V, wide poly matches to 0.2 %} -270 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -150 0 0 {name=MNH_sf W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l21 lab=ib_sf}
C {lab_pin.sym} -20 -150 0 0 {name=l22 lab=vcas_hv}
C {lab_pin.sym} 20 -120 0 1 {name=l23 lab=nhv_sf}
C {lab_pin.sym} 20 -150 0 1 {name=l24 lab=vss}
T {Second cascode on vcas_hv splits the drain
voltage. One cascode alone gains 3 % from
impact ionization at 5.5 V, 125 C.} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MNC_sf W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l25 lab=nhv_sf}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l27 lab=nmid_sf}
C {lab_pin.sym} 20 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 150 0 0 {name=MN_sf W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l29 lab=nmid_sf}
C {lab_pin.sym} -20 150 0 0 {name=l30 lab=ngate}
C {lab_pin.sym} 20 180 0 1 {name=l31 lab=nsrc_sf}
C {lab_pin.sym} 20 150 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 300 0 0 {name=RN_sf L=64 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l33 lab=nsrc_sf}
C {lab_pin.sym} 0 330 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 -150 0 0 {name=MNH_core W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l36 lab=ibp_core}
C {lab_pin.sym} 280 -150 0 0 {name=l37 lab=vcas_hv}
C {lab_pin.sym} 320 -120 0 1 {name=l38 lab=nhv_core}
C {lab_pin.sym} 320 -150 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=MNC_core W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l40 lab=nhv_core}
C {lab_pin.sym} 280 0 0 0 {name=l41 lab=ibias}
C {lab_pin.sym} 320 30 0 1 {name=l42 lab=nmid_core}
C {lab_pin.sym} 320 0 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 150 0 0 {name=MN_core W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l44 lab=nmid_core}
C {lab_pin.sym} 280 150 0 0 {name=l45 lab=ngate}
C {lab_pin.sym} 320 180 0 1 {name=l46 lab=nsrc_core}
C {lab_pin.sym} 320 150 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 300 0 0 {name=RN_core L=64 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 1 {name=l48 lab=nsrc_core}
C {lab_pin.sym} 300 330 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 280 300 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -150 0 0 {name=MNH_omir W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l51 lab=ibp_omir}
C {lab_pin.sym} 580 -150 0 0 {name=l52 lab=vcas_hv}
C {lab_pin.sym} 620 -120 0 1 {name=l53 lab=nhv_omir}
C {lab_pin.sym} 620 -150 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MNC_omir W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l55 lab=nhv_omir}
C {lab_pin.sym} 580 0 0 0 {name=l56 lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=l57 lab=nmid_omir}
C {lab_pin.sym} 620 0 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 150 0 0 {name=MN_omir W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l59 lab=nmid_omir}
C {lab_pin.sym} 580 150 0 0 {name=l60 lab=ngate}
C {lab_pin.sym} 620 180 0 1 {name=l61 lab=nsrc_omir}
C {lab_pin.sym} 620 150 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 300 0 0 {name=RN_omir L=64 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 0 1 {name=l63 lab=nsrc_omir}
C {lab_pin.sym} 600 330 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -150 0 0 {name=MNH_pref W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l66 lab=pcas}
C {lab_pin.sym} 880 -150 0 0 {name=l67 lab=vcas_hv}
C {lab_pin.sym} 920 -120 0 1 {name=l68 lab=nhv_pref}
C {lab_pin.sym} 920 -150 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MNC_pref W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l70 lab=nhv_pref}
C {lab_pin.sym} 880 0 0 0 {name=l71 lab=ibias}
C {lab_pin.sym} 920 30 0 1 {name=l72 lab=nmid_pref}
C {lab_pin.sym} 920 0 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 150 0 0 {name=MN_pref W=40 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 120 0 1 {name=l74 lab=nmid_pref}
C {lab_pin.sym} 880 150 0 0 {name=l75 lab=ngate}
C {lab_pin.sym} 920 180 0 1 {name=l76 lab=nsrc_pref}
C {lab_pin.sym} 920 150 0 1 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 300 0 0 {name=RN_pref L=64 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 900 270 0 1 {name=l78 lab=nsrc_pref}
C {lab_pin.sym} 900 330 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 880 300 0 0 {name=l80 lab=vss}
T {pmos reference, fed by MN_pref} -460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -560 700 0 0 {name=RBP1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -560 670 0 1 {name=l81 lab=pgate}
C {lab_pin.sym} -560 730 0 1 {name=l82 lab=rbp1}
C {lab_pin.sym} -580 700 0 0 {name=l83 lab=vss}
T {4 x 5k, 0.2 V of cascode bias} -530 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -560 780 0 0 {name=RBP2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -560 750 0 1 {name=l84 lab=rbp1}
C {lab_pin.sym} -560 810 0 1 {name=l85 lab=rbp2}
C {lab_pin.sym} -580 780 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -560 860 0 0 {name=RBP3 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -560 830 0 1 {name=l87 lab=rbp2}
C {lab_pin.sym} -560 890 0 1 {name=l88 lab=rbp3}
C {lab_pin.sym} -580 860 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -560 940 0 0 {name=RBP4 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -560 910 0 1 {name=l90 lab=rbp3}
C {lab_pin.sym} -560 970 0 1 {name=l91 lab=pcas}
C {lab_pin.sym} -580 940 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} -300 700 0 0 {name=RP_ref L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} -300 670 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} -300 730 0 1 {name=l94 lab=psrc_ref}
C {lab_pin.sym} -320 700 0 0 {name=l95 lab=vss}
T {30 kOhm, 0.3 V} -270 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 850 0 0 {name=MP_ref W=20 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 820 0 1 {name=l96 lab=psrc_ref}
C {lab_pin.sym} -320 850 0 0 {name=l97 lab=pgate}
C {lab_pin.sym} -280 880 0 1 {name=l98 lab=pmid_ref}
C {lab_pin.sym} -280 850 0 1 {name=l99 lab=vdda}
T {20/8 mirror} -260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -300 1000 0 0 {name=MPC_ref W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -280 970 0 1 {name=l100 lab=pmid_ref}
C {lab_pin.sym} -320 1000 0 0 {name=l101 lab=pcas}
C {lab_pin.sym} -280 1030 0 1 {name=l102 lab=pgate}
C {lab_pin.sym} -280 1000 0 1 {name=l103 lab=vdda}
T {wide cascode} -260 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 700 0 0 {name=RP_core L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 1 {name=l104 lab=vdda}
C {lab_pin.sym} 0 730 0 1 {name=l105 lab=psrc_core}
C {lab_pin.sym} -20 700 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 850 0 0 {name=MP_core W=20 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l107 lab=psrc_core}
C {lab_pin.sym} -20 850 0 0 {name=l108 lab=pgate}
C {lab_pin.sym} 20 880 0 1 {name=l109 lab=pmid_core}
C {lab_pin.sym} 20 850 0 1 {name=l110 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=MPC_core W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l111 lab=pmid_core}
C {lab_pin.sym} -20 1000 0 0 {name=l112 lab=pcas}
C {lab_pin.sym} 20 1030 0 1 {name=l113 lab=ibn_core}
C {lab_pin.sym} 20 1000 0 1 {name=l114 lab=vdda}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 700 0 0 {name=RP_omir L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 670 0 1 {name=l115 lab=vdda}
C {lab_pin.sym} 300 730 0 1 {name=l116 lab=psrc_omir}
C {lab_pin.sym} 280 700 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 850 0 0 {name=MP_omir W=20 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 820 0 1 {name=l118 lab=psrc_omir}
C {lab_pin.sym} 280 850 0 0 {name=l119 lab=pgate}
C {lab_pin.sym} 320 880 0 1 {name=l120 lab=pmid_omir}
C {lab_pin.sym} 320 850 0 1 {name=l121 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1000 0 0 {name=MPC_omir W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l122 lab=pmid_omir}
C {lab_pin.sym} 280 1000 0 0 {name=l123 lab=pcas}
C {lab_pin.sym} 320 1030 0 1 {name=l124 lab=ibn_omir}
C {lab_pin.sym} 320 1000 0 1 {name=l125 lab=vdda}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 700 0 0 {name=RP_dac L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 670 0 1 {name=l126 lab=vdda}
C {lab_pin.sym} 600 730 0 1 {name=l127 lab=psrc_dac}
C {lab_pin.sym} 580 700 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 850 0 0 {name=MP_dac W=20 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 820 0 1 {name=l129 lab=psrc_dac}
C {lab_pin.sym} 580 850 0 0 {name=l130 lab=pgate}
C {lab_pin.sym} 620 880 0 1 {name=l131 lab=pmid_dac}
C {lab_pin.sym} 620 850 0 1 {name=l132 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1000 0 0 {name=MPC_dac W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l133 lab=pmid_dac}
C {lab_pin.sym} 580 1000 0 0 {name=l134 lab=pcas}
C {lab_pin.sym} 620 1030 0 1 {name=l135 lab=ib_dac}
C {lab_pin.sym} 620 1000 0 1 {name=l136 lab=vdda}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 700 0 0 {name=RP_comp L=129 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 900 670 0 1 {name=l137 lab=vdda}
C {lab_pin.sym} 900 730 0 1 {name=l138 lab=psrc_comp}
C {lab_pin.sym} 880 700 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 850 0 0 {name=MP_comp W=20 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 820 0 1 {name=l140 lab=psrc_comp}
C {lab_pin.sym} 880 850 0 0 {name=l141 lab=pgate}
C {lab_pin.sym} 920 880 0 1 {name=l142 lab=pmid_comp}
C {lab_pin.sym} 920 850 0 1 {name=l143 lab=vdda}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1000 0 0 {name=MPC_comp W=40 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l144 lab=pmid_comp}
C {lab_pin.sym} 880 1000 0 0 {name=l145 lab=pcas}
C {lab_pin.sym} 920 1030 0 1 {name=l146 lab=ib_comp}
C {lab_pin.sym} 920 1000 0 1 {name=l147 lab=vdda}
T {vcm, on only while cal_hv is high} 1440 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -100 0 0 {name=MVP W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l148 lab=vdda}
C {lab_pin.sym} 1480 -100 0 0 {name=l149 lab=cal_hv_b}
C {lab_pin.sym} 1520 -70 0 1 {name=l150 lab=vcm_top}
C {lab_pin.sym} 1520 -100 0 1 {name=l151 lab=vdda}
T {twice the W of MVN for a similar Ron} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 0 0 0 {name=RVT1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 -30 0 1 {name=l152 lab=vcm_top}
C {lab_pin.sym} 1520 30 0 1 {name=l153 lab=vcmt1}
C {lab_pin.sym} 1500 0 0 0 {name=l154 lab=vss}
T {14 x 5k per half, 35 kOhm at vcm} 1550 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 80 0 0 {name=RVT2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 50 0 1 {name=l155 lab=vcmt1}
C {lab_pin.sym} 1520 110 0 1 {name=l156 lab=vcmt2}
C {lab_pin.sym} 1500 80 0 0 {name=l157 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 160 0 0 {name=RVT3 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 130 0 1 {name=l158 lab=vcmt2}
C {lab_pin.sym} 1520 190 0 1 {name=l159 lab=vcmt3}
C {lab_pin.sym} 1500 160 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 240 0 0 {name=RVT4 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 210 0 1 {name=l161 lab=vcmt3}
C {lab_pin.sym} 1520 270 0 1 {name=l162 lab=vcmt4}
C {lab_pin.sym} 1500 240 0 0 {name=l163 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 320 0 0 {name=RVT5 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 290 0 1 {name=l164 lab=vcmt4}
C {lab_pin.sym} 1520 350 0 1 {name=l165 lab=vcmt5}
C {lab_pin.sym} 1500 320 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 400 0 0 {name=RVT6 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 370 0 1 {name=l167 lab=vcmt5}
C {lab_pin.sym} 1520 430 0 1 {name=l168 lab=vcmt6}
C {lab_pin.sym} 1500 400 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 480 0 0 {name=RVT7 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 450 0 1 {name=l170 lab=vcmt6}
C {lab_pin.sym} 1520 510 0 1 {name=l171 lab=vcmt7}
C {lab_pin.sym} 1500 480 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 560 0 0 {name=RVT8 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 530 0 1 {name=l173 lab=vcmt7}
C {lab_pin.sym} 1520 590 0 1 {name=l174 lab=vcmt8}
C {lab_pin.sym} 1500 560 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 640 0 0 {name=RVT9 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 610 0 1 {name=l176 lab=vcmt8}
C {lab_pin.sym} 1520 670 0 1 {name=l177 lab=vcmt9}
C {lab_pin.sym} 1500 640 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 720 0 0 {name=RVT10 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 690 0 1 {name=l179 lab=vcmt9}
C {lab_pin.sym} 1520 750 0 1 {name=l180 lab=vcmt10}
C {lab_pin.sym} 1500 720 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 800 0 0 {name=RVT11 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 770 0 1 {name=l182 lab=vcmt10}
C {lab_pin.sym} 1520 830 0 1 {name=l183 lab=vcmt11}
C {lab_pin.sym} 1500 800 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 880 0 0 {name=RVT12 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 850 0 1 {name=l185 lab=vcmt11}
C {lab_pin.sym} 1520 910 0 1 {name=l186 lab=vcmt12}
C {lab_pin.sym} 1500 880 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 960 0 0 {name=RVT13 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 930 0 1 {name=l188 lab=vcmt12}
C {lab_pin.sym} 1520 990 0 1 {name=l189 lab=vcmt13}
C {lab_pin.sym} 1500 960 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 1040 0 0 {name=RVT14 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1010 0 1 {name=l191 lab=vcmt13}
C {lab_pin.sym} 1520 1070 0 1 {name=l192 lab=vcm}
C {lab_pin.sym} 1500 1040 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 1120 0 0 {name=RVB1 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1090 0 1 {name=l194 lab=vcm}
C {lab_pin.sym} 1520 1150 0 1 {name=l195 lab=vcmb1}
C {lab_pin.sym} 1500 1120 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 1200 0 0 {name=RVB2 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1170 0 1 {name=l197 lab=vcmb1}
C {lab_pin.sym} 1520 1230 0 1 {name=l198 lab=vcmb2}
C {lab_pin.sym} 1500 1200 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 1280 0 0 {name=RVB3 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1250 0 1 {name=l200 lab=vcmb2}
C {lab_pin.sym} 1520 1310 0 1 {name=l201 lab=vcmb3}
C {lab_pin.sym} 1500 1280 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 1360 0 0 {name=RVB4 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1330 0 1 {name=l203 lab=vcmb3}
C {lab_pin.sym} 1520 1390 0 1 {name=l204 lab=vcmb4}
C {lab_pin.sym} 1500 1360 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 1440 0 0 {name=RVB5 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1410 0 1 {name=l206 lab=vcmb4}
C {lab_pin.sym} 1520 1470 0 1 {name=l207 lab=vcmb5}
C {lab_pin.sym} 1500 1440 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 1520 0 0 {name=RVB6 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1490 0 1 {name=l209 lab=vcmb5}
C {lab_pin.sym} 1520 1550 0 1 {name=l210 lab=vcmb6}
C {lab_pin.sym} 1500 1520 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 1600 0 0 {name=RVB7 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1570 0 1 {name=l212 lab=vcmb6}
C {lab_pin.sym} 1520 1630 0 1 {name=l213 lab=vcmb7}
C {lab_pin.sym} 1500 1600 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 1680 0 0 {name=RVB8 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1650 0 1 {name=l215 lab=vcmb7}
C {lab_pin.sym} 1520 1710 0 1 {name=l216 lab=vcmb8}
C {lab_pin.sym} 1500 1680 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 1760 0 0 {name=RVB9 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1730 0 1 {name=l218 lab=vcmb8}
C {lab_pin.sym} 1520 1790 0 1 {name=l219 lab=vcmb9}
C {lab_pin.sym} 1500 1760 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 1840 0 0 {name=RVB10 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1810 0 1 {name=l221 lab=vcmb9}
C {lab_pin.sym} 1520 1870 0 1 {name=l222 lab=vcmb10}
C {lab_pin.sym} 1500 1840 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 1920 0 0 {name=RVB11 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1890 0 1 {name=l224 lab=vcmb10}
C {lab_pin.sym} 1520 1950 0 1 {name=l225 lab=vcmb11}
C {lab_pin.sym} 1500 1920 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 2000 0 0 {name=RVB12 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 1970 0 1 {name=l227 lab=vcmb11}
C {lab_pin.sym} 1520 2030 0 1 {name=l228 lab=vcmb12}
C {lab_pin.sym} 1500 2000 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 2080 0 0 {name=RVB13 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 2050 0 1 {name=l230 lab=vcmb12}
C {lab_pin.sym} 1520 2110 0 1 {name=l231 lab=vcmb13}
C {lab_pin.sym} 1500 2080 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 2160 0 0 {name=RVB14 L=9.5 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 2130 0 1 {name=l233 lab=vcmb13}
C {lab_pin.sym} 1520 2190 0 1 {name=l234 lab=vcm_bottom}
C {lab_pin.sym} 1500 2160 0 0 {name=l235 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 2270 0 0 {name=MVN W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 2240 0 1 {name=l236 lab=vcm_bottom}
C {lab_pin.sym} 1480 2270 0 0 {name=l237 lab=cal_hv}
C {lab_pin.sym} 1520 2300 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 1520 2270 0 1 {name=l239 lab=vss}
T {vocm at 10 of 25 units, vcas_hv at 16 of 25} 1940 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 0 0 0 {name=ROT1 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l240 lab=vdda}
C {lab_pin.sym} 2000 30 0 1 {name=l241 lab=vot1}
C {lab_pin.sym} 1980 0 0 0 {name=l242 lab=vss}
T {20k units, about 0.5 MOhm, always on} 2030 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 80 0 0 {name=ROT2 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 50 0 1 {name=l243 lab=vot1}
C {lab_pin.sym} 2000 110 0 1 {name=l244 lab=vot2}
C {lab_pin.sym} 1980 80 0 0 {name=l245 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 160 0 0 {name=ROT3 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 130 0 1 {name=l246 lab=vot2}
C {lab_pin.sym} 2000 190 0 1 {name=l247 lab=vot3}
C {lab_pin.sym} 1980 160 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 240 0 0 {name=ROT4 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 210 0 1 {name=l249 lab=vot3}
C {lab_pin.sym} 2000 270 0 1 {name=l250 lab=vot4}
C {lab_pin.sym} 1980 240 0 0 {name=l251 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 320 0 0 {name=ROT5 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 290 0 1 {name=l252 lab=vot4}
C {lab_pin.sym} 2000 350 0 1 {name=l253 lab=vot5}
C {lab_pin.sym} 1980 320 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 400 0 0 {name=ROT6 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 370 0 1 {name=l255 lab=vot5}
C {lab_pin.sym} 2000 430 0 1 {name=l256 lab=vot6}
C {lab_pin.sym} 1980 400 0 0 {name=l257 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 480 0 0 {name=ROT7 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 450 0 1 {name=l258 lab=vot6}
C {lab_pin.sym} 2000 510 0 1 {name=l259 lab=vot7}
C {lab_pin.sym} 1980 480 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 560 0 0 {name=ROT8 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 530 0 1 {name=l261 lab=vot7}
C {lab_pin.sym} 2000 590 0 1 {name=l262 lab=vot8}
C {lab_pin.sym} 1980 560 0 0 {name=l263 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 640 0 0 {name=ROT9 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 610 0 1 {name=l264 lab=vot8}
C {lab_pin.sym} 2000 670 0 1 {name=l265 lab=vcas_hv}
C {lab_pin.sym} 1980 640 0 0 {name=l266 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 720 0 0 {name=ROM1 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 690 0 1 {name=l267 lab=vcas_hv}
C {lab_pin.sym} 2000 750 0 1 {name=l268 lab=vom1}
C {lab_pin.sym} 1980 720 0 0 {name=l269 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 800 0 0 {name=ROM2 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 770 0 1 {name=l270 lab=vom1}
C {lab_pin.sym} 2000 830 0 1 {name=l271 lab=vom2}
C {lab_pin.sym} 1980 800 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 880 0 0 {name=ROM3 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 850 0 1 {name=l273 lab=vom2}
C {lab_pin.sym} 2000 910 0 1 {name=l274 lab=vom3}
C {lab_pin.sym} 1980 880 0 0 {name=l275 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 960 0 0 {name=ROM4 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 930 0 1 {name=l276 lab=vom3}
C {lab_pin.sym} 2000 990 0 1 {name=l277 lab=vom4}
C {lab_pin.sym} 1980 960 0 0 {name=l278 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1040 0 0 {name=ROM5 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1010 0 1 {name=l279 lab=vom4}
C {lab_pin.sym} 2000 1070 0 1 {name=l280 lab=vom5}
C {lab_pin.sym} 1980 1040 0 0 {name=l281 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1120 0 0 {name=ROM6 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1090 0 1 {name=l282 lab=vom5}
C {lab_pin.sym} 2000 1150 0 1 {name=l283 lab=vocm}
C {lab_pin.sym} 1980 1120 0 0 {name=l284 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1280 0 0 {name=ROB1 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1250 0 1 {name=l285 lab=vocm}
C {lab_pin.sym} 2000 1310 0 1 {name=l286 lab=vob1}
C {lab_pin.sym} 1980 1280 0 0 {name=l287 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1360 0 0 {name=ROB2 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1330 0 1 {name=l288 lab=vob1}
C {lab_pin.sym} 2000 1390 0 1 {name=l289 lab=vob2}
C {lab_pin.sym} 1980 1360 0 0 {name=l290 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1440 0 0 {name=ROB3 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1410 0 1 {name=l291 lab=vob2}
C {lab_pin.sym} 2000 1470 0 1 {name=l292 lab=vob3}
C {lab_pin.sym} 1980 1440 0 0 {name=l293 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1520 0 0 {name=ROB4 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1490 0 1 {name=l294 lab=vob3}
C {lab_pin.sym} 2000 1550 0 1 {name=l295 lab=vob4}
C {lab_pin.sym} 1980 1520 0 0 {name=l296 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1600 0 0 {name=ROB5 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1570 0 1 {name=l297 lab=vob4}
C {lab_pin.sym} 2000 1630 0 1 {name=l298 lab=vob5}
C {lab_pin.sym} 1980 1600 0 0 {name=l299 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1680 0 0 {name=ROB6 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1650 0 1 {name=l300 lab=vob5}
C {lab_pin.sym} 2000 1710 0 1 {name=l301 lab=vob6}
C {lab_pin.sym} 1980 1680 0 0 {name=l302 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1760 0 0 {name=ROB7 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1730 0 1 {name=l303 lab=vob6}
C {lab_pin.sym} 2000 1790 0 1 {name=l304 lab=vob7}
C {lab_pin.sym} 1980 1760 0 0 {name=l305 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1840 0 0 {name=ROB8 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1810 0 1 {name=l306 lab=vob7}
C {lab_pin.sym} 2000 1870 0 1 {name=l307 lab=vob8}
C {lab_pin.sym} 1980 1840 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 1920 0 0 {name=ROB9 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1890 0 1 {name=l309 lab=vob8}
C {lab_pin.sym} 2000 1950 0 1 {name=l310 lab=vob9}
C {lab_pin.sym} 1980 1920 0 0 {name=l311 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 2000 0 0 {name=ROB10 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1970 0 1 {name=l312 lab=vob9}
C {lab_pin.sym} 2000 2030 0 1 {name=l313 lab=vss}
C {lab_pin.sym} 1980 2000 0 0 {name=l314 lab=vss}
C {capa.sym} -300 1300 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} -300 1270 0 1 {name=l315 lab=ngate}
C {lab_pin.sym} -300 1330 0 1 {name=l316 lab=vss}
T {wire-load estimate, ngate} -280 1290 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 0 1270 0 1 {name=l317 lab=pgate}
C {lab_pin.sym} 0 1330 0 1 {name=l318 lab=vss}
T {wire-load estimate, pgate} 20 1290 0 0 0.2 0.2 {}
C {capa.sym} 300 1300 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} 300 1270 0 1 {name=l319 lab=pcas}
C {lab_pin.sym} 300 1330 0 1 {name=l320 lab=vss}
T {wire-load estimate, pcas} 320 1290 0 0 0.2 0.2 {}
C {capa.sym} 600 1300 0 0 {name=C4 m=1 value=10f}
C {lab_pin.sym} 600 1270 0 1 {name=l321 lab=vcas_hv}
C {lab_pin.sym} 600 1330 0 1 {name=l322 lab=vss}
T {wire-load estimate, vcas_hv} 620 1290 0 0 0.2 0.2 {}
C {capa.sym} 900 1300 0 0 {name=C5 m=1 value=2f}
C {lab_pin.sym} 900 1270 0 1 {name=l323 lab=nmid_ref}
C {lab_pin.sym} 900 1330 0 1 {name=l324 lab=vss}
T {wire-load estimate, nmid_ref} 920 1290 0 0 0.2 0.2 {}
C {capa.sym} 1200 1300 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} 1200 1270 0 1 {name=l325 lab=pmid_ref}
C {lab_pin.sym} 1200 1330 0 1 {name=l326 lab=vss}
T {wire-load estimate, pmid_ref} 1220 1290 0 0 0.2 0.2 {}
T {Typed out by xschem/gen/dac_bias.py. Edit the script and type it out again.} -600 -1250 0 0 0.3 0.3 {}
