Lugtec supply current after calibration
.include $ROOT/benches/chain_fixture.spice

Vdd vdd 0 {vdd}
Ven_source en_source 0 pwl 0 0 2u 0 2.01u {vdd}
Ren_source en_source en 50
Vph ph 0 7
Xchain vdd en ph vout done chain_fixture

.control
save v(done) i(Vdd) i(v.xchain.vref_source)
tran 20n 48u
set wr_singlescale
set wr_vecnames
let idd = -i(Vdd)
wrdata idd.txt v(done) idd
meas tran iref avg i(v.xchain.vref_source) from=40u to=48u
let iref_ua = -iref*1e6
echo "vref_current_ua = $&iref_ua"
.endc
.end
