# Design notes

Failures met while building the chain, each with its cause and the fix. Figures name the run that
showed them.

## Reference ladder unit at 5.7 kohm instead of 5 kohm
The ladder unit was first sized from a probe that had RD in parallel with the top six units, so the
measured current was high by a third and each unit came out at 5.7 kohm. RD was then about 34 kohm
and the ISFET ran at 8.8 uA (`signoff sim signoff/lugtec.toml cvcc_dc --corner tt`). From two
single-unit lengths a unit is 0.28 kohm of heads plus 0.23 kohm per um, so the units are now
20.5 um long and Ids reads 9.99 uA. The ISFET threshold terms were set again afterwards.

## Two d_cosim instances in one run crash ngspice
The first start-up deck held the en-step and supply-ramp cases as two chains in one transient.
ngspice stopped with a segmentation fault, because the Verilator library keeps one copy of the
logic per process. Each case is now a run of its own in the start-up command bench.

## CVCC offset under mismatch
The first 20-seed run of cvcc_dc gave an offset from -16.8 to +8.0 mV (sigma 6.9 mV). The mirror
loads (gate amplifier pfet 1.25/1, source amplifier nfet 1.5/2) and the 8/0.5 source pair were
too small. With the gate load at 4/4, the source load at 3/4 and the source pair at 32/0.5 the
sigma is 2.3 mV.

## Gate amplifier bias ratios
The gate amplifier's tail and sink came out at 0.88 uA and 12.2 uA instead of 1 and 10 uA, because
the ratios were set by width and the narrow devices shift in threshold. Every nmos of that bias is
now a W = 1, L = 4 unit and the ratios are counts of units.

## Measure output read as figures
ngspice's `meas` prints its own `name = value` line, and the sign-off command reads every such line
as a figure. Loop benches send the `meas` output to /dev/null and print their figures with `echo`.

## Summer phase margin 47 degrees
With W = 20 changeover switches, 0.84 pF of channel capacitance sat on the summing node behind
about 114 kohm, a pole at 1.7 MHz, and the summer read 47 degrees at tt. The switches are now
W = 5, L = 1 and a 90 fF phase-lead capacitor sits across Rf: 64 to 78 degrees over the corners
(`signoff sim signoff/lugtec.toml summer_loop`).

## Summer loop gain read high in tie mode
The first loop-gain formula left out the feedback into the (+) input through Ri', Rt' and the
28 kohm VCM tap, and read 5 degrees high in tie. The bench now takes the network's own response
at both inputs. A copy of the loop cut in the Rf path and measured by Tian's method gave 73.9 and
69.0 degrees against 73.9 and 67.7 here, so the bench errs low.

## Comparator decisions depended on the time step
The latch decides within 2 ns of its tail turning on, and 10, 5 and 2 ns maximum steps gave
different decisions. The comparator bench places time points every 0.5 ns through each decision.

## Comparator decisions alternated
A NAND SR latch loaded the two latch outputs differently depending on its state, so decisions
alternated from one clock to the next. Equal inverters now buffer both latch outputs into a NOR
SR latch.

## Comparator offset of 4 mV without mismatch
Latch kickback coupled back through Cgd into inputs with unequal source impedances (VOUT against
the 28 kohm VCM tap). A 0.5 pF MIM on each preamp output and 2 pF on INN bring it to 0.09 mV.

## Trim step 0.785 mV
The trim DAC's source resistance rises with code and adds to the loaded step. The string unit was
cut from 1.5 to 1.43 kohm, giving 0.748 mV a code on average.

## Narrow pfet bin in the ss models
A W = 0.42, L = 20 pfet stopped the ss corner with "Pclm is not positive", a broken bin of the
kit's ss models. Narrow pfets in bias_gen are kept at L of 8 um or less.

## Bias start-up overshoot and an early BIAS_OK
A strong start-up device pulling the pmos gate (VP) down overshot the output currents 5 to 11
times and fired the current detector at 13 to 23% of the reference. The start-up current now goes
into the nmos gate (VN) through a resistor, whose current depends little on VDD, and a current
sense stops it at about 30% of the final current. The detector can then only fire late.

