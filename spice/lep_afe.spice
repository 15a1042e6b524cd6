* LEPBRIDGE analog front end: the analog blocks joined by hand

.subckt lep_afe inp inn outp outn ibias cal strobe trim0 trim1 trim2 trim3 trim4 trim5
+ trim6 dec chop_ph chop_gd vdda dvdd vss

* Level shifters for the calibration and chopper controls
xls_cal cal cal_hv cal_hv_b dvdd vdda vss lep_ls
xls_strobe strobe clk_hv clk_hv_b dvdd vdda vss lep_ls
xls_ph chop_ph ph_hv ph_hv_b dvdd vdda vss lep_ls
xls_gd chop_gd gd_hv gd_hv_b dvdd vdda vss lep_ls

* Bias distribution, vcm and vocm
xbias ibias cal_hv cal_hv_b ib_sf ibp_core ibn_core ibp_omir ibn_omir ib_dac ib_comp vcm
+ vocm vdda vss lep_bias

* Chopper phases
xnov ph_hv gd_hv pha_b phb_b pha_o_b phb_o_b park_b vdda vss lep_nov

* Signal path
* chop_fb swaps with chop_in. chop_out waits out the guard after each swap with
* obp parked on obn, while the copies settle to the swapped input.
xchin inp inn inpc innc pha_b phb_b vdda vss lep_chop_in
xsf inpc innc vcm cal_hv sfp sfn ib_sf vdda vss lep_sf
xcore sfp sfn fbp fbn sump sumn rfmid ibp_core ibn_core vdda vss lep_core
xomir sump sumn obp obn rfmid vocm ibp_omir ibn_omir vdda vss lep_omir
xchout obp obn outp outn pha_o_b phb_o_b park_b vdda vss lep_chop_out
xchfb outp outn fbp fbn pha_b phb_b vdda vdda vss lep_chop_out

* Offset trim and its comparator
xdac trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal sump sumn ib_dac dvdd vdda vss lep_dac
xcomp outp outn clk_hv cal_hv dec ib_comp dvdd vdda vss lep_comp

.ends lep_afe
