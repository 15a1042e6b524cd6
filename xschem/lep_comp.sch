v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=outp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=outn}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=clk_hv}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=en_hv}
C {opin.sym} -600 -240 0 0 {name=p5 lab=dec}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=ib_comp}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=dvdd}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vdda}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=vss}
T {bias reference, off while en_hv is low} -40 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MB1 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib_comp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib_comp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ref_s}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference diode, 10 uA at about 1.0 V} 120 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 160 0 0 {name=MB2 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=ref_s}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=en_hv}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vss}
T {enable switch, a few mV drop like the tail switches} 120 150 0 0 0.2 0.2 {}
C {capa.sym} 0 320 0 0 {name=Cwire_ib m=1 value=20f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 0 290 0 1 {name=l9 lab=ib_comp}
C {lab_pin.sym} 0 350 0 1 {name=l10 lab=vss}
T {wire-load estimate, bias route} 120 310 0 0 0.2 0.2 {}
T {preamplifier tail, 20 uA} -40 580 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 700 0 0 {name=MT1 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -20 700 0 0 {name=l12 lab=ib_comp}
C {lab_pin.sym} 20 730 0 1 {name=l13 lab=tail_s}
C {lab_pin.sym} 20 700 0 1 {name=l14 lab=vss}
T {copy of MB1, two give 20 uA} 120 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 860 0 0 {name=MT2 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l15 lab=tail}
C {lab_pin.sym} -20 860 0 0 {name=l16 lab=ib_comp}
C {lab_pin.sym} 20 890 0 1 {name=l17 lab=tail_s}
C {lab_pin.sym} 20 860 0 1 {name=l18 lab=vss}
T {copy of MB1, two give 20 uA} 120 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1020 0 0 {name=MT3 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 990 0 1 {name=l19 lab=tail_s}
C {lab_pin.sym} -20 1020 0 0 {name=l20 lab=en_hv}
C {lab_pin.sym} 20 1050 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 1020 0 1 {name=l22 lab=vss}
T {enable switch, same size as MB2} 120 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1180 0 0 {name=MT4 W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1150 0 1 {name=l23 lab=tail_s}
C {lab_pin.sym} -20 1180 0 0 {name=l24 lab=en_hv}
C {lab_pin.sym} 20 1210 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 1180 0 1 {name=l26 lab=vss}
T {enable switch, same size as MB2} 120 1170 0 0 0.2 0.2 {}
C {capa.sym} 0 1340 0 0 {name=Cwire_tail m=1 value=10f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 0 1310 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 0 1370 0 1 {name=l28 lab=vss}
T {wire-load estimate} 120 1330 0 0 0.2 0.2 {}
T {preamplifier input pair} 860 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=MP1 W=50 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l29 lab=pre_n}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 920 30 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l32 lab=vss}
T {800 um2 a side keeps the pair at 0.4 mV sigma, weak inversion for gm} 1020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 160 0 0 {name=MP2 W=50 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l33 lab=pre_n}
C {lab_pin.sym} 880 160 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 920 190 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 920 160 0 1 {name=l36 lab=vss}
T {800 um2 a side keeps the pair at 0.4 mV sigma, weak inversion for gm} 1020 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 320 0 0 {name=MP3 W=50 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l37 lab=pre_n}
C {lab_pin.sym} 880 320 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 920 350 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 920 320 0 1 {name=l40 lab=vss}
T {800 um2 a side keeps the pair at 0.4 mV sigma, weak inversion for gm} 1020 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 480 0 0 {name=MP4 W=50 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 450 0 1 {name=l41 lab=pre_n}
C {lab_pin.sym} 880 480 0 0 {name=l42 lab=outp}
C {lab_pin.sym} 920 510 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 920 480 0 1 {name=l44 lab=vss}
T {800 um2 a side keeps the pair at 0.4 mV sigma, weak inversion for gm} 1020 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 640 0 0 {name=MP5 W=50 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 610 0 1 {name=l45 lab=pre_p}
C {lab_pin.sym} 880 640 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 920 670 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 920 640 0 1 {name=l48 lab=vss}
T {800 um2 a side keeps the pair at 0.4 mV sigma, weak inversion for gm} 1020 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 800 0 0 {name=MP6 W=50 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l49 lab=pre_p}
C {lab_pin.sym} 880 800 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 920 830 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 920 800 0 1 {name=l52 lab=vss}
T {800 um2 a side keeps the pair at 0.4 mV sigma, weak inversion for gm} 1020 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 960 0 0 {name=MP7 W=50 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 930 0 1 {name=l53 lab=pre_p}
C {lab_pin.sym} 880 960 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 920 990 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 920 960 0 1 {name=l56 lab=vss}
T {800 um2 a side keeps the pair at 0.4 mV sigma, weak inversion for gm} 1020 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1120 0 0 {name=MP8 W=50 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 1090 0 1 {name=l57 lab=pre_p}
C {lab_pin.sym} 880 1120 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 920 1150 0 1 {name=l59 lab=tail}
C {lab_pin.sym} 920 1120 0 1 {name=l60 lab=vss}
T {800 um2 a side keeps the pair at 0.4 mV sigma, weak inversion for gm} 1020 1110 0 0 0.2 0.2 {}
T {preamplifier loads, 78 kOhm a side} 1760 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 0 0 0 {name=RL1 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 1800 30 0 1 {name=l62 lab=load_n1}
C {lab_pin.sym} 1780 0 0 0 {name=l63 lab=vss}
T {15.5 kOhm unit, 5 in series give a gain of 16 and 0.1 % matching} 1920 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 160 0 0 {name=RL2 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 130 0 1 {name=l64 lab=load_n1}
C {lab_pin.sym} 1800 190 0 1 {name=l65 lab=load_n2}
C {lab_pin.sym} 1780 160 0 0 {name=l66 lab=vss}
T {15.5 kOhm unit, 5 in series give a gain of 16 and 0.1 % matching} 1920 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 320 0 0 {name=RL3 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 290 0 1 {name=l67 lab=load_n2}
C {lab_pin.sym} 1800 350 0 1 {name=l68 lab=load_n3}
C {lab_pin.sym} 1780 320 0 0 {name=l69 lab=vss}
T {15.5 kOhm unit, 5 in series give a gain of 16 and 0.1 % matching} 1920 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 480 0 0 {name=RL4 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 450 0 1 {name=l70 lab=load_n3}
C {lab_pin.sym} 1800 510 0 1 {name=l71 lab=load_n4}
C {lab_pin.sym} 1780 480 0 0 {name=l72 lab=vss}
T {15.5 kOhm unit, 5 in series give a gain of 16 and 0.1 % matching} 1920 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 640 0 0 {name=RL5 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 610 0 1 {name=l73 lab=load_n4}
C {lab_pin.sym} 1800 670 0 1 {name=l74 lab=pre_n}
C {lab_pin.sym} 1780 640 0 0 {name=l75 lab=vss}
T {15.5 kOhm unit, 5 in series give a gain of 16 and 0.1 % matching} 1920 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 800 0 0 {name=RL6 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 770 0 1 {name=l76 lab=vdda}
C {lab_pin.sym} 1800 830 0 1 {name=l77 lab=load_p1}
C {lab_pin.sym} 1780 800 0 0 {name=l78 lab=vss}
T {15.5 kOhm unit, 5 in series give a gain of 16 and 0.1 % matching} 1920 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 960 0 0 {name=RL7 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 930 0 1 {name=l79 lab=load_p1}
C {lab_pin.sym} 1800 990 0 1 {name=l80 lab=load_p2}
C {lab_pin.sym} 1780 960 0 0 {name=l81 lab=vss}
T {15.5 kOhm unit, 5 in series give a gain of 16 and 0.1 % matching} 1920 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 1120 0 0 {name=RL8 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1090 0 1 {name=l82 lab=load_p2}
C {lab_pin.sym} 1800 1150 0 1 {name=l83 lab=load_p3}
C {lab_pin.sym} 1780 1120 0 0 {name=l84 lab=vss}
T {15.5 kOhm unit, 5 in series give a gain of 16 and 0.1 % matching} 1920 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 1280 0 0 {name=RL9 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1250 0 1 {name=l85 lab=load_p3}
C {lab_pin.sym} 1800 1310 0 1 {name=l86 lab=load_p4}
C {lab_pin.sym} 1780 1280 0 0 {name=l87 lab=vss}
T {15.5 kOhm unit, 5 in series give a gain of 16 and 0.1 % matching} 1920 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 1440 0 0 {name=RL10 L=67 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1410 0 1 {name=l88 lab=load_p4}
C {lab_pin.sym} 1800 1470 0 1 {name=l89 lab=pre_p}
C {lab_pin.sym} 1780 1440 0 0 {name=l90 lab=vss}
T {15.5 kOhm unit, 5 in series give a gain of 16 and 0.1 % matching} 1920 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1600 0 0 {name=CK1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1570 0 1 {name=l91 lab=pre_n}
C {lab_pin.sym} 1800 1630 0 1 {name=l92 lab=vss}
T {0.8 pF holds pre_n within about 0.4 V of its level when the latch fires} 1920 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1760 0 0 {name=CK2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1730 0 1 {name=l93 lab=pre_p}
C {lab_pin.sym} 1800 1790 0 1 {name=l94 lab=vss}
T {0.8 pF holds pre_p within about 0.4 V of its level when the latch fires} 1920 1750 0 0 0.2 0.2 {}
C {capa.sym} 1800 1920 0 0 {name=Cwire_pre_n m=1 value=10f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1800 1890 0 1 {name=l95 lab=pre_n}
C {lab_pin.sym} 1800 1950 0 1 {name=l96 lab=vss}
T {wire-load estimate} 1920 1910 0 0 0.2 0.2 {}
C {capa.sym} 1800 2080 0 0 {name=Cwire_pre_p m=1 value=10f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 1800 2050 0 1 {name=l97 lab=pre_p}
C {lab_pin.sym} 1800 2110 0 1 {name=l98 lab=vss}
T {wire-load estimate} 1920 2070 0 0 0.2 0.2 {}
T {latch, regenerates while clk_hv is high} 2660 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 0 0 0 {name=ML1 W=20 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l99 lab=latch_tail}
C {lab_pin.sym} 2680 0 0 0 {name=l100 lab=clk_hv}
C {lab_pin.sym} 2720 30 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 2720 0 0 1 {name=l102 lab=vss}
T {clocked tail, regenerates in a few ns} 2820 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 160 0 0 {name=ML2 W=80 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 130 0 1 {name=l103 lab=x_n}
C {lab_pin.sym} 2680 160 0 0 {name=l104 lab=pre_p}
C {lab_pin.sym} 2720 190 0 1 {name=l105 lab=latch_tail}
C {lab_pin.sym} 2720 160 0 1 {name=l106 lab=vss}
T {80 um2, 1.3 mV sigma before the preamplifier gain} 2820 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 320 0 0 {name=ML3 W=80 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 290 0 1 {name=l107 lab=x_p}
C {lab_pin.sym} 2680 320 0 0 {name=l108 lab=pre_n}
C {lab_pin.sym} 2720 350 0 1 {name=l109 lab=latch_tail}
C {lab_pin.sym} 2720 320 0 1 {name=l110 lab=vss}
T {80 um2, 1.3 mV sigma before the preamplifier gain} 2820 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 480 0 0 {name=ML4 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 450 0 1 {name=l111 lab=lat_n}
C {lab_pin.sym} 2680 480 0 0 {name=l112 lab=lat_p}
C {lab_pin.sym} 2720 510 0 1 {name=l113 lab=x_n}
C {lab_pin.sym} 2720 480 0 1 {name=l114 lab=vss}
T {cross-coupled, area set by matching} 2820 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 640 0 0 {name=ML5 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 610 0 1 {name=l115 lab=lat_p}
C {lab_pin.sym} 2680 640 0 0 {name=l116 lab=lat_n}
C {lab_pin.sym} 2720 670 0 1 {name=l117 lab=x_p}
C {lab_pin.sym} 2720 640 0 1 {name=l118 lab=vss}
T {cross-coupled, area set by matching} 2820 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 800 0 0 {name=ML6 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 830 0 1 {name=l119 lab=lat_n}
C {lab_pin.sym} 2680 800 0 0 {name=l120 lab=lat_p}
C {lab_pin.sym} 2720 770 0 1 {name=l121 lab=vdda}
C {lab_pin.sym} 2720 800 0 1 {name=l122 lab=vdda}
T {cross-coupled, area set by matching} 2820 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 960 0 0 {name=ML7 W=20 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 990 0 1 {name=l123 lab=lat_p}
C {lab_pin.sym} 2680 960 0 0 {name=l124 lab=lat_n}
C {lab_pin.sym} 2720 930 0 1 {name=l125 lab=vdda}
C {lab_pin.sym} 2720 960 0 1 {name=l126 lab=vdda}
T {cross-coupled, area set by matching} 2820 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 1120 0 0 {name=ML8 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 1150 0 1 {name=l127 lab=lat_n}
C {lab_pin.sym} 2680 1120 0 0 {name=l128 lab=clk_hv}
C {lab_pin.sym} 2720 1090 0 1 {name=l129 lab=vdda}
C {lab_pin.sym} 2720 1120 0 1 {name=l130 lab=vdda}
T {reset, well within the 10 us low phase} 2820 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 1280 0 0 {name=ML9 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 1310 0 1 {name=l131 lab=lat_p}
C {lab_pin.sym} 2680 1280 0 0 {name=l132 lab=clk_hv}
C {lab_pin.sym} 2720 1250 0 1 {name=l133 lab=vdda}
C {lab_pin.sym} 2720 1280 0 1 {name=l134 lab=vdda}
T {reset, well within the 10 us low phase} 2820 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 1440 0 0 {name=ML10 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 1470 0 1 {name=l135 lab=x_n}
C {lab_pin.sym} 2680 1440 0 0 {name=l136 lab=clk_hv}
C {lab_pin.sym} 2720 1410 0 1 {name=l137 lab=vdda}
C {lab_pin.sym} 2720 1440 0 1 {name=l138 lab=vdda}
T {inner reset, leaves no memory between strobes} 2820 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 1600 0 0 {name=ML11 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2720 1630 0 1 {name=l139 lab=x_p}
C {lab_pin.sym} 2680 1600 0 0 {name=l140 lab=clk_hv}
C {lab_pin.sym} 2720 1570 0 1 {name=l141 lab=vdda}
C {lab_pin.sym} 2720 1600 0 1 {name=l142 lab=vdda}
T {inner reset, leaves no memory between strobes} 2820 1590 0 0 0.2 0.2 {}
C {capa.sym} 2700 1760 0 0 {name=Cwire_x_n m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 2700 1730 0 1 {name=l143 lab=x_n}
C {lab_pin.sym} 2700 1790 0 1 {name=l144 lab=vss}
T {wire-load estimate} 2820 1750 0 0 0.2 0.2 {}
C {capa.sym} 2700 1920 0 0 {name=Cwire_x_p m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 2700 1890 0 1 {name=l145 lab=x_p}
C {lab_pin.sym} 2700 1950 0 1 {name=l146 lab=vss}
T {wire-load estimate} 2820 1910 0 0 0.2 0.2 {}
C {capa.sym} 2700 2080 0 0 {name=Cwire_lat_n m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 2700 2050 0 1 {name=l147 lab=lat_n}
C {lab_pin.sym} 2700 2110 0 1 {name=l148 lab=vss}
T {wire-load estimate} 2820 2070 0 0 0.2 0.2 {}
C {capa.sym} 2700 2240 0 0 {name=Cwire_lat_p m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 2700 2210 0 1 {name=l149 lab=lat_p}
C {lab_pin.sym} 2700 2270 0 1 {name=l150 lab=vss}
T {wire-load estimate} 2820 2230 0 0 0.2 0.2 {}
T {NAND buffers, the latch load does not depend on the held state} 3560 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 0 0 0 {name=MI1 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 30 0 1 {name=l151 lab=set}
C {lab_pin.sym} 3580 0 0 0 {name=l152 lab=lat_n}
C {lab_pin.sym} 3620 -30 0 1 {name=l153 lab=vdda}
C {lab_pin.sym} 3620 0 0 1 {name=l154 lab=vdda}
T {small, a few fF on lat_n} 3720 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 160 0 0 {name=MI2 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 190 0 1 {name=l155 lab=set}
C {lab_pin.sym} 3580 160 0 0 {name=l156 lab=vdda}
C {lab_pin.sym} 3620 130 0 1 {name=l157 lab=vdda}
C {lab_pin.sym} 3620 160 0 1 {name=l158 lab=vdda}
T {held off, matches MI6} 3720 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 320 0 0 {name=MI3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 290 0 1 {name=l159 lab=set}
C {lab_pin.sym} 3580 320 0 0 {name=l160 lab=lat_n}
C {lab_pin.sym} 3620 350 0 1 {name=l161 lab=stack_set}
C {lab_pin.sym} 3620 320 0 1 {name=l162 lab=vss}
T {small, a few fF on lat_n} 3720 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 480 0 0 {name=MI4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 450 0 1 {name=l163 lab=stack_set}
C {lab_pin.sym} 3580 480 0 0 {name=l164 lab=vdda}
C {lab_pin.sym} 3620 510 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 3620 480 0 1 {name=l166 lab=vss}
T {held on, matches MI8} 3720 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 640 0 0 {name=MI5 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 670 0 1 {name=l167 lab=reset}
C {lab_pin.sym} 3580 640 0 0 {name=l168 lab=lat_p}
C {lab_pin.sym} 3620 610 0 1 {name=l169 lab=vdda}
C {lab_pin.sym} 3620 640 0 1 {name=l170 lab=vdda}
T {small, a few fF on lat_p} 3720 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 800 0 0 {name=MI6 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 830 0 1 {name=l171 lab=reset}
C {lab_pin.sym} 3580 800 0 0 {name=l172 lab=en_hv}
C {lab_pin.sym} 3620 770 0 1 {name=l173 lab=vdda}
C {lab_pin.sym} 3620 800 0 1 {name=l174 lab=vdda}
T {forces reset while en_hv is low, so dec is low and no operating point is metastable} 3720 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 960 0 0 {name=MI7 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 930 0 1 {name=l175 lab=reset}
C {lab_pin.sym} 3580 960 0 0 {name=l176 lab=lat_p}
C {lab_pin.sym} 3620 990 0 1 {name=l177 lab=stack_reset}
C {lab_pin.sym} 3620 960 0 1 {name=l178 lab=vss}
T {small, a few fF on lat_p} 3720 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 1120 0 0 {name=MI8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 1090 0 1 {name=l179 lab=stack_reset}
C {lab_pin.sym} 3580 1120 0 0 {name=l180 lab=en_hv}
C {lab_pin.sym} 3620 1150 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 3620 1120 0 1 {name=l182 lab=vss}
T {opens the reset buffer while en_hv is low} 3720 1110 0 0 0.2 0.2 {}
C {capa.sym} 3600 1280 0 0 {name=Cwire_set m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 3600 1250 0 1 {name=l183 lab=set}
C {lab_pin.sym} 3600 1310 0 1 {name=l184 lab=vss}
T {wire-load estimate} 3720 1270 0 0 0.2 0.2 {}
C {capa.sym} 3600 1440 0 0 {name=Cwire_reset m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 3600 1410 0 1 {name=l185 lab=reset}
C {lab_pin.sym} 3600 1470 0 1 {name=l186 lab=vss}
T {wire-load estimate} 3720 1430 0 0 0.2 0.2 {}
T {set-reset latch, holds dec through the reset phase} 4460 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 0 0 0 {name=MS1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4520 30 0 1 {name=l187 lab=stack_q}
C {lab_pin.sym} 4480 0 0 0 {name=l188 lab=reset}
C {lab_pin.sym} 4520 -30 0 1 {name=l189 lab=vdda}
C {lab_pin.sym} 4520 0 0 1 {name=l190 lab=vdda}
T {NOR pull-up, two in series} 4620 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 160 0 0 {name=MS2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4520 190 0 1 {name=l191 lab=q}
C {lab_pin.sym} 4480 160 0 0 {name=l192 lab=q_b}
C {lab_pin.sym} 4520 130 0 1 {name=l193 lab=stack_q}
C {lab_pin.sym} 4520 160 0 1 {name=l194 lab=vdda}
T {NOR pull-up, two in series} 4620 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 320 0 0 {name=MS3 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4520 290 0 1 {name=l195 lab=q}
C {lab_pin.sym} 4480 320 0 0 {name=l196 lab=reset}
C {lab_pin.sym} 4520 350 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 4520 320 0 1 {name=l198 lab=vss}
T {NOR pull-down} 4620 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 480 0 0 {name=MS4 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4520 450 0 1 {name=l199 lab=q}
C {lab_pin.sym} 4480 480 0 0 {name=l200 lab=q_b}
C {lab_pin.sym} 4520 510 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 4520 480 0 1 {name=l202 lab=vss}
T {NOR pull-down} 4620 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 640 0 0 {name=MS5 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4520 670 0 1 {name=l203 lab=stack_q_b}
C {lab_pin.sym} 4480 640 0 0 {name=l204 lab=set}
C {lab_pin.sym} 4520 610 0 1 {name=l205 lab=vdda}
C {lab_pin.sym} 4520 640 0 1 {name=l206 lab=vdda}
T {NOR pull-up, two in series} 4620 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4500 800 0 0 {name=MS6 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4520 830 0 1 {name=l207 lab=q_b}
C {lab_pin.sym} 4480 800 0 0 {name=l208 lab=q}
C {lab_pin.sym} 4520 770 0 1 {name=l209 lab=stack_q_b}
C {lab_pin.sym} 4520 800 0 1 {name=l210 lab=vdda}
T {NOR pull-up, two in series} 4620 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 960 0 0 {name=MS7 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4520 930 0 1 {name=l211 lab=q_b}
C {lab_pin.sym} 4480 960 0 0 {name=l212 lab=set}
C {lab_pin.sym} 4520 990 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 4520 960 0 1 {name=l214 lab=vss}
T {NOR pull-down} 4620 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4500 1120 0 0 {name=MS8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4520 1090 0 1 {name=l215 lab=q_b}
C {lab_pin.sym} 4480 1120 0 0 {name=l216 lab=q}
C {lab_pin.sym} 4520 1150 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 4520 1120 0 1 {name=l218 lab=vss}
T {NOR pull-down} 4620 1110 0 0 0.2 0.2 {}
C {capa.sym} 4500 1280 0 0 {name=Cwire_q m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 4500 1250 0 1 {name=l219 lab=q}
C {lab_pin.sym} 4500 1310 0 1 {name=l220 lab=vss}
T {wire-load estimate} 4620 1270 0 0 0.2 0.2 {}
C {capa.sym} 4500 1440 0 0 {name=Cwire_q_b m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 4500 1410 0 1 {name=l221 lab=q_b}
C {lab_pin.sym} 4500 1470 0 1 {name=l222 lab=vss}
T {wire-load estimate} 4620 1430 0 0 0.2 0.2 {}
T {output inverter on dvdd} 5360 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5400 0 0 0 {name=MO1 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5420 30 0 1 {name=l223 lab=dec}
C {lab_pin.sym} 5380 0 0 0 {name=l224 lab=q_b}
C {lab_pin.sym} 5420 -30 0 1 {name=l225 lab=dvdd}
C {lab_pin.sym} 5420 0 0 1 {name=l226 lab=dvdd}
T {wide pull-up, only 0.5 V overdrive at 1.62 V and -40 C} 5520 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5400 160 0 0 {name=MO2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 5420 130 0 1 {name=l227 lab=dec}
C {lab_pin.sym} 5380 160 0 0 {name=l228 lab=q_b}
C {lab_pin.sym} 5420 190 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 5420 160 0 1 {name=l230 lab=vss}
T {narrow pull-down, its gate sees the full vdda} 5520 150 0 0 0.2 0.2 {}
C {capa.sym} 5400 320 0 0 {name=Cwire_dec m=1 value=5f footprint=1206 device="wire-load estimate"}
C {lab_pin.sym} 5400 290 0 1 {name=l231 lab=dec}
C {lab_pin.sym} 5400 350 0 1 {name=l232 lab=vss}
T {wire-load estimate} 5520 310 0 0 0.2 0.2 {}
