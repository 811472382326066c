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

The figures below come from the `signoff run` of each configuration that `.ci/run` made in a clean
clone of commit 08a9951, over the three corners (tt 1.8 V 27 C; ss_cold ss 1.62 V 0 C, resistors
and capacitors high; ff_hot ff 1.98 V 65 C, low). All eight cells of the chain are simulated from
their extracted layouts (capacitance only, couplings under 0.2 fF moved to ground at both ends) in
every bench. No route between the cells is drawn yet, so the nets between two cells carry the
wiring extracted inside them, and the nets that leave the core (VREF, D, S, REFE, CMP and
BIAS_OK) carry 20 fF of estimated wiring. Mismatch rows take 20 fixed seeds at tt.

| Row | Limit | Worst (where) | Range over corners |
|---|---|---|---|
| Sensitivity, pH 4 to 10 at 25 C (sens) | 51.48 to 52.52 mV/pH | 51.942 (ss_cold) | 51.942 to 51.991 |
| Residual TC at pH 7, 0 to 65 C, typical (tc) | 0.2 mV/C | 0.0193 (tt) | |
| Residual TC at pH 7, every corner (tc) | 0.35 mV/C | 0.0376 (ff_hot) | 0.0193 to 0.0376 |
| Residual TC after extraction, stretch (tc) | 0.2 mV/C | 0.0376 (ff_hot) | 0.0193 to 0.0376 |
| Residual TC with the 26 C code held (tc, printed) | | 0.0377 (ff_hot) | 0.0194 to 0.0377 |
| Offset after calibration, 20 seeds (offset) | +-3 mV | 1.510 (seed 17) | -0.350 to 1.510 |
| Offset before calibration, 20 seeds (offset, printed) | | -4.98 | -4.98 to 4.76 |
| CVCC offset, 20 seeds (cvcc_dc, printed) | | -3.27 | -3.27 to 0.35 mV |
| Comparator offset sigma, 20 seeds (comparator) | 1.0 mV | 0.348 | |
| Enable to done, VOUT within 1 mV (startup) | 40 us | 33.2 (ss_cold, supply ramp) | 24.2 to 33.2 |
| CVCC source loop phase margin, pH 4, 7, 10 (cvcc_loop) | 55 deg | 70.1 (ff_hot) | 70.1 to 73.1 |
| CVCC gate loop phase margin, pH 4, 7, 10 (cvcc_loop) | 55 deg | 66.3 (ff_hot) | 66.3 to 68.7 |
| ISFET Vds, pH 4 to 10 (cvcc_dc) | 0.495 to 0.505 V | 0.49881 (ff_hot) | 0.49881 to 0.49902 |
| Summer phase margin, codes 0, 32, 63, run and tie (summer_loop) | 55 deg | 58.1 (ff_hot) | 58.1 to 74.9 |
| Bias start-up to 1% (bias_start) | 10 us | 8.79 (ss_cold) | 1.14 to 8.79 |
| Whole chain slope at 25 C, typical (function) | 51.48 to 52.52 mV/pH | 51.988 (tt) | |
| Whole chain slope at 25 C, every corner (function) | 51.48 to 52.52 mV/pH | 51.944 (ss_cold) | 51.944 to 51.992 |
| Supply current after calibration, tt (idd) | 250 uA (stretch 125) | 73.5 | |
| ISFET Vds on 20 seeds (cvcc_dc, own row) | 0.495 to 0.505 V | 0.49672 (seed 5) | 0.49672 to 0.50036 |
| BIAS_OK supply threshold, slow ramp (bias_monitor, own row) | 1.50 to 1.58 V | 1.563 (ss_cold) | 1.560 to 1.563 |
| BIAS_OK in a forced collapse of the bias (bias_start, own row) | 0.1 V | 0.0048 (ss_cold) | 0.0046 to 0.0048 |
| pnp emitter current over divider and load current (pnp_dc, own row) | at least 5 | 7.59 (ss_cold) | 7.59 to 9.26 |
| VOUT at pH 7 after each seed's calibration, less VOUT with no mismatch, 20 seeds (vout_spread, own row, printed) | | +3.76 | -1.35 to +3.76 mV |
| The summer's own run-mode share of it (vout_spread, own row, printed) | | -7.60 | -7.60 to +7.47 mV |
| Chain model against transistors, 9 points (model) | 2 mV | 0.0989 (ss_cold, pH 10, 65 C) | 0.0716 to 0.0989 |
| Uncorrected TC at pH 4, chain model (model, printed) | | 0.53421 (ss_cold) | 0.48901 to 0.53421 mV/C |
| Uncorrected TC at pH 10, chain model (model, printed) | | 0.55724 (ff_hot) | 0.51071 to 0.55724 mV/C |
| SAR logic against the chain model, 142 cases (sar_bench) | 0 failures | 0 | |
| SAR outputs unknown after reset, Icarus (sar_reset) | 0 | 0 | |
| SAR logic on the stock sky130hd flow, routing and DRC (flow) | 0 violations | 0 | |
| SAR setup slack, slow and fast Liberty, 5% derate (flow) | 0 ns | 797.28 (slow) | |
| SAR hold slack, slow and fast Liberty, 5% derate (flow) | 0 ns | 0.099 (fast) | |

