* What the CVCC benches (cvcc_dc, cvcc_loop) share: the bias stand-ins, the ISFET's pins, the
* summer's input resistor and the wiring, on the deck's own nets vdd, ib_src, ib_gate, d, s, refe,
* vsref and vdref. Included at the top level of each deck after its CVCC instances, the place these
* lines had, so the mismatch draws of the fixed seeds fall on the same devices; both see one load.

* bias_gen output stand-ins: 2 uA from a pmos mirror with 20 Meg output resistance
IBS vdd ib_src 2u
RBS vdd ib_src 20Meg
IBG vdd ib_gate 2u
RBG vdd ib_gate 20Meg

* ISFET pins
CPD d 0 2p
CPS s 0 2p
CPG refe 0 2p

* summer input resistor Ri into its summing node, held at VCM by the summer
XRI refe sum 0 sky130_fd_pr__res_high_po w=0.35 l=430
VSUM sum 0 0.75

* wiring estimates
CWD d 0 20f
CWS s 0 20f
CWG refe 0 20f
CWSR vsref 0 20f
CWDR vdref 0 20f
CWBS ib_src 0 20f
CWBG ib_gate 0 20f
