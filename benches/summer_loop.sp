summer loop phase margin, output levels and changeover switch resistance

.param tie_on=0 code=32

* supplies, with the summer on its own source so its current can be read alone
VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}
Vph ph 0 7

.include $ROOT/benches/chain_blocks.spice

* CVCC with the ISFET drives V_G, pnp_core drives V_T
Xsrc vdd 0 ib_src vsref s s cvcc_src_amp
Xgate vdd 0 ib_gate d vdref refe cvcc_gate_amp

* Loop probe in series with the summer's VCM pin, since the loop is closed inside the cell.
* A first AC run with VOUT shorted by CSHORT gives the network's own response at both op-amp
* inputs. The second, normal run then gives the op-amp gain and the feedback to both inputs.
* On a copy of the cell cut in the Rf path, Tian's method agreed within 1.2 degrees (lower here).
VAC vcm vcmx dc 0 ac 1
XS vdds 0 ib_sum vcmx refe vt vtrim vtc tie vout summer

* comparator on VOUT, enabled in calibration with its latch held in reset
Xcmp vdd 0 ib_cmp tie vdd vout vcm cmp comparator
CSHORT vout 0 1e-18

* Changeover switch probe: an unbiased copy with every pin held at VPR and VG 20 mV above,
* so the run switch XSG carries about 40 nA at a node voltage set by VPR.
VPR vp 0 0.75
VGP gp vp 0.02
XP vdd 0 0 vp gp vp vp vp 0 vp summer

.control
set num_threads=1
* The comparator's SR latch keeps Newton from converging on the operating point, and ngspice's
* gmin stepping then takes 3000 iterations a point. Source stepping alone takes a quarter of that
* and lands on the same solution.
option gminsteps=0

* changeover switch on-resistance, 0.40 to 0.90 V
dc vpr 0.4 0.9 0.1
let ron = (v(xp.g_end) - v(xp.sum)) / abs(i(vgp)) / 1000
let k = 0
while k < 6
  let volts = 40 + 10 * k
  let value = ron[k]
  echo "ron_0v{$&volts}_kohm = $&value"
  let k = k + 1
end

* run (TIE low) and calibration (TIE high) at codes 0, 32 and 63
foreach t 0 1
  foreach c 0 32 63
    alterparam tie_on = $t
    alterparam code = $c
    reset
    op
    let starved = (i(Vib_src) lt 1e-6) + (i(Vib_gate) lt 1e-6) + (i(Vib_sum) lt 1e-6) + (i(Vib_cmp) lt 1e-6) + (i(Vie_pnp) lt 6e-6)
    if starved > 0
      echo "error: bias_gen is not running, tie $t code $c"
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
    echo "guard tie{$t}_code{$c} vds $&guard_vds vref $&guard_vref bias_ok $&guard_ok vdd $&guard_vdd ib_src $&guard_src ib_gate $&guard_gate ib_sum $&guard_sum ib_cmp $&guard_cmp ie_pnp $&guard_pnp"
    let vo = v(vout)
    let vcmv = v(vcm)
    if $t = 0
      echo "vout_code{$c}_v = $&vo"
      if $c = 32
        let idd = -1e6 * i(vdds)
        let idac = 1e6 * i(Vtrim_ref)
        let ibias = 1e6 * i(Vib_sum)
        let vgate = v(refe)
        let vsensor = v(vt)
        echo "summer_idd_ua = $&idd"
        echo "trim_dac_iref_ua = $&idac"
        echo "ib_sum_ua = $&ibias"
        echo "vg_v = $&vgate"
        echo "vt_v = $&vsensor"
      end
    else
      let dev = 1000 * (vo - vcmv)
      echo "tie_vout_minus_vcm_code{$c}_mv = $&dev"
    end

    alter cshort = 1
    ac dec 20 100 1G
    let direct = v(xs.sum) - v(vcmx)
    set gplot = $curplot
    alter cshort = 1e-18
    ac dec 20 100 1G
    let tl = (v(xs.sum) - v(vcmx) - {$gplot}.direct) / (v(vcmx) - v(xs.sum))
    let mag = abs(tl)
    let phase = 180 / pi * cph(tl)
    let fc = 0
    meas ac fc when mag=1 fall=1 > /dev/null
    if fc = 0
      echo "error: no loop gain crossover, tie $t code $c"
      quit 1
    end
    meas ac phc find phase at=fc > /dev/null
    let pm = 180 + phc
    let fc_mhz = fc / 1e6
    echo "pm_deg = $&pm"
    echo "fc_tie{$t}_code{$c}_mhz = $&fc_mhz"
  end
end
.endc
.end
