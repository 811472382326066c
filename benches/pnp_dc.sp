pnp_dc: pnp_core biased by bias_gen at DC, V_T and its temperature coefficient
* Copy 1 carries the summer load on VT, copy 2 leaves VT open. The difference between the two
* gives R1||R2, so the divider current comes from measured voltages alone.

* supply, enable and reference
VDD vdd 0 {vdd}
RENA vdd en 1k
VREF vref_src 0 1.2
RREF1 vref_src vref1 100
RREF2 vref_src vref2 100

* summing node, held at VCM by the summer
VCM vcm 0 0.75

* copy 1: loaded
X1 vdd 0 en vref1 ok1 src1 gate1 sum1 cmp1 ie1 bias_gen
XLS1 src1 src1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLG1 gate1 gate1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLU1 sum1 sum1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLC1 cmp1 cmp1 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
VIE1 ie1 e1 0
XP1 e1 vt1 0 pnp_core
CW1 vt1 0 20f
* Rt = Rf - R1||R2 with the smallest Rf (0.3 M), the heaviest load the summer can put on VT
RT1 vt1 rt1 200k
VIL1 vcm rt1 0

* copy 2: VT open
X2 vdd 0 en vref2 ok2 src2 gate2 sum2 cmp2 ie2 bias_gen
XLS2 src2 src2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLG2 gate2 gate2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLU2 sum2 sum2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLC2 cmp2 cmp2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
VIE2 ie2 e2 0
XP2 e2 vt2 0 pnp_core
CW2 vt2 0 20f

.control
set num_threads=1

* operating point at the corner temperature
op
let ie = i(VIE1) * 1e6
let veb = v(e1)
let vt = v(vt2) * v(e1) / v(e2)
let vtpin = v(vt1)
let load = i(VIL1) * 1e6
let ratio_div = v(vt2) / v(e2)
let rth = (v(vt1) - vt) / i(VIL1)
let r1 = rth / ratio_div / 1e3
let r2 = rth / (1 - ratio_div) / 1e3
let div = v(e1) / (r1 + r2) * 1e3
let rule = ie / (div + abs(load))
echo "ie_ua = $&ie"
echo "div_ua = $&div"
echo "load_ua = $&load"
echo "ratio = $&rule"
echo "veb_v = $&veb"
echo "vt_v = $&vt"
echo "vt_pin_v = $&vtpin"
echo "r2_fraction = $&ratio_div"
echo "r1_kohm = $&r1"
echo "r2_kohm = $&r2"

* temperature sweep, end points give the slopes
dc temp 0 65 5
let last = length(v(vt2)) - 1
let tcvt = (v(vt2)[last] - v(vt2)[0]) / 65 * 1e3
let tcpin = (v(vt1)[last] - v(vt1)[0]) / 65 * 1e3
let tceb = (v(e2)[last] - v(e2)[0]) / 65 * 1e3
let iecold = i(VIE1)[0] * 1e6
let iehot = i(VIE1)[last] * 1e6
echo "vt_tc_mv_per_c = $&tcvt"
echo "vt_pin_tc_mv_per_c = $&tcpin"
echo "veb_tc_mv_per_c = $&tceb"
echo "ie_0c_ua = $&iecold"
echo "ie_65c_ua = $&iehot"
.endc
.end
