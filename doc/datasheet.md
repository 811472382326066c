# Lugtec datasheet

Lugtec is an ISFET pH readout IP in SKY130 for a field soil and water sensor chip. It biases an
off-chip ISFET at Vds = 0.5 V and Ids = 10 uA with a constant-voltage constant-current (CVCC) loop
that drives the reference electrode, and adds the electrode voltage to the voltage of a vertical
pnp sensor in an inverting summer. The two temperature coefficients cancel at pH 7, so the output
moves 52 mV/pH at 25 C with a residual drift of about 0.02 mV/C at pH 7. At every power-up a SAR
search nulls the summer's offset with a 6-bit trim and then asserts DONE. Away from pH 7 the output
keeps the Nernst slope's own temperature term, which a downstream slope correction removes.

```
 VREF 1.2 V                                                            VDD, EN
   |                                                                    |
 ref_ladder -- VSREF 0.400 ------------------(+)cvcc_src_amp(-)--+    bias_gen: beta multiplier,
   |  RD 30k     VCM   0.750 --+                out = S ----------+    start-up, supply monitor,
   |             VDREF 0.900 --|--(-)cvcc_gate_amp                     BIAS_OK, IB to every block,
   |             VTC   1.100 --|--+  (+) = D   out = REFE              IE to the pnp
   +--- D (10 uA) -------------|--|--- ISFET (bench model): d, g = REFE, s = S, ph
                               |  |
 pnp_core: 4 pnp, R1/R2 -- VT -|--|-- Rt --o/ o--+                     TIE: nmos changeover
 REFE -------------------------|--|-- Ri --o/ o--+  summing node        at the summing node
 VCM -- Ri', Rt' --------------+--|--------o/ o--+-- Rf + switch --+
 trim_dac (0.40 V string, nmos tree) -- VTRIM -- Rtrim ----------+ |
 VTC ------------------------------------------- Rtc ------------+ |   summer, (+) = VCM
                                                                 +-+--> VOUT --> comparator(+)
 VCM ------------------------------------------------------------------------> comparator(-)
 sar_cal (SystemVerilog): clk, en, cmp, bias_ok -> code[5:0], tie, cmp_en, done
```

## Pins

The top level is lugtec_top. Levels are given for the typical corner (tt, 1.8 V, 27 C) unless a
range is shown.

| Pin | Direction | Level | Load or drive |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | 73.5 uA in run mode at tt, 59.5 to 96.2 uA over the corners |
| VSS | ground | 0 V | |
| VREF | input | 1.2 V | draws 22.7 uA at tt (20.3 to 25.9 uA), benched through 100 ohm |
| EN | input | CMOS, VDD levels | high enables the bias and starts the calibration, benched from 50 ohm |
| CLK | input | CMOS, VDD levels, 1 MHz | benched through 50 ohm with 10 ns edges |
| D | analog, to the ISFET drain | held at VDREF, 0.900 V | feeds the ISFET's 10 uA, 2 pF of pin in the benches |
| S | analog, to the ISFET source | held at VSREF, 0.400 V | takes the ISFET's current, 2 pF of pin in the benches |
| REFE | analog output, to the reference electrode | 0.84 to 1.16 V over pH 4 to 10 | drives the electrode and the ISFET gate, 2 pF in the benches |
| VOUT | analog output | 0.83 V at pH 4, 0.68 V at pH 7, 0.52 V at pH 10 (25 C) | 2 pF in parallel with 1 Mohm |
| DONE | digital output | CMOS, VDD levels | high once the calibration has ended; low again, with a new calibration to follow, when EN or BIAS_OK falls |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | 0 to 65 C |
| VREF | 1.2 V, source resistance up to 100 ohm as benched, TC at most 28 ppm/C (below) |
| VREF noise, 0.1 to 10 Hz | at most 9.3 uV rms (3 uV/sqrt(Hz) if white), adding 10% to the output noise |
| VREF ripple, 0.1 Hz to 1 MHz | at most 20 uV peak to peak (29 uV at VOUT) |
| Clock | 1 MHz, VDD levels |
| EN | raised after VDD is in range, or tied to VDD |
| VREF at power-up | valid before VDD reaches 1.3 V |

