SAR calibration logic in d_cosim against the chain model
.param vdd = 1.8
.param vref = 1.2

Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vph ph 0 7

* clock, en and bias_ok from the bench
Vclk clk 0 pulse 0 {vdd} 0.5u 5n 5n 495n 1u
Ven en 0 pwl EN_PWL
Vbias bias_ok 0 pwl BIAS_PWL

* The inputs are read at mid supply with a 2 ns delay, and the outputs switch in 5 ns.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=2n fall_delay=2n
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=5n t_fall=5n input_load=1f
.model sar_logic d_cosim simulation="SAR_SO"

Ain [bias_ok cmp en clk] [bias_ok_d cmp_d en_d clk_d] to_logic
Asar [bias_ok_d cmp_d en_d clk_d] [done_d cmp_en_d tie_d d5_d d4_d d3_d d2_d d1_d d0_d] sar_logic
Aout [done_d cmp_en_d tie_d d5_d d4_d d3_d d2_d d1_d d0_d] [done cmp_en tie d5 d4 d3 d2 d1 d0] from_logic

.model chain lugtec_chain vos_sum=VOS_SUM vos_cmp=VOS_CMP
Nchain vdd 0 vref ph tie cmp_en d0 d1 d2 d3 d4 d5 vout cmp chain

.control
set num_threads=1
save v(clk) v(en) v(bias_ok) v(done) v(tie) v(cmp_en) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(vout) v(cmp)
tran 10n STOP_TIME
set wr_singlescale
set wr_vecnames
wrdata sar.txt v(clk) v(en) v(bias_ok) v(done) v(tie) v(cmp_en) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(vout) v(cmp)
.endc
.end
