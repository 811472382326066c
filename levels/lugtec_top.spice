* Lugtec: analog chain with its SAR calibration logic
.include $ROOT/levels/readout_core.spice
.include $ROOT/levels/sar_link.spice

.subckt lugtec_top VDD VSS VREF EN CLK D S REFE VOUT DONE
Xcore VDD VSS VREF EN CLK d0 d1 d2 d3 d4 d5 tie cmp_en cmp bias_ok D S REFE VOUT readout_core
Xsar VDD VSS EN CLK bias_ok cmp d0 d1 d2 d3 d4 d5 tie cmp_en DONE sar_link

* estimated wiring of the logic nets, 20 fF a net
Cw_d0 d0 VSS 20f
Cw_d1 d1 VSS 20f
Cw_d2 d2 VSS 20f
Cw_d3 d3 VSS 20f
Cw_d4 d4 VSS 20f
Cw_d5 d5 VSS 20f
Cw_tie tie VSS 20f
Cw_cmp_en cmp_en VSS 20f
Cw_done DONE VSS 20f
.ends lugtec_top