## Bias settling on the 10 us supply ramp
The reference settled in 10.0 to 10.2 us on the ramp at ss_cold, against a 10 us row, because the
drain of the beta multiplier's wide nmos follows VDD (1.8% per 0.2 V). One W = 8, L = 0.5 cascode
on that device brings the supply sensitivity to 0.25% per 0.2 V and the settling to 8.4 us.

## Reference step when the supply monitor switched
The monitor comparator first sat on the reference's own VN, and its output swing put a 2.8% step
into the reference. The comparator has its own bias diode now.

## No restart after EN low
The sense resistors that the detector switches out stayed out after EN went low, so the start-up
stayed off on the next EN. Switches driven by EN low now restore them.

## Supply monitor threshold spread
With a W = 2, L = 1 input pair the monitor threshold had an 11 mV sigma. A W = 8, L = 2 pair with
W = 4, L = 4 loads gives about 4 mV, inside the 1.50 to 1.58 V window.

## Logic outputs above the supply on a ramp
The bridges from the SAR logic to the analog side drive fixed levels at the corner's supply, so
on a supply ramp DONE, TIE and the code lines stood up to 0.4 V above VDD and drove the summer's
switches and the trim tree harder than the logic's own drivers would. Every bridge output now
goes through two minimum inverters on VDD (sar_link), so the lines follow the supply. The startup
bench at tt and ss_cold and the function bench at tt were run again after the change: cal_time
24.35 to 31.35 us at tt, 25.47 to 32.47 us at ss_cold, slope 51.987 mV/pH at tt with code 31.

After the change the slow supply ramp (`make slow-ramp`) at tt and ff_hot keeps a code one step
below that of an en step, +0.73 mV at VOUT, where it had matched before. The earlier match came
from the bridges driving the switch gates at the full supply while VDD was still at 1.58 V. The
slow-ramp bench's en step with VDD held at 1.58 V finds the same code as the ramp at every corner
(30 at tt, against 31 at 1.8 V), so the search is sound and the null moves with the supply across one code boundary. It stays inside
the project's 1 mV row; the datasheet asks for en after VDD is in range.

## Mismatch draws follow the order of the devices
When the CVCC benches' shared load (benches/cvcc_load.spice, since replaced by benches/chain_blocks.spice) was first included ahead of the CVCC
instances, the 20 fixed seeds of cvcc_dc gave another spread of CVCC offset (-4.04 to +5.30 mV
against -4.52 to +4.00 mV), because the summer input resistor then drew its mismatch first. The
include sits where those lines were, and `signoff sim signoff/lugtec.toml cvcc_dc --corner tt`
gives the earlier figures again. A bench edit that moves a device changes which seed falls where.

## BIAS_OK held high through a collapse of the reference
Once the current detector fired, its pull-down RPD and the start-up sense resistor RQ were both
switched out. A collapse of the reference current with EN high then left the detector node
floating high, so BIAS_OK stayed high and the start-up stayed disarmed: a stable state with no
bias. RPD now stays in, so the node falls whenever the current does, and DB arms the start-up
again. For hysteresis, and to pin the node at VDD at the low resistor corner where RPD alone
would leave the inverter half on, a half-unit pfet joins the pull-up once the detector has fired.
The bias_start bench pulls VN to VSS for 5 us with EN high. BIAS_OK reads at most 3.1 mV within 2 us, and
the reference comes back within 1% in 0.75 to 1.27 us after release over the three corners
(`signoff sim signoff/lugtec.toml bias_start --corner tt,ss_cold,ff_hot`).

## Bias start-up bench with the whole core as its load
Loading every bias output with its own block made the old three-copy start-up transient take
five minutes of CPU, since each copy became a whole analog core over 310 us. The supply
monitor's slow ramp depends on bias_gen alone, so it moved to a bench of its own (bias_monitor),
and the start-up bench now ends at 185 us with two core copies.

## Dummy pnp with floating bases
The kit's pnp cell draws its base and collector rings in local interconnect only, with no
metal1. Each drawn cell needs a strap between the two rings, and each dummy a strap to its
emitter as well, or LVS finds the dummies unshorted and the bases open.

## Summer layout rule misses
The first summer layout failed DRC in four places. On the L = 0.15 inverter devices the
source and drain stubs clipped the wide gate contact (metal1 spacing), so the stubs now sit at
least 0.305 um from the gate centre. The trim array's VSS tracks crossed the switch gate line
tieb and shorted it, so that array reaches only the right-hand VSS columns. The vias beside
the MIM capacitors sat 0.55 um from the bottom plate against 1.2 um (capm.2b) and 1.34 um
(capm.11), and are now 1.8 um away. With one tap a row, Magic's latch-up rules (diffusion within
15 um of a tap) failed, so taps sit at the row ends and at the centre of each ABBA group.

