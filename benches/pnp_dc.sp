pnp_dc: pnp_core biased by bias_gen at DC, V_T and its temperature coefficient
* Copy 1 sits in the chain with the summer in run mode on VT, copy 2 leaves VT open. The
* difference between the two gives R1||R2, so the divider current comes from measured voltages.
.param code=32 tie_on=0

VDD vdd 0 {vdd}
Vph ph 0 7

* copy 1: the chain, VT into the summer through an ammeter
.include $ROOT/benches/chain_blocks.spice
Xsrc vdd 0 ib_src vsref s s cvcc_src_amp
Xgate vdd 0 ib_gate d vdref refe cvcc_gate_amp
VIL vt_load vt 0
Xsum vdd 0 ib_sum vcm refe vt_load vtrim vtc tie vout summer
Xcmp vdd 0 ib_cmp tie vdd vout vcm cmp comparator

* copy 2: VT open, on its own bias_gen with each block's input diode on the other outputs
Vref2_source vref2_source 0 1.2
Rref2_source vref2_source vref2 100
X2 vdd 0 en vref2 ok2 src2 gate2 sum2 cmp2 ie2 bias_gen
XLS2 src2 src2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLG2a gate2 gate2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLG2b gate2 gate2 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLU2 sum2 sum2 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLC2 cmp2 cmp2 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
VIE2 ie2 e2 0
XP2 e2 vt2 0 pnp_core
CW2 vt2 0 20f

.control
set num_threads=1
* The comparator's SR latch keeps Newton from converging on the operating point, and ngspice's
* gmin stepping then takes 3000 iterations a point. Source stepping alone takes a quarter of that
* and lands on the same solution.
option gminsteps=0

* operating point at the corner temperature
op
let starved = (i(Vib_sum) lt 1e-6) + (i(Vie_pnp) lt 6e-6) + (i(VIE2) lt 6e-6)
if starved > 0
  echo "error: a bias_gen is not running"
  quit 1
end
let guard_vds = v(d) - v(s)
let guard_vref = v(vref)
let guard_ok = v(bias_ok)
let guard_vdd = v(vdd)
let guard_src = i(Vib_src)
let guard_gate = i(Vib_gate)
let guard_sum = i(Vib_sum)
let guard_cmp = i(Vib_cmp)
let guard_pnp = i(Vie_pnp)
let guard_copy2 = i(VIE2)
echo "guard corner vds $&guard_vds vref $&guard_vref bias_ok $&guard_ok vdd $&guard_vdd ib_src $&guard_src ib_gate $&guard_gate ib_sum $&guard_sum ib_cmp $&guard_cmp ie_pnp $&guard_pnp ie $&guard_copy2"
let ie = i(Vie_pnp) * 1e6
let veb = v(ie_pnp)
let vt_open = v(vt2) * v(ie_pnp) / v(e2)
let vtpin = v(vt)
let load = i(VIL) * 1e6
let ratio_div = v(vt2) / v(e2)
let rth = (v(vt) - vt_open) / i(VIL)
let r1 = rth / ratio_div / 1e3
let r2 = rth / (1 - ratio_div) / 1e3
let div = v(ie_pnp) / (r1 + r2) * 1e3
let rule = ie / (div + abs(load))
echo "ie_ua = $&ie"
echo "div_ua = $&div"
echo "load_ua = $&load"
echo "ratio = $&rule"
echo "veb_v = $&veb"
echo "vt_v = $&vt_open"
echo "vt_pin_v = $&vtpin"
echo "r2_fraction = $&ratio_div"
echo "r1_kohm = $&r1"
echo "r2_kohm = $&r2"

* temperature sweep, end points give the slopes
dc temp 0 65 5
let starved = (vecmin(i(Vie_pnp)) lt 6e-6) + (vecmin(i(VIE2)) lt 6e-6)
if starved > 0
  echo "error: a bias_gen is not running in the temperature sweep"
  quit 1
end
let last = length(v(vt2)) - 1
let tcvt = (v(vt2)[last] - v(vt2)[0]) / 65 * 1e3
let tcpin = (v(vt)[last] - v(vt)[0]) / 65 * 1e3
let tceb = (v(e2)[last] - v(e2)[0]) / 65 * 1e3
let iecold = i(Vie_pnp)[0] * 1e6
let iehot = i(Vie_pnp)[last] * 1e6
echo "vt_tc_mv_per_c = $&tcvt"
echo "vt_pin_tc_mv_per_c = $&tcpin"
echo "veb_tc_mv_per_c = $&tceb"
echo "ie_0c_ua = $&iecold"
echo "ie_65c_ua = $&iehot"
.endc
.end
