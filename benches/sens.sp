Lugtec sensitivity: chain in run mode at mid code, DC at pH 4, 7 and 10
.include $ROOT/levels/readout_core.spice
.include $ROOT/levels/isfet_site.spice

Vdd vdd 0 {vdd}
Vref_source vref_source 0 1.2
Rref_source vref_source vref 100
Ven en 0 {vdd}

* logic held in run mode at code 32, comparator off
Vclk clk 0 0
Vtie tie 0 0
Vcmp_en cmp_en 0 0
Vd5 d5 0 {vdd}
Vd4 d4 0 0
Vd3 d3 0 0
Vd2 d2 0 0
Vd1 d1 0 0
Vd0 d0 0 0

Xcore vdd 0 vref en clk d0 d1 d2 d3 d4 d5 tie cmp_en cmp bias_ok d s refe vout readout_core
Xsensor d refe s ph 0 isfet_site
Vph ph 0 7
Cload vout 0 2p
Rload vout 0 1Meg

.control
save v(vout) v(ph) v(refe) v(xcore.vt) v(d) v(s) i(Vdd)
dc Vph 4 10 3
set wr_singlescale
set wr_vecnames
wrdata sens.txt v(vout) v(ph)
let vds = v(d) - v(s)
print vds v(refe) v(xcore.vt) v(vout)
.endc
.end
