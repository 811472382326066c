CVCC operating point from pH 4 to 10
.model isfet isfet

* supplies, each amplifier on its own branch for the current print
VDD vdd 0 {vdd}
VDDS vdd vdd_src 0
VDDG vdd vdd_gate 0
VREF vref_source 0 1.2
RVREF vref_source vref 100

* CVCC
Xladder vref 0 vsref vcm vdref vtc d ref_ladder
Xsrc vdd_src 0 ib_src vsref s s cvcc_src_amp
Xgate vdd_gate 0 ib_gate d vdref refe cvcc_gate_amp
VIDS d drain 0
Nisfet drain refe s 0 ph isfet
Vph ph 0 7

* bias stand-ins, ISFET pins, summer input resistor and wiring
.include $ROOT/benches/cvcc_load.spice

.control
dc Vph 4 10 1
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
let ids = i(VIDS)*1e6
let value = ids[3]
echo "ids_ua = $&value"
let value = source_current[3]
echo "src_amp_ua = $&value"
let value = gate_current[3]
echo "gate_amp_ua = $&value"

* REFE range over which Vds stays within 5 mV. The ph input runs past 0 to 14 here only to push
* the threshold, and so REFE, to where the gate amplifier runs out of swing.
dc Vph -8 22 0.25
let held = abs(v(d) - v(s) - 0.5) lt 5e-3
let refe_low = vecmin(v(refe)*held + 9*(1 - held))
let refe_high = vecmax(v(refe)*held)
echo "refe_held_low_v = $&refe_low"
echo "refe_held_high_v = $&refe_high"

* V_G drift at pH 7, 0 to 65 C, at this corner's process
alter Vph dc = 7
dc temp 0 65 65
let vg = v(refe)
let vg_tc = (vg[1] - vg[0])/65*1e3
echo "vg_tc_mv_per_c = $&vg_tc"
.endc
.end
