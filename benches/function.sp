Lugtec whole chain: power-up calibration, release, pH steps 4, 7 and 10
.include $ROOT/benches/chain_fixture.spice

Vdd vdd 0 {vdd}
Ven_source en_source 0 pwl 0 0 2u 0 2.01u {vdd}
Ren_source en_source en 50
* pH 4 through calibration and after release, then 7 and 10
Vph ph 0 pwl 0 4 44u 4 44.5u 7 56u 7 56.5u 10
Xchain vdd en ph vout done chain_fixture

.control
save v(vout) v(ph) v(done) v(vdd) v(xchain.xdut.d0) v(xchain.xdut.d1) v(xchain.xdut.d2) v(xchain.xdut.d3) v(xchain.xdut.d4) v(xchain.xdut.d5)
tran 20n 68u
set wr_singlescale
set wr_vecnames
wrdata function.txt v(vout) v(ph) v(done)
let code = (v(xchain.xdut.d0) + 2*v(xchain.xdut.d1) + 4*v(xchain.xdut.d2) + 8*v(xchain.xdut.d3) + 16*v(xchain.xdut.d4) + 32*v(xchain.xdut.d5))/v(vdd)
meas tran trim_code find code at=67u
.endc
.end