The five SAR rows are logic rows, measured once. The same run caught the four planted faults: a
tenth of the gate amplifier's Miller capacitor in its schematic and its layout alike (pm_gate,
-38.2 deg at ff_hot), the summer's VTC pin on the VDREF tap (model_err, 48.8 to 49.6 mV), one
divider unit of the drawn pnp_core wired into R1 (LVS), and each trial's bit kept on the inverted
comparator answer (sar_bench, 141 failures).

The CVCC offset spread is -3.27 to +0.35 mV over the 20 seeds (sigma 1.18 mV, mean -1.05 mV);
about 0.95 mV of the mean is the drop of VREF's 22.7 uA in the bench's 100 ohm source. A spread
inside +-2.5 mV was the aim and is not met; it stays in `signoff/pending` with the sizings tried
(Design notes, "CVCC offset spread with the real neighbours"). The output spread at pH 7 (the
vout_spread rows) is the chain's whole run-mode error after calibration: the summer's gain
mismatch and the CVCC offset, which the offset rows, holding the summer's inputs at VCM, do not
see. The summer's own share runs wider than the whole because it holds the summer's input offset,
which each seed's calibration cancels through VTRIM, and VTRIM, measured at the seed, sits on the
ideal side: over the 20 seeds the share follows the VTRIM shift (-30.3 to +24.3 mV), and the
seeds with the widest shares (5, 14, 17 and 6) have the largest shifts. The per-seed figures
differ from the last stage's because the mismatch draws follow the order of the devices in the
extracted netlists (Design notes, "Fixed seeds fix the silicon only for an unchanged netlist").
The block benches take their bias from bias_gen and are loaded by their real neighbours, so these
figures include the chain's own loading of the reference ladder. With bias_gen drawn, BIAS_OK's
supply threshold rises by 12 to 14 mV to 1.560 to 1.563 V, inside its 1.50 to 1.58 V window.

### Drawn cells

All eight cells of readout_core are laid out by short Magic scripts on one layout library
(layout/lib.tcl: paint and via helpers, the kit's device generators, via stacks and guard rings
through the kit's own procedures, rows of single-finger devices with channel routing, resistor
arrays, boundary pins and supply straps), run by `make layout`. Every port is a metal3 pin whose
outer side lies on the cell's boundary. Each cell passes the kit's KLayout deck and Magic's rules
with no error, matches its schematic in netgen, and is simulated from its extraction
(capacitance only) in its own configuration, with one row on the cell alone fed by kit-device
fixtures at the values that bias_gen and the cell's neighbours give at each corner.

