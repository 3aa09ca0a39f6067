* sequencer rtl in d_cosim between kit buffers; the deck defines model sequencer_rtl
.subckt sequencer_harness dvdd vss clk rst_n test code0 code1 code2 code3 window
+ rst cmp pre dmp pha phb xfr cf1 cf2 leg0 leg1 leg2 leg3 amb valid

xbuf_clk clk_buf clk dvdd vss sg13g2_buf_1
xbuf_rst_n rst_n_buf rst_n dvdd vss sg13g2_buf_1
xbuf_test test_buf test dvdd vss sg13g2_buf_1
xbuf_code0 code0_buf code0 dvdd vss sg13g2_buf_1
xbuf_code1 code1_buf code1 dvdd vss sg13g2_buf_1
xbuf_code2 code2_buf code2 dvdd vss sg13g2_buf_1
xbuf_code3 code3_buf code3 dvdd vss sg13g2_buf_1
xbuf_window window_buf window dvdd vss sg13g2_buf_1

* bridges: the first listed port is the vector's most significant bit
ainputs [window_buf code3_buf code2_buf code1_buf code0_buf test_buf rst_n_buf clk_buf]
+ [d_window d_code3 d_code2 d_code1 d_code0 d_test d_rst_n d_clk] input_bridge
.model input_bridge adc_bridge in_low={0.45*vddl} in_high={0.55*vddl} rise_delay=20p fall_delay=20p

asequencer [d_window d_code3 d_code2 d_code1 d_code0 d_test d_rst_n d_clk]
+ [d_valid d_amb d_leg3 d_leg2 d_leg1 d_leg0 d_cf2 d_cf1 d_xfr d_phb d_pha d_dmp d_pre d_cmp d_rst]
+ sequencer_rtl

aoutputs [d_rst d_cmp d_pre d_dmp d_pha d_phb d_xfr d_cf1 d_cf2 d_leg0 d_leg1 d_leg2 d_leg3 d_amb d_valid]
+ [a_rst a_cmp a_pre a_dmp a_pha a_phb a_xfr a_cf1 a_cf2 a_leg0 a_leg1 a_leg2 a_leg3 a_amb a_valid]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=100p t_fall=100p

xbuf_out_rst rst a_rst dvdd vss sg13g2_buf_1
xbuf_out_cmp cmp a_cmp dvdd vss sg13g2_buf_1
xbuf_out_pre pre a_pre dvdd vss sg13g2_buf_1
xbuf_out_dmp dmp a_dmp dvdd vss sg13g2_buf_1
xbuf_out_pha pha a_pha dvdd vss sg13g2_buf_1
xbuf_out_phb phb a_phb dvdd vss sg13g2_buf_1
xbuf_out_xfr xfr a_xfr dvdd vss sg13g2_buf_1
xbuf_out_cf1 cf1 a_cf1 dvdd vss sg13g2_buf_1
xbuf_out_cf2 cf2 a_cf2 dvdd vss sg13g2_buf_1
xbuf_out_leg0 leg0 a_leg0 dvdd vss sg13g2_buf_1
xbuf_out_leg1 leg1 a_leg1 dvdd vss sg13g2_buf_1
xbuf_out_leg2 leg2 a_leg2 dvdd vss sg13g2_buf_1
xbuf_out_leg3 leg3 a_leg3 dvdd vss sg13g2_buf_1
xbuf_out_amb amb a_amb dvdd vss sg13g2_buf_1
xbuf_out_valid valid a_valid dvdd vss sg13g2_buf_1

* control wires to the blocks
cw_rst rst vss 10f
cw_cmp cmp vss 10f
cw_pre pre vss 10f
cw_dmp dmp vss 10f
cw_pha pha vss 10f
cw_phb phb vss 10f
cw_xfr xfr vss 10f
cw_cf1 cf1 vss 10f
cw_cf2 cf2 vss 10f
.ends
