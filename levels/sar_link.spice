* SAR logic in d_cosim with its bridges to the analog nets
.subckt sar_link VDD VSS EN CLK BIAS_OK CMP D0 D1 D2 D3 D4 D5 TIE CMP_EN DONE
.model sar_logic d_cosim simulation="$ROOT/build/sar/sar_cal_cosim.so"
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n input_load=5f
Ain [BIAS_OK CMP EN CLK] [bias_ok_d cmp_d en_d clk_d] to_logic
Asar [bias_ok_d cmp_d en_d clk_d] [done_d cmp_en_d tie_d d5_d d4_d d3_d d2_d d1_d d0_d] sar_logic
Aout [done_d cmp_en_d tie_d d5_d d4_d d3_d d2_d d1_d d0_d] [done_b cmp_en_b tie_b d5_b d4_b d3_b d2_b d1_b d0_b] from_logic

* The bridge levels are fixed at the corner's supply, so every output is rebuffered on VDD.
* On a supply ramp the outputs then never rise above VDD, as the logic's own drivers would not.
Xo_done done_b DONE VDD VSS logic_buffer
Xo_cmp_en cmp_en_b CMP_EN VDD VSS logic_buffer
Xo_tie tie_b TIE VDD VSS logic_buffer
Xo_d5 d5_b D5 VDD VSS logic_buffer
Xo_d4 d4_b D4 VDD VSS logic_buffer
Xo_d3 d3_b D3 VDD VSS logic_buffer
Xo_d2 d2_b D2 VDD VSS logic_buffer
Xo_d1 d1_b D1 VDD VSS logic_buffer
Xo_d0 d0_b D0 VDD VSS logic_buffer
.ends sar_link

* two minimum inverters, the size of a standard-cell output
.subckt logic_buffer A Y VDD VSS
XMN1 mid A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1 mid A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 Y mid VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2 Y mid VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends logic_buffer