| Cell | Area | Row on the extracted cell alone (bench) | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pnp_core | 9,840 um2 | V_T slope, -1.418 +- 0.10 mV/C (pnp_core_vt) | -1.4126 | -1.4124 | -1.4120 |
| summer | 21,340 um2 | loop phase margin, codes 0, 32, 63, run and tie, 55 deg (summer_alone) | 65.6 to 69.2 | 69.8 to 73.0 | 60.8 to 64.7 |
| cvcc_src_amp | 8,072 um2 | follower phase margin into an ISFET-like fixture at 10 uA -12%, nominal and +17%, 55 deg (cvcc_src_amp_alone) | 74.4 to 75.8 | 78.2 to 79.3 | 68.8 to 70.5 |
| cvcc_gate_amp | 15,151 um2 | gate loop phase margin in its fixture at pH 4, 7 and 10, 55 deg (cvcc_gate_amp_alone) | 69.4 to 70.4 | 68.9 to 70.1 | 69.8 to 70.6 |
| comparator | 14,191 um2 | wrong decisions, 16 at +-1 mV about 0.750 V, 0 (comparator_alone) | 0 | 0 | 0 |
| bias_gen | 37,711 um2 | IB_SRC within 1% after a 10 us supply ramp with EN on the supply, 10 us (bias_gen_alone) | 7.88 | 8.86 | 6.76 |
| ref_ladder | 8,315 um2 | (VDREF - VSREF)/VREF with Rtc on VTC and 10 uA from D, 5/12 +- 0.1% (ref_ladder_alone) | 0.416681 | 0.416682 | 0.416681 |
| trim_dac | 14,292 um2 | loaded VTRIM steps over the mean, 0.5 to 1.5, monotonic, into Rtrim (trim_dac_alone) | 0.968 to 1.040 | 0.969 to 1.040 | 0.969 to 1.039 |

The areas are bounding boxes and the rows come from each cell's configuration in the clean-clone
CI run of commit 08a9951. The trim DAC's mean step referred to VOUT is 0.745, 0.747 and 0.745 mV
at tt, ss_cold and ff_hot.

pnp_core holds the four pnp in the middle of a 4 x 4 array whose outer ring is shorted dummies,
beside the row of 62 divider units with R1's 12 units spread through R2's 50 and a dummy at each
end. Every ring line of the pnp array is strapped in metal1 both ways, and the array is centred on
the row, so no empty rectangle is larger than about 5% of the cell (doc/pnp_core_layout.png).

The summer has its input pair and loads in ABBA rows with dummies and the five changeover and Rf
switches side by side, each group in its own guard ring. Every gain, tie, trim and TC string is
made of one 50 k unit (Rt of its 48.4 k unit) in a single array of 101 units: each string is
spread evenly over the left half and the right half mirrors it about the middle unit, so every
string's centroid is the array's centre. The units are counted from the right, which puts the
switch-side ends and both ends at the summing node beside the switch row, so the summing node
carries 34.4 fF of extracted wiring against 27.6 fF before (doc/summer_layout.png). The phase-lead
capacitor is now 7.0 um (design notes, "Summer margin after the one-array redraw"). The summer's
outline and pins are fixed for the readout core macro.

The source amplifier's input pair is 16 fingers of 12/1 a side, drawn as a cross-coupled quad
(ABBA over BAAB, with a tap column in the middle of each row) with dummies, in its own n-well
tied to the tail; its mirror is interdigitated between a dummy at each end, and Cc is four 17 um
MIM units (doc/cvcc_src_amp_layout.png). The gate amplifier's pair is four 4/8 fingers a side in
a quad with dummies, its mirror interleaved between dummies, and Cc twenty 17.22 um MIM units
(doc/cvcc_gate_amp_layout.png). The comparator's preamp pair is four 20/2.5 fingers a side in a
quad, its load strings ten 36 um units each, interdigitated and numbered as mirror images, and
the latch, its inverters and their wiring mirror-symmetric about one axis; each latch device is
two half-width fingers of opposite orientation. INP and INN run beside the preamp outputs behind
VSS shield columns, 0.29 fF from the clock against 2.6 fF before (doc/comparator_layout.png).

