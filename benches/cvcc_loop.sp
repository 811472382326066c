CVCC loop gains at pH 4, 7 and 10, with bias_gen and the summer as its neighbours
.param code=32 tie_on=0

VDD vdd 0 {vdd}
Vph ph 0 7

.include $ROOT/benches/chain_blocks.spice

* CVCC, each loop opened for AC at its amplifier output; the summer in run mode on REFE
Xsrc vdd 0 ib_src vsref s src_out cvcc_src_amp
Xgate vdd 0 ib_gate d vdref gate_out cvcc_gate_amp
Xsum vdd 0 ib_sum vcm refe vt vtrim vtc tie vout summer
Xcmp vdd 0 ib_cmp tie vdd vout vcm cmp comparator

* Loop probes after Tian et al., "Striving for small-signal stability" (IEEE Circuits and Devices
* Magazine, 2001). Each amplifier output gets a series voltage and a shunt current injection, both
* zero at DC, so the operating point stays closed. The first run drives the voltage source and the
* second the current source. With V = v(out) and I = i(VP) from each run,
* T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)), exact where the break point is not ideal.
* T is positive at DC, and the margin is 180 degrees plus its phase at |T| = 1.
VPS src_out s dc 0 ac 0
IPS 0 src_out dc 0 ac 0
VPG gate_out refe dc 0 ac 0
IPG 0 gate_out dc 0 ac 0

.control
set num_threads=1
* The comparator's SR latch keeps Newton from converging on the operating point, and ngspice's
* gmin stepping then takes 3000 iterations a point. Source stepping alone takes a quarter of that
* and lands on the same solution.
option gminsteps=0
foreach ph 4 7 10
  alter Vph dc = $ph

  * Each ac below solves the same operating point again. It is checked here once, since
  * bias_gen can settle in its zero-current state and every margin would then be void.
  op
  let starved = (i(Vib_src) lt 1e-6) + (i(Vib_gate) lt 1e-6) + (i(Vib_sum) lt 1e-6)
  if starved > 0
    echo "error: bias_gen is not running at pH $ph"
    quit 1
  end

  * working point
  let guard_vds = v(d) - v(s)
  let guard_vref = v(vref)
  let guard_ok = v(bias_ok)
  let guard_vdd = v(vdd)
  let guard_src = i(Vib_src)
  let guard_gate = i(Vib_gate)
  let guard_sum = i(Vib_sum)
  let guard_cmp = i(Vib_cmp)
  let guard_pnp = i(Vie_pnp)
  echo "guard ph$ph vds $&guard_vds vref $&guard_vref bias_ok $&guard_ok vdd $&guard_vdd ib_src $&guard_src ib_gate $&guard_gate ib_sum $&guard_sum ib_cmp $&guard_cmp ie_pnp $&guard_pnp"

  * source loop, gate loop closed
  alter @VPG[acmag] = 0
  alter @IPG[acmag] = 0
  alter @VPS[acmag] = 1
  alter @IPS[acmag] = 0
  ac dec 40 10 1G
  let v_voltage = v(src_out)
  let i_voltage = i(VPS)
  set voltage_plot = $curplot
  alter @VPS[acmag] = 0
  alter @IPS[acmag] = 1
  ac dec 40 10 1G
  let v_current = v(src_out)
  let i_current = i(VPS)
  let loop = -1/(1 - 1/(2*({$voltage_plot}.i_voltage*v_current - {$voltage_plot}.v_voltage*i_current) + {$voltage_plot}.v_voltage + i_current))
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  * meas would print its own "name = value" line, so its output is dropped. The preset values
  * make a measure that finds no crossing print a failing margin instead of the last pH's.
  let unity = -1
  let phase_at_unity = -1000
  meas ac unity when loop_mag=1 fall=1 > /dev/null
  meas ac phase_at_unity find loop_phase when loop_mag=1 fall=1 > /dev/null
  let margin = 180 + phase_at_unity
  let unity_mhz = unity/1e6
  echo "pm_src_deg = $&margin"
  echo "ugf_src_mhz = $&unity_mhz"

  * gate loop, source loop closed
  alter @VPS[acmag] = 0
  alter @IPS[acmag] = 0
  alter @VPG[acmag] = 1
  alter @IPG[acmag] = 0
  ac dec 40 10 1G
  let v_voltage = v(gate_out)
  let i_voltage = i(VPG)
  set voltage_plot = $curplot
  alter @VPG[acmag] = 0
  alter @IPG[acmag] = 1
  ac dec 40 10 1G
  let v_current = v(gate_out)
  let i_current = i(VPG)
  let loop = -1/(1 - 1/(2*({$voltage_plot}.i_voltage*v_current - {$voltage_plot}.v_voltage*i_current) + {$voltage_plot}.v_voltage + i_current))
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  let unity = -1
  let phase_at_unity = -1000
  meas ac unity when loop_mag=1 fall=1 > /dev/null
  meas ac phase_at_unity find loop_phase when loop_mag=1 fall=1 > /dev/null
  let margin = 180 + phase_at_unity
  let unity_mhz = unity/1e6
  echo "pm_gate_deg = $&margin"
  echo "ugf_gate_mhz = $&unity_mhz"
end
.endc
.end
