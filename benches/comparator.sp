comparator offset, preamp gain and supply current

* supplies, with the cell on its own source so its current can be read alone
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
RH1 vdd half 1Meg
RH2 half 0 1Meg

* stands for bias_gen's IB_CMP output
IIB vdd ib 2u
RIB vdd ib 20Meg
CIB ib 0 20f

* INN from the ladder's VCM tap, which also carries the 10 uA ISFET drain load on D
VREFS vrefs 0 1.2
RREF vrefs vref 100
XL vref 0 vsref vcm vdref vtc dnode ref_ladder
RD dnode 0 90k
CVCM vcm 0 20f

* INP: 6 mV ramp up over 100 us and back, through the summer's output impedance and load
VRAMP src 0 PWL(0 0.747 5u 0.747 105u 0.753 110u 0.753 210u 0.747)
RS src inp 1k
CINP inp 0 2p

* 1 MHz clock with falling edges at 0.5 us + n us, and EN dropping at 212 us for the idle current
VCLK clk 0 PULSE({vdd} 0 0.5u 10n 10n 490n 1u)
VEN en 0 PWL(0 {vdd} 212u {vdd} 212.01u 0)

* The latch decides within 2 ns of its tail turning on. This source only places time points
* every 0.5 ns through each decision, since a coarser step there flips decisions.
VMARK mark 0 PWL(0 0 0.504u 0 0.5045u 0 0.505u 0 0.5055u 0 0.506u 0 0.5065u 0 0.507u 0 0.5075u 0
+ 0.508u 0 0.5085u 0 0.509u 0 0.5095u 0 0.51u 0 0.5105u 0 0.511u 0 0.5115u 0 0.512u 0 0.5125u 0
+ 0.513u 0 0.5135u 0 0.514u 0 1u 0) r=0
RMARK mark 0 1k
COUT out 0 20f

XC vddc 0 ib en clk inp vcm out comparator

.control
set num_threads=1
option noinit

* preamp gain around the input common mode, latch held in reset
dc vramp 0.745 0.755 0.0005
let vdiff = v(xc.pos) - v(xc.neg)
let last = length(vdiff) - 1
let gain = (vdiff[last] - vdiff[0]) / 0.01
let outcm = (v(xc.pos)[10] + v(xc.neg)[10]) / 2
echo "preamp_gain = $&gain"
echo "preamp_cm_v = $&outcm"

* offset: input at the first high decision on the way up and the first low one on the way down
tran 10n 230u
let tup = -1
let tdn = -1
meas tran tup when v(out)=v(half) rise=1 from=5u
meas tran tdn when v(out)=v(half) fall=1 from=106u
if tup < 0 or tdn < 0
  echo "error: the comparator did not switch within the ramp"
  quit 1
end
let vin = v(inp) - v(vcm)
meas tran vup find vin at=tup
meas tran vdn find vin at=tdn
let offset = 1000 * (vup + vdn) / 2
echo "offset_mv = $&offset"

* supply current of the cell, EN high and EN low
meas tran ion avg i(vddc) from=10u to=200u
meas tran ioff avg i(vddc) from=220u to=230u
let idd_on = -1e6 * ion
let idd_off = -1e6 * ioff
echo "idd_en_ua = $&idd_on"
echo "idd_off_ua = $&idd_off"
.endc
.end