bias_gen has the 1:8 pair as a common-centroid 3 x 3 with the unit in the middle and dummies
around it, the 24 VP-gated pmos units interdigitated over three rows, the 1.41 um RS, RC and RX
units in one array with end dummies, and the 0.35 um strings of the start-up, detector and
supply monitor in arrays of their own. Grounded shields run between the loop nodes, VP runs between
nets that follow VDD over the n-well, and a 2.5 um MIM (XCRAMP) from VDD to the cascode node X
cancels the current that VP's capacitance to still nets draws on a supply ramp (design notes, "Bias start-up on
a ramp and the drawn VP line"). BIAS_OK leaves on the east side, every other port on the south
(doc/bias_gen_layout.png). The ladder has its 24 units and RD's six interleaved in one row of the
2.85 um unit with a dummy at each end, and RC as nine of the summer's 50 k units beside them
(doc/ref_ladder_layout.png). The trim DAC has its 63 step units in one row with dummies, the
legs as long units across the top, the nmos tree in two rows under the string and the bit
inverters in a digital row with columns of their own (doc/trim_dac_layout.png).

In the chain each cell is simulated from its extraction with the couplings under 0.2 fF moved to
ground at both ends (`make extracted`), which keeps every net's capacitance and holds the chain's
CPU time near that of the last stage (design notes, "Chain CPU with every cell extracted"). No
route between the cells is drawn yet, so a net between two cells carries only the wiring extracted
inside them, and the nets that leave the core for the ISFET site, the reference and the logic keep
their estimated 20 fF. The layout fault (one divider unit wired into R1 instead of R2) is caught
by LVS, and the gate amplifier's fault keeps 2 of its 20 Miller units in the schematic and the
layout script alike, so that LVS matches and pm_gate fails.

### Chain model

models/lugtec_chain.va is the analog chain as its equations, for OpenVAF. V_G is a quadratic in
temperature plus the Nernst term 52 mV/pH x T/298 K and a share of any VREF change, held between
the CVCC's own limits. V_T is a quadratic in temperature. The summer gives VOUT = VCM + sum of
gain x (VCM - input) over REFE, VT, VTRIM and VTC plus its offset, and in tie the two sensor paths
come from VCM and add nothing. The trim level is a quadratic in the code with a small drift, and
the output stays inside the output stage's range. A continuous comparator against VCM drives the
logic's bench.

The model bench (`benches/model.py`) fits these parameters at its corner from three block decks
that place the cells themselves: the CVCC with the ISFET, pnp_core and the summer as its load
(V_G and V_T at pH 4, 7 and 10 from 0 to 65 C, a wide pH sweep for the CVCC's span, a VREF step);
the summer with its trim DAC, the ladder and bias_gen, its inputs driven behind their source
resistances (path gains, offset and its drift, the trim level at 16 codes, the output range); and
one calibrated start-up of the whole chain for the trim code. It then holds that code in the
transistor chain (readout_core) and in the model at pH 4, 7 and 10 at 0, 25 and 65 C and prints the
largest difference as err_mv, with the model's uncorrected box TC at pH 4 and 10 and every fitted
parameter. The planted fault wires the summer's VTC pin to the VDREF tap in readout_core, a slip
that none of the block decks can see; at tt it moves err_mv from 0.18 to 49.0 mV with the code
stuck at 63 (model bench on a patched copy, commit 7db9811).

### SAR logic

sar_cal is simulated in ngspice through d_cosim and Verilator against the Verilog-A chain model at
its default parameters, which are the model bench's fit at tt. The bench drives a 1 MHz clock, en and bias_ok through adc bridges (mid-supply
threshold, 2 ns delay) and the logic drives tie, cmp_en and the six code lines through dac bridges
(5 ns edges). d_cosim keeps one copy of the logic per process, so each case is an ngspice run of its
own, two at a time. The bench compiles the chain model and the logic into its own run folder from
the tree that it runs in, so a planted fault in rtl/sar_cal.sv reaches it.