The output follows VREF at 1.46 V/V, so the 22.7 uA VREF current in a 100 ohm source moves VOUT
by about 3.3 mV. This shift is included in every figure below. A VREF TC of 28 ppm/C keeps the
reference's share of the output drift at 0.05 mV/C, a quarter of the 0.2 mV/C residual TC.
The same gain carries the reference's noise and ripple to the output, where 1 mV on VREF reads
as 0.028 pH. The chain's own output noise from 0.1 to 10 Hz is at least 29.6 uV rms over the
corners (noise table below), so VREF noise adds 10% to it at 0.458 x 29.6 uV / 1.463 = 9.3 uV rms
in that band, which is 3 uV/sqrt(Hz) for white noise. Ripple passes with the same gain up to the
chain's bandwidth (0.75 to 1.05 MHz); 20 uV peak to peak on VREF gives 29 uV at VOUT, about the
output's own 0.1 to 10 Hz noise. When
EN is tied to VDD, the calibration ends at about VDD = 1.58 V on a 1.8 mV/us ramp, and the output
after the supply settles differs from that of an EN step by at most 0.73 mV (`make slow-ramp`,
in the Lugtec overview, "Records outside CI").

## Using it

After EN rises, bias_gen starts, BIAS_OK rises, and the SAR logic ties both summer inputs to VCM.
It then searches the 6-bit trim code against the comparator and releases the sensor. DONE rises,
and VOUT settles within 1 mV of its final value, 24 to 33 us after EN (cal_time, below). The code
is kept as long as EN and the supply stay up, so a powered sensor that warms up or cools down keeps
its power-up code. A supply dip that drops BIAS_OK starts a new calibration. The held-code drift figures below describe exactly that case.

The output falls with pH by the Nernst slope of 52 mV/pH x T/298 K. At pH 7 the pnp sensor's
-1.418 mV/C cancels the ISFET's +1.420 mV/C, and the drift left is 0.02 to 0.04 mV/C. At pH 4 and
10 the slope's own temperature term is not cancelled, so the output moves about +0.52 mV/C at pH 4
and -0.53 mV/C at pH 10 on transistors (held-code drift below). We expect the system to remove it
with a slope correction that knows the temperature. The chain model's own figure of this
uncorrected TC is 0.49 to 0.53 mV/C at pH 4 and 0.51 to 0.56 mV/C at pH 10 over the corners
(model_tc_ph4, model_tc_ph10 below).

For example, at pH 4 with the code held, VOUT reads 0.832 V at 25 C and 0.843 V at 45 C (tt).
Read as pH with the 25 C slope of 52.0 mV/pH, the 45 C reading is 3.80, and with the slope
corrected to 55.5 mV/pH for 45 C it is 4.00.

## Electrical characteristics

Every row of the specification and the project's own rows. Least and greatest are over the three
corners (tt; ss_cold, ss at 1.62 V and 0 C with resistors and capacitors high; ff_hot, ff at 1.98
V and 65 C, low) from the clean-clone CI run of commit 08a9951 (Lugtec overview, "Results").
Mismatch rows give the least and greatest over 20 fixed seeds at tt. Typical is tt from that run
(the worst tt value where a row reads several points), and for the mismatch rows `signoff sim
signoff/lugtec.toml offset cvcc_dc --corner tt --samples 0` on the same commit.

"Transistors" means all eight cells simulated from their extracted layouts (capacitance only,
couplings under 0.2 fF moved to ground at both ends), which is how every chain and block bench
holds them.

