* LEPBRIDGE analog front end: the analog blocks joined by hand

.subckt lep_afe inp inn outp outn ibias cal strobe trim0 trim1 trim2 trim3 trim4 trim5
+ trim6 dec vdda dvdd vss

* Level shifters for the calibration controls
xls_cal cal cal_hv cal_hv_b dvdd vdda vss lep_ls
xls_strobe strobe clk_hv clk_hv_b dvdd vdda vss lep_ls

* Bias distribution, vcm and vocm
xbias ibias cal_hv cal_hv_b ib_sf ibp_core ibn_core ibp_omir ibn_omir ib_dac ib_comp vcm
+ vocm vdda vss lep_bias

* Signal path
xsf inp inn vcm cal_hv sfp sfn ib_sf vdda vss lep_sf
xcore sfp sfn outp outn sump sumn rfmid ibp_core ibn_core vdda vss lep_core
xomir sump sumn outp outn rfmid vocm ibp_omir ibn_omir vdda vss lep_omir

* Offset trim and its comparator
xdac trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal sump sumn ib_dac dvdd vdda vss lep_dac
xcomp outp outn clk_hv cal_hv dec ib_comp dvdd vdda vss lep_comp

.ends lep_afe
