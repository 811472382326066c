summer alone: loop phase margin at codes 0, 32 and 63, run and tie, fed by kit-device fixtures

* Per-corner parameters come from the configuration: ib_sum (bias_gen's IB_SUM in uA, also
* its IB_CMP) and rt0, rt32, rt63 (the trim DAC's source resistance in kohm at each code).
.param tie_on=0 code=32

VDD vdd 0 {vdd}

* IB_SUM: a pmos mirror like bias_gen's output pair
IREF pg 0 {ib_sum*1u}
XMPD1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO1 ib_fixture pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO2 ib_fixture pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VIB ib_fixture ib 0

* VCM and VTC: a 24-unit ladder from VREF of the ladder's own unit, taps at 15 and 22 units
VREFS vref 0 1.2
XRL1 l1 0 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL2 l2 l1 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL3 l3 l2 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL4 l4 l3 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL5 l5 l4 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL6 l6 l5 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL7 l7 l6 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL8 l8 l7 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL9 l9 l8 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL10 l10 l9 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL11 l11 l10 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL12 l12 l11 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL13 l13 l12 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL14 l14 l13 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL15 vcm l14 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL16 l16 vcm 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL17 l17 l16 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL18 l18 l17 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL19 l19 l18 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL20 l20 l19 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL21 l21 l20 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL22 vtc l21 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL23 l23 vtc 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL24 vref l23 0 sky130_fd_pr__res_high_po w=2.85 l=42.66

* gate amplifier output, 1.00 V behind 1 k
VGS gsrc 0 1.0
XRG gsrc vg 0 sky130_fd_pr__res_high_po w=1.41 l=3.13

* pnp divider, 0.58 V behind R1||R2 = 110 k
VTS tsrc 0 0.58
XRT1 tsrc t1 0 sky130_fd_pr__res_high_po w=1.41 l=46.57
XRT2 t1 t2 0 sky130_fd_pr__res_high_po w=1.41 l=46.57
XRT3 t2 t3 0 sky130_fd_pr__res_high_po w=1.41 l=46.57
XRT4 t3 t4 0 sky130_fd_pr__res_high_po w=1.41 l=46.57
XRT5 t4 t5 0 sky130_fd_pr__res_high_po w=1.41 l=46.57
XRT6 t5 t6 0 sky130_fd_pr__res_high_po w=1.41 l=46.57
XRT7 t6 t7 0 sky130_fd_pr__res_high_po w=1.41 l=46.57
XRT8 t7 t8 0 sky130_fd_pr__res_high_po w=1.41 l=46.57
XRT9 t8 t9 0 sky130_fd_pr__res_high_po w=1.41 l=46.57
XRT10 t9 vt 0 sky130_fd_pr__res_high_po w=1.41 l=46.57

* Trim DAC: its open-circuit level at each code behind its source resistance, one kit
* unit of 0.28 k of heads and 0.2302 k per um
VTRS trsrc 0 {code == 0 ? 0.308435 : (code == 32 ? 0.399788 : 0.488287)}
XRTR trsrc vtrim 0 sky130_fd_pr__res_high_po w=1.41 l={((code == 0 ? rt0 : (code == 32 ? rt32 : rt63)) - 0.28) / 0.2302}

VTIE tie 0 {vdd*tie_on}

* Loop probe in series with the VCM pin, as in summer_loop. A first AC run with VOUT
* shorted by CSHORT gives the network's own response at both op-amp inputs.
VAC vcm vcmx dc 0 ac 1
XS vdd 0 ib vcmx vg vt vtrim vtc tie vout summer

* Load: the comparator's input pair, VOUT on one gate and the VCM tap with its 2 pF
* decoupling on the other. Their shared tail passes VOUT back into VCM, so the tail is
* biased as the comparator's own (2 uA diode, 4 x mirror) in both modes, which errs low
* for run mode, where the comparator is off.
IBC vdd ibc {ib_sum*1u}
XMCB ibc ibc 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCT cs ibc 0 0 sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMCP vdd vout cs 0 sky130_fd_pr__nfet_01v8 W=80 L=2.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMCN vdd vcm cs 0 sky130_fd_pr__nfet_01v8 W=80 L=2.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XCVCM vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* 2 pF and 1 Meg on the output
XCLD vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.43 l=31.43
XRLD vout 0 0 sky130_fd_pr__res_high_po w=0.35 l=1089
CSHORT vout 0 1e-18

.control
set num_threads=1
foreach t 0 1
  foreach c 0 32 63
    alterparam tie_on = $t
    alterparam code = $c
    reset
    op
    let guard_ib = i(VIB)
    echo "guard tie{$t}_code{$c} ib $&guard_ib"
    let vo = v(vout)
    echo "vout_tie{$t}_code{$c}_v = $&vo"

    alter cshort = 1
    ac dec 20 100 1G
    let direct = v(xs.sum) - v(vcmx)
    set gplot = $curplot
    alter cshort = 1e-18
    ac dec 20 100 1G
    let tl = (v(xs.sum) - v(vcmx) - {$gplot}.direct) / (v(vcmx) - v(xs.sum))
    let mag = abs(tl)
    let phase = 180 / pi * cph(tl)

    * meas would print its own "name = value" line, so its output is dropped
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
