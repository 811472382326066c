* Summer with its trim DAC, ladder and bias_gen; V_G and V_T from bench sources
.include $ROOT/levels/isfet_site.spice

Vref_source vref_source 0 1.2
Rref_source vref_source vref 100
Ven_source en_source 0 {vdd}
Ren_source en_source en 50
Xbias vdd 0 en vref bias_ok ib_src ib_gate ib_sum ib_cmp ie_pnp bias_gen
Xladder vref 0 vsref vcm vdref vtc d ref_ladder

* CVCC and pnp in place for the ladder's drain tap and bias_gen's outputs, loaded as in the chain
* by a second summer in run mode with its own trim DAC at mid code
Vids d drain 0
Xsensor drain refe s ph 0 isfet_site
Xsrc vdd 0 ib_src vsref s s cvcc_src_amp
Xgate vdd 0 ib_gate d vdref refe cvcc_gate_amp
Xpnp ie_pnp vt_chain 0 pnp_core
Xtrim_chain vdd 0 vref vdd 0 0 0 0 vdd vtrim_chain trim_dac
Xsum_chain vdd 0 ib_load vcm refe vt_chain vtrim_chain vtc 0 vout_chain summer
Cload_chain vout_chain 0 2p
Rload_chain vout_chain 0 1Meg

* the load summer's bias: its own bias_gen and reference, each block's input diode on the rest
Vref_load_source vref_load_source 0 1.2
Rref_load_source vref_load_source vref_load 100
Xbias_load vdd 0 en vref_load ok_load src_load gate_load ib_load cmp_load ie_load bias_gen
XLS src_load src_load 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLGa gate_load gate_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLGb gate_load gate_load 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLC cmp_load cmp_load 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLE ie_load ie_load 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* code and trim DAC
Vcode code 0 32
Bd0 d0 0 V = {vdd} * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
Bd1 d1 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bd2 d2 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bd3 d3 0 V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bd4 d4 0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bd5 d5 0 V = {vdd} * floor((v(code) + 0.5) / 32)
Vtrim_ref vref vref_trim 0
Xtrim vdd 0 vref_trim d0 d1 d2 d3 d4 d5 vtrim trim_dac
Vtie tie 0 0

* sensor sources
VGS gsrc 0 1.0
XRG gsrc vg 0 sky130_fd_pr__res_high_po w=1.41 l=3.13
VTS tsrc 0 0.58
XRT1 tsrc t1 0 sky130_fd_pr__res_high_po w=1.41 l=46.57
XRT2 t1 t2 0 sky130_fd_pr__res_high_po w=1.41 l=46.57
XRT3 t2 t3 0 sky130_fd_pr__res_high_po w=1.41 l=46.57
XRT4 t3 t4 0 sky130_fd_pr__res_high_po w=1.41 l=46.57
XRT5 t4 t5 0 sky130_fd_pr__res_high_po w=1.41 l=46.57
XRT6 t5 t6 0 sky130_fd_pr__res_high_po w=1.41 l=46.57
XRT7 t6 t7 0 sky130_fd_pr__res_high_po w=1.41 l=46.57
XRT8 t7 t8 0 sky130_fd_pr__res_high_po w=1.41 l=46.57
XRT9 t8 t9 0 sky130_fd_pr__res_high_po w=1.41 l=46.57
XRT10 t9 vt 0 sky130_fd_pr__res_high_po w=1.41 l=46.57

Xsum vdd 0 ib_sum vcm vg vt vtrim vtc tie vout summer
Xcmp vdd 0 ib_cmp tie vdd vout vcm cmp comparator
Cload vout 0 2p
Rload vout 0 1Meg

* estimated wiring, as in readout_core
Cw_vref vref 0 20f
Cw_d d 0 20f
Cw_s s 0 20f
Cw_refe refe 0 20f
Cw_cmp cmp 0 20f
Cw_bias_ok bias_ok 0 20f