## Slow operating points with the comparator on VOUT
With the comparator in the CVCC and summer benches, every DC point failed Newton and fell back to
gmin stepping, about 3000 iterations a point, because of the comparator's SR latch. Source
stepping alone (`option gminsteps=0`) reaches the same solution in a quarter of that, and
cvcc_dc's wide pH sweep is a slow transient ramp instead of a DC sweep.

## CVCC offset spread with the real neighbours
With bias_gen, the summer and the trim DAC in place of stand-ins, the 20-seed CVCC offset read
-11.5 to +4.9 mV (`signoff sim signoff/lugtec.toml cvcc_dc --corner tt --samples 20`). A run
printing each part gave a sigma of 2.5 mV from the source amplifier, 2.0 mV from the gate
amplifier and 0.5 mV from the ladder, whose -1.9 mV mean came from the VREF source drop (about
0.95 mV) and from Rtc's 0.22 uA out of the VTC tap (0.9 mV). The earlier 20 seeds (sigma 2.3 mV)
had drawn lucky, since the Pelgrom estimate from the kit's mismatch parameters is 2.9 mV.

Four sizings were tried, each run on the same 20 seeds:

| Attempt | Change | 20-seed offset (mV) | pm_src, pm_gate (deg) |
|---|---|---|---|
| 1 | source pair 128/1, mirror 4.5/6; gate pair 16/4, mirror 6/6 | -7.07 to +1.37, sigma 1.97 | 74.7, 63.0 at tt |
| 2 | source pair 192/1, mirror 6/8; gate pair 10/8, mirror 8/8; RC on the VTC tap | not run | 61.7, 60.9 at ff_hot |
| 3 | as 2 with the gate mirror at 6/6, gate pair 16/8, Miller capacitors 2.4 and 12 pF | -4.90 to +0.92, sigma 1.58 | 71.1 to 74.3, 66.0 to 68.4 |
| 4 | as 3 with ladder units of four times the area | -4.51 to +0.71, sigma 1.46 | as 3 |

In attempt 2 the gate mirror's pole (0.75 pF of gate area against 6.5 uS) moved to about 1.4 MHz,
three times the gate loop's crossover, and took 8 degrees. A larger source Miller capacitor
(3.2 pF) gave back no margin. Attempt 4 is kept. It meets the 0.495 to 0.505 V row on every seed,
but a spread inside +-2.5 mV would need a sigma near 0.6 mV with the -1.1 mV that stays.

## "XSPICE time is behind vtime" in the d_cosim runs
Every chain run with the SAR in d_cosim printed this note once or twice, in the clean-clone CI run
of 3e4a20a 35 times over 35 logs. d_cosim steps the logic only when ngspice has accepted a time
step. When the logic changes an output inside that step, d_cosim puts a breakpoint just after the
change and ngspice shortens the step. ngspice may then accept a point a little before the time
that the logic has already reached, and the note gives both times. Verilator cannot step back, so
the logic stays ahead until ngspice passes it. In those logs it was 0.3 to 0.5 ns ahead, at the
first clock edge (about 0.51 us, where the logic leaves its power-up state for the reset code 32)
or at the edge that follows the release of the reset.

An input edge that arrives inside that gap would be dropped, and d_cosim then says "simulated
event is in the past". None of the 35 logs says so. A decision cannot move otherwise, because the
comparator answer is registered 500 ns after the falling clock edge that made it, and the logic's
outputs are placed at the time that the logic produced them. We now fail a run whose log holds a
dropped input ("simulated event is in the past" or "Event queue overflow"): the command benches
check their own logs, and function, offset and idd check theirs in their post step.

