Lugtec start-up: enable after the supply, and enable tied to a 10 us supply ramp
.include $ROOT/benches/chain_fixture.spice

* enable step with the supply up
Vdd_step vdd_step 0 {vdd}
Ven_source en_source 0 pwl 0 0 5u 0 5.01u {vdd}
Ren_source en_source en_step 50
Vph ph 0 7
Xstep vdd_step en_step ph vout_step done_step chain_fixture

* enable tied to the supply through a 0 to vdd ramp in 10 us
Vdd_ramp vdd_ramp 0 pwl 0 0 10u {vdd}
Xramp vdd_ramp vdd_ramp ph vout_ramp done_ramp chain_fixture

.control
save v(vout_step) v(done_step) v(en_step) v(vout_ramp) v(done_ramp) v(vdd_ramp)
tran 20n 50u
set wr_singlescale
set wr_vecnames
let en = v(en_step)
let done = v(done_step)
let vout = v(vout_step)
wrdata startup_step.txt en done vout
let en = v(vdd_ramp)
let done = v(done_ramp)
let vout = v(vout_ramp)
wrdata startup_ramp.txt en done vout
.endc
.end
