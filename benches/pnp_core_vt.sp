pnp_core_vt: V_T temperature slope of the drawn pnp_core alone, bias_gen's emitter current from a pfet mirror
* Copy 1 carries the summer's run-mode load on VT, copy 2 leaves VT open. V_T is the
* open-circuit voltage behind the loaded pin, v(vt2) * v(e1) / v(e2), as the summer sees it.

VDD vdd 0 {vdd}

* Emitter current: bias_gen's IE_PNP at this corner, a straight line between its 0 C and
* 65 C values from pnp_dc. A stimulus only, since bias_gen has no layout yet.
BIE dio 0 I = (ie_cold + (ie_hot - ie_cold) * temper / 65) * 1e-6
XMD dio dio vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1 ie1 dio vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 ie2 dio vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* summing node, held at VCM by the summer
VCM vcm 0 0.75

* copy 1: Rt and the run-mode switch into the summing node
VIE1 ie1 e1 0
X1 e1 vt1 0 pnp_core
XRT1 vt1 t1 0 sky130_fd_pr__res_high_po w=0.35 l=47.6
XRT2 t1 t2 0 sky130_fd_pr__res_high_po w=0.35 l=47.6
XRT3 t2 t3 0 sky130_fd_pr__res_high_po w=0.35 l=47.6
XRT4 t3 t4 0 sky130_fd_pr__res_high_po w=0.35 l=47.6
XRT5 t4 t5 0 sky130_fd_pr__res_high_po w=0.35 l=47.6
XRT6 t5 t_end 0 sky130_fd_pr__res_high_po w=0.35 l=47.6
XST t_end vdd sum 0 sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
VIL vcm sum 0

* copy 2: VT open
VIE2 ie2 e2 0
X2 e2 vt2 0 pnp_core

.control
set num_threads=1

* operating point at the corner temperature
op
let guard_ie1 = i(VIE1)
let guard_ie2 = i(VIE2)
echo "guard corner ie $&guard_ie1"
echo "guard open_copy ie $&guard_ie2"
let ie = i(VIE1) * 1e6
let load = i(VIL) * 1e6
let veb = v(e1)
let vt = v(vt2) * v(e1) / v(e2)
let vtpin = v(vt1)
echo "ie_ua = $&ie"
echo "load_ua = $&load"
echo "veb_v = $&veb"
echo "vt_v = $&vt"
echo "vt_pin_v = $&vtpin"

* temperature sweep, end points give the slopes
dc temp 0 65 5
let last = length(v(vt2)) - 1
let guard_cold = i(VIE1)[0]
let guard_hot = i(VIE1)[last]
echo "guard t0 ie $&guard_cold"
echo "guard t65 ie $&guard_hot"
let vtsweep = v(vt2) * v(e1) / v(e2)
let tcvt = (vtsweep[last] - vtsweep[0]) / 65 * 1e3
let tcpin = (v(vt1)[last] - v(vt1)[0]) / 65 * 1e3
let tceb = (v(e1)[last] - v(e1)[0]) / 65 * 1e3
let iecold = i(VIE1)[0] * 1e6
let iehot = i(VIE1)[last] * 1e6
echo "vt_tc_mv_per_c = $&tcvt"
echo "vt_pin_tc_mv_per_c = $&tcpin"
echo "veb_tc_mv_per_c = $&tceb"
echo "ie_0c_ua = $&iecold"
echo "ie_65c_ua = $&iehot"
.endc
.end
