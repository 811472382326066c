.subckt cvcc_gate_amp VDD VSS IB INP INN OUT

* bias
* nmos unit W = 1, L = 4 carries 1 uA at gm/ID 10. Every ratio below is a count of units, all
* drawn in one row with the diode and tail in its middle.
XMB1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode, two units for IB_GATE = 2 uA
XMB2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode
XMT tail IB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail, one unit (1 uA)

* input pair at 0.5 uA each, gm/ID 21. Weak inversion keeps the tail above 0.2 V at ss 0 C.
* 128 um2 a side gives a 0.42 mV pair sigma. Four W = 4 fingers a side, drawn as a quad
* (ABBA over BAAB) with dummies, so both sides share one centroid.
XM1a n1 INP tail VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, INP side
XM1b n1 INP tail VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1c n1 INP tail VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1d n1 INP tail VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2a n2 INN tail VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair, INN side, matched to XM1
XM2b n2 INN tail VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2c n2 INN tail VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2d n2 INN tail VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load, 0.5 uA at gm/ID 13. W/L as XM6's at a 24th of its current. 36 um2 gives a
* 0.8 mV input-referred share; more area puts the mirror pole near the loop's crossover.
* Two W = 3 fingers a side, interleaved ABBA between dummies.
XM3a n2 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror diode
XM3b n2 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4a n1 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror output, matched to XM3
XM4b n1 n2 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=6 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output stage
* XM6 runs 12 uA at gm/ID 13 for the second pole against about 8 pF on REFE, in five W = 5 fingers
XM6a OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6b OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6c OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6d OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM6e OUT n1 VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sink, twelve units (12 uA), six either side of the diode and tail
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
XRZ n1 nz VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=63
* 12 pF puts the amplifier's own GBW near 140 kHz, since the ISFET and RD add a gain of about 3.
* Twenty 17.22 um units hold the area of one 77 um plate (1.7% more capacitance from the edges).
XCC1 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC2 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC3 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC4 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC5 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC6 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC7 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC8 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC9 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC10 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC11 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC12 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC13 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC14 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC15 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC16 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC17 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC18 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC19 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
XCC20 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17.22 l=17.22
.ends cvcc_gate_amp
