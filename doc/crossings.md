# Crossings of the operating ranges

The three sign-off corners pair slow devices with cold and low supply, and fast devices with hot
and high supply. The ranges also allow the crossings below, so each block's shortest bench, the
start-up bench and the TC bench were run once at each of them, outside CI:

    make crossings

which is `signoff sim benches/crossings.toml BENCHES --corner CROSSINGS --samples 0` on commit
80bcd86, with pnp_core and the summer simulated from their extracted layouts and every other
block from its schematic. No mismatch is drawn.

| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rc_typ | ss | 1.62 | 0 | typical |
| ff_hot_low_vdd | ff | 1.62 | 65 | low |
| ss_cold_rc_low | ss | 1.62 | 0 | low |
| ff_hot_rc_high | ff | 1.98 | 65 | high |

Every row of the chain's configuration that these benches feed is met at every crossing.

| Figure (bench) | ss_cold_rc_typ | ff_hot_low_vdd | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|
| Vds, pH 4 to 10 (cvcc_dc, V) | 0.49877 to 0.49881 | 0.49868 to 0.49873 | 0.49860 to 0.49865 | 0.49899 to 0.49902 |
| CVCC offset at pH 7 (cvcc_dc, mV) | -1.213 | -1.295 | -1.375 | -0.997 |
| Ids (cvcc_dc, uA) | 10.15 | 11.42 | 11.89 | 8.56 |
| pm_src, pH 4, 7, 10 (cvcc_loop, deg) | 74.1 to 74.7 | 71.8 to 72.0 | 74.5 to 74.9 | 74.1 to 74.6 |
| pm_gate, pH 4, 7, 10 (cvcc_loop, deg) | 63.9 to 64.7 | 65.3 to 66.0 | 60.0 to 60.6 | 72.7 to 73.4 |
| pm_summer, codes 0, 32, 63, run and tie (summer_loop, deg) | 64.3 to 70.7 | 58.9 to 66.7 | 58.7 to 66.4 | 68.9 to 74.5 |
| Changeover switch Ron at 0.8 V (summer_loop, kohm) | 17.5 | 9.0 | 17.5 | 2.0 |
| Comparator offset (comparator, mV) | 0.075 | 0.122 | 0.106 | 1.039 |
| Comparator preamp gain (comparator) | 13.8 | 14.2 | 14.0 | 14.0 |
| Bias settling after an EN step, a 10 us ramp and a collapse (bias_start, us) | 1.50, 8.52, 1.07 | 1.06, 8.24, 0.79 | 1.23, 8.64, 0.87 | 1.47, 6.57, 1.13 |
| BIAS_OK during a forced collapse (bias_start, V) | 0.0028 | 0.0028 | 0.0029 | 0.0029 |
| BIAS_OK rising and falling supply (bias_monitor, V) | 1.549, 1.538 | 1.547, 1.537 | 1.549, 1.539 | 1.549, 1.533 |
| V_T slope (pnp_dc, mV/C) | -1.4181 | -1.4176 | -1.4172 | -1.4179 |
| IE over divider and load current (pnp_dc) | 7.8 | 9.2 | 8.0 | 8.8 |
| Sensitivity at 25 C (sens, mV/pH) | 51.926 | 51.948 | 51.897 | 51.991 |
| Enable to done, en step and 10 us ramp (startup, us) | 24.2, 32.2 | 24.2, 32.2 | 24.1, 32.1 | 24.5, 30.5 |
| Residual TC at pH 7 (tc, mV/C) | 0.0262 | 0.0383 | 0.0581 | 0.0499 |
| Residual TC with the 26 C code held (tc, mV/C) | 0.0263 | 0.0383 | 0.0582 | 0.0384 |

The tightest margins are the summer's phase margin in tie mode with fast devices at 1.62 V and
with slow devices against low resistors and capacitors (3.7 degrees above the 55 degree row),
and the gate loop with slow devices and low passives (5 degrees). Both move with the loop's
crossover, which rises when the resistors and capacitors are low.

The comparator read 1.04 mV of offset with fast devices against high resistors and capacitors,
against 0.1 mV elsewhere, with no mismatch drawn. That figure was a step-size artifact of the
bench: ngspice crossed a latch reset in one 1.7 ns step and cleared OUT for a cycle, which the
bench took as a decision. With time points through every reset the offset there reads 0.03 mV,
and the other crossings move by less than 0.01 mV (design notes, "Comparator offset at fast,
hot, high passives"; comparator bench at the five corners on the deck of commit da7e860 with
the reset time points added).

The residual TC is largest with slow devices against low resistors, where the pnp emitter
current (13.7 uA) and the ISFET bias (11.9 uA) are both high. It stays under a third of the
0.2 mV/C typical limit.
