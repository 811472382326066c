summer loop phase margin, output levels and changeover switch resistance

.param tie_on=0 code=32

* supplies, with the summer on its own source so its current can be read alone
VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}

* ladder from VREF, with the 10 uA ISFET drain load on D
VREFS vrefs 0 1.2
RREF vrefs vref 100
XL vref 0 vsref vcm vdref vtc dnode ref_ladder
RD dnode 0 90k
CVCM vcm 0 20f
CVTC vtc 0 20f

* trim DAC on the same VREF, code bits at logic levels
VAMD vref vrefd 0
VD0 d0 0 {vdd*(code - 2*floor(code/2))}
VD1 d1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VD2 d2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VD3 d3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VD4 d4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
VD5 d5 0 {vdd*floor(code/32)}
XD vdd 0 vrefd d0 d1 d2 d3 d4 d5 vtrim trim_dac
CVTRIM vtrim 0 20f

* gate amplifier output, 1.00 V behind 1 k
VGS gsrc 0 1.0
RGS gsrc vg 1k
CVG vg 0 20f

* pnp divider, 0.58 V behind R1||R2 = 100 k
VTS tsrc 0 0.58
RTS tsrc vt 100k
CVT vt 0 20f

* stands for bias_gen's IB_SUM and IB_CMP outputs
IIB vdd ib 2u
RIB vdd ib 20Meg
CIB ib 0 20f
IIBC vdd ibc 2u
RIBC vdd ibc 20Meg

VTIE tie 0 {vdd*tie_on}

* Loop probe in series with the summer's VCM pin, since the loop is closed inside the cell.
* A first AC run with VOUT shorted by CSHORT gives the network's own response at both op-amp
* inputs. The second, normal run then gives the op-amp gain and the feedback to both inputs.
* On a copy of the cell cut in the Rf path, Tian's method agreed within 1.2 degrees (lower here).
VAC vcm vcmx dc 0 ac 1
XS vdds 0 ib vcmx vg vt vtrim vtc tie vout summer

* load: comparator (enabled in calibration, latch held in reset), 2 pF, 1 Meg, wiring
XC vdd 0 ibc tie vdd vout vcm cmpout comparator
CL vout 0 2p
RL vout 0 1Meg
CVOUT vout 0 20f
CSHORT vout 0 1e-18

* Changeover switch probe: an unbiased copy with every pin held at VPR and VG 20 mV above,
* so the run switch XSG carries about 40 nA at a node voltage set by VPR.
VPR vp 0 0.75
VGP gp vp 0.02
XP vdd 0 0 vp gp vp vp vp 0 vp summer

.control
set num_threads=1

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
    let vo = v(vout)
    let vcmv = v(vcm)
    if $t = 0
      echo "vout_code{$c}_v = $&vo"
      if $c = 32
        let idd = -1e6 * i(vdds)
        let idac = 1e6 * i(vamd)
        echo "summer_idd_ua = $&idd"
        echo "trim_dac_iref_ua = $&idac"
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
    meas ac fc when mag=1 fall=1
    if fc = 0
      echo "error: no loop gain crossover, tie $t code $c"
      quit 1
    end
    meas ac phc find phase at=fc
    let pm = 180 + phc
    let fc_mhz = fc / 1e6
    echo "pm_deg = $&pm"
    echo "fc_tie{$t}_code{$c}_mhz = $&fc_mhz"
  end
end
.endc
.end
