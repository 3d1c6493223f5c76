* Calibration logic, clock and pilot for the cal_tap deck

* Clock, 250 MHz from 50 ohms into a kit buffer
vcal_clk cal_clk_src 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)
rcal_clk cal_clk_src cal_clk_in 50
xcal_clk clk cal_clk_in vdd 0 sg13g2_buf_4

* Power-on reset, released at 20 ns
vcal_rst cal_rst_src 0 pwl(0 0 20n 0 20.03n {vdd})
rcal_rst cal_rst_src cal_rst_n 50

* Comparator decision through a kit buffer
xcal_above cal_above_buf above vdd 0 sg13g2_buf_1

* Bridges into the logic
* Each bridge has a single threshold, because a band between in_low and
* in_high reads as unknown and would clock Icarus twice on one edge.
.model cal_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
acal_in [clk cal_rst_n cal_above_buf pilot_ack clk pilot_en pilot_up]
+ [cal_clk_d cal_rst_d cal_above_d cal_ack_d src_clk_d src_en_d src_up_d] cal_adc
acal_gain0 cal_gain_d0 cal_low
acal_gain1 cal_gain_d1 cal_low
acal_gain2 cal_gain_d2 cal_low
acal_gain3 cal_gain_d3 cal_low
acal_gain4 cal_gain_d4 cal_low
.model cal_low d_pulldown

* cal_ctrl and the pilot source in one Icarus engine
acal_logic
+ [cal_clk_d cal_rst_d cal_above_d cal_ack_d cal_gain_d4 cal_gain_d3 cal_gain_d2 cal_gain_d1 cal_gain_d0
+  src_clk_d src_en_d src_up_d]
+ [cal_c1_d4 cal_c1_d3 cal_c1_d2 cal_c1_d1 cal_c1_d0 cal_c2_d4 cal_c2_d3 cal_c2_d2 cal_c2_d1 cal_c2_d0
+  cal_tap_d7 cal_tap_d6 cal_tap_d5 cal_tap_d4 cal_tap_d3 cal_tap_d2 cal_tap_d1 cal_tap_d0
+  cal_en_d cal_up_d cal_done_d cal_fail_d cal_write_d
+  cal_target_d4 cal_target_d3 cal_target_d2 cal_target_d1 cal_target_d0
+  src_ack_d src_on_d src_level_d3 src_level_d2 src_level_d1 src_level_d0]
+ cal_engine
.model cal_engine d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cal_bench.vvp"] delay=10p

* Bridges out of the logic
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p
acal_drive
+ [cal_c1_d0 cal_c1_d1 cal_c1_d2 cal_c1_d3 cal_c1_d4 cal_c2_d0 cal_c2_d1 cal_c2_d2 cal_c2_d3 cal_c2_d4
+  cal_tap_d0 cal_tap_d1 cal_tap_d2 cal_tap_d3 cal_tap_d4 cal_tap_d5 cal_tap_d6 cal_tap_d7]
+ [cal_code1_0 cal_code1_1 cal_code1_2 cal_code1_3 cal_code1_4 cal_code2_0 cal_code2_1 cal_code2_2 cal_code2_3 cal_code2_4
+  cal_tap0 cal_tap1 cal_tap2 cal_tap3 cal_tap4 cal_tap5 cal_tap6 cal_tap7] cal_dac
acal_flags [cal_en_d cal_up_d cal_done_d cal_fail_d src_ack_d]
+ [pilot_en pilot_up cal_done cal_fail pilot_ack] cal_dac
acal_watch [cal_write_d cal_target_d0 cal_target_d1 cal_target_d2 cal_target_d3 cal_target_d4]
+ [entry_write target_0 target_1 target_2 target_3 target_4] cal_dac
acal_pilot [src_on_d src_level_d0 src_level_d1 src_level_d2 src_level_d3]
+ [pilot_on pilot_level0 pilot_level1 pilot_level2 pilot_level3] cal_dac

* Code and tap drivers. Each bridge output drives its pin through 2 kohm, about the
* output resistance of the kit's smallest buffer: kit buffers here cost a quarter of
* the run time, since every one is evaluated at every step of the 19 GHz pilot.
rcal_code1_0 cal_code1_0 code1_0 2k
rcal_code1_1 cal_code1_1 code1_1 2k
rcal_code1_2 cal_code1_2 code1_2 2k
rcal_code1_3 cal_code1_3 code1_3 2k
rcal_code1_4 cal_code1_4 code1_4 2k
rcal_code2_0 cal_code2_0 code2_0 2k
rcal_code2_1 cal_code2_1 code2_1 2k
rcal_code2_2 cal_code2_2 code2_2 2k
rcal_code2_3 cal_code2_3 code2_3 2k
rcal_code2_4 cal_code2_4 code2_4 2k
rcal_tap0 cal_tap0 tap_sel0 2k
rcal_tap1 cal_tap1 tap_sel1 2k
rcal_tap2 cal_tap2 tap_sel2 2k
rcal_tap3 cal_tap3 tap_sel3 2k
rcal_tap4 cal_tap4 tap_sel4 2k
rcal_tap5 cal_tap5 tap_sel5 2k
rcal_tap6 cal_tap6 tap_sel6 2k
rcal_tap7 cal_tap7 tap_sel7 2k

* Pilot at 19 GHz from 50 ohms, -56 dBm available at level 0 and 4 dB a level
bcal_pilot cal_pilot_src 0 v = 1.0024m * v(pilot_on) / {vdd}
+ * pwr(10, 0.2 * (v(pilot_level0) + 2 * v(pilot_level1) + 4 * v(pilot_level2) + 8 * v(pilot_level3)) / {vdd})
+ * sin(2 * pi * 19e9 * time)
rcal_pilot cal_pilot_src rf_in 50
