Lugtec sensitivity: chain in run mode at mid code, DC at pH 4, 7 and 10
.include $ROOT/benches/held_code_fixture.spice

Vdd vdd 0 {vdd}

* code 32
Vd5 d5 0 {vdd}
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0

Vph ph 0 7
Xchain vdd ph vout d0 d1 d2 d3 d4 d5 held_code_fixture

.control
save v(vout) v(ph) v(xchain.refe) v(xchain.xcore.vt) v(xchain.d) v(xchain.s) v(xchain.vref) v(xchain.bias_ok) v(vdd) i(Vdd)
dc Vph 4 10 3
set wr_singlescale
set wr_vecnames
wrdata sens.txt v(vout) v(ph)
let vds = v(xchain.d) - v(xchain.s)

* working points; BIAS_OK stands for the bias currents, which have no ammeter inside the core
let guard_vref = v(xchain.vref)
let guard_ok = v(xchain.bias_ok)
let guard_vdd = v(vdd)
foreach k 0 1 2
  let g1 = vds[$k]
  let g2 = guard_vref[$k]
  let g3 = guard_ok[$k]
  let g4 = guard_vdd[$k]
  let point = 4 + 3 * $k
  echo "guard ph$&point vds $&g1 vref $&g2 bias_ok $&g3 vdd $&g4"
end
print vds v(xchain.refe) v(xchain.xcore.vt) v(vout)
.endc
.end
