* Ladlux control logic for benches
.subckt ladlux_logic DVSS CLK RST_N RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 CT8 CT9 CT10 CT11 CT12 CT13 CT14 CT15
+ CT16 CT17 CT18 CT19 CT20 CT21 CT22 CT23 CT24 CT25 CT26 CT27 CT28 CT29 CT30 CT31
+ CRS CRF CPRE COF

* Sample the DVDD-level inputs
* One threshold without hysteresis, because an X between two thresholds
* would give the Verilog flops an extra clock edge.
aiadc [%vd(CLK DVSS) %vd(RST_N DVSS) %vd(RANGE DVSS) %vd(TRIM0 DVSS) %vd(TRIM1 DVSS) %vd(TRIM2 DVSS) %vd(TRIM3 DVSS) %vd(TRIM4 DVSS)]
+ [clk_d rst_n_d range_d trim0_d trim1_d trim2_d trim3_d trim4_d] ladlux_in_bridge
.model ladlux_in_bridge adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}

* Run the compiled control logic
acore [clk_d rst_n_d range_d trim0_d trim1_d trim2_d trim3_d trim4_d]
+ [tap0_d tap1_d tap2_d tap3_d tap4_d tap5_d tap6_d tap7_d tap8_d tap9_d tap10_d tap11_d
+ tap12_d tap13_d tap14_n tap15_d tap16_d tap17_d tap18_d tap19_d tap20_d tap21_d tap22_d tap23_d
+ tap24_d tap25_d tap26_d tap27_d tap28_d tap29_d tap30_d tap31_d sens_n fast_d pre_n of_d] ladlux_core
* The path must stay lower case, because ngspice lowers the model line.
.model ladlux_core d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/ladlux_ctrl_cosim.vvp"]

* Restore the lines that the wrapper sends inverted
ainv14 tap14_n tap14_d ladlux_inverter
ainvrs sens_n sens_d ladlux_inverter
ainvpre pre_n pre_d ladlux_inverter
.model ladlux_inverter d_inverter rise_delay=1e-10 fall_delay=1e-10

* Drive the outputs at DVDD like standard cells
aodac [
+ tap0_d tap1_d tap2_d tap3_d tap4_d tap5_d tap6_d tap7_d tap8_d
+ tap9_d tap10_d tap11_d tap12_d tap13_d tap14_d tap15_d tap16_d tap17_d
+ tap18_d tap19_d tap20_d tap21_d tap22_d tap23_d tap24_d tap25_d tap26_d
+ tap27_d tap28_d tap29_d tap30_d tap31_d sens_d fast_d pre_d of_d
+ ]
+ [
+ %vd(ct0_drv DVSS) %vd(ct1_drv DVSS) %vd(ct2_drv DVSS) %vd(ct3_drv DVSS) %vd(ct4_drv DVSS) %vd(ct5_drv DVSS)
+ %vd(ct6_drv DVSS) %vd(ct7_drv DVSS) %vd(ct8_drv DVSS) %vd(ct9_drv DVSS) %vd(ct10_drv DVSS) %vd(ct11_drv DVSS)
+ %vd(ct12_drv DVSS) %vd(ct13_drv DVSS) %vd(ct14_drv DVSS) %vd(ct15_drv DVSS) %vd(ct16_drv DVSS) %vd(ct17_drv DVSS)
+ %vd(ct18_drv DVSS) %vd(ct19_drv DVSS) %vd(ct20_drv DVSS) %vd(ct21_drv DVSS) %vd(ct22_drv DVSS) %vd(ct23_drv DVSS)
+ %vd(ct24_drv DVSS) %vd(ct25_drv DVSS) %vd(ct26_drv DVSS) %vd(ct27_drv DVSS) %vd(ct28_drv DVSS) %vd(ct29_drv DVSS)
+ %vd(ct30_drv DVSS) %vd(ct31_drv DVSS) %vd(crs_drv DVSS) %vd(crf_drv DVSS) %vd(cpre_drv DVSS) %vd(cof_drv DVSS)
+ ] ladlux_out_bridge
.model ladlux_out_bridge dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd}

* Add the cell output resistance
rct0 ct0_drv CT0 1k
rct1 ct1_drv CT1 1k
rct2 ct2_drv CT2 1k
rct3 ct3_drv CT3 1k
rct4 ct4_drv CT4 1k
rct5 ct5_drv CT5 1k
rct6 ct6_drv CT6 1k
rct7 ct7_drv CT7 1k
rct8 ct8_drv CT8 1k
rct9 ct9_drv CT9 1k
rct10 ct10_drv CT10 1k
rct11 ct11_drv CT11 1k
rct12 ct12_drv CT12 1k
rct13 ct13_drv CT13 1k
rct14 ct14_drv CT14 1k
rct15 ct15_drv CT15 1k
rct16 ct16_drv CT16 1k
rct17 ct17_drv CT17 1k
rct18 ct18_drv CT18 1k
rct19 ct19_drv CT19 1k
rct20 ct20_drv CT20 1k
rct21 ct21_drv CT21 1k
rct22 ct22_drv CT22 1k
rct23 ct23_drv CT23 1k
rct24 ct24_drv CT24 1k
rct25 ct25_drv CT25 1k
rct26 ct26_drv CT26 1k
rct27 ct27_drv CT27 1k
rct28 ct28_drv CT28 1k
rct29 ct29_drv CT29 1k
rct30 ct30_drv CT30 1k
rct31 ct31_drv CT31 1k
rcrs crs_drv CRS 1k
rcrf crf_drv CRF 1k
rcpre cpre_drv CPRE 1k
rcof cof_drv COF 1k
.ends ladlux_logic
