.subckt pnp_core E VT VSS
* Vertical pnp sensor with an R1/R2 divider from 62 equal units

* four separate cells, not m=, so each gets its own mismatch draw
XQ1 VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3 VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ4 VSS VSS E sky130_fd_pr__pnp_05v5_W3p40L3p40

* units w=1.41 l=48 (11.3 kohm). R2/(R1+R2) = 50/62 = 0.806 gives -1.418 mV/C at tt
* with the bias_gen emitter current (Veb moves -1.758 mV/C). Moving one unit between R1 and R2
* moves V_T by 0.028 mV/C.

* R1, 12 units
XR1_1 E a1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR1_2 a1 a2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR1_3 a2 a3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR1_4 a3 a4 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR1_5 a4 a5 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR1_6 a5 a6 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR1_7 a6 a7 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR1_8 a7 a8 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR1_9 a8 a9 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR1_10 a9 a10 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR1_11 a10 a11 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR1_12 a11 VT VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48

* R2, 50 units
XR2_1 VT b1 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_2 b1 b2 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_3 b2 b3 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_4 b3 b4 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_5 b4 b5 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_6 b5 b6 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_7 b6 b7 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_8 b7 b8 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_9 b8 b9 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_10 b9 b10 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_11 b10 b11 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_12 b11 b12 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_13 b12 b13 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_14 b13 b14 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_15 b14 b15 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_16 b15 b16 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_17 b16 b17 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_18 b17 b18 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_19 b18 b19 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_20 b19 b20 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_21 b20 b21 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_22 b21 b22 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_23 b22 b23 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_24 b23 b24 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_25 b24 b25 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_26 b25 b26 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_27 b26 b27 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_28 b27 b28 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_29 b28 b29 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_30 b29 b30 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_31 b30 b31 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_32 b31 b32 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_33 b32 b33 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_34 b33 b34 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_35 b34 b35 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_36 b35 b36 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_37 b36 b37 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_38 b37 b38 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_39 b38 b39 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_40 b39 b40 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_41 b40 b41 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_42 b41 b42 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_43 b42 b43 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_44 b43 b44 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_45 b44 b45 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_46 b45 b46 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_47 b46 b47 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_48 b47 b48 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_49 b48 b49 VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
XR2_50 b49 VSS VSS sky130_fd_pr__res_high_po_1p41 w=1.41 l=48
.ends pnp_core
