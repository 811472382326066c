.subckt ref_ladder VREF VSS VSREF VCM VDREF VTC D
* 24 equal units from VSS to VREF; tap n sits at n/24 of VREF
* w=1.41 um units for 0.1% ratio matching, l=20.5 um gives 5.0 kohm each (0.28 kohm of heads and 0.23 kohm per um)
XRL1 t1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL2 t2 t1 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL3 t3 t2 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL4 t4 t3 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL5 t5 t4 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL6 t6 t5 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL7 t7 t6 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL8 VSREF t7 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL9 t9 VSREF VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL10 t10 t9 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL11 t11 t10 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL12 t12 t11 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL13 t13 t12 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL14 t14 t13 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL15 VCM t14 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL16 t16 VCM VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL17 t17 t16 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL18 VDREF t17 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL19 t19 VDREF VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL20 t20 t19 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL21 t21 t20 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL22 VTC t21 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL23 t23 VTC VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRL24 VREF t23 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5

* RD: six ladder units, so Ids = (VREF - VDREF)/RD = 10 uA tracks the ladder ratio
XRD1 VREF rd1 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRD2 rd1 rd2 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRD3 rd2 rd3 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRD4 rd3 rd4 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRD5 rd4 rd5 VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
XRD6 rd5 D VSS sky130_fd_pr__res_high_po w=1.41 l=20.5
.ends ref_ladder
