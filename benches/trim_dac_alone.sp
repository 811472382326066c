trim_dac alone: VTRIM into Rtrim's load over all 64 codes

VDD vdd 0 {vdd}

* VREF, 1.2 V behind 100 ohm
VREFS vref_source 0 1.2
XRREF vref_source vref 0 sky130_fd_pr__res_high_po w=5.73 l=0.5

* code bits, each behind 1 k
VD0 d0_source 0 0
XRD0 d0_source d0 0 sky130_fd_pr__res_high_po w=1.41 l=3.13
VD1 d1_source 0 0
XRD1 d1_source d1 0 sky130_fd_pr__res_high_po w=1.41 l=3.13
VD2 d2_source 0 0
XRD2 d2_source d2 0 sky130_fd_pr__res_high_po w=1.41 l=3.13
VD3 d3_source 0 0
XRD3 d3_source d3 0 sky130_fd_pr__res_high_po w=1.41 l=3.13
VD4 d4_source 0 0
XRD4 d4_source d4 0 sky130_fd_pr__res_high_po w=1.41 l=3.13
VD5 d5_source 0 0
XRD5 d5_source d5 0 sky130_fd_pr__res_high_po w=1.41 l=3.13

* Rtrim as the summer draws it: 29 units of 50 k from VTRIM to the summing node at 0.75 V
VSUM vsum 0 0.75
XRTRIM1 vtrim rtrim1 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM2 rtrim1 rtrim2 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM3 rtrim2 rtrim3 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM4 rtrim3 rtrim4 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM5 rtrim4 rtrim5 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM6 rtrim5 rtrim6 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM7 rtrim6 rtrim7 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM8 rtrim7 rtrim8 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM9 rtrim8 rtrim9 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM10 rtrim9 rtrim10 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM11 rtrim10 rtrim11 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM12 rtrim11 rtrim12 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM13 rtrim12 rtrim13 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM14 rtrim13 rtrim14 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM15 rtrim14 rtrim15 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM16 rtrim15 rtrim16 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM17 rtrim16 rtrim17 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM18 rtrim17 rtrim18 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM19 rtrim18 rtrim19 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM20 rtrim19 rtrim20 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM21 rtrim20 rtrim21 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM22 rtrim21 rtrim22 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM23 rtrim22 rtrim23 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM24 rtrim23 rtrim24 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM25 rtrim24 rtrim25 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM26 rtrim25 rtrim26 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM27 rtrim26 rtrim27 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM28 rtrim27 rtrim28 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29
XRTRIM29 rtrim28 vsum 0 sky130_fd_pr__res_high_po_0p35 w=0.35 l=49.29

Xdut vdd 0 vref d0 d1 d2 d3 d4 d5 vtrim trim_dac

.control
set num_threads=1
set sweep_plot = $curplot
let vdd_v = @VDD[dc]
let vtrim_code = vector(64)*0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    let code = $code
    let level0 = vdd_v*(floor(code/1) - 2*floor(code/2))
    let level1 = vdd_v*(floor(code/2) - 2*floor(code/4))
    let level2 = vdd_v*(floor(code/4) - 2*floor(code/8))
    let level3 = vdd_v*(floor(code/8) - 2*floor(code/16))
    let level4 = vdd_v*(floor(code/16) - 2*floor(code/32))
    let level5 = vdd_v*(floor(code/32) - 2*floor(code/64))
    alter VD0 dc = $&level0
    alter VD1 dc = $&level1
    alter VD2 dc = $&level2
    alter VD3 dc = $&level3
    alter VD4 dc = $&level4
    alter VD5 dc = $&level5

    * Each point's plot is read and dropped, so a point that does not solve leaves the
    * marker -1 behind, never the last code's value.
    let point = -1
    op
    let point = v(vtrim)
    set point_plot = $curplot
    setplot $sweep_plot
    let vtrim_code[$code] = {$point_plot}.point
    if vtrim_code[$code] < 0.1
      echo "error: no operating point at code $code"
      quit 1
    end
    destroy $point_plot
end

let steps = vtrim_code[1,63] - vtrim_code[0,62]
let mean_step = (vtrim_code[63] - vtrim_code[0])/63
if vtrim_code[0] < 0.2 | vtrim_code[63] > 0.7 | mean_step <= 0
  echo "error: VTRIM is off its range, $&vtrim_code[0] V at code 0 and $&vtrim_code[63] V at code 63"
  quit 1
end
let step_min = vecmin(steps)/mean_step
let step_max = vecmax(steps)/mean_step
let falling = steps le 0
let nonmonotonic = mean(falling)*length(falling)
let mean_step_vout_mv = mean_step*8/29*1e3
let mean_step_mv = mean_step*1e3
let vtrim_0 = vtrim_code[0]
let vtrim_32 = vtrim_code[32]
let vtrim_63 = vtrim_code[63]
echo "vtrim_0_v = $&vtrim_0"
echo "vtrim_32_v = $&vtrim_32"
echo "vtrim_63_v = $&vtrim_63"
echo "mean_step_mv = $&mean_step_mv"
echo "step_min = $&step_min"
echo "step_max = $&step_max"
echo "nonmonotonic = $&nonmonotonic"
echo "mean_step_vout_mv = $&mean_step_vout_mv"
.endc
.end
