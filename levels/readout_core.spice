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

* Estimated wiring between blocks, 20 fF a net. The nets that end on a drawn cell (pnp_core or
* the summer) and one other block (ib_sum, ie_pnp, vt, vtrim, vtc, VOUT) carry only the wiring
* extracted inside the drawn cell; their route to the other block is neither drawn nor
* estimated. Nets shared by several schematic blocks keep the estimate.
Cw_ib_src ib_src VSS 20f
Cw_ib_gate ib_gate VSS 20f
Cw_ib_cmp ib_cmp VSS 20f
Cw_vsref vsref VSS 20f
Cw_vcm vcm VSS 20f
Cw_vdref vdref VSS 20f
Cw_vref VREF VSS 20f
Cw_d D VSS 20f
Cw_s S VSS 20f
Cw_refe REFE VSS 20f
Cw_cmp CMP VSS 20f
Cw_bias_ok BIAS_OK VSS 20f
.ends readout_core
