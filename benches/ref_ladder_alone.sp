ref_ladder alone: tap ratio with the summer's Rtc on VTC and the CVCC drain current from D

* VREF, 1.2 V behind 100 ohm
VREFS vref_source 0 1.2
XRREF vref_source vref 0 sky130_fd_pr__res_high_po w=5.73 l=0.5

* Rtc as the summer draws it: 32 units of 50 k from VTC to the summing node at 0.75 V
VSUM vsum 0 0.75
XRTC1 vtc rtc1 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC2 rtc1 rtc2 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC3 rtc2 rtc3 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC4 rtc3 rtc4 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC5 rtc4 rtc5 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC6 rtc5 rtc6 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC7 rtc6 rtc7 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC8 rtc7 rtc8 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC9 rtc8 rtc9 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC10 rtc9 rtc10 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC11 rtc10 rtc11 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC12 rtc11 rtc12 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC13 rtc12 rtc13 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC14 rtc13 rtc14 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC15 rtc14 rtc15 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC16 rtc15 rtc16 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC17 rtc16 rtc17 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC18 rtc17 rtc18 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC19 rtc18 rtc19 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC20 rtc19 rtc20 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC21 rtc20 rtc21 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC22 rtc21 rtc22 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC23 rtc22 rtc23 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC24 rtc23 rtc24 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC25 rtc24 rtc25 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC26 rtc25 rtc26 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC27 rtc26 rtc27 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC28 rtc27 rtc28 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC29 rtc28 rtc29 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC30 rtc29 rtc30 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC31 rtc30 rtc31 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTC32 rtc31 vsum 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29

* The gate loop holds D at VDREF, so a follower of VDREF holds the drain here and takes
* RD's current through the ammeter.
EDRAIN dhold 0 vdref 0 1
VIDS d dhold 0

Xdut vref 0 vsref vcm vdref vtc d ref_ladder

.control
set num_threads=1

* markers that a point which does not solve leaves behind
let vref_v = -1
let vdref_v = -1
let id_ua = -1
op
let vref_v = v(vref)
let vsref_v = v(vsref)
let vcm_v = v(vcm)
let vdref_v = v(vdref)
let vtc_v = v(vtc)
let id_ua = i(VIDS)*1e6
let rtc_ua = i(VSUM)*1e6

* the working point must be in range
if vref_v < 1.1 | vref_v > 1.2 | vdref_v < 0.8 | vdref_v > 1.0 | id_ua < 5 | id_ua > 15
  echo "error: the operating point is off (VREF $&vref_v V, VDREF $&vdref_v V, Ids $&id_ua uA)"
  quit 1
end

let ratio = (vdref_v - vsref_v)/vref_v
echo "vref_v = $&vref_v"
echo "vsref_v = $&vsref_v"
echo "vcm_v = $&vcm_v"
echo "vdref_v = $&vdref_v"
echo "vtc_v = $&vtc_v"
echo "id_ua = $&id_ua"
echo "rtc_ua = $&rtc_ua"
echo "ratio = $&ratio"
.endc
.end
