* SAR logic in d_cosim with its bridges to the analog nets
.subckt sar_link VDD VSS EN CLK BIAS_OK CMP D0 D1 D2 D3 D4 D5 TIE CMP_EN DONE
.model sar_logic d_cosim simulation="$ROOT/build/sar/sar_cal_cosim.so"
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n input_load=5f
Ain [BIAS_OK CMP EN CLK] [bias_ok_d cmp_d en_d clk_d] to_logic
Asar [bias_ok_d cmp_d en_d clk_d] [done_d cmp_en_d tie_d d5_d d4_d d3_d d2_d d1_d d0_d] sar_logic
Aout [done_d cmp_en_d tie_d d5_d d4_d d3_d d2_d d1_d d0_d] [DONE CMP_EN TIE D5 D4 D3 D2 D1 D0] from_logic
.ends sar_link
