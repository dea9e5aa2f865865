* trim search logic in d_cosim

* The d_cosim pins follow the module's port order, inputs then outputs, each bus MSB first.
* ngspice lowercases the image path. Sign-off links the image into each run folder under a lowercase
* name, but a deck run by hand from a path with capitals loads no logic and leaves every output low.
* Outputs change 100 ps after the clock edge instead of d_cosim's default 1 ns.
.model search_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model search_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_search.vvp"] delay=100p

asearch_sense [clk rst_n cal_start decision test_override
+ test_code5 test_code4 test_code3 test_code2 test_code1 test_code0 test_hold1 test_hold0]
+ [search_clk search_rst_n search_cal_start search_decision search_test_override
+ search_test_code5 search_test_code4 search_test_code3 search_test_code2 search_test_code1 search_test_code0
+ search_test_hold1 search_test_hold0] search_sense

asearch [search_clk search_rst_n search_cal_start search_decision search_test_override
+ search_test_code5 search_test_code4 search_test_code3 search_test_code2 search_test_code1 search_test_code0
+ search_test_hold1 search_test_hold0]
+ [search_cal_done
+ search_trim_code5 search_trim_code4 search_trim_code3 search_trim_code2 search_trim_code1 search_trim_code0
+ search_lo_enable search_clamp_p search_clamp_n search_swap
+ search_sample_a search_sample_b search_share search_strobe] search_logic

asearch_drive [search_cal_done
+ search_trim_code5 search_trim_code4 search_trim_code3 search_trim_code2 search_trim_code1 search_trim_code0
+ search_lo_enable search_clamp_p search_clamp_n search_swap
+ search_sample_a search_sample_b search_share search_strobe]
+ [cal_done code5 code4 code3 code2 code1 code0 lo_enable clamp_p clamp_n swap
+ sample_a sample_b share strobe] search_drive
