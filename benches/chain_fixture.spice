* Fixture around lugtec_top: reference, clock, sensor and output load
.include $ROOT/levels/lugtec_top.spice
.include $ROOT/levels/isfet_site.spice

.subckt chain_fixture VDD EN PH VOUT DONE

* 1.2 V reference through its source resistance
Vref_source vref_source 0 1.2
Rref_source vref_source vref 100

* 1 MHz clock from a driver on VDD, 10 ns edges, 50 ohm
Vclk_unit clk_unit 0 pulse 0 1 0.5u 10n 10n 490n 1u
Bclk_source clk_source 0 V = v(VDD) * v(clk_unit)
Rclk_source clk_source clk 50

Xdut VDD 0 vref EN clk d s refe VOUT DONE lugtec_top
Xsensor d refe s PH 0 isfet_site

* next stage
Cload VOUT 0 2p
Rload VOUT 0 1Meg
.ends chain_fixture
