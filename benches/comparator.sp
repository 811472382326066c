comparator offset, preamp gain and supply current, biased by bias_gen

* supplies, with the cell on its own source so its current can be read alone
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
RH1 vdd half 1Meg
RH2 half 0 1Meg

* reference and enable
Vref_source vref_source 0 1.2
Rref_source vref_source vref 100
Ven_source en_source 0 {vdd}
Ren_source en_source en 50

* IB_CMP from bias_gen through an ammeter. A whole chain here makes the 130 us transient 30
* times slower, so each other bias output goes into a copy of its block's input diode and
* IE_PNP into pnp_core, which load bias_gen as the chain does.
Xbias vdd 0 en vref bias_ok ib_src ib_gate ib_sum ib_cmp_out ie_pnp bias_gen
Vib_cmp ib_cmp_out ib_cmp 0
XMsrc_load ib_src ib_src 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgate_load1 ib_gate ib_gate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgate_load2 ib_gate ib_gate 0 0 sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsum_load ib_sum ib_sum 0 0 sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vie_pnp ie_pnp e_pnp 0
Xpnp e_pnp vt 0 pnp_core

* INN from the ladder's VCM tap, with the 10 uA ISFET drain current on D
Xladder vref 0 vsref vcm vdref vtc d ref_ladder
Rdrain d 0 90k

* INP: 6 mV ramp up over 50 us and back (120 uV a decision), through the summer's output
* impedance and load. VGAIN carries only the AC input for the preamp gain.
VRAMP src 0 PWL(0 0.747 5u 0.747 55u 0.753 60u 0.753 110u 0.747)
VGAIN src_gain src dc 0 ac 1
RS src_gain inp 1k
CINP inp 0 2p

* 1 MHz clock with falling edges at 0.5 us + n us, and EN dropping at 112 us for the idle current
VCLK clk 0 PULSE({vdd} 0 0.5u 10n 10n 490n 1u)
VEN cmp_en 0 PWL(0 {vdd} 112u {vdd} 112.01u 0)

* The latch decides within 2 ns of its tail turning on. This source only places time points
* every 0.5 ns through each decision and through each reset, since a coarser step there flips
* the latch. A 1.7 ns step over the reset jumped it to its other state and cleared OUT for a
* cycle, which read as 1 mV of offset at ff, 1.98 V, 65 C.
VMARK mark 0 PWL(0 0 0.002u 0 0.0025u 0 0.003u 0 0.0035u 0 0.004u 0 0.0045u 0 0.005u 0 0.0055u 0
+ 0.006u 0 0.0065u 0 0.007u 0 0.0075u 0 0.008u 0 0.0085u 0 0.009u 0 0.0095u 0 0.01u 0 0.0105u 0
+ 0.011u 0 0.0115u 0 0.012u 0 0.504u 0 0.5045u 0 0.505u 0 0.5055u 0 0.506u 0 0.5065u 0 0.507u 0 0.5075u 0
+ 0.508u 0 0.5085u 0 0.509u 0 0.5095u 0 0.51u 0 0.5105u 0 0.511u 0 0.5115u 0 0.512u 0 0.5125u 0
+ 0.513u 0 0.5135u 0 0.514u 0 1u 0) r=0
RMARK mark 0 1k

Xcmp vddc 0 ib_cmp cmp_en clk inp vcm cmp comparator

* estimated wiring, 20 fF a net, on the nets to the bench's stand-ins and sources
Cw_ib_src ib_src 0 20f
Cw_ib_gate ib_gate 0 20f
Cw_ib_sum ib_sum 0 20f
Cw_vref vref 0 20f
Cw_cmp cmp 0 20f
Cw_bias_ok bias_ok 0 20f

.control
set num_threads=1
option noinit

* preamp gain at the start of the ramp, latch held in reset
op
let starved = (i(Vib_cmp) lt 1e-6) + (i(Vie_pnp) lt 6e-6)
if starved > 0
  echo "error: bias_gen is not running"
  quit 1
end
let ibias = i(Vib_cmp) * 1e6
let outcm = (v(xcmp.pos) + v(xcmp.neg)) / 2
echo "ib_cmp_ua = $&ibias"
echo "preamp_cm_v = $&outcm"
ac lin 1 1k 1k
let gain = mag(v(xcmp.pos) - v(xcmp.neg))
echo "preamp_gain = $&gain"

* offset: input at the first high decision on the way up and the first low one on the way down
save v(cmp) v(half) v(inp) v(vcm) i(vddc) i(Vib_cmp)
tran 10n 130u
let bias_low = vecmin(i(Vib_cmp))
if bias_low < 1e-6
  echo "error: bias_gen stopped during the ramp"
  quit 1
end
let tup = -1
let tdn = -1
meas tran tup when v(cmp)=v(half) rise=1 from=5u > /dev/null
meas tran tdn when v(cmp)=v(half) fall=1 from=56u > /dev/null
if tup < 0 or tdn < 0
  echo "error: the comparator did not switch within the ramp"
  quit 1
end
let vin = v(inp) - v(vcm)
meas tran vup find vin at=tup > /dev/null
meas tran vdn find vin at=tdn > /dev/null
let offset = 1000 * (vup + vdn) / 2
echo "offset_mv = $&offset"

* The same two decisions read just before the falling CLK edge that made them, before the
* latch's kickback reaches INN through its 28 k source
let edge_up = floor((tup - 0.5u) / 1u) * 1u + 0.5u - 2n
let edge_dn = floor((tdn - 0.5u) / 1u) * 1u + 0.5u - 2n
meas tran vup_edge find vin at=edge_up > /dev/null
meas tran vdn_edge find vin at=edge_dn > /dev/null
meas tran vcm_up_edge find v(vcm) at=edge_up > /dev/null
meas tran vcm_up_out find v(vcm) at=tup > /dev/null
let offset_edge = 1000 * (vup_edge + vdn_edge) / 2
let kick = 1000 * (vcm_up_out - vcm_up_edge)
let delay = (tup - edge_up) * 1e9
echo "offset_edge_mv = $&offset_edge"
echo "vcm_kick_at_out_mv = $&kick"
echo "decision_delay_ns = $&delay"

* Supply current of the cell, EN high and EN low. The idle current still falls for several
* us after EN drops (4.6 nA averaged over 4 to 8 us against 2.6 nA over 8 to 18 us at tt), so
* its window starts 8 us after the drop.
let ion = 1
let ioff = 1
meas tran ion avg i(vddc) from=10u to=100u > /dev/null
meas tran ioff avg i(vddc) from=120u to=130u > /dev/null
if ion > 0.5 or ioff > 0.5
  echo "error: supply current not measured"
  quit 1
end
let idd_on = -1e6 * ion
let idd_off = -1e6 * ioff
echo "idd_en_ua = $&idd_on"
echo "idd_off_ua = $&idd_off"
.endc
.end
