* Trim search in Icarus through d_cosim, with kit cells driving the macro
* make rtl builds build/rtl/venbia_trim.vvp from rtl/venbia_trim.sv.

.subckt trim_logic vdd vss clk rst_n start cmp range code0 code1 code2 code3 code4 code5 code6 code7 half cmp_clk
+ busy done out_of_range range_pin cmp_en

* INPUT BRIDGES
Aread [clk rst_n start cmp range] [dclk drst dstart dcmp drange_in] core_in
.model core_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* SEARCH
Atrim [dclk drst dstart dcmp drange_in] [d7 d6 d5 d4 d3 d2 d1 d0 dhalf dstrobe dbusy ddone dlimit drange dcmp_en]
+ venbia_trim
.model venbia_trim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/venbia_trim.vvp"]

* OUTPUT BRIDGES, 500 PS EDGES
Adrive [d7 d6 d5 d4 d3 d2 d1 d0 dhalf dstrobe dbusy ddone dlimit drange dcmp_en]
+ [q7 q6 q5 q4 q3 q2 q1 q0 qhalf qstrobe busy done out_of_range qrange qcmp_en] core_out
.model core_out dac_bridge out_low=0 out_high={vdd} t_rise=500p t_fall=500p

* KIT CELLS AT THE MACRO PINS
Xb0 code0 q0 vdd vss sg13g2_buf_2
Xb1 code1 q1 vdd vss sg13g2_buf_2
Xb2 code2 q2 vdd vss sg13g2_buf_2
Xb3 code3 q3 vdd vss sg13g2_buf_2
Xb4 code4 q4 vdd vss sg13g2_buf_2
Xb5 code5 q5 vdd vss sg13g2_buf_2
Xb6 code6 q6 vdd vss sg13g2_buf_2
Xb7 code7 q7 vdd vss sg13g2_buf_2
Xbh half qhalf vdd vss sg13g2_buf_2
Xbs cmp_clk qstrobe vdd vss sg13g2_buf_2
Xbr range_pin qrange vdd vss sg13g2_buf_2
Xbe cmp_en qcmp_en vdd vss sg13g2_buf_2
Rbusy busy vss 1meg
Rdone done vss 1meg
Rrange out_of_range vss 1meg
.ends trim_logic
