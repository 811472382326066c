bias_gen alone: start-up on a 10 us supply ramp with EN tied to the supply, each output into its block's input device

* supply ramp, EN on the supply
VDD vdd 0 PWL(0 0 10u {vdd})

* VREF, 1.2 V behind 100 ohm
VREFS vref_source 0 1.2
XRREF vref_source vref 0 sky130_fd_pr__res_high_po w=5.73 l=0.5

Xdut vdd 0 vdd vref ok src gate sum cmp ie bias_gen

* Loads as the chain has them: the diode of each block's bias input, and the pnp sensor's
* emitters, every output through an ammeter
VISRC src lsrc 0
VIGATE gate lgate 0
VISUM sum lsum 0
VICMP cmp lcmp 0
VIPNP ie e 0
XLSRC lsrc lsrc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLGATE lgate lgate 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLSUM lsum lsum 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLCMP lcmp lcmp 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQ1 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ4 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set num_threads=1
save time v(ok) v(vref) i(VISRC) i(VIGATE) i(VISUM) i(VICMP) i(VIPNP)
tran 5n 40u 0 20n

let last = length(time) - 1
let index = vector(length(time))
if last < 100
  echo "error: the transient stopped after $&last points"
  quit 1
end

* working point at the end of the run
let isrc = i(VISRC)
let final = isrc[last]
let ib_src_ua = final * 1e6
if ib_src_ua < 1
  echo "error: IB_SRC is $&ib_src_ua uA at the end, the bias is starved"
  quit 1
end

* start-up: last time outside 1% of the final IB_SRC, from the start of the ramp
let outside = abs(isrc - final) gt 0.01 * final
let k = vecmax(outside * index)
if k >= last - 1
  echo "error: IB_SRC has not settled within 1% by the end of the run"
  quit 1
end
let settle = time[k + 1] * 1e6
if settle <= 0
  echo "error: no start-up time found"
  quit 1
end
echo "settle_us = $&settle"

let ib_gate_ua = i(VIGATE)[last] * 1e6
let ib_sum_ua = i(VISUM)[last] * 1e6
let ib_cmp_ua = i(VICMP)[last] * 1e6
let ie_pnp_ua = i(VIPNP)[last] * 1e6
let vref_ua = (1.2 - v(vref)[last]) / 100 * 1e6
let bias_ok_v = v(ok)[last]
echo "ib_src_ua = $&ib_src_ua"
echo "ib_gate_ua = $&ib_gate_ua"
echo "ib_sum_ua = $&ib_sum_ua"
echo "ib_cmp_ua = $&ib_cmp_ua"
echo "ie_pnp_ua = $&ie_pnp_ua"
echo "vref_ua = $&vref_ua"
echo "bias_ok_v = $&bias_ok_v"
.endc
.end
