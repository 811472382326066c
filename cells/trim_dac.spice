* 6-bit trim DAC: own string from VREF, 3 mV taps around 0.40 V, nmos-only tree
.subckt trim_dac VDD VSS VREF D0 D1 D2 D3 D4 D5 VTRIM

* bit inverters
XIP0 d0b D0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIN0 d0b D0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XIP1 d1b D1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIN1 d1b D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XIP2 d2b D2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIN2 d2b D2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XIP3 d3b D3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIN3 d3b D3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XIP4 d4b D4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIN4 d4b D4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
XIP5 d5b D5 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XIN5 d5b D5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* String at 2 uA: 63 steps of 1.43 k between 154 k to VSS and 356 k to VREF, so tap 32
* sits at 0.400 V. Through Rtrim the loaded step moves VOUT 0.75 mV, since the tap
* resistance (about 150 k) rises with code and adds to the 2.86 mV open-circuit step.
XRB1 b1 VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=166.17 $ 38.6 k, bottom leg
XRB2 b2 b1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=166.17 $ 38.6 k, bottom leg
XRB3 b3 b2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=166.17 $ 38.6 k, bottom leg
XRB4 tap0 b3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=166.17 $ 38.6 k, bottom leg
XRU1 tap1 tap0 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU2 tap2 tap1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU3 tap3 tap2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU4 tap4 tap3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU5 tap5 tap4 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU6 tap6 tap5 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU7 tap7 tap6 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU8 tap8 tap7 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU9 tap9 tap8 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU10 tap10 tap9 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU11 tap11 tap10 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU12 tap12 tap11 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU13 tap13 tap12 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU14 tap14 tap13 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU15 tap15 tap14 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU16 tap16 tap15 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU17 tap17 tap16 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU18 tap18 tap17 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU19 tap19 tap18 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU20 tap20 tap19 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU21 tap21 tap20 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU22 tap22 tap21 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU23 tap23 tap22 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU24 tap24 tap23 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU25 tap25 tap24 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU26 tap26 tap25 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU27 tap27 tap26 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU28 tap28 tap27 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU29 tap29 tap28 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU30 tap30 tap29 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU31 tap31 tap30 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU32 tap32 tap31 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU33 tap33 tap32 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU34 tap34 tap33 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU35 tap35 tap34 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU36 tap36 tap35 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU37 tap37 tap36 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU38 tap38 tap37 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU39 tap39 tap38 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU40 tap40 tap39 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU41 tap41 tap40 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU42 tap42 tap41 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU43 tap43 tap42 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU44 tap44 tap43 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU45 tap45 tap44 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU46 tap46 tap45 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU47 tap47 tap46 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU48 tap48 tap47 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU49 tap49 tap48 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU50 tap50 tap49 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU51 tap51 tap50 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU52 tap52 tap51 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU53 tap53 tap52 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU54 tap54 tap53 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU55 tap55 tap54 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU56 tap56 tap55 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU57 tap57 tap56 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU58 tap58 tap57 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU59 tap59 tap58 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU60 tap60 tap59 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU61 tap61 tap60 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU62 tap62 tap61 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRU63 tap63 tap62 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.99 $ 1.43 k step
XRT1 u1 tap63 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=170.39 $ 39.5 k, top leg
XRT2 u2 u1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=170.39 $ 39.5 k, top leg
XRT3 u3 u2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=170.39 $ 39.5 k, top leg
XRT4 u4 u3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=170.39 $ 39.5 k, top leg
XRT5 u5 u4 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=170.39 $ 39.5 k, top leg
XRT6 u6 u5 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=170.39 $ 39.5 k, top leg
XRT7 u7 u6 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=170.39 $ 39.5 k, top leg
XRT8 u8 u7 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=170.39 $ 39.5 k, top leg
XRT9 VREF u8 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=170.39 $ 39.5 k, top leg

