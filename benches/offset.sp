Lugtec summer offset before and after calibration, sensor inputs held at VCM
.include $ROOT/levels/sar_link.spice
.param r_vg_source = 100
.param r_vt_source = 100k

Vdd vdd 0 {vdd}
Vref_source vref_source 0 1.2
Rref_source vref_source vref 100
Ven_source en_source 0 pwl 0 0 2u 0 2.01u {vdd}
Ren_source en_source en 50
Vclk_source clk_source 0 pulse 0 {vdd} 0.5u 10n 10n 490n 1u
Rclk_source clk_source clk 50

* bias, ladder and the loads that the rest of the chain puts on them
Xbias vdd 0 en vref bias_ok ib_src ib_gate ib_sum ib_cmp ie_pnp bias_gen
Xladder vref 0 vsref vcm vdref vtc d ref_ladder
Rdrain d 0 90k
XMsrc_load ib_src ib_src 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgate_load ib_gate ib_gate 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpnp ie_pnp vt_unused 0 pnp_core

* V_G and V_T held at VCM through their run-mode source resistances. These followers are the
* stated condition of the offset rows, not a stand-in for the CVCC and pnp_core, so they stay.
Evg vg_source 0 vcm 0 1
Rvg vg_source vg {r_vg_source}
Evt vt_source 0 vcm 0 1
Rvt vt_source vt {r_vt_source}

Xtrim vdd 0 vref d0 d1 d2 d3 d4 d5 vtrim trim_dac
Xsum vdd 0 ib_sum vcm vg vt vtrim vtc tie vout summer
Xcmp vdd 0 ib_cmp cmp_en clk vout vcm cmp comparator
Xsar vdd 0 en clk bias_ok cmp d0 d1 d2 d3 d4 d5 tie cmp_en done sar_link

* next stage and estimated wiring
Cload vout 0 2p
Rload vout 0 1Meg
Cw_cmp cmp 0 20f

.control
save v(vout) v(vcm) v(tie) v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(vdd)
tran 20n 36u
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(vout) v(vcm) v(tie) v(done)
let code = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4) + 32*v(d5))/v(vdd)
meas tran trim_code find code at=35.5u
.endc
.end