| Cases | Count | Checked against |
|---|---|---|
| vos_sum 0.3 mV either side of each of the 63 code boundaries | 126 | the last code whose tie output is above VCM |
| vos_sum at zero, at +1 mV (code 33) and half a code inside each end of the trim range | 4 | the same |
| vos_sum 30, 50 and 100 mV beyond each end | 6 | code 0 below the range, 63 above it |
| en before bias_ok, en after bias_ok, en tied high from time 0 | 3 | code and timing |
| bias_ok dropped in the fourth trial and raised again | 1 | reset state while low, then a whole new search |
| en dropped in the second trial, and en dropped in the settling cycles and raised again | 2 | the same |

The expected code comes from the model's own operating point in tie at each of the 64 codes, at the
case's vos_sum. With the model's defaults (the model bench's fit at tt) the trim range covers vos_sum from -24.68 to +22.46 mV, at 0.75 mV a code (`make calibration-record` on 1d5688a). Every search
is checked on each rising clock edge after the later of en and bias_ok:

| Edges after release | tie, cmp_en | done | code |
|---|---|---|---|
| 1 and 2 (synchroniser) | 0 | 0 | 32 |
| 3 to 10 (settling) | 1 | 0 | 32 |
| 11 to 22 (six trials) | 1 | 0 | trial codes |
| 23 on | 0 | 1 | the expected code, held to the end |

The bench prints `failures` and `cases` and names each failing case on a line of its own. The planted
fault (each bit kept on the inverted comparator answer) fails 141 of the 142 cases. The reset test
starts sar_cal in Icarus with every flop unknown, en high and bias_ok low, and counts the unknown or
floating output bits 5 cycles into the low bias_ok and 5 cycles after it rises.

The flow script (`python3 benches/flow.py`, settings in flow/) takes sar_cal through the kit's
OpenROAD-flow-scripts for sky130hd with the slang front end, on an 80 x 80 um die, with the slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty as its two corners, a 0.1 ns hold margin,
timing repair after the clock tree and a 5% derate. It then times the final netlist and SPEF in
OpenSTA with each corner's Liberty loaded alone. The flow, its KLayout DRC and both timing runs took
79 to 86 s of wall time on two cores. Setup has almost the whole 1 us period to spare, and hold is set by
the repair margin.

### Records outside CI

These runs take minutes of CPU each, so they are make targets whose results are recorded here.
Each names its commit, and every one of those commits predates the drawn CVCC amplifiers,
comparator, bias_gen, ladder and trim DAC, which were schematics in these records; they have not
been run again since.

- `make tc-mismatch` (5 fixed seeds at tt, commit 80bcd86): residual TC 0.0116 to 0.0243 mV/C
  calibrated at each temperature, and 0.0182 to 0.0222 mV/C with the 26 C code held.
- `make crossings` (commit 80bcd86): each block's shortest bench, startup and tc at the four
  crossings of the ranges meet every row (Crossings of the operating ranges, in doc). The worst residual TC there is
  0.058 mV/C, with slow devices against low resistors at 1.62 V and 0 C.
- `make slow-ramp` (en tied high through a 1.8 mV/us supply ramp, commit 80bcd86): calibration ends at
  VDD 1.58 V at every corner, and VOUT after the supply settles differs from the result of an en
  step by +0.730, -0.014 and +0.729 mV at tt, ss_cold and ff_hot (project row slow_ramp_vout, at
  most 1 mV either way). At tt and ff_hot the ramp keeps code 30 where an en step at the final
  supply finds 31; the same bench's en step with VDD held at 1.58 V finds 30 at every
  corner, so the search at the ramp's done point is sound and the difference is the chain's null
  moving with the supply. The datasheet condition stands: en should rise after VDD is in range,
  and VREF must be valid before VDD reaches 1.3 V.
- `make datasheet` (commit 568c3b6, 8.9 min of wall time on two cores): the datasheet's own
  figures at the three corners (VREF and supply sensitivity, ISFET current, run-mode currents,
  output against pH and temperature with the code held, noise estimated from `.noise`, loop
  curves), then its plots. The figures and plots are in the Lugtec datasheet. The plot
  script needs matplotlib.

- `make model-records` (commit 1d5688a, tt, code 31 held): the model over the pH range that
  the CVCC holds, which runs from pH -11.86 to 22.10 at 25 C (-12.84 to 24.24 at 0 C, -10.59 to
  19.36 at 65 C). The built gate amplifier swings from about 0.02 to 1.78 V, so the output stage's
  own range ends the span. One transistor point beyond each end at 25 C agrees with the model within
  0.83 mV (pH -12.86) and 0.10 mV (pH 23.10). From 0 to 65 C in 1 C steps, the box TC is 0.5145,
  0.0217 and 0.5316 mV/C at pH 4, 7 and 10, the slope runs from 47.626 to 58.959 mV/pH (51.985 at
  25 C), and pH 7 sits at most 0.001 mV off the line through pH 4 and 10. The table is written to
  build/model_records.md and the drift curves to build/records/model_drift.csv.
- `make calibration-record` (commit 1d5688a, about 2 min of wall time with two runs at a time): the SAR
  in d_cosim against the chain model, with its defaults from the model bench's fit at tt, over 1000
  draws (seed 20261) of vos_sum (sigma 3 mV) and vos_cmp (sigma 0.44 mV). The trim range covers
  vos_sum from -24.68 to +22.46 mV. The residual output offset after calibration, VOUT - VCM in tie
  at the final code, has a mean of +0.364 mV, a sigma of 0.495 mV and a worst of +1.809 mV. No draw
  is outside +-3 mV or outside the trim range. 37 draws end one code away from the DC table's
  answer, each within 0.09 mV of the comparator's threshold (Design notes, "SAR decisions close to
  a code boundary").

VREF draws 22.7 uA at tt besides the supply current (idd bench). The trim codes found at 26 C
were 32 at tt, 30 at ss_cold and 32 at ff_hot in the tc bench of the 08a9951 CI run (31 at tt
before the summer's trim strings moved to the 50 k unit). The ISFET model's temperature term is tc_vth =
1.0509 mV/K, set once so that the transistor CVCC's V_G moved +1.420 mV/C at pH 7 at tt; with the
chain's own neighbours in place the same bench now reads +1.419 mV/C with every cell drawn
(`signoff sim signoff/lugtec.toml cvcc_dc --corner tt --samples 0` on the code of 08a9951), and the
term was not set again.

### CPU time

In a clean clone of 08a9951 on 8 cores, `.ci/run` took 29.3 min of wall time (1,759 s) and
9,964 CPU-seconds (user plus system time of every process it ran, which it prints last). The
chain's specification check took 1,189 s of wall time, its three faults 504 s, and the eight cell
configurations ran beside it. With every cell of the chain drawn and extracted, one chain run
costs about 1.3 times what it did with schematic neighbours even after the small couplings are
moved to ground (design notes, "Chain CPU with every cell extracted"), so CI is over the 7,500
CPU-second aim of this stage; `signoff/pending` holds that aim with the benches that set it. On a
2-core machine the same 9,964 CPU-seconds would take about 83 min of the 120 that CI allows (an
estimate from the CPU time, not a run). The run before it, on d5676ba with the model bench's
longer operating points, took 37.7 min and 11,945 CPU-seconds, and printed every other figure the
same. The last clean-clone CI, on 0a1b855 (layout library and configuration tidied with the same
geometry and netlists), printed every figure as on 08a9951 and took 30.8 min and 10,209
CPU-seconds, so the wall time sits at the 30 min aim from run to run.

The summed run time of each bench below is the wall time of each of its simulations, from its
command line to the end of its log, added over corners and seeds (`scripts/run_times.py`, which
CI prints after the sign-off). The chain's runs shared the 8 cores with the cell configurations
and with the model, tc, startup and vout_spread benches' own two runs at a time, so a run's wall
time is somewhat above its CPU time.

| Bench | Runs | Summed run time (s) |
|---|---|---|
| vout_spread | 20 | 1,733 |
| model | 3 | 1,571 |
| comparator | 20 | 1,254 |
| offset | 20 | 1,200 |
| tc | 3 | 864 |
| cvcc_dc | 23 | 552 |
| bias_start | 3 | 331 |
| startup | 3 | 211 |
| function | 3 | 201 |
| summer_loop | 3 | 191 |
| flow | 1 | 148 |
| pnp_dc | 3 | 131 |
| cvcc_loop | 3 | 97 |
| sens | 3 | 63 |
| idd | 1 | 57 |
| sar_bench | 1 | 39 |
| bias_monitor | 3 | 20 |
| sar_reset | 1 | 0 |
| all | 117 | 8,664 |

The comparator bench now ramps its +-3 mV in half the time, bias_start ends at 91 us instead of
185 us, and the model bench's summer deck settles its points with a 100 us transient operating
point instead of 300 us, each with the same figures within its resolution (design notes,
"Shorter comparator and bias start-up benches" and "Unsettled CVCC in the model bench's summer
deck").

## Running it

The kit is taken from `$PDK_ROOT` and the tools from the machine (ngspice 45 with d_cosim, OpenVAF,
Verilator, Magic, Netgen and KLayout, and for the logic Icarus Verilog and the kit's
OpenROAD-flow-scripts in `$FLOW_HOME`). The project also needs `signoff`, the sign-off command, which judges every row of the
specification; only a run whose last line reads SIGNOFF PASS is signed off. `.ci/run` installs the
rest, builds everything and runs all of the below.

The whole chain at typical, printing the output against pH (function) and against temperature
after calibration (tc):

    make chain

The tests (measurements, the model's fits and error, the SAR checks and reset test, the flow's
report reading, the datasheet plots, and the SAR logic in ngspice against a comparator model):

    make test

`make signoff` runs the whole sign-off, every configuration in signoff/: the chain
(signoff/lugtec.toml) and the eight drawn cells (pnp_core, summer, cvcc_src_amp, cvcc_gate_amp,
comparator, bias_gen, ref_ladder and trim_dac, each in its own configuration). Rows not met and parts not built yet are listed in
`signoff/pending`, with their reasons. `make layout` draws the eight cells into build/layout, `make extracted` writes the chain's
extractions of them into build/extracted, and
`make layout-pictures` renders the pictures in doc/. The records that are too long for CI are make
targets (Records outside CI): `model-records`, `calibration-record`, `datasheet` (with
`MODEL_DRIFT=build/records/model_drift.csv` for the model's drift curves), `tc-mismatch`,
`crossings` and `slow-ramp`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block |
| levels | readout_core and lugtec_top, the ISFET site and the SAR link, included by the benches |
| layout | the layout library (lib.tcl) and the Magic scripts of the eight drawn cells |
| models | the ISFET bench model and the chain model (Verilog-A) |
| rtl | sar_cal and its d_cosim wrapper |
| flow | the stock flow's settings for sar_cal: config.mk, the SDC, its hooks and the OpenSTA script |
| benches | ngspice decks, the command benches and the measurement code |
| scripts | the gm/ID sweep (`make gmid` writes build/gmid), bench CPU times (bench_times.py), the run time of each bench in a sign-off run (run_times.py), the chain's extractions with small couplings moved to ground (lump_couplings.py), the layout pictures (layout_png.py) and the datasheet plots (datasheet_plots.py) |
| signoff | the configurations, the locked limits and the pending list |
| doc | the datasheet and its plots, the design review table, the design notes, the crossings record and the layout pictures |
| tests | tests, their cases and the planted faults |