* Binary tree, LSB level at the taps. Every switch is an nmos at 0.30 to 0.50 V with its
* gate at VDD, so it keeps at least 0.3 V of overdrive at ss, 1.62 V, 0 C.
XS0_0 tap0 d0b n1_0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_1 tap1 D0 n1_0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_2 tap2 d0b n1_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_3 tap3 D0 n1_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_4 tap4 d0b n1_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_5 tap5 D0 n1_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_6 tap6 d0b n1_3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_7 tap7 D0 n1_3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_8 tap8 d0b n1_4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_9 tap9 D0 n1_4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_10 tap10 d0b n1_5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_11 tap11 D0 n1_5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_12 tap12 d0b n1_6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_13 tap13 D0 n1_6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_14 tap14 d0b n1_7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_15 tap15 D0 n1_7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_16 tap16 d0b n1_8 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_17 tap17 D0 n1_8 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_18 tap18 d0b n1_9 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_19 tap19 D0 n1_9 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_20 tap20 d0b n1_10 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_21 tap21 D0 n1_10 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_22 tap22 d0b n1_11 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_23 tap23 D0 n1_11 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_24 tap24 d0b n1_12 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_25 tap25 D0 n1_12 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_26 tap26 d0b n1_13 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_27 tap27 D0 n1_13 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_28 tap28 d0b n1_14 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_29 tap29 D0 n1_14 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_30 tap30 d0b n1_15 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_31 tap31 D0 n1_15 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_32 tap32 d0b n1_16 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_33 tap33 D0 n1_16 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_34 tap34 d0b n1_17 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_35 tap35 D0 n1_17 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_36 tap36 d0b n1_18 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_37 tap37 D0 n1_18 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_38 tap38 d0b n1_19 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_39 tap39 D0 n1_19 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_40 tap40 d0b n1_20 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_41 tap41 D0 n1_20 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_42 tap42 d0b n1_21 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_43 tap43 D0 n1_21 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_44 tap44 d0b n1_22 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_45 tap45 D0 n1_22 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_46 tap46 d0b n1_23 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_47 tap47 D0 n1_23 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_48 tap48 d0b n1_24 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_49 tap49 D0 n1_24 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_50 tap50 d0b n1_25 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_51 tap51 D0 n1_25 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_52 tap52 d0b n1_26 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_53 tap53 D0 n1_26 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_54 tap54 d0b n1_27 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_55 tap55 D0 n1_27 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_56 tap56 d0b n1_28 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_57 tap57 D0 n1_28 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_58 tap58 d0b n1_29 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_59 tap59 D0 n1_29 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_60 tap60 d0b n1_30 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_61 tap61 D0 n1_30 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_62 tap62 d0b n1_31 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS0_63 tap63 D0 n1_31 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M

XS1_0 n1_0 d1b n2_0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_1 n1_1 D1 n2_0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_2 n1_2 d1b n2_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_3 n1_3 D1 n2_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_4 n1_4 d1b n2_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_5 n1_5 D1 n2_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_6 n1_6 d1b n2_3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_7 n1_7 D1 n2_3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_8 n1_8 d1b n2_4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_9 n1_9 D1 n2_4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_10 n1_10 d1b n2_5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_11 n1_11 D1 n2_5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_12 n1_12 d1b n2_6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_13 n1_13 D1 n2_6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_14 n1_14 d1b n2_7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_15 n1_15 D1 n2_7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_16 n1_16 d1b n2_8 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_17 n1_17 D1 n2_8 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_18 n1_18 d1b n2_9 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_19 n1_19 D1 n2_9 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_20 n1_20 d1b n2_10 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_21 n1_21 D1 n2_10 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_22 n1_22 d1b n2_11 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_23 n1_23 D1 n2_11 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_24 n1_24 d1b n2_12 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_25 n1_25 D1 n2_12 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_26 n1_26 d1b n2_13 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_27 n1_27 D1 n2_13 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_28 n1_28 d1b n2_14 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_29 n1_29 D1 n2_14 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_30 n1_30 d1b n2_15 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS1_31 n1_31 D1 n2_15 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M

XS2_0 n2_0 d2b n3_0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS2_1 n2_1 D2 n3_0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS2_2 n2_2 d2b n3_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS2_3 n2_3 D2 n3_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS2_4 n2_4 d2b n3_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS2_5 n2_5 D2 n3_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS2_6 n2_6 d2b n3_3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS2_7 n2_7 D2 n3_3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS2_8 n2_8 d2b n3_4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS2_9 n2_9 D2 n3_4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS2_10 n2_10 d2b n3_5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS2_11 n2_11 D2 n3_5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS2_12 n2_12 d2b n3_6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS2_13 n2_13 D2 n3_6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS2_14 n2_14 d2b n3_7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS2_15 n2_15 D2 n3_7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M

XS3_0 n3_0 d3b n4_0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS3_1 n3_1 D3 n4_0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS3_2 n3_2 d3b n4_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS3_3 n3_3 D3 n4_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS3_4 n3_4 d3b n4_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS3_5 n3_5 D3 n4_2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS3_6 n3_6 d3b n4_3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS3_7 n3_7 D3 n4_3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M

XS4_0 n4_0 d4b n5_0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS4_1 n4_1 D4 n5_0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS4_2 n4_2 d4b n5_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS4_3 n4_3 D4 n5_1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M

XS5_0 n5_0 d5b VTRIM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M
XS5_1 n5_1 D5 VTRIM VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few k on, small next to 1.45 M

.ends trim_dac
