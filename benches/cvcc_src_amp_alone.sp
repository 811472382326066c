cvcc_src_amp alone: follower loop phase margin into an ISFET-like fixture of kit devices

* ib_src (bias_gen's IB_SRC in uA at the corner) comes from the configuration.
.param vgate=1.1

VDD vdd 0 {vdd}

* IB_SRC: a pmos mirror like bias_gen's output pair, through an ammeter
IREF pg 0 {ib_src*1u}
XMPD1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO1 ibo pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO2 ibo pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vib ibo ib 0

* VREF, 1.2 V behind 100 ohm
VREFS vref_source 0 1.2
XRREF vref_source vref 0 sky130_fd_pr__res_high_po w=5.73 l=0.5

* the ladder's 24 units, VSREF at unit 8; like ref_ladder it carries no decoupling
XRL1 l1 0 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL2 l2 l1 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL3 l3 l2 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL4 l4 l3 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL5 l5 l4 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL6 l6 l5 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL7 l7 l6 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL8 vsref l7 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL9 l9 vsref 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL10 l10 l9 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL11 l11 l10 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL12 l12 l11 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL13 l13 l12 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL14 l14 l13 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL15 l15 l14 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL16 l16 l15 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL17 l17 l16 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL18 l18 l17 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL19 l19 l18 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL20 l20 l19 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL21 l21 l20 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL22 l22 l21 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL23 l23 l22 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRL24 vref l23 0 sky130_fd_pr__res_high_po w=2.85 l=42.66

* RD, six ladder units from VREF into the drain
XRD1 vref rd1 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRD2 rd1 rd2 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRD3 rd2 rd3 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRD4 rd3 rd4 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRD5 rd4 rd5 0 sky130_fd_pr__res_high_po w=2.85 l=42.66
XRD6 rd5 d 0 sky130_fd_pr__res_high_po w=2.85 l=42.66

* The gate loop holds D at VDREF (0.9 V). It is not under test here, so a bench source holds
* the drain and takes whatever RD and the stand-in do not share.
VDREF d 0 0.9

* ISFET stand-in: an nfet in saturation at Vds 0.5 V. The ISFET model has gm/ID near 10 at
* 10 uA and no body effect, so W/L = 2 gives gm/ID near 9, and about 11 with gmb, as seen from S.
* Its gate sits behind the reference electrode's 5 k, and the search below sets the gate level
* for each current.
Vids d dmos 0
XMISF dmos g s 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VGATE gsrc 0 {vgate}
XRG gsrc g 0 sky130_fd_pr__res_high_po w=1.41 l=20.5

* the ISFET site's 2 pF on each pin
XCD d 0 sky130_fd_pr__cap_mim_m3_1 w=31.43 l=31.43
XCG g 0 sky130_fd_pr__cap_mim_m3_1 w=31.43 l=31.43
XCS s 0 sky130_fd_pr__cap_mim_m3_1 w=31.43 l=31.43

* Follower with the loop probe of cvcc_loop at its output (Tian et al., "Striving for small-signal
* stability", IEEE Circuits and Devices Magazine, 2001): a series voltage and a shunt current
* injection, both zero at DC. T = -1/(1 - 1/(2(I1 V2 - V1 I2) + V1 + I2)).
Xdut vdd 0 ib vsref s amp_out cvcc_src_amp
VPS amp_out s dc 0 ac 0
IPS 0 amp_out dc 0 ac 0

.control
set num_threads=1

* Ids 10 uA -12%, nominal and +17%
foreach scale 0.88 1 1.17
  * gate level for the current, found with the follower closed
  alter @VPS[acmag] = 0
  alter @IPS[acmag] = 0
  dc VGATE 0.6 1.7 2m
  let target = 10e-6 * $scale
  let vg_found = -1
  meas dc vg_found when i(Vids)=target rise=1 > /dev/null
  if vg_found < 0
    echo "error: no gate level gives Ids = $&target A"
    quit 1
  end
  alter VGATE dc = $&vg_found

  * working point: bias current, Ids, and the follower's output off its rails
  op
  let target = 10e-6 * $scale
  let ib_ua = i(Vib)*1e6
  let ids_ua = i(Vids)*1e6
  let error_mv = (v(s) - v(vsref))*1e3
  let vgs = v(g) - v(s)
  if ib_ua < 0.8e6*@IREF[dc]
    echo "error: IB is $&ib_ua uA, below its floor"
    quit 1
  end
  if abs(ids_ua - target*1e6) > 0.02*target*1e6
    echo "error: Ids is $&ids_ua uA, the target is $&target A"
    quit 1
  end
  if abs(error_mv) > 20
    echo "error: the follower is off its working point, S - VSREF = $&error_mv mV"
    quit 1
  end
  echo "ib_ua = $&ib_ua"
  echo "ids_ua = $&ids_ua"
  echo "vgs_v = $&vgs"
  echo "dc_error_mv = $&error_mv"
  let gm_id = @m.xmisf.msky130_fd_pr__nfet_01v8[gm]/i(Vids)
  echo "stand_in_gm_id_per_v = $&gm_id"

  alter @VPS[acmag] = 1
  alter @IPS[acmag] = 0
  ac dec 40 10 1G
  let v_voltage = v(amp_out)
  let i_voltage = i(VPS)
  set voltage_plot = $curplot
  alter @VPS[acmag] = 0
  alter @IPS[acmag] = 1
  ac dec 40 10 1G
  let v_current = v(amp_out)
  let i_current = i(VPS)
  let loop = -1/(1 - 1/(2*({$voltage_plot}.i_voltage*v_current - {$voltage_plot}.v_voltage*i_current) + {$voltage_plot}.v_voltage + i_current))
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)

  * meas would print its own "name = value" line, so its output is dropped
  let unity = -1
  let phase_at_unity = -1000
  meas ac unity when loop_mag=1 fall=1 > /dev/null
  meas ac phase_at_unity find loop_phase when loop_mag=1 fall=1 > /dev/null
  if unity < 0
    echo "error: no loop gain crossover at Ids = $&ids_ua uA"
    quit 1
  end
  let margin = 180 + phase_at_unity
  let unity_mhz = unity/1e6
  let dc_gain_db = db(loop_mag[0])
  echo "pm_deg = $&margin"
  echo "ugf_mhz = $&unity_mhz"
  echo "loop_gain_db = $&dc_gain_db"
end
.endc
.end
