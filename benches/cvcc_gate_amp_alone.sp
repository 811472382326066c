cvcc_gate_amp alone: gate loop phase margin at REFE 0.84, 1.00 and 1.16 V, fed by kit-device fixtures

* ib_gate (bias_gen's IB_GATE in uA at the corner) comes from the configuration.
.param shift=0

VDD vdd 0 {vdd}

* IB_GATE: a pmos mirror like bias_gen's output pair, through an ammeter
IREF pg 0 {ib_gate*1u}
XMPD1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO1 ibm pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO2 ibm pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VIB ibm ib 0

* VREF behind 100 ohm, the ladder's 24 units with VDREF at 18, and RD of six units into D
VREFS vrefs 0 1.2
XRVREF vrefs vref 0 sky130_fd_pr__res_high_po w=5.73 l=0.5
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
XRL15 l15 l14 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL16 l16 l15 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL17 l17 l16 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL18 vdref l17 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL19 l19 vdref 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL20 l20 l19 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL21 l21 l20 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL22 l22 l21 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL23 l23 l22 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL24 vref l23 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRD1 vref rd1 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRD2 rd1 rd2 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRD3 rd2 rd3 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRD4 rd3 rd4 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRD5 rd4 rd5 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRD6 rd5 d 0 sky130_fd_pr__res_high_po w=2.85 l=42.66

* ISFET stand-in. A kit nfet at about the sensor's gm (125 uS at 10 uA) reaches REFE through
* 5 k of electrode and solution. Its gate carries the sensor's 5.5 pF of oxide to S and its
* 0.24 pF overlaps to D and S. VSHIFT is a threshold shift that sets REFE for each pH point.
VIDS d dn 0
XMISFET dn gi s 0 sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VSHIFT sol gi {shift}
XREL refe sol 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
XCOX sol s sky130_fd_pr__cap_mim_m3_1 w=52.4 l=52.4
XCOVD sol dn sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8
XCOVS sol s sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8

* S held at VSREF by the source amplifier, a low impedance here
VS s 0 0.4

* 2 pF on each sensor pin
XCPD d 0 sky130_fd_pr__cap_mim_m3_1 w=31.43 l=31.43
XCPG refe 0 sky130_fd_pr__cap_mim_m3_1 w=31.43 l=31.43
XCPS s 0 sky130_fd_pr__cap_mim_m3_1 w=31.43 l=31.43

* the summer's Ri (eight 50 k units) into its summing node at VCM
VSUM sum 0 0.75
XRI1 refe ri1 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRI2 ri1 ri2 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRI3 ri2 ri3 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRI4 ri3 ri4 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRI5 ri4 ri5 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRI6 ri5 ri6 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRI7 ri6 ri7 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRI8 ri7 sum 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29

XG vdd 0 ib d vdref out cvcc_gate_amp

* Loop probe at the amplifier output after Tian et al., "Striving for small-signal stability"
* (IEEE Circuits and Devices Magazine, 2001), as in cvcc_loop: a series voltage and a shunt
* current injection, both zero at DC. T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)).
VPG out refe dc 0 ac 0
IPG 0 out dc 0 ac 0

.control
set num_threads=1

* REFE with no shift, then the shift that puts it at each target
op
let refe_zero = v(refe)
set refe_zero = $&refe_zero

foreach target 0.84 1.00 1.16
  let shift_v = $target - $refe_zero
  alterparam shift = $&shift_v
  reset
  op

  * working point
  let ib_ua = i(VIB) * 1e6
  let ib_ref_ua = @IREF[dc] * 1e6
  let ids_ua = i(VIDS) * 1e6
  let vds_mv = (v(d) - v(vdref)) * 1000
  let refe_v = v(refe)
  let out_v = v(out)
  echo "ib_ua = $&ib_ua"
  echo "ids_ua = $&ids_ua"
  echo "refe_v = $&refe_v"
  if ib_ua < 0.9 * ib_ref_ua
    echo "error: IB below 90% of IB_GATE at REFE $target"
    quit 1
  end
  if (ids_ua < 7) | (ids_ua > 13)
    echo "error: sensor current off at REFE $target"
    quit 1
  end
  if abs(vds_mv) > 5
    echo "error: D is $&vds_mv mV from VDREF at REFE $target"
    quit 1
  end
  if abs(refe_v - $target) > 0.005
    echo "error: REFE missed $target"
    quit 1
  end
  if (out_v < 0.2) | (out_v > v(vdd) - 0.2)
    echo "error: amplifier output railed at REFE $target"
    quit 1
  end

  alter @VPG[acmag] = 1
  alter @IPG[acmag] = 0
  ac dec 40 10 1G
  let v_voltage = v(out)
  let i_voltage = i(VPG)
  set voltage_plot = $curplot
  alter @VPG[acmag] = 0
  alter @IPG[acmag] = 1
  ac dec 40 10 1G
  let v_current = v(out)
  let i_current = i(VPG)
  let loop = -1/(1 - 1/(2*({$voltage_plot}.i_voltage*v_current - {$voltage_plot}.v_voltage*i_current) + {$voltage_plot}.v_voltage + i_current))
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)

  * meas would print its own "name = value" line, so its output is dropped
  let unity = 0
  let phase_at_unity = -1000
  meas ac unity when loop_mag=1 fall=1 > /dev/null
  meas ac phase_at_unity find loop_phase at=unity > /dev/null
  if (unity = 0) | (phase_at_unity = -1000)
    echo "error: no loop gain crossover at REFE $target"
    quit 1
  end
  let margin = 180 + phase_at_unity
  let unity_khz = unity / 1e3
  let dc_gain_db = db(loop_mag[0])
  echo "pm_deg = $&margin"
  echo "ugf_khz = $&unity_khz"
  echo "loop_dc_db = $&dc_gain_db"
  alter @VPG[acmag] = 0
end
.endc
.end
