* LEPBRIDGE top level, lep_afe with the calibration logic

.subckt lepbridge inp inn outp outn ibias clk rst_n done chop chop_clk vdda dvdd vss

* Analog front end
xafe inp inn outp outn ibias cal strobe trim0 trim1 trim2 trim3 trim4 trim5 trim6 dec
+ chop_ph chop_gd vdda dvdd vss lep_afe

* Input buffers
xbuf_clk clk vss vss dvdd dvdd clk_buf sky130_fd_sc_hd__buf_2
xbuf_rst rst_n vss vss dvdd dvdd rst_buf sky130_fd_sc_hd__buf_2
xbuf_dec dec vss vss dvdd dvdd dec_buf sky130_fd_sc_hd__buf_2
xbuf_chop chop vss vss dvdd dvdd chop_buf sky130_fd_sc_hd__buf_2
xbuf_chop_clk chop_clk vss vss dvdd dvdd chop_clk_buf sky130_fd_sc_hd__buf_2

* Calibration logic
* The bridges use one threshold at half of dvdd, so a slow edge never hands an
* unknown level to the RTL.
ain [%vd(clk_buf vss) %vd(rst_buf vss) %vd(dec_buf vss) %vd(chop_buf vss) %vd(chop_clk_buf vss)]
+ [clk_d rst_d dec_d chop_d chop_clk_d] lepbridge_adc
.model lepbridge_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2}

* d_cosim issues its outputs 20 ns after the event that caused them. With the
* default 1 ns it shortens the analog step instead, and a step that then fails
* backs ngspice up behind Icarus, which stops the run with a time reversal error.
acal [clk_d rst_d dec_d chop_d chop_clk_d] [cal_d strobe_d trim6_d trim5_d trim4_d trim3_d trim2_d
+ trim1_d trim0_d done_d chop_ph_d chop_gd_d] lepbridge_cal
.model lepbridge_cal d_cosim simulation="ivlng" delay=20n sim_args=["$ROOT/build/rtl/lep_cal_cosim.vvp"]

aout [cal_d strobe_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d done_d chop_ph_d
+ chop_gd_d] [cal_a strobe_a trim6_a trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a done_a
+ chop_ph_a chop_gd_a] lepbridge_dac
.model lepbridge_dac dac_bridge out_low=0 out_high={dvdd}

* Output buffers
xbuf_cal cal_a vss vss dvdd dvdd cal sky130_fd_sc_hd__buf_2
xbuf_strobe strobe_a vss vss dvdd dvdd strobe sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_a vss vss dvdd dvdd trim0 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_a vss vss dvdd dvdd trim1 sky130_fd_sc_hd__buf_2
xbuf_trim2 trim2_a vss vss dvdd dvdd trim2 sky130_fd_sc_hd__buf_2
xbuf_trim3 trim3_a vss vss dvdd dvdd trim3 sky130_fd_sc_hd__buf_2
xbuf_trim4 trim4_a vss vss dvdd dvdd trim4 sky130_fd_sc_hd__buf_2
xbuf_trim5 trim5_a vss vss dvdd dvdd trim5 sky130_fd_sc_hd__buf_2
xbuf_trim6 trim6_a vss vss dvdd dvdd trim6 sky130_fd_sc_hd__buf_2
xbuf_done done_a vss vss dvdd dvdd done sky130_fd_sc_hd__buf_2
xbuf_chop_ph chop_ph_a vss vss dvdd dvdd chop_ph sky130_fd_sc_hd__buf_2
xbuf_chop_gd chop_gd_a vss vss dvdd dvdd chop_gd sky130_fd_sc_hd__buf_2

.ends lepbridge
