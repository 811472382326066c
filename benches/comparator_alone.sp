comparator alone: decisions on +-1 mV at the common mode, fed by kit-device fixtures

* ib_cmp (bias_gen's IB_CMP in uA at the corner) comes from the configuration
.param vcm=0.75 step=1m
.csparam vsup={vdd} ibfix={ib_cmp}

VDD vdd 0 {vdd}

* IB_CMP: a pmos mirror like bias_gen's output pair, through an ammeter
IREF pg 0 {ib_cmp*1u}
XMPD1 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD2 pg pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO1 ibm pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO2 ibm pg vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VIB ibm ib 0

* INN: the ladder's VCM tap, 0.750 V behind 28 k (0.28 k of heads and 0.2302 k per um)
VVCM vcms 0 {vcm}
XRVCM vcms inn 0 sky130_fd_pr__res_high_po w=1.41 l=120.42

* INP: the summer's output, low impedance, 1 mV below VCM for three warm-up decisions,
* then four decisions each at +1, -1, +1 and -1 mV, stepped on rising clock edges
VINP inps 0 PWL(0 {vcm-step} 3u {vcm-step} 3.005u {vcm+step} 7u {vcm+step} 7.005u {vcm-step}
+ 11u {vcm-step} 11.005u {vcm+step} 15u {vcm+step} 15.005u {vcm-step})
XRINP inps inp 0 sky130_fd_pr__res_high_po w=1.41 l=0.5

* 1 MHz clock with 5 ns edges, falling at 0.5 us + n us; EN held high
VCLK clk 0 PULSE(0 {vdd} 0 5n 5n 495n 1u)
VEN en 0 {vdd}

XCMP vdd 0 ib en clk inp inn out comparator

* OUT into a minimum inverter, the size of the logic's input
XMLN outb out 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLP outb out vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
option noinit
save v(out) v(xcmp.pos) v(xcmp.neg) i(VIB)

* The latch decides within 2 ns of its tail turning on. With a 0.5 ns step and the default
* trtol, tt decided every case the wrong way; trtol=1 agrees with a 0.1 ns step.
option trtol=1
tran 0.5n 19u 0 0.5n

* working point before the first counted decision, latch in reset
let ib_ua = -99
let vpos = -99
let vneg = -99
meas tran ib_ua find i(VIB) at=2.45u > /dev/null
meas tran vpos find v(xcmp.pos) at=2.45u > /dev/null
meas tran vneg find v(xcmp.neg) at=2.45u > /dev/null
if ib_ua < -50 or vpos < -50 or vneg < -50
  echo "error: working point not measured"
  quit 1
end
let ib_ua = ib_ua * 1e6
let drop = vsup - (vpos + vneg) / 2
echo "ib_ua = $&ib_ua"
echo "preamp_drop_v = $&drop"
if ib_ua < 0.9 * ibfix
  echo "error: IB below 90% of the fixture's current"
  quit 1
end
if drop < 0.4 or drop > 1.1
  echo "error: preamp outputs off their working point"
  quit 1
end

* OUT just before the rising edge after each decision
let n = 3
let want = 1
let highs = 0
let lows = 0
let wrong = 0
while n < 19
  let t = (n + 0.98) * 1e-6
  let vo = -99
  meas tran vo find v(out) at=$&t > /dev/null
  if vo < -50
    echo "error: OUT not read at decision $&n"
    quit 1
  end
  let got = -1
  if vo > 0.9 * vsup
    let got = 1
    let highs = highs + 1
  end
  if vo < 0.1 * vsup
    let got = 0
    let lows = lows + 1
  end
  if got < 0
    echo "error: OUT at $&vo V, not a logic level, at decision $&n"
    quit 1
  end
  if got ne want
    let wrong = wrong + 1
  end
  let n = n + 1
  if n = 7 or n = 11 or n = 15
    let want = 1 - want
  end
end
if highs + lows ne 16
  echo "error: only $&highs high and $&lows low decisions read"
  quit 1
end
echo "high_decisions = $&highs"
echo "low_decisions = $&lows"
echo "wrong_decisions = $&wrong"
.endc
.end