## SAR decisions close to a code boundary
The chain model's output settles with a 0.5 us time constant, and the logic reads the comparator
2 us after a trial's bit is applied, so 1.8% of each step is still left at the decision. After the
16-code step of the second trial that is 0.22 mV. With the SAR bench's boundary cases placed 0.04 mV
either side of each code boundary (`python3 benches/sar_bench.py` with BOUNDARY_MARGIN = 0.04e-3),
14 of the 141 cases ended one code away from the DC table, every one at a boundary of a multiple of
four codes. This is the chain's settling and not a fault of the logic, so the boundary cases sit
0.3 mV either side and all pass. These runs used the model's first defaults. With the defaults
from the tt fit, 37 of the 1000 draws of `make calibration-record` (1d5688a) end one code away from
the DC table, each with its tie output within 0.09 mV of the comparator's threshold.

## Noise analysis with a save list
The first output-noise deck of the datasheet bench kept only v(vout) and BIAS_OK with `save`, as
the other decks do. ngspice then stopped with "no data saved for Noise analysis; analysis not
run", since the noise vectors are not node voltages. The noise deck now saves every vector, and
it also keeps ngspice's default solver, because KLU breaks `.noise`.

## Noise totals read from the log
The per-device noise totals were first read from the log that `print all` wrote. ngspice's notes
go to the same file unbuffered, and one of them landed inside a number, so the parse failed at
tt. The deck now prints the noise2 plot into a file of its own (`print all > noise_totals.txt`),
and the bench reads that.

## Unsettled CVCC in the model bench's summer deck
The first model bench at ss_cold read 1.39 mV against the transistors, with the error running from
-1.1 mV at 0 C to +1.1 mV at 65 C at every pH. The summer's offset drift comes from a temperature
sweep of the summer's own deck, and its first two points (0 and 13 C) had landed on a transient
operating point after source stepping failed: the ISFET's drain sat at 0.985 V instead of 0.898 V,
VCM was 0.57 mV low and BIAS_OK read above the supply. Gmin stepping settled every point but took
the deck from 40 s to 10 minutes, and more Newton iterations, a tighter reltol or KLU did not help.

In that deck the summer under test takes V_G and V_T from sources, so REFE and VT had lost their
load. A second summer in run mode, with its own bias_gen and trim DAC at mid code, now loads the
CVCC and the pnp as in the chain, and the temperature sweep settles with source stepping alone. A
code sweep in tie (comparator enabled) still left the CVCC 12 to 18 mV off its Vds at a few codes,
so the trim levels come from a code sweep in run mode, where every code settles. The model bench
checks every transistor point it reads (Vds within 5 mV of 5/12 of VREF, BIAS_OK between 0.9 VDD
and VDD + 20 mV) and fails on any that is off. The output-range run is the one exception, because
its V_G source at 0 V leaves the CVCC 12.5 mV off at ss_cold while the summer's output end does
not depend on it. With these changes ss_cold reads 0.17 mV (`signoff sim signoff/lugtec.toml model
--corner ss_cold`).

