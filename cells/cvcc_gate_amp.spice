.subckt cvcc_gate_amp VDD VSS IB INP INN OUT

* bias
* IB diode, 2 uA at gm/ID 13
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail, half the diode (1 uA)
XMT tail IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair at 0.5 uA each, gm/ID 20; weak inversion keeps the tail above 0.2 V at ss 0 C
XM1 n1 INP tail VSS sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 n2 INN tail VSS sky130_fd_pr__nfet_01v8 W=5 L=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* mirror load, 0.5 uA at gm/ID 13; L = 4 for matching
XM3 n2 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 n1 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
* 20x the load density (10 uA, gm/ID 14)
XM6 OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
* sink, five diode widths (10 uA)
XM7 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Miller compensation
* Rz about 15 k, twice 1/gm6 for a left half plane zero near 2 MHz
XRZ n1 nz VSS sky130_fd_pr__res_high_po w=1.41 l=63
* 12 pF sets the amplifier's own GBW near 130 kHz; the ISFET stage adds a gain of about 3
XCC nz OUT sky130_fd_pr__cap_mim_m3_1 w=77 l=77
.ends cvcc_gate_amp