| Row | Limit | Least | Typical | Greatest | Unit | From |
|---|---|---|---|---|---|---|
| Sensitivity, pH 4 to 10 at 25 C (sensitivity) | 51.48 to 52.52 | 51.942 | 51.986 | 51.991 | mV/pH | transistors |
| Residual TC at pH 7, 0 to 65 C, typical (tc_typ) | at most 0.2 | | 0.0193 | | mV/C | transistors |
| Residual TC at pH 7, every corner (tc_corners) | at most 0.35 | 0.0193 | 0.0193 | 0.0376 | mV/C | transistors |
| Residual TC after extraction, stretch (tc_extracted_stretch) | at most 0.2 | 0.0193 | 0.0193 | 0.0376 | mV/C | transistors |
| Offset after calibration, 20 seeds (offset_cal) | -3 to 3 | -0.350 | 0.427 | 1.510 | mV | transistors |
| Offset before calibration, 20 seeds (offset_precal) | printed | -4.98 | -0.332 | 4.76 | mV | transistors |
| CVCC offset at pH 7, 20 seeds (cvcc_offset) | printed | -3.27 | -1.07 | 0.35 | mV | transistors |
| Comparator offset sigma, 20 seeds (comparator_sigma) | at most 1.0 | | 0.348 | | mV | transistors |
| Enable to done, VOUT within 1 mV (cal_time) | at most 40 | 24.2 | 25.3, 32.1 on a supply ramp | 33.2 | us | transistors |
| CVCC source loop phase margin, pH 4 to 10 (pm_src) | at least 55 | 70.1 | 72.5 | 73.1 | deg | transistors |
| CVCC gate loop phase margin, pH 4 to 10 (pm_gate) | at least 55 | 66.3 | 67.1 | 68.7 | deg | transistors |
| ISFET Vds, pH 4 to 10 (vds) | 0.495 to 0.505 | 0.49881 | 0.49892 | 0.49902 | V | transistors |
| Summer phase margin, codes 0, 32, 63, run and tie (pm_summer) | at least 55 | 58.1 | 63.9 | 74.9 | deg | transistors |
| Bias start-up to 1% (bias_start) | at most 10 | 1.14 | 7.51 | 8.79 | us | transistors |
| Whole chain slope at 25 C, typical (function_tt) | 51.48 to 52.52 | | 51.988 | | mV/pH | transistors and SAR logic |
| Whole chain slope at 25 C, every corner (function_corners) | 51.48 to 52.52 | 51.944 | 51.988 | 51.992 | mV/pH | transistors and SAR logic |
| Supply current after calibration (idd) | at most 250 | | 73.5 | | uA | transistors and SAR logic |
| Supply current, stretch (idd_stretch) | at most 125 | | 73.5 | | uA | transistors and SAR logic |
| Chain model against transistors, 9 points (model_err) | at most 2 | 0.0716 | 0.0845 | 0.0989 | mV | model and transistors |
| Uncorrected TC at pH 4 (model_tc_ph4) | printed | 0.48901 | 0.51652 | 0.53421 | mV/C | model |
| Uncorrected TC at pH 10 (model_tc_ph10) | printed | 0.51071 | 0.52961 | 0.55724 | mV/C | model |
| SAR bench failures, 142 cases (logic_bench) | 0 | | 0 | | count | logic and model |
| SAR reset test, unknown outputs (logic_reset) | 0 | | 0 | | count | logic |
| Flow routing and DRC violations (flow_violations) | 0 | | 0 | | count | logic |
| Flow setup slack, slow and fast, 5% derate (flow_setup_slack) | at least 0 | | 797.28 | | ns | logic |
| Flow hold slack, slow and fast, 5% derate (flow_hold_slack) | at least 0 | | 0.0989 | | ns | logic |
| BIAS_OK supply threshold, slow ramp (bias_ok_vdd) | 1.50 to 1.58 | 1.560 | 1.562 | 1.563 | V | transistors |
| ISFET Vds, 20 seeds (vds_mismatch) | 0.495 to 0.505 | 0.49672 | 0.49892 | 0.50036 | V | transistors |
| pnp emitter current over divider and load current (ie_rule) | at least 5 | 7.59 | 8.26 | 9.26 | x | transistors |
| BIAS_OK after a forced bias collapse (bias_ok_collapse) | at most 0.1 | 0.0046 | 0.0046 | 0.0048 | V | transistors |
| VOUT at pH 7 after each seed's calibration, less VOUT with no mismatch, 20 seeds (vout_spread_ph7) | printed | -1.35 | | 3.76 | mV | transistors and SAR logic |
| The summer's own run-mode share of it (summer_share_ph7) | printed | -7.60 | | 7.47 | mV | transistors and SAR logic |

