.subckt bias_gen VDD VSS EN VREF BIAS_OK IB_SRC IB_GATE IB_SUM IB_CMP IE_PNP
* Beta-multiplier bias with start-up, power-down and a BIAS_OK flag gated by a supply monitor

* enable inverter
XMEN1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* beta multiplier, 1 uA a branch
* unit pfet W=2 L=2 at 1 uA: gm/ID 10.5, small gate area keeps VP fast, ro 23 Mohm per 2 uA output
XMPA VC VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB VP VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit nfet W=2 L=2 at 1 uA: gm/ID 17
XMN1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* eight units at 1/8 the density: gm/ID 22, deep enough in weak inversion for I = n UT ln8 / Rs
XMN2_1 X VN NS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2_2 X VN NS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2_3 X VN NS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2_4 X VN NS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2_5 X VN NS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2_6 X VN NS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2_7 X VN NS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2_8 X VN NS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascode keeps the drain of MN2 near 0.21 V, so VDD no longer modulates the current through DIBL.
* W=8 L=0.5 (gm/ID 22) is wide for a low VGS and short for little gate charge on VP and VC.
XMC_1 VP VC X VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ramp compensation
* VP follows VDD on a supply ramp, and the current for its 11 fF or so to still nets comes
* through XMPB, so the mirror runs high until the ramp stops. XCRAMP feeds C dVDD/dt into X,
* where it is taken off XMC_1's share and cancels that current. 2.5 x 2.5 um is 14.0 fF at tt
* (11.6 to 16.8 fF over the cap corners), which with 1.1 fF of wiring gives the 15 fF from X
* to VDD that settles IB_SRC within 1% before a 10 us ramp ends.
XCRAMP VDD X sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* RC lifts the cascode gate I x RC (about 0.2 V) above VN
XRC1 VC rc1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRC2 rc1 rc2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRC3 rc2 rc3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRC4 rc3 rc4 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRC5 rc4 rc5 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRC6 rc5 rc6 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRC7 rc6 rc7 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRC8 rc7 rc8 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRC9 rc8 rc9 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRC10 rc9 rc10 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRC11 rc10 rc11 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRC12 rc11 VN VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
* RS: five units set 1.0 uA at tt
XRS1 NS rs1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRS2 rs1 rs2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRS3 rs2 rs3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRS4 rs3 rs4 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRS5 rs4 VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68

* start-up
* RK feeds about 0.5 uA into VN until a unit copy into RQ (2 Mohm) passes the KB inverter at
* about 30% of the final current. RQ is switched off once the detector fires, so the start-up
* draws nothing in normal operation.
XMQ S2 VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRQ1 S2 rq1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=1000
XRQ2 rq1 NQ VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=1000
XMQS NQ DB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQS2 NQ ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQN KB S2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQP KB S2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQN2 KD KB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQP2 KD KB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMK1 K1 ENB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK2 K2 KD K1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRK1 K2 rk1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=1000
XRK2 rk1 VN VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=1000

* power-down
XMOFF1 VP EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF2 VN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs, two units for each 2 uA IB and twelve for IE_PNP
XMO_IB_SRC_1 IB_SRC VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IB_SRC_2 IB_SRC VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IB_GATE_1 IB_GATE VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IB_GATE_2 IB_GATE VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IB_SUM_1 IB_SUM VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IB_SUM_2 IB_SUM VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IB_CMP_1 IB_CMP VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IB_CMP_2 IB_CMP VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IE_1 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IE_2 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IE_3 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IE_4 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IE_5 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IE_6 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IE_7 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IE_8 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IE_9 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IE_10 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IE_11 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO_IE_12 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current detector
* A unit copy pulls D up against a replica of MN2 with 2x RS (eight units and RX). The replica
* sinks about 60% of the reference, and RPD (4 Mohm) takes the rest until D crosses the
* inverter at about 80% of the final current. RPD stays in, so D falls whenever the reference
* current collapses, even with EN high, and DB then arms the start-up again. Once fired, a half
* unit joins the pull-up, which pins D near VDD (no crowbar current in the inverter at low
* resistor corners) and gives hysteresis.
XMD D VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDH DH VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half unit, 0.5 uA
XMDS D DB DH VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on once fired
XMX_1 D VN NX VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX_2 D VN NX VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX_3 D VN NX VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX_4 D VN NX VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX_5 D VN NX VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX_6 D VN NX VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX_7 D VN NX VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMX_8 D VN NX VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRX1 NX rx1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRX2 rx1 rx2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRX3 rx2 rx3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRX4 rx3 rx4 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRX5 rx4 rx5 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRX6 rx5 rx6 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRX7 rx6 rx7 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRX8 rx7 rx8 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRX9 rx8 rx9 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRX10 rx9 VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=68
XRPD1 D rpd1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=1000
XRPD2 rpd1 rpd2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=1000
XRPD3 rpd2 rpd3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=1000
XRPD4 rpd3 VSS VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=1000
XMI1N DB D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P DB D VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2N DD DB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P DD DB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* supply divider, 6 + 5 units of 164 kohm, VDIV = 5/11 VDD
XMSW1 DTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRV1 DTOP rv1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRV2 rv1 rv2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRV3 rv2 rv3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRV4 rv3 rv4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRV5 rv4 rv5 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRV6 rv5 VDIV VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRV7 VDIV rv7 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRV8 rv7 rv8 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRV9 rv8 rv9 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRV10 rv9 rv10 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRV11 rv10 NB VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
* RH is shorted until VDD is good, which moves the falling threshold about 5 mV down
XRH NB VSS VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=4
XMH NB OKB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference divider, VRD = 7/12 VREF = 0.70 V, so the threshold is 0.70 x 11/5 = 1.54 V
XRR1 VREF rr1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRR2 rr1 rr2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRR3 rr2 rr3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRR4 rr3 rr4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRR5 rr4 VRD VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRR6 VRD rr6 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRR7 rr6 rr7 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRR8 rr7 rr8 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRR9 rr8 rr9 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRR10 rr9 rr10 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRR11 rr10 rr11 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XRR12 rr11 NR VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=164
XMSW2 NR EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator
* input pair W=8 L=2 at 0.25 uA: gm/ID 23, area for a 4 mV sigma at VDD
XMC1 C1 VDIV TAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMC2 C2 VRD TAIL VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* loads W=4 L=4 at 0.25 uA: gm/ID 15
XMC3 C2 C2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC4 C1 C2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* own bias diode at about 0.5 uA (a unit at twice L), so the swing of OKA does not couple into VN
XMCB1 NBC VP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB3 NBC NBC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC5 TAIL NBC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NBC has no discharge path of its own once VP is off
XMCB4 NBC ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* C1 is held high and OKA low while the detector sees no current
XMC7 C1 DD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second stage W=2 L=1 at 0.5 uA: gm/ID 15, small so C1 moves fast on a slow ramp
XMC8 OKA C1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC10 OKA NBC VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC12 OKA DB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N OKB OKA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3P OKB OKA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BIAS_OK = NOR(OKB, DB)
XMG1 BIAS_OK OKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2 BIAS_OK DB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3 G1 OKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG4 BIAS_OK DB G1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bias_gen
