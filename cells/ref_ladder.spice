.subckt ref_ladder VREF VSS VSREF VCM VDREF VTC D
* 24 equal units from VSS to VREF; tap n sits at n/24 of VREF
* w=2.85 um units, l=42.66 um for 4.89 kohm at tt (the value of the former w=1.41, l=20.5 unit).
* Four times that unit's area halves the ladder's share of the Vds spread, to about 0.27 mV.
XRL1 t1 VSS VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL2 t2 t1 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL3 t3 t2 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL4 t4 t3 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL5 t5 t4 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL6 t6 t5 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL7 t7 t6 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL8 VSREF t7 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL9 t9 VSREF VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL10 t10 t9 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL11 t11 t10 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL12 t12 t11 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL13 t13 t12 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL14 t14 t13 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL15 VCM t14 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL16 t16 VCM VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL17 t17 t16 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL18 VDREF t17 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL19 t19 VDREF VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL20 t20 t19 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL21 t21 t20 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL22 VTC t21 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL23 t23 VTC VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRL24 VREF t23 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66

* Rtc in the summer draws (VTC - VCM)/Rtc, about 0.22 uA, from the VTC tap, which would pull
* VDREF - VSREF, and so Vds, down by 0.9 mV. RC feeds the same current into that tap from VREF:
* (VREF - VTC)/RC = (VTC - VCM)/Rtc for RC = 2/7 Rtc = 457 k. RC is nine of Rtc's own 50 k
* units (450 k, 1.5% short, which leaves 3.5 nA on a tap that carries 10 uA), so the two track
* over corners and temperature. Keep RC in step with Rtc in the summer.
XRC1 VREF rc1 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC2 rc1 rc2 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC3 rc2 rc3 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC4 rc3 rc4 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC5 rc4 rc5 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC6 rc5 rc6 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC7 rc6 rc7 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC8 rc7 rc8 VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRC9 rc8 VTC VSS sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29

* RD: six ladder units, so Ids = (VREF - VDREF)/RD = 10 uA tracks the ladder ratio
XRD1 VREF rd1 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRD2 rd1 rd2 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRD3 rd2 rd3 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRD4 rd3 rd4 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRD5 rd4 rd5 VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
XRD6 rd5 D VSS sky130_fd_pr__res_high_po_2p85 w=2.85 l=42.66
.ends ref_ladder
