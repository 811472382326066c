* Lugtec analog chain: CVCC front end, pnp sensor, trimmed summer and comparator
.subckt readout_core VDD VSS VREF EN CLK D0 D1 D2 D3 D4 D5 TIE CMP_EN CMP BIAS_OK D S REFE VOUT

* bias and references
Xbias VDD VSS EN VREF BIAS_OK ib_src ib_gate ib_sum ib_cmp ie_pnp bias_gen
Xladder VREF VSS vsref vcm vdref vtc D ref_ladder

* CVCC loop around the off-chip ISFET
Xsrc VDD VSS ib_src vsref S S cvcc_src_amp
Xgate VDD VSS ib_gate D vdref REFE cvcc_gate_amp

* temperature sensor
Xpnp ie_pnp vt VSS pnp_core

* trimmed summer and calibration comparator
Xtrim VDD VSS VREF D0 D1 D2 D3 D4 D5 vtrim trim_dac
Xsum VDD VSS ib_sum vcm REFE vt vtrim vtc TIE VOUT summer
Xcmp VDD VSS ib_cmp CMP_EN CLK VOUT vcm CMP comparator

* Estimated wiring, 20 fF a net, on the nets that leave the core for the ISFET site, the
* reference and the logic. Every net between two cells has both ends drawn, so it carries only
* the wiring extracted inside the cells until the routes between them are drawn.
Cw_vref VREF VSS 20f
Cw_d D VSS 20f
Cw_s S VSS 20f
Cw_refe REFE VSS 20f
Cw_cmp CMP VSS 20f
Cw_bias_ok BIAS_OK VSS 20f
.ends readout_core
