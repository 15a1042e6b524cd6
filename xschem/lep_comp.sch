v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -1000 0 0 {name=p1 lab=outp}
C {iopin.sym} -600 -970 0 0 {name=p2 lab=outn}
C {iopin.sym} -600 -940 0 0 {name=p3 lab=clk_hv}
C {iopin.sym} -600 -910 0 0 {name=p4 lab=en_hv}
C {iopin.sym} -600 -880 0 0 {name=p5 lab=dec}
C {iopin.sym} -600 -850 0 0 {name=p6 lab=ib_comp}
C {iopin.sym} -600 -820 0 0 {name=p7 lab=dvdd}
C {iopin.sym} -600 -790 0 0 {name=p8 lab=vdda}
C {iopin.sym} -600 -760 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MB1 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib_comp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_comp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ref_s}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {reference diode, 10 uA at about 1.0 V} 60 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MB2 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=ref_s}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=en_hv}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {enable switch, a few mV like the tail switches} 460 -25 0 0 0.18 0.18 {}
C {capa.sym} 800 0 0 0 {name=CWIB m=1 value=20f}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=ib_comp}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
T {wire load estimate, bias route} 860 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MT1 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=ib_comp}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=tail_s}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vss}
T {copy of MB1, two give 20 uA} 1260 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MT2 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=ib_comp}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=tail_s}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=MT3 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=tail_s}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=en_hv}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=vss}
T {enable switch, same as MB2} 2060 -25 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=MT4 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l23 lab=tail_s}
C {lab_pin.sym} -20 250 0 0 {name=l24 lab=en_hv}
C {lab_pin.sym} 20 280 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l26 lab=vss}
C {capa.sym} 400 250 0 0 {name=CWTAIL m=1 value=10f}
C {lab_pin.sym} 400 220 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 400 280 0 0 {name=l28 lab=vss}
T {wire load estimate} 460 225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 250 0 0 {name=MP1 W=50 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 220 0 0 {name=l29 lab=pre_n}
C {lab_pin.sym} 780 250 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 820 280 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 820 250 0 0 {name=l32 lab=vss}
T {800 um2 a side, pair at 0.4 mV sigma, weak inversion for gm} 860 225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 250 0 0 {name=MP2 W=50 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l33 lab=pre_n}
C {lab_pin.sym} 1180 250 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 1220 280 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 1220 250 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 250 0 0 {name=MP3 W=50 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=l37 lab=pre_n}
C {lab_pin.sym} 1580 250 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 1620 280 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 1620 250 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 250 0 0 {name=MP4 W=50 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 220 0 0 {name=l41 lab=pre_n}
C {lab_pin.sym} 1980 250 0 0 {name=l42 lab=outp}
C {lab_pin.sym} 2020 280 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 2020 250 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=MP5 W=50 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l45 lab=pre_p}
C {lab_pin.sym} -20 500 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 20 530 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 20 500 0 0 {name=l48 lab=vss}
T {800 um2 a side, pair at 0.4 mV sigma, weak inversion for gm} 60 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 500 0 0 {name=MP6 W=50 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l49 lab=pre_p}
C {lab_pin.sym} 380 500 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 420 530 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 420 500 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 500 0 0 {name=MP7 W=50 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l53 lab=pre_p}
C {lab_pin.sym} 780 500 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 820 530 0 0 {name=l55 lab=tail}
C {lab_pin.sym} 820 500 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 500 0 0 {name=MP8 W=50 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l57 lab=pre_p}
C {lab_pin.sym} 1180 500 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 1220 530 0 0 {name=l59 lab=tail}
C {lab_pin.sym} 1220 500 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 500 0 0 {name=RLN1 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 470 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 1600 530 0 0 {name=l62 lab=load_n1}
C {lab_pin.sym} 1580 500 0 0 {name=l63 lab=vss}
T {15.7 kOhm unit, five give gain 16 and 0.1 % matching} 1660 475 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 500 0 0 {name=RLN2 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 470 0 0 {name=l64 lab=load_n1}
C {lab_pin.sym} 2000 530 0 0 {name=l65 lab=load_n2}
C {lab_pin.sym} 1980 500 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 750 0 0 {name=RLN3 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 720 0 0 {name=l67 lab=load_n2}
C {lab_pin.sym} 0 780 0 0 {name=l68 lab=load_n3}
C {lab_pin.sym} -20 750 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 750 0 0 {name=RLN4 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 720 0 0 {name=l70 lab=load_n3}
C {lab_pin.sym} 400 780 0 0 {name=l71 lab=load_n4}
C {lab_pin.sym} 380 750 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 750 0 0 {name=RLN5 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 720 0 0 {name=l73 lab=load_n4}
C {lab_pin.sym} 800 780 0 0 {name=l74 lab=pre_n}
C {lab_pin.sym} 780 750 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 750 0 0 {name=RLP1 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 720 0 0 {name=l76 lab=vdda}
C {lab_pin.sym} 1200 780 0 0 {name=l77 lab=load_p1}
C {lab_pin.sym} 1180 750 0 0 {name=l78 lab=vss}
T {15.7 kOhm unit, five give gain 16 and 0.1 % matching} 1260 725 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 750 0 0 {name=RLP2 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 720 0 0 {name=l79 lab=load_p1}
C {lab_pin.sym} 1600 780 0 0 {name=l80 lab=load_p2}
C {lab_pin.sym} 1580 750 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2000 750 0 0 {name=RLP3 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 720 0 0 {name=l82 lab=load_p2}
C {lab_pin.sym} 2000 780 0 0 {name=l83 lab=load_p3}
C {lab_pin.sym} 1980 750 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1000 0 0 {name=RLP4 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 0 {name=l85 lab=load_p3}
C {lab_pin.sym} 0 1030 0 0 {name=l86 lab=load_p4}
C {lab_pin.sym} -20 1000 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 1000 0 0 {name=RLP5 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 970 0 0 {name=l88 lab=load_p4}
C {lab_pin.sym} 400 1030 0 0 {name=l89 lab=pre_p}
C {lab_pin.sym} 380 1000 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=CKN W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l91 lab=pre_n}
C {lab_pin.sym} 800 1030 0 0 {name=l92 lab=vss}
T {0.8 pF keeps the kick of the latch on pre_n to about 0.6 V} 860 975 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1000 0 0 {name=CKP W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l93 lab=pre_p}
C {lab_pin.sym} 1200 1030 0 0 {name=l94 lab=vss}
T {0.8 pF keeps the kick of the latch on pre_p to about 0.6 V} 1260 975 0 0 0.18 0.18 {}
C {capa.sym} 1600 1000 0 0 {name=CWPREN m=1 value=10f}
C {lab_pin.sym} 1600 970 0 0 {name=l95 lab=pre_n}
C {lab_pin.sym} 1600 1030 0 0 {name=l96 lab=vss}
T {wire load estimate} 1660 975 0 0 0.18 0.18 {}
C {capa.sym} 2000 1000 0 0 {name=CWPREP m=1 value=10f}
C {lab_pin.sym} 2000 970 0 0 {name=l97 lab=pre_p}
C {lab_pin.sym} 2000 1030 0 0 {name=l98 lab=vss}
T {wire load estimate} 2060 975 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1250 0 0 {name=ML1 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l99 lab=latch_tail}
C {lab_pin.sym} -20 1250 0 0 {name=l100 lab=clk_hv}
C {lab_pin.sym} 20 1280 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 20 1250 0 0 {name=l102 lab=vss}
T {clocked tail, decides within 10 ns of the edge} 60 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1250 0 0 {name=ML2 W=80 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1220 0 0 {name=l103 lab=x_n}
C {lab_pin.sym} 380 1250 0 0 {name=l104 lab=pre_p}
C {lab_pin.sym} 420 1280 0 0 {name=l105 lab=latch_tail}
C {lab_pin.sym} 420 1250 0 0 {name=l106 lab=vss}
T {80 um2, 1.3 mV sigma before the preamplifier gain} 460 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1250 0 0 {name=ML3 W=80 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1220 0 0 {name=l107 lab=x_p}
C {lab_pin.sym} 780 1250 0 0 {name=l108 lab=pre_n}
C {lab_pin.sym} 820 1280 0 0 {name=l109 lab=latch_tail}
C {lab_pin.sym} 820 1250 0 0 {name=l110 lab=vss}
T {80 um2, 1.3 mV sigma before the preamplifier gain} 860 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1250 0 0 {name=ML4 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=l111 lab=lat_n}
C {lab_pin.sym} 1180 1250 0 0 {name=l112 lab=lat_p}
C {lab_pin.sym} 1220 1280 0 0 {name=l113 lab=x_n}
C {lab_pin.sym} 1220 1250 0 0 {name=l114 lab=vss}
T {cross-coupled, area set by matching} 1260 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1250 0 0 {name=ML5 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1220 0 0 {name=l115 lab=lat_p}
C {lab_pin.sym} 1580 1250 0 0 {name=l116 lab=lat_n}
C {lab_pin.sym} 1620 1280 0 0 {name=l117 lab=x_p}
C {lab_pin.sym} 1620 1250 0 0 {name=l118 lab=vss}
T {cross-coupled, area set by matching} 1660 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1250 0 0 {name=ML6 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1280 0 0 {name=l119 lab=lat_n}
C {lab_pin.sym} 1980 1250 0 0 {name=l120 lab=lat_p}
C {lab_pin.sym} 2020 1220 0 0 {name=l121 lab=vdda}
C {lab_pin.sym} 2020 1250 0 0 {name=l122 lab=vdda}
T {cross-coupled, area set by matching} 2060 1225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=ML7 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l123 lab=lat_p}
C {lab_pin.sym} -20 1500 0 0 {name=l124 lab=lat_n}
C {lab_pin.sym} 20 1470 0 0 {name=l125 lab=vdda}
C {lab_pin.sym} 20 1500 0 0 {name=l126 lab=vdda}
T {cross-coupled, area set by matching} 60 1475 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1500 0 0 {name=ML8 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l127 lab=lat_n}
C {lab_pin.sym} 380 1500 0 0 {name=l128 lab=clk_hv}
C {lab_pin.sym} 420 1470 0 0 {name=l129 lab=vdda}
C {lab_pin.sym} 420 1500 0 0 {name=l130 lab=vdda}
T {reset, well within the 10 us low phase} 460 1475 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1500 0 0 {name=ML9 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l131 lab=lat_p}
C {lab_pin.sym} 780 1500 0 0 {name=l132 lab=clk_hv}
C {lab_pin.sym} 820 1470 0 0 {name=l133 lab=vdda}
C {lab_pin.sym} 820 1500 0 0 {name=l134 lab=vdda}
T {reset, well within the 10 us low phase} 860 1475 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1500 0 0 {name=ML10 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l135 lab=x_n}
C {lab_pin.sym} 1180 1500 0 0 {name=l136 lab=clk_hv}
C {lab_pin.sym} 1220 1470 0 0 {name=l137 lab=vdda}
C {lab_pin.sym} 1220 1500 0 0 {name=l138 lab=vdda}
T {inner reset, no memory between strobes} 1260 1475 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1500 0 0 {name=ML11 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l139 lab=x_p}
C {lab_pin.sym} 1580 1500 0 0 {name=l140 lab=clk_hv}
C {lab_pin.sym} 1620 1470 0 0 {name=l141 lab=vdda}
C {lab_pin.sym} 1620 1500 0 0 {name=l142 lab=vdda}
T {inner reset, no memory between strobes} 1660 1475 0 0 0.18 0.18 {}
C {capa.sym} 2000 1500 0 0 {name=CWXN m=1 value=5f}
C {lab_pin.sym} 2000 1470 0 0 {name=l143 lab=x_n}
C {lab_pin.sym} 2000 1530 0 0 {name=l144 lab=vss}
T {wire load estimate} 2060 1475 0 0 0.18 0.18 {}
C {capa.sym} 0 1750 0 0 {name=CWXP m=1 value=5f}
C {lab_pin.sym} 0 1720 0 0 {name=l145 lab=x_p}
C {lab_pin.sym} 0 1780 0 0 {name=l146 lab=vss}
T {wire load estimate} 60 1725 0 0 0.18 0.18 {}
C {capa.sym} 400 1750 0 0 {name=CWLATN m=1 value=5f}
C {lab_pin.sym} 400 1720 0 0 {name=l147 lab=lat_n}
C {lab_pin.sym} 400 1780 0 0 {name=l148 lab=vss}
T {wire load estimate} 460 1725 0 0 0.18 0.18 {}
C {capa.sym} 800 1750 0 0 {name=CWLATP m=1 value=5f}
C {lab_pin.sym} 800 1720 0 0 {name=l149 lab=lat_p}
C {lab_pin.sym} 800 1780 0 0 {name=l150 lab=vss}
T {wire load estimate} 860 1725 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1750 0 0 {name=MI1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1780 0 0 {name=l151 lab=set}
C {lab_pin.sym} 1180 1750 0 0 {name=l152 lab=lat_n}
C {lab_pin.sym} 1220 1720 0 0 {name=l153 lab=vdda}
C {lab_pin.sym} 1220 1750 0 0 {name=l154 lab=vdda}
T {small, a few fF on lat_n} 1260 1725 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1750 0 0 {name=MI2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1780 0 0 {name=l155 lab=set}
C {lab_pin.sym} 1580 1750 0 0 {name=l156 lab=vdda}
C {lab_pin.sym} 1620 1720 0 0 {name=l157 lab=vdda}
C {lab_pin.sym} 1620 1750 0 0 {name=l158 lab=vdda}
T {held off, matches MI6} 1660 1725 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 1750 0 0 {name=MI3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1720 0 0 {name=l159 lab=set}
C {lab_pin.sym} 1980 1750 0 0 {name=l160 lab=lat_n}
C {lab_pin.sym} 2020 1780 0 0 {name=l161 lab=stack_set}
C {lab_pin.sym} 2020 1750 0 0 {name=l162 lab=vss}
T {small, a few fF on lat_n} 2060 1725 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2000 0 0 {name=MI4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l163 lab=stack_set}
C {lab_pin.sym} -20 2000 0 0 {name=l164 lab=vdda}
C {lab_pin.sym} 20 2030 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l166 lab=vss}
T {held on, matches MI8} 60 1975 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2000 0 0 {name=MI5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2030 0 0 {name=l167 lab=reset}
C {lab_pin.sym} 380 2000 0 0 {name=l168 lab=lat_p}
C {lab_pin.sym} 420 1970 0 0 {name=l169 lab=vdda}
C {lab_pin.sym} 420 2000 0 0 {name=l170 lab=vdda}
T {small, a few fF on lat_p} 460 1975 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2000 0 0 {name=MI6 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2030 0 0 {name=l171 lab=reset}
C {lab_pin.sym} 780 2000 0 0 {name=l172 lab=en_hv}
C {lab_pin.sym} 820 1970 0 0 {name=l173 lab=vdda}
C {lab_pin.sym} 820 2000 0 0 {name=l174 lab=vdda}
T {forces reset while en_hv is low, so the latch has one operating point} 860 1975 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2000 0 0 {name=MI7 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l175 lab=reset}
C {lab_pin.sym} 1180 2000 0 0 {name=l176 lab=lat_p}
C {lab_pin.sym} 1220 2030 0 0 {name=l177 lab=stack_reset}
C {lab_pin.sym} 1220 2000 0 0 {name=l178 lab=vss}
T {small, a few fF on lat_p} 1260 1975 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2000 0 0 {name=MI8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l179 lab=stack_reset}
C {lab_pin.sym} 1580 2000 0 0 {name=l180 lab=en_hv}
C {lab_pin.sym} 1620 2030 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1620 2000 0 0 {name=l182 lab=vss}
T {opens the reset buffer while en_hv is low} 1660 1975 0 0 0.18 0.18 {}
C {capa.sym} 2000 2000 0 0 {name=CWSET m=1 value=5f}
C {lab_pin.sym} 2000 1970 0 0 {name=l183 lab=set}
C {lab_pin.sym} 2000 2030 0 0 {name=l184 lab=vss}
T {wire load estimate} 2060 1975 0 0 0.18 0.18 {}
C {capa.sym} 0 2250 0 0 {name=CWRESET m=1 value=5f}
C {lab_pin.sym} 0 2220 0 0 {name=l185 lab=reset}
C {lab_pin.sym} 0 2280 0 0 {name=l186 lab=vss}
T {wire load estimate} 60 2225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2250 0 0 {name=MS1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2280 0 0 {name=l187 lab=stack_q}
C {lab_pin.sym} 380 2250 0 0 {name=l188 lab=reset}
C {lab_pin.sym} 420 2220 0 0 {name=l189 lab=vdda}
C {lab_pin.sym} 420 2250 0 0 {name=l190 lab=vdda}
T {NOR pull-up, two in series} 460 2225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 2250 0 0 {name=MS2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2280 0 0 {name=l191 lab=q}
C {lab_pin.sym} 780 2250 0 0 {name=l192 lab=q_b}
C {lab_pin.sym} 820 2220 0 0 {name=l193 lab=stack_q}
C {lab_pin.sym} 820 2250 0 0 {name=l194 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2250 0 0 {name=MS3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2220 0 0 {name=l195 lab=q}
C {lab_pin.sym} 1180 2250 0 0 {name=l196 lab=reset}
C {lab_pin.sym} 1220 2280 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 1220 2250 0 0 {name=l198 lab=vss}
T {NOR pull-down} 1260 2225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 2250 0 0 {name=MS4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2220 0 0 {name=l199 lab=q}
C {lab_pin.sym} 1580 2250 0 0 {name=l200 lab=q_b}
C {lab_pin.sym} 1620 2280 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 1620 2250 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2250 0 0 {name=MS5 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2280 0 0 {name=l203 lab=stack_q_b}
C {lab_pin.sym} 1980 2250 0 0 {name=l204 lab=set}
C {lab_pin.sym} 2020 2220 0 0 {name=l205 lab=vdda}
C {lab_pin.sym} 2020 2250 0 0 {name=l206 lab=vdda}
T {NOR pull-up, two in series} 2060 2225 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2500 0 0 {name=MS6 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2530 0 0 {name=l207 lab=q_b}
C {lab_pin.sym} -20 2500 0 0 {name=l208 lab=q}
C {lab_pin.sym} 20 2470 0 0 {name=l209 lab=stack_q_b}
C {lab_pin.sym} 20 2500 0 0 {name=l210 lab=vdda}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2500 0 0 {name=MS7 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2470 0 0 {name=l211 lab=q_b}
C {lab_pin.sym} 380 2500 0 0 {name=l212 lab=set}
C {lab_pin.sym} 420 2530 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 420 2500 0 0 {name=l214 lab=vss}
T {NOR pull-down} 460 2475 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 2500 0 0 {name=MS8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 2470 0 0 {name=l215 lab=q_b}
C {lab_pin.sym} 780 2500 0 0 {name=l216 lab=q}
C {lab_pin.sym} 820 2530 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 820 2500 0 0 {name=l218 lab=vss}
C {capa.sym} 1200 2500 0 0 {name=CWQ m=1 value=5f}
C {lab_pin.sym} 1200 2470 0 0 {name=l219 lab=q}
C {lab_pin.sym} 1200 2530 0 0 {name=l220 lab=vss}
T {wire load estimate} 1260 2475 0 0 0.18 0.18 {}
C {capa.sym} 1600 2500 0 0 {name=CWQB m=1 value=5f}
C {lab_pin.sym} 1600 2470 0 0 {name=l221 lab=q_b}
C {lab_pin.sym} 1600 2530 0 0 {name=l222 lab=vss}
T {wire load estimate} 1660 2475 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 2500 0 0 {name=MO1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2530 0 0 {name=l223 lab=dec}
C {lab_pin.sym} 1980 2500 0 0 {name=l224 lab=q_b}
C {lab_pin.sym} 2020 2470 0 0 {name=l225 lab=dvdd}
C {lab_pin.sym} 2020 2500 0 0 {name=l226 lab=dvdd}
T {wide pull-up, its gate drive is only dvdd} 2060 2475 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2750 0 0 {name=MO2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2720 0 0 {name=l227 lab=dec}
C {lab_pin.sym} -20 2750 0 0 {name=l228 lab=q_b}
C {lab_pin.sym} 20 2780 0 0 {name=l229 lab=vss}
C {lab_pin.sym} 20 2750 0 0 {name=l230 lab=vss}
T {narrow pull-down, its gate sees the full vdda} 60 2725 0 0 0.18 0.18 {}
C {capa.sym} 400 2750 0 0 {name=CWDEC m=1 value=5f}
C {lab_pin.sym} 400 2720 0 0 {name=l231 lab=dec}
C {lab_pin.sym} 400 2780 0 0 {name=l232 lab=vss}
T {wire load estimate} 460 2725 0 0 0.18 0.18 {}
T {Typed out by xschem/gen/sch.py from xschem/gen/lep_comp.dev. Edit the list and type it out again.} -600 -1200 0 0 0.3 0.3 {}
T {Preamplifier, dynamic latch and set-reset latch. dec is high when outp is above outn.} -600 -1240 0 0 0.3 0.3 {}
