CVCC operating point from pH 4 to 10, with bias_gen and the summer as its neighbours
.param code=32 tie_on=0

* supplies, each amplifier on its own branch for the current print
VDD vdd 0 {vdd}
VDDS vdd vdd_src 0
VDDG vdd vdd_gate 0

.include $ROOT/benches/chain_blocks.spice

* pH 7, and for the transient a slow ramp on top of it from pH -8 to 22
Vph ph ph_ramp 7
Vph_ramp ph_ramp 0 PWL(0 0 20u 0 1520u 15 1540u 15 4540u -15)

* CVCC, and the summer in run mode on REFE with the comparator off on VOUT
Xsrc vdd_src 0 ib_src vsref s s cvcc_src_amp
Xgate vdd_gate 0 ib_gate d vdref refe cvcc_gate_amp
Xsum vdd 0 ib_sum vcm refe vt vtrim vtc tie vout summer
Xcmp vdd 0 ib_cmp tie vdd vout vcm cmp comparator

.control
set num_threads=1
* The comparator's SR latch keeps Newton from converging on the operating point, and ngspice's
* gmin stepping then takes 3000 iterations a point. Source stepping alone takes a quarter of that
* and lands on the same solution.
option gminsteps=0

dc Vph 4 10 1

* A DC solution can leave bias_gen in its zero-current state. Then nothing below means
* anything, so the run stops before printing a figure.
let starved = (vecmin(i(Vib_src)) lt 1e-6) + (vecmin(i(Vib_gate)) lt 1e-6) + (vecmin(i(Vib_sum)) lt 1e-6) + (vecmin(i(Vib_cmp)) lt 1e-6) + (vecmin(i(Vie_pnp)) lt 6e-6)
if starved > 0
  echo "error: bias_gen is not running in the pH sweep"
  quit 1
end

* working points at pH 4, 7 and 10
let guard_vds = v(d) - v(s)
let guard_vref = v(vref)
let guard_ok = v(bias_ok)
let guard_vdd = v(vdd)
let guard_src = i(Vib_src)
let guard_gate = i(Vib_gate)
let guard_sum = i(Vib_sum)
let guard_cmp = i(Vib_cmp)
let guard_pnp = i(Vie_pnp)
foreach k 0 3 6
  let g1 = guard_vds[$k]
  let g2 = guard_vref[$k]
  let g3 = guard_ok[$k]
  let g4 = guard_vdd[$k]
  let g5 = guard_src[$k]
  let g6 = guard_gate[$k]
  let g7 = guard_sum[$k]
  let g8 = guard_cmp[$k]
  let g9 = guard_pnp[$k]
  let point = $k + 4
  echo "guard ph$&point vds $&g1 vref $&g2 bias_ok $&g3 vdd $&g4 ib_src $&g5 ib_gate $&g6 ib_sum $&g7 ib_cmp $&g8 ie_pnp $&g9"
end

let vds = v(d) - v(s)
let index = 0
while index < 7
  let value = vds[index]
  echo "vds_v = $&value"
  let index = index + 1
end

* pH 7 is the fourth point
let offset = (vds[3] - 0.5)*1e3
echo "offset_mv = $&offset"
let vg = v(refe)
let vg_ph7 = vg[3]
echo "vg_ph7_v = $&vg_ph7"
let vg_slope = (vg[6] - vg[0])/6*1e3
echo "vg_slope_mv_per_ph = $&vg_slope"
let source_current = i(VDDS)*1e6
let gate_current = i(VDDG)*1e6
let ids = i(Vids)*1e6
let value = ids[3]
echo "ids_ua = $&value"
let value = source_current[3]
echo "src_amp_ua = $&value"
let value = gate_current[3]
echo "gate_amp_ua = $&value"
let bias = i(Vib_src)*1e6
let value = bias[3]
echo "ib_src_ua = $&value"
let bias = i(Vib_gate)*1e6
let value = bias[3]
echo "ib_gate_ua = $&value"
let output = v(vout)
let value = output[3]
echo "vout_ph7_v = $&value"

* REFE range over which Vds stays within 5 mV. The ph input runs past 0 to 14 here only to push
* the threshold, and so REFE, to where the gate amplifier runs out of swing. A DC sweep of the
* whole chain takes seconds a point, so the range comes from a ramp of 10 pH/ms, slow enough
* against the loops' 0.5 MHz that the tracking error stays under 0.2 mV.
save v(d) v(s) v(refe) v(vref) v(bias_ok) v(vdd) i(Vib_src) i(Vib_gate) i(Vib_sum) i(Vib_cmp) i(Vie_pnp)
tran 2u 4540u 20u
let starved = (vecmin(i(Vib_src)) lt 1e-6) + (vecmin(i(Vib_gate)) lt 1e-6)
if starved > 0
  echo "error: bias_gen is not running in the pH ramp"
  quit 1
end
let held = abs(v(d) - v(s) - 0.5) lt 5e-3
let refe_low = vecmin(v(refe)*held + 9*(1 - held))
let refe_high = vecmax(v(refe)*held)
echo "refe_held_low_v = $&refe_low"
echo "refe_held_high_v = $&refe_high"

* V_G drift at pH 7, 0 to 65 C, at this corner's process
dc temp 0 65 65
let starved = (vecmin(i(Vib_src)) lt 1e-6) + (vecmin(i(Vib_gate)) lt 1e-6)
if starved > 0
  echo "error: bias_gen is not running at 0 or 65 C"
  quit 1
end

* working points at 0 and 65 C
let guard_vds = v(d) - v(s)
let guard_vref = v(vref)
let guard_ok = v(bias_ok)
let guard_vdd = v(vdd)
let guard_src = i(Vib_src)
let guard_gate = i(Vib_gate)
let guard_sum = i(Vib_sum)
let guard_cmp = i(Vib_cmp)
let guard_pnp = i(Vie_pnp)
foreach k 0 1
  let g1 = guard_vds[$k]
  let g2 = guard_vref[$k]
  let g3 = guard_ok[$k]
  let g4 = guard_vdd[$k]
  let g5 = guard_src[$k]
  let g6 = guard_gate[$k]
  let g7 = guard_sum[$k]
  let g8 = guard_cmp[$k]
  let g9 = guard_pnp[$k]
  let point = $k * 65
  echo "guard t$&point vds $&g1 vref $&g2 bias_ok $&g3 vdd $&g4 ib_src $&g5 ib_gate $&g6 ib_sum $&g7 ib_cmp $&g8 ie_pnp $&g9"
end
let vg = v(refe)
let vg_tc = (vg[1] - vg[0])/65*1e3
echo "vg_tc_mv_per_c = $&vg_tc"
.endc
.end
