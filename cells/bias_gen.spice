.subckt bias_gen VDD VSS EN VREF BIAS_OK IB_SRC IB_GATE IB_SUM IB_CMP IE_PNP

* enable inverter
XMEN1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* beta multiplier core
XMPA VN VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB VP VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 VN VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_1 VP VN NS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_2 VP VN NS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_3 VP VN NS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_4 VP VN NS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_5 VP VN NS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_6 VP VN NS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_7 VP VN NS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2_8 VP VN NS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRS1 NS rs1 VSS sky130_fd_pr__res_high_po w=1.41 l=65
XRS2 rs1 rs2 VSS sky130_fd_pr__res_high_po w=1.41 l=65
XRS3 rs2 rs3 VSS sky130_fd_pr__res_high_po w=1.41 l=65
XRS4 rs3 rs4 VSS sky130_fd_pr__res_high_po w=1.41 l=65
XRS5 rs4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=65

* start-up
XMS1 VP SU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS6 SU SU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 SUP DD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3 SU ENB SUP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4 SU VN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5 SU ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down
XMOFF1 VP EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOFF2 VN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs
XMO_IB_SRC_1 IB_SRC VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IB_SRC_2 IB_SRC VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IB_GATE_1 IB_GATE VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IB_GATE_2 IB_GATE VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IB_SUM_1 IB_SUM VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IB_SUM_2 IB_SUM VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IB_CMP_1 IB_CMP VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IB_CMP_2 IB_CMP VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IE_1 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IE_2 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IE_3 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IE_4 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IE_5 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IE_6 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IE_7 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IE_8 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IE_9 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IE_10 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IE_11 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_IE_12 IE_PNP VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* current detector
XMD D VP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_1 D VN NX VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_2 D VN NX VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_3 D VN NX VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_4 D VN NX VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_5 D VN NX VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_6 D VN NX VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_7 D VN NX VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMX_8 D VN NX VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRX1 NX rx1 VSS sky130_fd_pr__res_high_po w=1.41 l=65
XRX2 rx1 rx2 VSS sky130_fd_pr__res_high_po w=1.41 l=65
XRX3 rx2 rx3 VSS sky130_fd_pr__res_high_po w=1.41 l=65
XRX4 rx3 rx4 VSS sky130_fd_pr__res_high_po w=1.41 l=65
XRX5 rx4 rx5 VSS sky130_fd_pr__res_high_po w=1.41 l=65
XRX6 rx5 rx6 VSS sky130_fd_pr__res_high_po w=1.41 l=65
XRX7 rx6 rx7 VSS sky130_fd_pr__res_high_po w=1.41 l=65
XRX8 rx7 rx8 VSS sky130_fd_pr__res_high_po w=1.41 l=65
XRX9 rx8 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=65
XRPD1 D rpd1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRPD2 rpd1 rpd2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRPD3 rpd2 rpd3 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRPD4 rpd3 NPD VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XMPD NPD DB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N DB D VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P DB D VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMI2N DD DB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P DD DB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* supply divider
XMSW1 DTOP ENB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRV1 DTOP rv1 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRV2 rv1 rv2 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRV3 rv2 rv3 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRV4 rv3 rv4 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRV5 rv4 rv5 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRV6 rv5 VDIV VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRV7 VDIV rv7 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRV8 rv7 rv8 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRV9 rv8 rv9 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRV10 rv9 rv10 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRV11 rv10 NB VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRH NB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=4
XMH NB OKB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference divider
XRR1 VREF rr1 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRR2 rr1 rr2 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRR3 rr2 rr3 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRR4 rr3 rr4 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRR5 rr4 VRD VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRR6 VRD rr6 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRR7 rr6 rr7 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRR8 rr7 rr8 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRR9 rr8 rr9 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRR10 rr9 rr10 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRR11 rr10 rr11 VSS sky130_fd_pr__res_high_po w=0.35 l=164
XRR12 rr11 NR VSS sky130_fd_pr__res_high_po w=0.35 l=164
XMSW2 NR EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator
XMC1 C1 VDIV TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 C2 VRD TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 C2 C2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 C1 C2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC5 TAIL VN T1 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC6 T1 VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC7 C1 DD VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC8 OKA C1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC9 OKA C1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC10 OKA VN T2 VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC11 T2 VN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC12 OKA DB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3N OKB OKA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3P OKB OKA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output gate
XMG1 BIAS_OK OKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2 BIAS_OK DB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3 G1 OKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG4 BIAS_OK DB G1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bias_gen
