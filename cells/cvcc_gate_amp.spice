.subckt cvcc_gate_amp VDD VSS IB INP INN OUT

* bias
* nmos unit W = 1, L = 4 carries 1 uA at gm/ID 10. Every ratio below is a count of units.
XMB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail, one unit (1 uA)
XMT tail IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair at 0.5 uA each, gm/ID 21. Weak inversion keeps the tail above 0.2 V at ss 0 C.
* 128 um2 gives a 0.42 mV pair sigma.
XM1 n1 INP tail VSS sky130_fd_pr__nfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 n2 INN tail VSS sky130_fd_pr__nfet_01v8 W=16 L=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror load, 0.5 uA at gm/ID 13. W/L as XM6's at a 24th of its current. 36 um2 gives a
* 0.8 mV input-referred share; more area puts the mirror pole near the loop's crossover.
XM3 n2 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4 n1 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output stage
* 12 uA at gm/ID 13 for the second pole against about 8 pF on REFE
XM6 OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=1 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
* sink, twelve units (12 uA)
XMS1 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS9 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS10 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS11 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS12 OUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller compensation
* Rz about 15 k, more than twice 1/gm6, for a left half plane zero near 2 MHz
XRZ n1 nz VSS sky130_fd_pr__res_high_po w=1.41 l=63
* 12 pF puts the amplifier's own GBW near 140 kHz, since the ISFET and RD add a gain of about 3
XCC nz OUT sky130_fd_pr__cap_mim_m3_1 w=77 l=77
.ends cvcc_gate_amp
