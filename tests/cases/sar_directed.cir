SAR calibration logic against a comparator model with a set input offset
* OFFSET_MV is VOUT - VCM at code 32; each code lowers VOUT by 0.75 mV
.param offset_mv = OFFSET_MV
.model sar d_cosim simulation="SAR_SO"
.model to_digital adc_bridge in_low=0.6 in_high=1.2 rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=10n t_fall=10n

Vclk clk 0 pulse 0 1.8 0.5u 10n 10n 0.49u 1u
Ven en 0 pwl 0 0 EN_AT 0 {EN_AT + 10n} 1.8
Vbias bias_ok 0 pwl 0 0 BIAS_AT 0 {BIAS_AT + 10n} 1.8 DROP_AT 1.8 {DROP_AT + 10n} 0 RISE_AT 0 {RISE_AT + 10n} 1.8

* comparator model: high while VOUT is above VCM, sampled on falling CLK edges
Bcode code 0 V = (v(c5)*32 + v(c4)*16 + v(c3)*8 + v(c2)*4 + v(c1)*2 + v(c0))/1.8
Boffset vout_offset 0 V = offset_mv - (v(code) - 32)*0.75
Bdecide decide 0 V = v(vout_offset) > 0 ? 1.8 : 0
Aclkbar clk_d clkbar_d clk_invert
.model clk_invert d_inverter(rise_delay=1n fall_delay=1n)
Alatch decide_d clkbar_d null null cmp_d null latch
.model latch d_dff(clk_delay=5n set_delay=5n reset_delay=5n rise_delay=5n fall_delay=5n)
Ain [bias_ok clk decide] [bias_ok_d clk_d decide_d] to_digital
Ain2 [en] [en_d] to_digital

Asar [bias_ok_d cmp_d en_d clk_d] [done_d cmp_en_d tie_d d5 d4 d3 d2 d1 d0] sar
Aout [done_d cmp_en_d tie_d d5 d4 d3 d2 d1 d0] [done cmp_en tie c5 c4 c3 c2 c1 c0] to_analog

.control
set num_threads=1
tran 20n STOP_AT
meas tran done_at when v(done)=0.9 rise=LAST_RISE
meas tran final_code find v(code) at=MEAS_AT
meas tran tie_at_end find v(tie) at=MEAS_AT
echo "done_us = $&done_at"
echo "code = $&final_code"
echo "tie = $&tie_at_end"
.endc
.end
