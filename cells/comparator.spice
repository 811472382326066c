* Preamplified latch comparator, decides on the falling CLK edge
.subckt comparator VDD VSS IB EN CLK INP INN OUT

* enable and latch clock, clke = CLK low and EN high
XEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XKP1 kn CLK VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pmos of the NOR, twice the inverter
XKP2 clke enb kn VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pmos of the NOR
XKN1 clke CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XKN2 clke enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* Preamp bias. IB keeps flowing in its diode while EN gates the tail mirror.
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 20 at 2 uA, low Vgs for tail headroom
XMG nbias EN IB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the mirror gate, no current
XMD nbias enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail off when EN is low
XMTa ptail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 x IB = 8 uA, four units of XMB drawn around it
XMTb ptail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTc ptail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTd ptail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* preamp, gain = (gm/ID) I R, about 15
XM1a neg INP ptail VSS sky130_fd_pr__nfet_01v8 W=20 L=2.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 23 at 4 uA, WL 200 for 0.34 mV pair sigma; four fingers in a quad with XM2
XM1b neg INP ptail VSS sky130_fd_pr__nfet_01v8 W=20 L=2.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1c neg INP ptail VSS sky130_fd_pr__nfet_01v8 W=20 L=2.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1d neg INP ptail VSS sky130_fd_pr__nfet_01v8 W=20 L=2.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2a pos INN ptail VSS sky130_fd_pr__nfet_01v8 W=20 L=2.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XM1
XM2b pos INN ptail VSS sky130_fd_pr__nfet_01v8 W=20 L=2.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2c pos INN ptail VSS sky130_fd_pr__nfet_01v8 W=20 L=2.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2d pos INN ptail VSS sky130_fd_pr__nfet_01v8 W=20 L=2.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRL1_1 VDD rn1 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36 $ ten 36 um units, the former single 360 um strip split (0.66 V drop at tt in both), which keeps the latch inputs near 1.1 V; interdigitated with XRL2, mirrored
XRL1_2 rn1 rn2 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36
XRL1_3 rn2 rn3 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36
XRL1_4 rn3 rn4 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36
XRL1_5 rn4 rn5 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36
XRL1_6 rn5 rn6 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36
XRL1_7 rn6 rn7 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36
XRL1_8 rn7 rn8 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36
XRL1_9 rn8 rn9 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36
XRL1_10 rn9 neg VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36
XRL2_1 VDD rp1 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36 $ matched to XRL1
XRL2_2 rp1 rp2 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36
XRL2_3 rp2 rp3 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36
XRL2_4 rp3 rp4 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36
XRL2_5 rp4 rp5 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36
XRL2_6 rp5 rp6 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36
XRL2_7 rp6 rp7 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36
XRL2_8 rp7 rp8 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36
XRL2_9 rp8 rp9 VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36
XRL2_10 rp9 pos VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=36

* The latch kicks pos and neg by a few hundred mV as its tail turns on, and INP and INN
* reach them through Cgd with unequal source impedances. These caps shrink the kick and its
* imbalance, which gave 4 mV of offset without them. The preamp pole moves to about 100 ns.
XCP pos VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF
XCN neg VSS sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF

* INN comes from the 28 k VCM tap while INP sees the summer's low output impedance.
* Decoupling INN makes the two kicks alike (0.65 mV of offset without it).
XCI INN VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF

* latch, reset while clke is low
XLTa ltail clke VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak tail in two halves that mirror about the latch axis, so the input pair integrates its difference before regeneration
XLTb ltail clke VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Each latch device is two half-width fingers, drawn with opposite source-drain directions.
XLAa da pos ltail VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ WL 4 in two halves, its offset divided by the preamp gain
XLAb da pos ltail VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBa db neg ltail VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XLA
XLBb db neg ltail VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLCa oa ob da VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled, W=2 in two halves, L=0.5 for matching
XLCb oa ob da VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLDa ob oa db VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XLC
XLDb ob oa db VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLEa oa ob VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross-coupled, W=2 in two halves, L=0.5 for matching
XLEb oa ob VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLFa ob oa VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XLE
XLFb ob oa VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA oa clke VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
XPB ob clke VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
XPC da clke VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
XPD db clke VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset

* Equal inverters on oa and ob. Both start every decision in the same state, so the
* SR latch's own state cannot load one side more than the other.
XIAP set oa VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIAN set oa VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XIBP rst ob VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIBN rst ob VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* SR latch, OUT = NOR(rst, qb, enb) and qb = NOR(set, OUT), low while EN is low
XQP1 q1 rst VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series triple, three times the inverter
XQP2 q2 qb q1 VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series triple
XQP3 OUT enb q2 VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series triple
XQN1 OUT rst VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XQN2 OUT qb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XQN3 OUT enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XBP1 b1 set VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter
XBP2 qb OUT b1 VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair
XBN1 qb set VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XBN2 qb OUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

.ends comparator
