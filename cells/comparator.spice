* Preamplified latch comparator, decides on the falling CLK edge
.subckt comparator VDD VSS IB EN CLK INP INN OUT

* enable and latch clock, clke = CLK low and EN high
XEP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XEN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XKP1 kn CLK VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pmos of the NOR, twice the inverter
XKP2 clke enb kn VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pmos of the NOR
XKN1 clke CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XKN2 clke enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* preamp bias; IB keeps flowing in its diode, EN gates the tail mirror
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 20 at 2 uA, low Vgs for tail headroom
XMG nbias EN IB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the mirror gate, no current
XMD nbias enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail off when EN is low
XMT ptail nbias VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 4 x IB = 8 uA

* preamp, gain = (gm/ID) I R, about 15
XM1 neg INP ptail VSS sky130_fd_pr__nfet_01v8 W=80 L=2.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ gm/ID 23 at 4 uA; WL 200 for 0.34 mV pair sigma
XM2 pos INN ptail VSS sky130_fd_pr__nfet_01v8 W=80 L=2.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matched to XM1
XRL1 VDD neg VSS sky130_fd_pr__res_high_po w=0.69 l=360 $ 170 k, 0.68 V drop keeps the latch inputs near 1 V
XRL2 VDD pos VSS sky130_fd_pr__res_high_po w=0.69 l=360 $ matched to XRL1

* latch, reset while clke is low
XLT ltail clke VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast tail switch
XLA da pos ltail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ WL 4, its offset divided by the preamp gain
XLB db neg ltail VSS sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XLA
XLC oa ob da VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled, L=0.5 for matching
XLD ob oa db VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XLC
XLE oa ob VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled, L=0.5 for matching
XLF ob oa VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XLE
XPA oa clke VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
XPB ob clke VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
XPC da clke VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset
XPD db clke VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset

* SR latch, OUT = NAND(oa, qb), qb = NAND(ob, OUT, EN); low while EN is low
XQP1 OUT oa VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XQP2 OUT qb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XQN1 OUT oa q1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as wide as the NAND3 stack, so oa and ob see equal loads
XQN2 q1 qb VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair
XBP1 qb ob VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XBP2 qb OUT VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XBP3 qb EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XBN1 qb ob b1 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series triple, three times minimum
XBN2 b1 OUT b2 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series triple
XBN3 b2 EN VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series triple

.ends comparator
