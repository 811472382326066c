* CVCC source amplifier: two-stage Miller op-amp with a pmos input pair, a unity follower onto S
.subckt cvcc_src_amp VDD VSS IB INP INN OUT

* bias
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ IB diode, 2 uA at gm/ID 10
XMR pref IB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 into the pmos reference
* pmos unit, 2 uA at gm/ID 14 (Vdsat 0.11 V). The tail keeps 0.24 V across it at ss 1.62 V 0 C.
XMPR pref pref VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pmos unit
XMT1 tail pref VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail, unit 1 of 2 (4 uA)
XMT2 tail pref VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tail, unit 2 of 2

* Input pair at 2 uA a side, gm/ID 17 in weak inversion. It dominates the CVCC offset, so its
* area (192 um2 a side, 0.6 mV pair sigma) is set by matching. L = 1 keeps |Vth| low, and the
* width keeps |Vgs| near 0.85 V at the 0.4 V common mode. The bulk is the tail, in a well of its
* own, to drop the body effect. Each side is 16 fingers of W = 12, drawn as a cross-coupled quad
* (ABBA over BAAB, four times along each row) with a shorted dummy at each row end.
XM1a n1 INP tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1b n1 INP tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1c n1 INP tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1d n1 INP tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1e n1 INP tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1f n1 INP tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1g n1 INP tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1h n1 INP tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1i n1 INP tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1j n1 INP tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1k n1 INP tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1l n1 INP tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1m n1 INP tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1n n1 INP tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1o n1 INP tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM1p n1 INP tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2a n2 INN tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2b n2 INN tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2c n2 INN tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2d n2 INN tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2e n2 INN tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2f n2 INN tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2g n2 INN tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2h n2 INN tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2i n2 INN tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2j n2 INN tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2k n2 INN tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2l n2 INN tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2m n2 INN tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2n n2 INN tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2o n2 INN tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2p n2 INN tail tail sky130_fd_pr__pfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Mirror load, 2 uA at gm/ID 12.5. W/L as XM5's at an eighth of its current, and 48 um2 a side
* for a 0.5 mV input-referred share. Two fingers of W = 3 a side, drawn ABBA.
XM3a n2 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM3b n2 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4a n1 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4b n1 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output stage
* XM5 sinks Ids plus the 6 uA pull-up (15 uA at tt, gm/ID 13), with room to spare at Ids + 17%.
* Two fingers of W = 6.
XM5a OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM5b OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1 OUT pref VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pull-up, unit 1 of 3 (6 uA)
XMP2 OUT pref VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pull-up, unit 2 of 3
XMP3 OUT pref VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pull-up, unit 3 of 3

* Miller compensation
XRZ n1 nz VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=32 $ about 8 k, above 1/gm5, so the zero lands in the left half plane
* Cc = 2.4 pF for the input pair's capacitance on the output, as four 17 x 17 um units (the
* area of one 34 x 34 um plate), since the kit's generator stops near 30 um. Top plate on nz.
XCC1 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCC2 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCC3 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCC4 nz OUT sky130_fd_pr__cap_mim_m3_1 w=17 l=17
.ends cvcc_src_amp
