# Lugtec

Lugtec is an ISFET pH readout IP in SKY130 for a field soil and water sensor chip. A
constant-voltage constant-current (CVCC) loop holds the ISFET at Vds = 0.5 V and Ids = 10 uA, so
its gate (the reference electrode, REFE) moves +52 mV/pH x T/298 K and +1.420 mV/C at pH 7. A
vertical pnp sensor scaled by R1/R2 gives -1.418 mV/C, and an inverting summer adds the two with
unity gain, so the output's temperature drift cancels at pH 7. At every power-up a SAR search
nulls the summer's offset with a 6-bit trim. The chain runs from 1.62 to 1.98 V and 0 to 65 C,
on nfet_01v8, pfet_01v8, pnp_05v5, res_high_po and cap_mim_m3_1, with the ISFET as a Verilog-A
bench model and the SAR logic in SystemVerilog, simulated in ngspice through d_cosim and
Verilator.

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

VOUT = (3 + 2k) VCM - V_G - V_T - k (VTRIM + VTC) with k = 1/4, about 0.67 V at pH 7. The output
falls with pH, so every slope is given as (VOUT at pH 4 - VOUT at pH 10)/6 and a right chain
reads +52 mV/pH.

## Results

All figures come from the schematic (transistor-level netlists with junction areas and 20 fF of
estimated wiring a net), from the `signoff run signoff/lugtec.toml` that `.ci/run` made in a clean
clone of commit 4bd24c5, over the three corners (tt 1.8 V 27 C; ss_cold ss 1.62 V 0 C, resistors and
capacitors high; ff_hot ff 1.98 V 65 C, low). Mismatch rows take 20 fixed seeds at tt. Nothing here
is extracted from a layout yet.

| Row | Limit | Worst (where) | Range over corners |
|---|---|---|---|
| Sensitivity, pH 4 to 10 at 25 C (sens) | 51.48 to 52.52 mV/pH | 51.943 (ss_cold) | 51.943 to 51.991 |
| Residual TC at pH 7, 0 to 65 C, typical (tc) | 0.2 mV/C | 0.0201 (tt) | |
| Residual TC at pH 7, every corner (tc) | 0.35 mV/C | 0.0379 (ff_hot) | 0.0201 to 0.0379 |
| Offset after calibration, 20 seeds (offset) | +-3 mV | 1.320 (seed 3) | -0.560 to 1.320 |
| Offset before calibration, 20 seeds (offset, printed) | | -3.61 (seed 1) | -3.61 to 4.65 |
| CVCC offset, 20 seeds (cvcc_dc, printed) | | | -4.52 to 4.00 mV |
| Comparator offset sigma, 20 seeds (comparator) | 1.0 mV | 0.338 | |
| Enable to done, VOUT within 1 mV (startup) | 40 us | 32.5 (ss_cold, supply ramp) | 24.3 to 32.5 |
| CVCC source loop phase margin, pH 4, 7, 10 (cvcc_loop) | 55 deg | 80.6 (ff_hot) | 80.6 to 82.6 |
| CVCC gate loop phase margin, pH 4, 7, 10 (cvcc_loop) | 55 deg | 68.7 (ff_hot) | 68.7 to 73.1 |
| ISFET Vds, pH 4 to 10 (cvcc_dc) | 0.495 to 0.505 V | 0.49889 (ff_hot) | 0.49889 to 0.49925 |
| Summer phase margin, codes 0, 32, 63, run and tie (summer_loop) | 55 deg | 64.1 (ff_hot) | 64.1 to 78.4 |
| Bias start-up to 1% (bias_start) | 10 us | 8.37 (ss_cold, supply ramp) | 1.04 to 8.37 |
| Whole chain slope at 25 C, typical (function) | 51.48 to 52.52 mV/pH | 51.987 (tt) | |
| Whole chain slope at 25 C, every corner (function) | 51.48 to 52.52 mV/pH | 51.945 (ss_cold) | 51.945 to 51.992 |
| Supply current after calibration, tt (idd) | 250 uA (stretch 125) | 73.3 | |
| BIAS_OK supply threshold, slow ramp (bias_start, own row) | 1.50 to 1.58 V | 1.549 (ss_cold) | 1.548 to 1.549 |
| Chain model against transistors (model) | 2 mV | not built yet | |
| SAR bench, reset test and flow | 0 failures, 0 unknowns, 0 violations, slack >= 0 | not built yet | |

