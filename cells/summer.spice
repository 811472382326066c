* Inverting summer: VOUT = (3+2k) VCM - VG - VT - k (VTRIM + VTC), k = 1/4
.subckt summer VDD VSS IB VCM VG VT VTRIM VTC TIE VOUT

* bias mirror, IB = 2 uA
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 20, low Vgs keeps the tail in saturation at ss 0 C
XMT tail IB VSS VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 3 x IB = 6 uA tail
XMS VOUT IB VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=2 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 8 x IB = 16 uA output sink

* input pair, (-) at the summing node
XM1 d1 sum tail VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm/ID 22 at 3 uA, WL 48 for about 0.7 mV pair sigma
XM2 x VCM tail VSS sky130_fd_pr__nfet_01v8 W=24 L=2 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to XM1
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm/ID 13, L=4 keeps the load mismatch below the pair's
XM4 x d1 VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to XM3

* second stage
XM6 VOUT x VDD VDD sky130_fd_pr__pfet_01v8 W=24 L=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ gm/ID 12 at 16 uA, short L keeps the second pole near 10 MHz

* Miller compensation with nulling resistor
XRZ x cz VSS sky130_fd_pr__res_high_po_0p69 w=0.69 l=22 $ about 11 k, above 1/gm6, puts the zero in the left half plane
XCC cz VOUT sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF

* Lead across Rf, about C(sum)/(3+2k). The summing node carries about 0.3 pF of switch
* channel, input gate and resistor end capacitance behind Rf/(3+2k) = 114 k, which puts a
* pole near 4.6 MHz. This cap cancels it and keeps the feedback factor flat through crossover.
* 7 um squares cover the 7 fF that the one gain array adds on the summing node and f_end.
XCL VOUT f_end sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0 $ 103 fF

* TIE inverter
XMIP tieb TIE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMIN tieb TIE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* Changeover at the summing node. All five switches are the same device at about VCM,
* so the one always on in series with Rf cancels their resistance in the gain and its TC.
XSG g_end tieb sum VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ run: Ri. W=5 keeps Ron near 10 k at ss 0 C and the node capacitance low
XST t_end tieb sum VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ run: Rt, same device
XSGC gc_end TIE sum VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tie: Ri', same device
XSTC tc_end TIE sum VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ tie: Rt', same device
XSF f_end VDD sum VSS sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ always on, same device in series with Rf

* Gain resistors, all from one 50 k unit. The narrow 0.35 um body keeps its capacitance
* on the summing node small.
* Rf = 400 k
XRF1 VOUT f1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRF2 f1 f2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRF3 f2 f3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRF4 f3 f4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRF5 f4 f5 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRF6 f5 f6 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRF7 f6 f7 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRF8 f7 f_end VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit

* Ri = Rf
XRG1 VG g1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRG2 g1 g2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRG3 g2 g3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRG4 g3 g4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRG5 g4 g5 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRG6 g5 g6 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRG7 g6 g7 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRG8 g7 g_end VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit

* Rt = Rf - R1||R2 of the pnp divider. R1||R2 is 110 k (136 k and 567 k), so Rt is six
* shortened units of 48.4 k. Keep this in step with pnp_core.
XRT1 VT t1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=47.6 $ 48.4 k unit
XRT2 t1 t2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=47.6 $ 48.4 k unit
XRT3 t2 t3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=47.6 $ 48.4 k unit
XRT4 t3 t4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=47.6 $ 48.4 k unit
XRT5 t4 t5 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=47.6 $ 48.4 k unit
XRT6 t5 t_end VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=47.6 $ 48.4 k unit

* Ri' = Rf from VCM
XRGC1 VCM gc1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRGC2 gc1 gc2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRGC3 gc2 gc3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRGC4 gc3 gc4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRGC5 gc4 gc5 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRGC6 gc5 gc6 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRGC7 gc6 gc7 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRGC8 gc7 gc_end VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit

* Rt' = Rt + R1||R2 = Rf from VCM
XRTC1 VCM tc1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRTC2 tc1 tc2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRTC3 tc2 tc3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRTC4 tc3 tc4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRTC5 tc4 tc5 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRTC6 tc5 tc6 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRTC7 tc6 tc7 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRTC8 tc7 tc_end VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit

* Trim paths, from the same 50 k unit in the one gain array
* Rtrim = Rf/k less the trim DAC's own 150 k source resistance at mid code: 29 units
XRM1 VTRIM m1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRM2 m1 m2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM3 m2 m3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM4 m3 m4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM5 m4 m5 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM6 m5 m6 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM7 m6 m7 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM8 m7 m8 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM9 m8 m9 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM10 m9 m10 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM11 m10 m11 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM12 m11 m12 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM13 m12 m13 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM14 m13 m14 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM15 m14 m15 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM16 m15 m16 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM17 m16 m17 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM18 m17 m18 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM19 m18 m19 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM20 m19 m20 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM21 m20 m21 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM22 m21 m22 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM23 m22 m23 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM24 m23 m24 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM25 m24 m25 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM26 m25 m26 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM27 m26 m27 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM28 m27 m28 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRM29 m28 sum VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29

* Rtc = Rf/k from VTC: 32 units
XRC1 VTC c1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29 $ 50 k unit
XRC2 c1 c2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC3 c2 c3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC4 c3 c4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC5 c4 c5 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC6 c5 c6 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC7 c6 c7 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC8 c7 c8 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC9 c8 c9 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC10 c9 c10 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC11 c10 c11 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC12 c11 c12 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC13 c12 c13 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC14 c13 c14 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC15 c14 c15 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC16 c15 c16 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC17 c16 c17 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC18 c17 c18 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC19 c18 c19 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC20 c19 c20 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC21 c20 c21 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC22 c21 c22 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC23 c22 c23 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC24 c23 c24 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC25 c24 c25 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC26 c25 c26 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC27 c26 c27 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC28 c27 c28 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC29 c28 c29 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC30 c29 c30 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC31 c30 c31 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC32 c31 sum VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29

.ends summer
