* Fixture around readout_core in run mode at a trim code held by the bench
.include $ROOT/levels/readout_core.spice
.include $ROOT/levels/isfet_site.spice

.subckt held_code_fixture VDD PH VOUT D0 D1 D2 D3 D4 D5

* 1.2 V reference through its source resistance
Vref_source vref_source 0 1.2
Rref_source vref_source vref 100

* enabled, clock stopped, TIE and CMP_EN low
Xcore VDD 0 vref VDD 0 D0 D1 D2 D3 D4 D5 0 0 cmp bias_ok d s refe VOUT readout_core
Xsensor d refe s PH 0 isfet_site

* next stage
Cload VOUT 0 2p
Rload VOUT 0 1Meg
.ends held_code_fixture
