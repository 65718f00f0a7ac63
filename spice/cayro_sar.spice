* Cayro SAR converter

* The logic is a d_cosim model, cayro_sar_logic, which the deck defines because only
* the deck can name the library's path ($ROOT/build/cosim/cayro_sar_cosim.so).
.subckt cayro_sar VDD VSS VOUT REFP REFN VREFA IBP CLK RST_N PD RSTSW
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE

* Bridge the logic inputs
abridge_in [CLK RST_N PD CMPOUT] [clk_d rst_n_d pd_d cmp_d] cayro_logic_in

* Run the sequencer; spare bits pad the two 32-bit output vectors
alogic [clk_d rst_n_d pd_d cmp_d]
+ [rstsw_d track_d toprst_d cmpclk_d done_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d
+ d0_d l4_d l3_d l2_d l1_d l0_d spare0_d spare1_d spare2_d spare3_d spare4_d spare5_d
+ spare6_d spare7_d spare8_d spare9_d spare10_d spare11_d
+ spare12_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d
+ t17_d t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d
+ t1_d t0_d ] cayro_sar_logic

* Bridge the logic outputs
abridge_out
+ [rstsw_d track_d toprst_d cmpclk_d done_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d
+ d0_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d
+ t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d
+ t0_d l4_d l3_d l2_d l1_d l0_d ]
+ [RSTSW TRACK TOPRST CMPCLK DONE D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 T30 T29 T28 T27 T26 T25
+ T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1
+ T0 L4 L3 L2 L1 L0 ] cayro_logic_out

* Convert
xcapdac VDD VSS TRACK TOPRST VOUT REFP REFN VREFA TOP
+ T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9
+ T8 T7 T6 T5 T4 T3 T2 T1 T0 L4 L3 L2 L1 L0 cayro_capdac
xcomparator VDD VSS CMPCLK TOP VREFA TOPRST CMPOUT IBP cayro_comparator

* Estimate the wiring between the logic and the array
C_wtrack TRACK VSS 30f
C_wtoprst TOPRST VSS 20f
C_wcmpclk CMPCLK VSS 10f
C_wcmpout CMPOUT VSS 10f

* Bridge levels follow the supply; 2 ns edges and 1 ns delays stand for a small driver
.model cayro_logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model cayro_logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=2n t_fall=2n)
.ends cayro_sar