With en tied high through a slow supply ramp (1.8 mV/us from 1.40 V, `make slow-ramp` on the
circuits of commit 4bd24c5, kept out of CI for its CPU time), calibration ends at VDD 1.58 V at
every corner, and VOUT after the supply settles differs from the result of an en step by +0.730,
-0.014 and +0.729 mV at tt, ss_cold and ff_hot (project row slow_ramp_vout, at most 1 mV either
way). At tt and ff_hot the ramp keeps code 30 where an en step at the final supply finds 31; the
same bench's en step with VDD held at 1.58 V finds 30 at every corner, so the search at the ramp's
done point is sound and the difference is the chain's null moving with the supply across one code
boundary (one trim step is about 0.73 mV at VOUT). The datasheet condition stands all the same: en
should rise after VDD is in range, and VREF must be valid before VDD reaches 1.3 V.

VREF draws 22.8 uA at tt besides the supply current (idd bench, same run). The trim codes found over
0 to 65 C were 31 at tt and ff_hot and 30 at ss_cold. The ISFET model's temperature term is tc_vth =
1.0509 mV/K, set once so that the transistor CVCC's V_G moves +1.420 mV/C at pH 7 at tt (`signoff
sim signoff/lugtec.toml cvcc_dc --corner tt --samples 0`, Ids 9.99 uA).

### CPU time

Each bench once at tt with no mismatch, one after another (`make cpu-times` on commit 4bd24c5, user
plus system time of the sign-off command and its ngspice runs, each ngspice on one thread). A
whole-chain transient with calibration (function) takes under 60 s. The sign-off run itself repeats
these at three corners and 20 mismatch seeds where a row asks for them, several runs at once. In a
clean clone on 8 cores, `.ci/run` took 4.6 min of wall time, of which the specification check took
246 s.

| Bench | CPU (s) | Simulations |
|---|---|---|
| cvcc_dc | 11.5 | 1 |
| cvcc_loop | 2.8 | 1 |
| summer_loop | 8.2 | 1 |
| comparator | 12.6 | 1 |
| bias_start | 28.5 | 1 |
| pnp_dc | 2.8 | 1 |
| sens | 8.5 | 1 |
| offset | 19.2 | 1 |
| function | 28.0 | 1 |
| startup | 41.8 | 2 transients |
| idd | 25.6 | 1 |
| tc | 142.4 | 6 transients |


## Running it

The kit is taken from `$PDK_ROOT` and the tools from the machine (ngspice 45 with d_cosim, OpenVAF,
Verilator). The project also needs `signoff`, the sign-off command, which judges every row of the
specification; only a run whose last line reads SIGNOFF PASS is signed off. `.ci/run` installs the
rest, builds everything and runs all of the below.

The whole chain at typical, printing the output against pH (function) and against temperature
after calibration (tc):

    make chain

The tests (measurements, and the SAR logic in ngspice against a comparator model):

    make test

`make signoff` runs the whole sign-off. Rows not met and parts not built yet are listed in
`signoff/pending`, with their reasons.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block |
| levels | readout_core and lugtec_top, the ISFET site and the SAR link, included by the benches |
| models | the ISFET bench model (Verilog-A) |
| rtl | sar_cal and its d_cosim wrapper |
| benches | ngspice decks, the command benches and the measurement code |
| scripts | the gm/ID sweep (`make gmid` writes build/gmid) |
| signoff | the configuration, the locked limits and the pending list |
| doc | the design review table and the design notes |
| tests | tests, their cases and the planted faults |
