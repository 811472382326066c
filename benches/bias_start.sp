bias_start: bias_gen start-up on an EN step, a fast and a slow VDD ramp

.param ten = 2u
.param toff = 150u
.param tre = 200u

* supplies and enable
VDDA vdda 0 {vdd}
VDDB vddb 0 PWL(0 0 10u {vdd})
VDDC vddc 0 PWL(0 0 200u {vdd} 210u {vdd} 310u 1.40)
VENA ena_src 0 PWL(0 0 {ten} 0 {ten+10n} {vdd} {toff} {vdd} {toff+10n} 0 {tre} 0 {tre+10n} {vdd})
RENA ena_src ena 1k

* bench reference, 1.2 V through 100 ohm for each copy
VREF vref_src 0 1.2
RREFA vref_src vrefa 100
RREFB vref_src vrefb 100
RREFC vref_src vrefc 100
* summing node, held at VCM by the summer, at the far end of each Rt
VCM vcm 0 0.75

* copy a: EN step at 2 us, off at 150 us, on again at 200 us
XA vdda 0 ena vrefa oka srca gatea suma cmpa iea bias_gen
* copy b: EN tied to VDD through a 10 us ramp
XB vddb 0 vddb vrefb okb srcb gateb sumb cmpb ieb bias_gen
* copy c: EN tied to VDD, 200 us ramp up, then down to 1.40 V for the falling threshold
XC vddc 0 vddc vrefc okc srcc gatec sumc cmpc iec bias_gen

* copy a loads: each block's own diode nfet behind an ammeter, 20 fF of wiring per net
CWA1 srca 0 20f
CWA2 gatea 0 20f
CWA3 suma 0 20f
CWA4 cmpa 0 20f
CWA5 iea 0 20f
CWA6 oka 0 20f
VISA srca lsrca 0
VIGA gatea lgatea 0
VIUA suma lsuma 0
VICA cmpa lcmpa 0
VIEA iea ea 0
XLSA lsrca lsrca 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLGA lgatea lgatea 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLUA lsuma lsuma 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLCA lcmpa lcmpa 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA ea vta 0 pnp_core
CWA7 vta 0 20f
RTA vta vcm 200k

* copy b loads
CWB1 srcb 0 20f
CWB2 gateb 0 20f
CWB3 sumb 0 20f
CWB4 cmpb 0 20f
CWB5 ieb 0 20f
CWB6 okb 0 20f
XLSB srcb srcb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLGB gateb gateb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLUB sumb sumb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLCB cmpb cmpb 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB ieb vtb 0 pnp_core
CWB7 vtb 0 20f
RTB vtb vcm 200k

* copy c loads
CWC1 srcc 0 20f
CWC2 gatec 0 20f
CWC3 sumc 0 20f
CWC4 cmpc 0 20f
CWC5 iec 0 20f
CWC6 okc 0 20f
XLSC srcc srcc 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLGC gatec gatec 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLUC sumc sumc 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLCC cmpc cmpc 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC iec vtc 0 pnp_core
CWC7 vtc 0 20f
RTC vtc vcm 200k

.control
set num_threads=1
save time v(vdda) v(vddb) v(vddc) v(ena) v(oka) v(okb) v(okc) v(xa.ns) v(xb.ns)
save v(vrefa) i(VDDA) i(VISA) i(VIGA) i(VIUA) i(VICA) i(VIEA)
tran 5n 310u 0 20n

* the reference current is read as its drop across Rs
let ten = 2u
let toff = 150u
let tre = 200u
let ia = v(xa.ns)
let ib = v(xb.ns)
let last = length(time) - 1
let index = vector(length(time))

* case (i): last time outside 1% of final, from the EN edge
let ka0 = vecmin(index + (time lt 0.95 * toff) * 1e9)
let fa = ia[ka0]
let outa = (abs(ia - fa) gt 0.01 * fa) * (time lt 0.95 * toff)
let ka = vecmax(outa * index)
let settle_a = (time[ka + 1] - ten) * 1e6
echo "settle_us = $&settle_a"

* case (ii): same, from the start of the 10 us ramp
let fb = ib[last]
let outb = abs(ib - fb) gt 0.01 * fb
let kb = vecmax(outb * index)
let settle_b = time[kb + 1] * 1e6
echo "settle_us = $&settle_b"

* BIAS_OK after the EN step
let upa = (v(oka) gt 0.5 * v(vdda)) * (time gt ten)
let ja = vecmin(index + (1 - upa) * 1e9)
let okdelay = (time[ja] - ten) * 1e6
echo "bias_ok_us = $&okdelay"

* supply monitor thresholds on the slow ramp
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

* BIAS_OK must stay low below 1.45 V on both ramps
let earlyb = vecmax(v(okb) * (v(vddb) lt 1.45))
let earlyc = vecmax(v(okc) * (v(vddc) lt 1.45) * (time lt 200u))
let early = (earlyb + earlyc + abs(earlyb - earlyc)) / 2
echo "bias_ok_early_v = $&early"

* copy a switched off, then enabled again
let offwin = (time gt toff + 5u) * (time lt tre)
let okoff = vecmax(v(oka) * offwin)
echo "bias_ok_off_v = $&okoff"
let upre = (v(oka) gt 0.5 * v(vdda)) * (time gt tre)
let jre = vecmin(index + (1 - upre) * 1e9)
let redelay = (time[jre] - tre) * 1e6
echo "bias_ok_reenable_us = $&redelay"

* output currents of copy a just before it is switched off
let isrc = i(VISA)[ka0] * 1e6
let igate = i(VIGA)[ka0] * 1e6
let isum = i(VIUA)[ka0] * 1e6
let icmp = i(VICA)[ka0] * 1e6
let ipnp = i(VIEA)[ka0] * 1e6
echo "ib_src_ua = $&isrc"
echo "ib_gate_ua = $&igate"
echo "ib_sum_ua = $&isum"
echo "ib_cmp_ua = $&icmp"
echo "ie_pnp_ua = $&ipnp"

* supply current with EN high and EN low, averaged over quiet windows
* A single sample of a transient supply current is only good to a few 100 nA, so we average.
let onwin = (time gt 120u) * (time lt 145u)
let offwin2 = (time gt 170u) * (time lt 195u)
let qon = integ(i(VDDA) * onwin)
let qoff = integ(i(VDDA) * offwin2)
let idd_on = -qon[last] / 25u * 1e6
let idd_off = -qoff[last] / 25u * 1e9
echo "idd_en_ua = $&idd_on"
echo "idd_off_na = $&idd_off"
let iref = (1.2 - v(vrefa)[ka0]) / 100 * 1e6
echo "vref_ua = $&iref"
.endc
.end