The logic rows are measured once: the SAR bench and the reset test at no corner, and the flow
script at the standard cells' slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, where
setup is worst at slow and hold at fast. The model rows compare the chain model, fitted at each
corner from that corner's block benches, with the transistor chain at the trim code that one
calibrated start-up found there (32, 30 and 32).

## Further figures

These come from `make datasheet` on commit 568c3b6, which runs the datasheet benches
(benches/datasheet.toml) at the three corners:

    signoff sim benches/datasheet.toml ds_chain ds_ids ds_cvcc_loop ds_summer_loop \
        --corner tt,ss_cold,ff_hot --out build/signoff/datasheet -j 2

It took 8.9 min of wall time on two cores (14.6 min of CPU). That commit predates the drawn
front end: the two CVCC amplifiers and the comparator were schematics then, and these figures
have not been run again with their extraction or with the drawn bias_gen, ladder and trim DAC. ds_chain powers the whole chain up
at pH 7 at the corner's temperature, reads the trim code found, and then runs the chain in run
mode with that code held on its code lines for every other figure. The code lines follow VDD, as
the logic's outputs do. Every figure is from transistors.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Enable step to DONE, pH 7 | 23.5 | 24.5 | 23.5 | us |
| Trim code found | 31 | 30 | 31 | |
| Supply current, run mode after calibration | 73.5 | 59.5 | 96.2 | uA |
| VREF current, run mode after calibration | 22.7 | 20.3 | 25.9 | uA |
| ISFET bias current, pH 4, 7, 10 | 9.980, 9.980, 9.979 | 8.917, 8.916, 8.916 | 11.42, 11.42, 11.42 | uA |
| Output sensitivity to VREF, pH 7 (dVOUT/dVREF) | 1457 | 1463 | 1449 | mV/V |
| VREF TC for 0.05 mV/C of output drift | 28.6 | 28.5 | 28.8 | ppm/C |
| DC supply sensitivity, 1.62 to 1.98 V (dVOUT/dVDD) | 1.11 | 1.07 | 1.16 | mV/V |
| DC supply rejection, 1.62 to 1.98 V | 59.1 | 59.4 | 58.7 | dB |
| Slope pH 4 to 10 at 0 C, code held | 47.63 | 47.58 | 47.63 | mV/pH |
| Slope pH 4 to 10 at 25 C, code held | 51.99 | 51.94 | 51.99 | mV/pH |
| Slope pH 4 to 10 at 65 C, code held | 58.96 | 58.92 | 58.97 | mV/pH |
| Drift at pH 4, 0 to 65 C, code held (end points) | +0.516 | +0.535 | +0.489 | mV/C |
| Drift at pH 7, 0 to 65 C, code held (box) | 0.0195 | 0.0221 | 0.0378 | mV/C |
| Drift at pH 10, 0 to 65 C, code held (end points) | -0.530 | -0.511 | -0.557 | mV/C |
| Output -3 dB bandwidth from the pH input | 887 | 754 | 1047 | kHz |
| Output noise, 0.1 to 10 Hz | 30.2 | 29.6 | 30.9 | uV rms |
| Output noise, 0.1 to 10 Hz, in pH | 0.58 | 0.62 | 0.52 | mpH rms |
| Output noise, 0.1 Hz to the bandwidth | 229 | 209 | 253 | uV rms |
| Output noise, 0.1 Hz to the bandwidth, in pH | 4.4 | 4.4 | 4.3 | mpH rms |
| CVCC source loop phase margin and crossover, pH 7 | 74.2, 1.36 | 73.9, 1.00 | 71.4, 1.99 | deg, MHz |
| CVCC gate loop phase margin and crossover, pH 7 | 67.2, 0.42 | 67.9, 0.38 | 66.4, 0.48 | deg, MHz |
| Summer phase margin and crossover, code 32, run | 70.6, 1.22 | 74.2, 0.98 | 66.4, 1.55 | deg, MHz |
| Summer phase margin and crossover, code 32, TIE high | 64.9, 1.15 | 69.6, 0.92 | 59.3, 1.48 | deg, MHz |

