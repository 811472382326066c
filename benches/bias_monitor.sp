bias_monitor: BIAS_OK supply thresholds of bias_gen on a slow VDD ramp up and down

* EN tied to VDD, 200 us ramp up, then down to 1.40 V for the falling threshold
VDDC vddc 0 PWL(0 0 200u {vdd} 210u {vdd} 310u 1.40)
VREF vref_src 0 1.2
RREFC vref_src vrefc 100
XC vddc 0 vddc vrefc okc srcc gatec sumc cmpc iec bias_gen

* The thresholds are set by bias_gen's own divider and monitor, so each output sinks into a
* diode nfet of the size of its block's input in place of the block.
XLSC srcc srcc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLGC gatec gatec 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLUC sumc sumc 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLCC cmpc cmpc 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPC iec vtc 0 pnp_core
CWC vtc 0 20f
CWO okc 0 20f

.control
set num_threads=1
save time v(vddc) v(okc)
tran 5n 310u 0 50n
let index = vector(length(time))

* rising and falling thresholds
let upc = (v(okc) gt 0.5 * v(vddc)) * (v(vddc) gt 1.0) * (time lt 200u)
let jc = vecmin(index + (1 - upc) * 1e9)
let vrise = v(vddc)[jc]
echo "bias_ok_vdd_v = $&vrise"
let downc = (v(okc) lt 0.5 * v(vddc)) * (time gt 210u)
let dc = vecmin(index + (1 - downc) * 1e9)
let vfall = v(vddc)[dc]
let hyst = (vrise - vfall) * 1e3
echo "bias_ok_fall_vdd_v = $&vfall"
echo "monitor_hyst_mv = $&hyst"

* BIAS_OK must stay low below 1.45 V
let early = vecmax(v(okc) * (v(vddc) lt 1.45) * (time lt 200u))
echo "bias_ok_early_v = $&early"
.endc
.end