With the two CVCC amplifiers and the comparator drawn, the clean-clone CI run of commit a5ca2ec
failed model_err at ss_cold and ff_hot: the guard found the CVCC off its Vds at some points and
BIAS_OK above VDD + 20 mV at ff_hot, and the summer deck alone took about 600 s a corner.
Swapping the three cells back to their schematics gave the same misses, so the deck was fragile
before the drawing and had been lucky. At most points Newton fails from the sweep's previous
point, source stepping then fails at some, and ngspice's default transient operating point (10 us
at 100 ns steps) ends with the CVCC still moving. More Newton iterations and a larger shunt
resistance did not help. A 300 us transient operating point at 1 us steps settles every CVCC
point, but trapezoidal steps that long ring on BIAS_OK, which read up to 33 mV above the supply.
With gear integration (the deck has no transient analysis of its own) every point of the summer
deck reads the CVCC 0.9 to 1.1 mV from its target and BIAS_OK at VDD, at ss_cold and ff_hot
(ngspice on copies of the bench's own decks of those corners). Without source stepping, with
trapezoidal steps, one transient operating point at ff_hot ran for over ten minutes with the
comparator in the deck, and the whole deck took about a minute with a diode in the comparator's
place, so source stepping stays and is tried first. The whole model bench now takes 2.8 to 3.9
min a corner with two runs at a time, and model_err reads 0.0748, 0.0902 and 0.0608 mV at tt,
ss_cold and ff_hot (`signoff sim signoff/lugtec.toml model --corner CORNER` on 95ee42b's tree).

With every cell drawn, the summer deck took 526 to 572 s a corner in CI, most of the model bench
and of its fault's rerun. A 100 us transient operating point settles every point as well: every
guard holds at all three corners, and model_err reads 0.0845, 0.0989 and 0.0716 mV at tt,
ss_cold and ff_hot against 0.0848, 0.1068 and 0.0715 mV with 300 us, with the model's TC at pH 4
and 10 within 0.12 uV/C (`signoff sim signoff/lugtec.toml model --corner tt,ss_cold,ff_hot` on
d5676ba's tree with the shorter transient). The summer deck then takes 175 to 291 s a corner.

## Latch-up taps in the drawn CVCC amplifiers
Both amplifiers first failed Magic's latch-up rules. In the source amplifier the middle fingers
of the input pair sat more than 15 um from an n tap (LU.3), since each pair row had taps only at
its ends, so each row now has a third tap column at its centre and is drawn as two ABBA groups of
eight fingers. In the gate amplifier the middle units of the fifteen-unit bias row sat more than
15 um from a p tap (LU.2), so a tap now stands every three or four units.

## Fixtures of the drawn CVCC amplifiers
The cell-alone benches stand a kit nfet in for the ISFET. A stand-in sized only for 10 uA at
0.5 V has a gm/ID near 16 and reads about 4 degrees more source-follower margin than the ISFET
model, whose gm/ID is near 10, so the source amplifier's stand-in is 2/1 and the gate
amplifier's 4/1 (128 uS at 10 uA against the sensor's 125 uS). VSREF and VDREF come from the
ladder's own 24 units, whose taps have 26 k and 22 k of source resistance. In the gate fixture a
voltage source in series with the stand-in's gate shifts its threshold so that REFE sits at 0.84,
1.00 and 1.16 V, the three pH points.

## Comparator offset at fast, hot, high passives
At ff, 1.98 V, 65 C with high resistors and capacitors the comparator testbench reported 1.04 mV
of offset, against 0.08 mV at tt. This is not an offset of the comparator. On the falling ramp OUT
dropped for one cycle at the reset (rising CLK edge) at 124 us and again at 148 us, well before
the real low decision at 158.5 us, so the bench read the falling trip point as 2.02 mV.

In those cycles the simulator crossed the reset in a single 1.7 ns step, and the latch jumped to
its other state within that step (ob from 1.98 V to 0.27 V while clke was still at 1.66 V). That
pulsed rst and cleared the SR latch.

With time points every 0.5 ns from 2 ns to 12 ns after each rising CLK edge, ob only rises
slightly above VDD during the same reset, and the offset at this corner is 0.03 mV (0.00 mV read 2
ns before the deciding edge). The figures at tt and at the other three crossing corners move by
less than 0.01 mV.

With these time points INP behind 28 k like INN gives -0.04 mV, so the unequal source impedances
do not matter at this corner. The cell needs no change, but the testbench must place fine time
points through every reset as well as through every decision.

## Comparator decisions flipped by the integration tolerance
On the cell-alone bench at tt, with a 0.5 ns maximum step and ngspice's default trtol, every
decision at +-1 mV came out the wrong way, while ss_cold and ff_hot were right. The latch settles
in about 1 ns after its tail turns on, so only two or three time points fall inside the regeneration.
With `option trtol=1` the decisions agree with a 0.1 ns step, at a small cost in run time, so
benches/comparator_alone.sp sets it before its transient.

## Comparator latch wiring must mirror
The first layout of the comparator routed the latch with the library's channel levels. The
extraction left oa and ob 20.4 and 22.6 fF and da and db 8.3 and 6.2 fF, and the latch then
answered high on every decision at +-1 mV, which is an input offset above 1 mV. The cell now
routes with mirror-aware levels (a pair of nets whose spans clear each other share one level), and
the outputs oa and ob each run to a column on their own side. Only one crossing is needed for the
cross-coupling, between the two latch rows, and there oa jogs across the axis on metal3 and ob on
metal1. The extracted oa and ob now read 36.36 and 36.39 fF and da and db 8.39 fF each, and
every decision at +-0.2 mV is right at all three corners.

The load resistors are ten 36 um units each, which keeps their total length of 360 um, and the
preamp drop stays 0.66 V at tt, as with one strip. Units of 32.76 um, sized for the heads' share,
gave 0.60 V, so the length was kept.

## Summer margin after the one-array redraw
With Rtrim and Rtc moved into the gain array as 29 and 32 of its 50 k units, the extraction
(`signoff extract signoff/summer.toml summer`) puts 34.4 fF of wiring on the summing node and
27.9 fF on f_end, against 27.6 and 21.8 fF in the two-array summer. Both sum-end units and every
switch-side end sit at the right end of the array, beside the switch row, which kept the added
load inside the 15 fF that the tie margin allows. With the phase-lead capacitor left at 6.5 um, the
summer alone read 59.1 degrees at ff_hot against 60.2 before. We swept XCL on the extracted cell
alone at ff_hot (`signoff sim signoff/summer.toml summer_alone --corner ff_hot`): 6.0, 6.5, 7.0 and
7.5 um squares gave 57.6, 59.1, 60.8 and 62.5 degrees. XCL is now 7.0 um (about 103 fF), which
covers the new wiring and a little more; the chain's summer_loop then reads 58.9 degrees in tie at
ff_hot, where the two-array summer read 58.4. The 29 and 32 units of the 50 k unit are 0.6% below
the former 200 k strings, because the heads take a larger share of a short unit. Rtc is now
exactly four times Rf, and the mid-code balance moves VOUT by about 0.5 mV, which the calibration
takes up (trim code 32 at tt, against 31 before).

## Ladder track pitch taken from a cell variable
The library keeps its channel track pitch in the global `pitch`. The first ladder script set a
variable of that name to the 3.5 um resistor pitch, which spread every channel track 3.5 um apart.
LVS still matched, so only the picture showed it. The script's variable is now `unit_pitch`, and
the cell went from 13,796 to 8,315 um2.

## Trim DAC legs kept as long units
A w = 1.41 unit is about 230.3 ohm/um times its length plus 277 ohm of heads at tt, so a leg split
into more units cannot keep both its total length and its value: sixteen units for the four of
the bottom leg gain 2.2% at the same length. The legs stay as their four and nine long units, laid
along x across the top of the cell and joined head to head on metal1.

## Trim DAC latch-up rule and shorted bit lines
Magic's check inside the layout script passed, but the sign-off's full rules found 117 places
where the nmos tree's first row had n-diffusion more than 15 um from a substrate tap (LU.2). A tap
strip drawn up to local interconnect now runs under that row across the ring, so the metal1 gate
stubs cross it. In the first compact floorplan the digital row shared the tree's right-hand
columns, and tracks arriving from both sides met at one height and shorted D0 to D2 and D3, which
LVS reported. The digital row now has columns of its own, joined to the tree's by metal4 straps.

## Fixed seeds fix the silicon only for an unchanged netlist
The mismatch draws follow the order of the devices in the simulated netlist. The redrawn
pnp_core extracts the same 80 devices in another order, which moves the draws of every block
after it in the deck, the comparator among them. With the comparator deck unchanged, the 20-seed
sigma read 0.494 mV before that redraw and 0.381 and 0.444 mV in two runs after it. So a per-seed
comparison is only made on one frozen netlist: the shortened comparator bench was checked against
the old one by running both decks in ngspice on the same cells netlist, seeds 1 to 20.

## Comparator offset read through the clock's kick
The 1.3 mV of systematic offset in offset_mv, with offset_edge_mv near zero, came from clke. INP
and INN ran 1 um from clke, qb and OUT over the cell's height (2.6 fF each to clke), and the edge
put about 1.9 mV on the VCM tap just when OUT crossed. With INP and INN beside pos and neg behind
VSS shield columns, their coupling to clke is 0.29 fF, the kick at OUT reads -0.13 to +0.09 mV,
and offset_mv and offset_edge_mv agree within 0.1 mV at every corner. The move more than doubles
INN's coupling to pos (7.7 to 16.8 fF), and INP's to neg (11.2 fF) does not equal it, because INN's
column runs on beside pos up to the input devices.

## Shorter comparator and bias start-up benches
The comparator bench now ramps the same +-3 mV up in 50 us and down in 50 us, so a decision is
120 uV apart, and EN falls at 112 us for the idle current, read 8 to 18 us after the edge as
before, since it is still falling 4 to 8 us after it (4.6 against 2.6 nA). On one frozen netlist
the two decks give per-seed offsets within 0.124 mV (seed 1, 4 uV over one decision) and
offset_edge_mv within 0.060 mV on every seed; one seed costs 46.0 CPU-seconds against 90.5.
bias_start now drops EN at 40 us, raises it at 70 us and collapses the reference at 78 us, and
ends at 91 us instead of 185 us. Every time figure moves by at most 15.7 ns, inside the 20 ns
step, and every current agrees to four digits at all three corners. It saves only 17% of its CPU
time (321 to 265 s over three corners), because the operating point of the two core copies costs
about 22 CPU-seconds of each run before the transient starts.

## Bias start-up on a ramp and the drawn VP line
In the first bias_gen layout the chain's ramp start-up at ss_cold went from 8.42 to 10.37 us. VP
follows VDD up the ramp, so every femtofarad from VP to a still net is charged through the diode
XMPB and shifts the mirror: 2 nA into VP moves IB_SRC by 0.35%. Most of the 10.37 us was one
event, BIAS_OK's pin run crossing the NS tracks and kicking that 80 mV node when it asserted. The
cell now has grounded shields between loop nodes, its columns ordered by how each net moves on the
ramp, VP between nets that follow VDD with the n-well under its wiring, and BIAS_OK leaving on the
east side; the chain's deck with the extracted cell then reads 8.95 us at ss_cold.

The cell's own row, IB_SRC within 1% after the same ramp with kit-device loads, still read 10.014
us at ss_cold, 14 ns past the ramp's end: the schematic alone sits at 0.44% of the band when the
ramp stops and the drawn VP line, about 11 fF to still nets, added about 0.6%. Layout changes
alone (unused gate contacts dropped, VP's drain facing a net that follows VDD, shorter stubs) held
it at 10.006 us; removing all of VP's coupling to still nets in a copy of the deck brought the
peak only to about 0.8%. The fix feeds the same current into X, the cascode's source: a current
C dVDD/dt into X is taken off the cascode's share of MN2's current and cancels the extra current
through XMPB. It is XCRAMP, a 2.5 um MIM from VDD to X in the schematic and the layout (14.0 fF at
tt, 11.6 to 16.8 fF over the cap corners), and the row now reads 7.88, 8.86 and 6.76 us at tt,
ss_cold and ff_hot. A route of the readout core laid over VP's tracks would add coupling that
nothing cancels, so the macro must keep its straps off them.

## Start-up ramp lost en in the co-simulation
With the repaired comparator, the en-ramp case of the startup bench at ss_cold left the SAR in
reset to the end of its 50 us run (`signoff sim signoff/lugtec.toml startup --corner ss_cold`),
although the logic's input events (ngspice's `eprint` of the adc bridge outputs) matched, within a
nanosecond, those of a run with the former comparator, which started normally. In the ramp case en
and the clock's high level both follow VDD, and both cross the bridge threshold (0.7 of the corner's
supply) when VDD does, 7 us into a 10 us ramp at every corner, which is the clock's falling edge.
The clock therefore produced a rising input at 7.001 us, the logic answered it at once with the
reset code, and en rose 0.3 ns later in the same time step. d_cosim cuts such a step short at the
logic's output and drops the inputs queued behind it, and en never changes again, so the logic
never saw it. The layout change only moved the time steps. The ramp now starts 0.25 us into the run,
so VDD crosses the threshold while the clock is low, and the first clock edge comes 0.25 us after
en. The case then reads 33.18 us at ss_cold with every cell drawn.

## Chain CPU with every cell extracted
With all eight cells extracted, one function run at tt took 76 CPU-seconds against 41 on the
chain of the last stage, and one cvcc_dc run 34 against 20 (ngspice alone on each run's deck,
four at a time on an idle machine). Time points and Newton iterations stayed within 3%; the
matrix grew from 16,427 to 21,697 non-zeroes with 2,400 more capacitors, mostly couplings under a
femtofarad in the trim DAC (1,268 capacitors), bias_gen (736) and the summer's one array (666),
and load and factor time grew by 36% and 82%. Moving couplings under 0.2 fF to ground at both ends
takes out 1,270 of 3,380 capacitors and brings the function run back to 51 s of analysis time
(49.8 s on the last stage's chain). Each net keeps its total capacitance, only the coupling
under 0.2 fF between two nets is lost, and each cell's own configuration still simulates every
coupling. At 0.1 fF the same run took 62 s.
