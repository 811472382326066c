.subckt cvcc_src_amp VDD VSS IB INP INN OUT

* bias
* IB diode, 2 uA at gm/ID 10
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 into the pmos reference
XMR pref IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pmos unit, 2 uA at gm/ID 14 (Vdsat 0.11 V). The tail keeps 0.24 V across it at ss 1.62 V 0 C.
XMPR pref pref VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail, two units (4 uA)
XMT1 tail pref VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT2 tail pref VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair at 2 uA each, gm/ID 17 in weak inversion. It dominates the CVCC offset, so its area
* (192 um2, 0.6 mV pair sigma) is set by matching. L = 1 keeps |Vth| low, and the width keeps
* |Vgs| near 0.85 V at the 0.4 V common mode. Bulk to the tail to drop the body effect.
XM1 n1 INP tail tail sky130_fd_pr__pfet_01v8 W=192 L=1 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58
XM2 n2 INN tail tail sky130_fd_pr__pfet_01v8 W=192 L=1 nf=1 ad=55.68 as=55.68 pd=384.58 ps=384.58

* mirror load, 2 uA at gm/ID 12.5. W/L as XM5's at an eighth of its current, and 48 um2 for a
* 0.5 mV input-referred share.
XM3 n2 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4 n1 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output stage
* sinks Ids plus the 6 uA pull-up (15 uA at tt, gm/ID 13), with room to spare at Ids + 17%
XM5 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* pull-up, three units (6 uA)
XMP1 OUT pref VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP2 OUT pref VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP3 OUT pref VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Miller compensation
* Rz about 8 k, above 1/gm5, so the zero lands in the left half plane
XRZ n1 nz VSS sky130_fd_pr__res_high_po w=1.41 l=32
* 2.4 pF, for the input pair's capacitance on the output
XCC nz OUT sky130_fd_pr__cap_mim_m3_1 w=34 l=34
.ends cvcc_src_amp
