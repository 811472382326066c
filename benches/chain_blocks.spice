* Chain blocks around the CVCC amplifiers, summer and comparator, wired as in readout_core
* The deck places those four cells itself, sets .param code and tie_on, and drives vdd and ph.
.include $ROOT/levels/isfet_site.spice

* reference and enable
Vref_source vref_source 0 1.2
Rref_source vref_source vref 100
Ven_source en_source 0 {vdd}
Ren_source en_source en 50

* bias, each output through an ammeter so the deck can see that the core runs
Xbias vdd 0 en vref bias_ok ib_src_out ib_gate_out ib_sum_out ib_cmp_out ie_pnp_out bias_gen
Vib_src ib_src_out ib_src 0
Vib_gate ib_gate_out ib_gate 0
Vib_sum ib_sum_out ib_sum 0
Vib_cmp ib_cmp_out ib_cmp 0
Vie_pnp ie_pnp_out ie_pnp 0

Xladder vref 0 vsref vcm vdref vtc d ref_ladder

* ISFET, drain current through Vids
Vids d drain 0
Xsensor drain refe s ph 0 isfet_site

Xpnp ie_pnp vt 0 pnp_core

* trim DAC on its own reference branch, code and TIE at logic levels
Vtrim_ref vref vref_trim 0
Vd0 d0 0 {vdd*(code - 2*floor(code/2))}
Vd1 d1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vd2 d2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vd3 d3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vd4 d4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vd5 d5 0 {vdd*floor(code/32)}
Xtrim vdd 0 vref_trim d0 d1 d2 d3 d4 d5 vtrim trim_dac
Vtie tie 0 {vdd*tie_on}

* next stage of VOUT besides the comparator
Cload vout 0 2p
Rload vout 0 1Meg

* estimated wiring, 20 fF a net, as in readout_core
Cw_vref vref 0 20f
Cw_d d 0 20f
Cw_s s 0 20f
Cw_refe refe 0 20f
Cw_cmp cmp 0 20f
Cw_bias_ok bias_ok 0 20f