The noise is an estimate from `.noise` on the chain in run mode at pH 7, since ngspice has no
periodic noise analysis and the chain is static once the code is held. The pH figures divide by
the small-signal slope at the corner's temperature (52.3, 47.6 and 59.0 mV/pH). In the 0.1 to
10 Hz band 99.4% of the noise power is the transistors' flicker noise, led by the summer's input
pair. The res_high_po resistors make thermal noise in `.noise` (0.03% of that band's power in the
chain), and one 50 kohm Rf unit alone reads exactly sqrt(4kTR) at 1 kHz at every corner. The ISFET
bench model adds only its electrode's thermal noise (0.03%). A real ISFET and electrode add their
own flicker noise, which the bench model does not carry. The noise deck keeps ngspice's default
solver, because KLU breaks `.noise`.

## Drawn cells

Every cell of the readout core is drawn and simulated from its extraction in every chain bench,
with the couplings under 0.2 fF moved to ground at both ends. No route between the cells is drawn
yet.

| Cell | Area | Row on the cell alone | Run |
|---|---|---|---|
| pnp_core | 9,840 um2 | V_T slope, 0 to 65 C | `signoff run signoff/pnp_core.toml` |
| summer | 21,340 um2 | loop phase margin, codes 0, 32, 63, run and tie | `signoff run signoff/summer.toml` |
| cvcc_src_amp | 8,072 um2 | follower phase margin into an ISFET-like fixture | `signoff run signoff/cvcc_src_amp.toml` |
| cvcc_gate_amp | 15,151 um2 | gate loop phase margin at pH 4, 7 and 10 | `signoff run signoff/cvcc_gate_amp.toml` |
| comparator | 14,191 um2 | decisions on +-1 mV at 0.750 V | `signoff run signoff/comparator.toml` |
| bias_gen | 37,711 um2 | start-up on a 10 us supply ramp | `signoff run signoff/bias_gen.toml` |
| ref_ladder | 8,315 um2 | (VDREF - VSREF)/VREF with its loads | `signoff run signoff/ref_ladder.toml` |
| trim_dac | 14,292 um2 | loaded steps over 64 codes | `signoff run signoff/trim_dac.toml` |

The areas and rows come from the clean-clone CI run of commit 08a9951 (Lugtec overview, "Drawn
cells"). Every port is a metal3 pin on the cell's boundary. The eight cells add up to 128,912 um2
before any routing between them.

![pnp_core layout](pnp_core_layout.png)

![summer layout](summer_layout.png)

![cvcc_src_amp layout](cvcc_src_amp_layout.png)

![cvcc_gate_amp layout](cvcc_gate_amp_layout.png)

![comparator layout](comparator_layout.png)

![bias_gen layout](bias_gen_layout.png)

![ref_ladder layout](ref_ladder_layout.png)

![trim_dac layout](trim_dac_layout.png)

The layout pictures are made by `make layout-pictures`.

## Plots

Every plot below is drawn by scripts/datasheet_plots.py from the tables of the `make datasheet`
run above (commit 568c3b6). The output, drift and calibration plots are at tt, and the loop plots
show every corner. The plot script needs matplotlib.

Output against pH at 0, 25 and 65 C with the code held (tt):

![Output against pH](ds_vout_ph.png)

Output drift against temperature at pH 4, 7 and 10 with the code held, relative to 25 C (tt), with
the chain model's curves from `make model-records` on commit 1d5688a (code 31, 1 C steps) drawn
dashed beside them (`python3 scripts/datasheet_plots.py build/signoff/datasheet doc --model-drift
build/records/model_drift.csv`). The model's uncorrected box TC there is 0.5145 mV/C at pH 4 and
0.5316 mV/C at pH 10.

![Output drift](ds_drift.png)

Power-up calibration at pH 7, with EN rising at 2 us (tt):

![Calibration](ds_calibration.png)

Loop gain and phase of the CVCC source loop, the CVCC gate loop and the summer, at every corner:

![CVCC source loop](ds_loop_cvcc_src.png)

![CVCC gate loop](ds_loop_cvcc_gate.png)

![Summer loop](ds_loop_summer.png)
