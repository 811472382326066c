bias_start: bias_gen start-up in the core on an EN step, a fast VDD ramp and a forced collapse
.include $ROOT/levels/readout_core.spice
.include $ROOT/levels/isfet_site.spice

* supplies and enable: copy a steps EN at 2 us, drops it at 40 us and raises it at 70 us
VDDA vdda 0 {vdd}
VDDB vddb 0 PWL(0 0 10u {vdd})
VDDD vddd 0 {vdd}
VENA ena_src 0 PWL(0 0 2u 0 2.01u {vdd} 40u {vdd} 40.01u 0 70u 0 70.01u {vdd})
RENA ena_src ena 1k

* bench reference, 1.2 V through 100 ohm for each copy
VREF vref_src 0 1.2
RREFA vref_src vrefa 100
RREFB vref_src vrefb 100
RREFD vref_src vrefd 100

* A bench nfet pulls copy a's VN to VSS from 78 to 83 us, which collapses the reference
* current with EN high.
VFORCE force 0 PWL(0 0 78u 0 78.01u {vdd} 83u {vdd} 83.01u 0)
XFORCE xa.xbias.vn force 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Copies a and b are the whole analog core in run mode at code 32, so every bias output drives
* its own block and the pnp feeds the summer. The code line follows each copy's supply.
* copy a: EN steps
XA vdda 0 vrefa ena 0 0 0 0 0 0 vdda 0 0 cmpa oka da sa refea vouta readout_core
XSA da refea sa ph 0 isfet_site
* copy b: EN tied to VDD through a 10 us ramp
XB vddb 0 vrefb vddb 0 0 0 0 0 0 vddb 0 0 cmpb okb db sb refeb voutb readout_core
XSB db refeb sb ph 0 isfet_site
Vph ph 0 7

* output loads
CLA vouta 0 2p
RLA vouta 0 1Meg
CLB voutb 0 2p
RLB voutb 0 1Meg

* Copy d is bias_gen alone on EN of copy a, with an ammeter in each output, for the current
* prints only. Each output sinks into a diode nfet of the same size as its block's input.
XD vddd 0 ena vrefd okd srcd gated sumd cmpd ied bias_gen
VISD srcd lsrcd 0
VIGD gated lgated 0
VIUD sumd lsumd 0
VICD cmpd lcmpd 0
VIED ied ed 0
XLSD lsrcd lsrcd 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLGD lgated lgated 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLUD lsumd lsumd 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLCD lcmpd lcmpd 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPD ed vtd 0 pnp_core
CTD vtd 0 20f

.control
set num_threads=1
save time v(vdda) v(vddb) v(ena) v(oka) v(okb) v(xa.xbias.ns) v(xb.xbias.ns)
save v(vrefd) i(VDDD) i(VISD) i(VIGD) i(VIUD) i(VICD) i(VIED)
tran 5n 91u 0 20n

* the reference current is read as its drop across Rs
let ten = 2u
let toff = 40u
let tre = 70u
let tco = 78u
let tcr = 83u
let ia = v(xa.xbias.ns)
let ib = v(xb.xbias.ns)
let last = length(time) - 1
let index = vector(length(time))

* EN step: last time outside 1% of final, from the EN edge
let ka0 = vecmin(index + (time lt 0.95 * toff) * 1e9)
let fa = ia[ka0]
let outa = (abs(ia - fa) gt 0.01 * fa) * (time lt 0.95 * toff)
let ka = vecmax(outa * index)
let settle_a = (time[ka + 1] - ten) * 1e6
echo "settle_us = $&settle_a"

* 10 us ramp: same, from the start of the ramp
let fb = ib[last]
let outb = abs(ib - fb) gt 0.01 * fb
let kb = vecmax(outb * index)
let settle_b = time[kb + 1] * 1e6
echo "settle_us = $&settle_b"

* BIAS_OK after the EN step, and low below 1.45 V on the ramp
let upa = (v(oka) gt 0.5 * v(vdda)) * (time gt ten)
let ja = vecmin(index + (1 - upa) * 1e9)
let okdelay = (time[ja] - ten) * 1e6
echo "bias_ok_us = $&okdelay"
let early = vecmax(v(okb) * (v(vddb) lt 1.45))
echo "bias_ok_early_v = $&early"

* EN low, then high again
let offwin = (time gt toff + 5u) * (time lt tre)
let okoff = vecmax(v(oka) * offwin)
echo "bias_ok_off_v = $&okoff"
let upre = (v(oka) gt 0.5 * v(vdda)) * (time gt tre)
let jre = vecmin(index + (1 - upre) * 1e9)
let redelay = (time[jre] - tre) * 1e6
echo "bias_ok_reenable_us = $&redelay"

* forced collapse: BIAS_OK low within 2 us, then a restart once VN is let go
let held = (time gt tco + 2u) * (time lt tcr)
let collapsed = vecmax(v(oka) * held)
echo "bias_ok_collapse_v = $&collapsed"
let ko = vecmin(index + (time lt tco) * 1e9) - 1
let fo = ia[ko]
let dropped = vecmax(ia * held)
let share = dropped / fo * 100
echo "collapse_current_pct = $&share"
let outr = (abs(ia - fo) gt 0.01 * fo) * (time gt tcr)
let kr = vecmax(outr * index)
let settle_r = (time[kr + 1] - tcr) * 1e6
echo "settle_us = $&settle_r"
let upr = (v(oka) gt 0.5 * v(vdda)) * (time gt tcr)
let jr = vecmin(index + (1 - upr) * 1e9)
let okrestart = (time[jr] - tcr) * 1e6
echo "bias_ok_restart_us = $&okrestart"

* output currents of copy d before EN drops
let isrc = i(VISD)[ka0] * 1e6
let igate = i(VIGD)[ka0] * 1e6
let isum = i(VIUD)[ka0] * 1e6
let icmp = i(VICD)[ka0] * 1e6
let ipnp = i(VIED)[ka0] * 1e6
echo "ib_src_ua = $&isrc"
echo "ib_gate_ua = $&igate"
echo "ib_sum_ua = $&isum"
echo "ib_cmp_ua = $&icmp"
echo "ie_pnp_ua = $&ipnp"

* bias_gen supply current with EN high and EN low, averaged over quiet windows
* A single sample of a transient supply current is only good to a few 100 nA, so we average.
let onwin = (time gt 18u) * (time lt 38u)
let offwin2 = (time gt 50u) * (time lt 65u)
let qon = integ(i(VDDD) * onwin)
let qoff = integ(i(VDDD) * offwin2)
let idd_on = -qon[last] / 20u * 1e6
let idd_off = -qoff[last] / 15u * 1e9
echo "idd_en_ua = $&idd_on"
echo "idd_off_na = $&idd_off"
let iref = (1.2 - v(vrefd)[ka0]) / 100 * 1e6
echo "vref_ua = $&iref"
.endc
.end
