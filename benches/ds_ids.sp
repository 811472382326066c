ISFET bias current at pH 4, 7 and 10, with bias_gen and the summer as its neighbours
.param code=32 tie_on=0

VDD vdd 0 {vdd}
Vph ph 0 7

.include $ROOT/benches/chain_blocks.spice

* CVCC, and the summer in run mode on REFE with the comparator off on VOUT
Xsrc vdd 0 ib_src vsref s s cvcc_src_amp
Xgate vdd 0 ib_gate d vdref refe cvcc_gate_amp
Xsum vdd 0 ib_sum vcm refe vt vtrim vtc tie vout summer
Xcmp vdd 0 ib_cmp tie vdd vout vcm cmp comparator

.control
set num_threads=1
* source stepping alone, as in cvcc_dc, since the comparator latch stalls gmin stepping
option gminsteps=0
save i(Vids) i(Vib_src) i(Vib_gate) i(Vib_sum) i(Vib_cmp) i(Vie_pnp) v(d) v(s)
dc Vph 4 10 3

let starved = (vecmin(i(Vib_src)) lt 1e-6) + (vecmin(i(Vib_gate)) lt 1e-6) + (vecmin(i(Vib_sum)) lt 1e-6) + (vecmin(i(Vib_cmp)) lt 1e-6) + (vecmin(i(Vie_pnp)) lt 6e-6)
if starved > 0
  echo "error: bias_gen is not running in the pH sweep"
  quit 1
end

let ids = i(Vids)*1e6
let value = ids[0]
echo "ids_ph4_ua = $&value"
let value = ids[1]
echo "ids_ph7_ua = $&value"
let value = ids[2]
echo "ids_ph10_ua = $&value"
.endc
.end
