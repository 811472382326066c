Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the
plan and hunted for faults they could show by hand calculation. A second reading of the plan raised
two more cases (S1 and S2), and the change made for them was itself reviewed the same way (S3 to S10).
A reading of the first whole chain raised R10 to R13, and the plan for the drawn core and the model
raised P1 to P5. A reading of the finished chain raised D1 to D4 and H1, and the plan for the
drawn front end raised Q1, Q3 and Q5. The layouts of the finished chain and of the drawn front end
raised L1 to L9, and the plan for the readout core drawn whole raised Q2, Q4 and its own S1 to S5;
those are in the second table, whose S ids are not the S rows of the first.
Each case below is kept with its fix and the bench or run that covers it. "Open" means the case is
still listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - high
     - A calibration switch at V_G (0.84 to 1.16 V) runs in weak inversion at ss, 1.62 V, 0 to 25 C.
       Its 14 kohm against a 0.5 Mohm Ri bends the slope by about 1% and adds up to 0.37 mV/C at pH 7.
       A trim tree near 0.75 V has the same dead band.
     - No switch at V_G or V_T. The changeover sits at the summing node (about VCM) as nmos devices
       with L of 1 um or more, the tie resistors Ri' and Rt' come from VCM, and the same switch sits
       in series with Rf so its resistance cancels. The trim string is centred on 0.40 V with an
       nmos tree, and Rtc from the 1.10 V tap cancels its mid-code current.
     - ``summer_loop`` prints the switch resistance from 0.4 to 0.9 V (at ss_cold: 5.0 kohm at
       0.7 V, 17.5 kohm at 0.8 V); ``sens`` at every corner, and once at ss_cold and 0 C
       (47.58 mV/pH against the sensor's own 47.66).
   * - R2
     - high
     - The function rows at each corner's own temperature would need 52 mV/pH at 0 C and 65 C, where
       the sensor itself gives 47.7 and 59.0 mV/pH.
     - The function rows run at 25 C. Cold and hot operation is judged by the TC and start-up rows.
     - ``function`` at every corner, 25 C.
   * - R3
     - high
     - A comparator latching on the edge on which the SAR samples gives the SAR the previous trial's
       answer: a +1 mV offset ends at code 48 instead of 33.
     - The bit is applied on a rising edge, the comparator fires on the falling edge of the trial's
       second cycle and the SAR reads it on the next rising edge.
     - ``tests/test_sar_cosim.py`` (+1 mV ends at 33, -1 mV at 30, +-20 mV at 58 and 5);
       ``offset`` and ``function`` print the final code.
   * - R4
     - high
     - The summer inverts, so a fitted slope reads -52 mV/pH and an absolute slope would hide a
       reversed chain.
     - Every slope is (VOUT at pH 4 - VOUT at pH 10)/6.
     - ``tests/test_measure.py``: a falling ramp reads +52, a rising one -52, half a slope 26, a
       missing pH 10 step fails.
   * - R5
     - medium
     - Settling counted from en lets the MSB be decided before the bias has settled.
     - The SAR is held in reset until BIAS_OK, then settles 8 cycles.
     - ``startup`` prints cal_time_us for an en step and for en tied to a 10 us supply ramp.
   * - R6
     - medium
     - Calibration and run differ: the pnp tie path lacked R1||R2, and tie currents move the VCM tap,
       so an offset is left after release. Reading the offset in the last tie cycle hides both.
     - Rt' = Rt + R1||R2, one shared VCM node, k x 2 x R(VCM)/Rf of 0.05 or less, and offset_cal is
       read after release with V_G and V_T held at VCM through their run-mode source resistances.
     - ``offset``, 20 seeds at typical.
   * - R7
     - medium
     - The summing-node pole from the resistor bodies' capacitance can cost 9 to 52 degrees at the
       crossover that a 1 us decision needs.
     - The summer's phase budget holds that pole (narrow gain resistors, lead capacitor across Rf).
     - ``summer_loop`` at codes 0, 32 and 63 in run and tie, every corner.
   * - R8
     - low
     - The pnp levels were off (4 cells at 12 uA give Veb 0.70 V, -1.72 mV/C), and IE must be five
       times the divider and summer load current.
     - Levels corrected, Rf 0.3 to 0.5 Mohm and IE sized by the rule.
     - pnp_dc prints IE against the divider and load currents, with the real summer on VT
       (project row ``ie_rule``, at least 5: 7.59 to 9.27 over the corners); ``idd``.
   * - R9
     - low
     - No CPU budget: a whole-chain transient could take 80 s, and tc runs six.
     - Whole-chain transients must stay under 60 s and end soon after done; the trim tree is nmos only.
     - Per-bench CPU times recorded in the README.
   * - S1
     - high
     - With EN tied high at power-up nothing resets the SAR flops. Silicon flops come up random, so
       done can be high at once with a random code (up to 24 mV of error).
     - Every sar_cal flop is cleared asynchronously while en or bias_ok is low, and the clear is
       released on a clock edge through two flops. BIAS_OK is held low by a defined pull-down from
       VDD = 0.
     - ``tests/test_sar_cosim.py`` (en tied high, bias_ok drop restarts the search); the Icarus reset
       test with unknown flops is open.
   * - S2
     - high
     - On a 1 ms supply ramp with EN high, BIAS_OK (current only) rises near 1.0 to 1.2 V and the
       search ends with VDD near 1.25 V, where the summing-node switches have no overdrive, so a
       wrong code is kept.
     - BIAS_OK also needs VDD above a threshold between 1.50 and 1.58 V, set by a divider of VDD
       compared with VREF.
     - ``bias_monitor`` prints the VDD at which BIAS_OK rises (project row ``bias_ok_vdd``: 1.548 to
       1.549 V); ``make slow-ramp`` runs the whole chain through a 1.8 mV/us ramp with en tied
       high (done at VDD 1.58 V at every corner; project row ``slow_ramp_vout``, VOUT within 1 mV of
       an en step: +0.73 mV at tt and ff_hot, where the code found at 1.58 V is one step from the
       code found at the final supply).
   * - S3
     - medium
     - A BIAS_OK pull-up made of leakage spans four decades over the corners, so BIAS_OK could read
       high with no bias current.
     - The detector node is pulled down by a device with a defined current, never leakage.
     - ``bias_start`` and ``bias_monitor`` print the highest BIAS_OK seen below 1.45 V.
   * - S4
     - medium
     - On a slow ramp the search runs at VDD 1.55 to 1.60 V and the part then works at up to 1.98 V,
       so the summer's supply sensitivity moves the calibrated offset.
     - The offset budget holds a DC PSRR line (66 dB or more at the summer keeps it under one LSB).
       The datasheet asks for en to rise after VDD is in range.
     - ``make slow-ramp`` compares VOUT after the supply settles with the en-step result, within
       1 mV (project row ``slow_ramp_vout``): -0.017, -0.014 and -0.017 mV at tt, ss_cold and
       ff_hot.
   * - S5
     - medium
     - Printed as cal_time_us, a 1 ms ramp would fail the 40 us row. Printed under another name it
       gates nothing.
     - The ramp result gets its own name, and cal_time keeps the en step and the 10 us ramp.
     - ``make slow-ramp``, with S4.
   * - S6
     - low
     - A 1 ms whole-chain transient takes 3 to 4 times the CPU budget of one transient.
     - The ramp is fast to 1.40 V and then keeps the 1 ms slope through the threshold, the search
       and on to the final supply. It is a make target whose result is recorded, not a CI bench.
     - ``make slow-ramp``, with S4.
   * - S7
     - low
     - A reset synchroniser in series with separate en and bias_ok synchronisers adds cycles toward
       the 40 us limit.
     - The en and bias_ok synchronisers were dropped; the clear already holds both inputs high.
     - ``tests/test_sar_cosim.py`` checks 22 to 23 cycles from bias_ok to done.
   * - S8
     - low
     - A reset test that starts with bias_ok high never asserts the clear.
     - The reset test starts with bias_ok low and raises it.
     - Open: the Icarus reset test is not built.
   * - S9
     - low
     - The supply threshold window is only printed.
     - The window 1.50 to 1.58 V is a row of the project's own configuration.
     - ``bias_monitor``, row ``bias_ok_vdd``.
   * - S10
     - low
     - The monitor assumes VREF is valid; a reference in dropout brings the early BIAS_OK back.
     - Datasheet condition: VREF must be valid before VDD reaches 1.3 V.
     - None in simulation; the benches hold VREF at 1.2 V from the start.
   * - R10
     - medium
     - Block benches stood ideal sources in for IP blocks: 2 uA bias currents where bias_gen gives
       1.62 to 2.60 uA over the corners, an ideal 0.75 V summing node on REFE, ideal V_G and V_T
       into the summer. Each block row was judged at a bias and load that the chain never gives it.
     - cvcc_dc, cvcc_loop, summer_loop, comparator and pnp_dc now share the real bias_gen, ladder,
       ISFET, pnp_core and trim DAC (``benches/chain_blocks.spice``) and wire the amplifiers,
       summer and comparator themselves, so each loop still opens at its own point. bias_start
       runs two copies of the whole core. Worst margins at ff_hot with stand-ins, then with the
       real neighbours at unchanged sizes, then after R11: pm_src 80.6, 78.9, 71.3 deg; pm_gate
       68.7, 68.7, 66.0 deg; pm_summer 64.1, 57.9, 58.5 deg (the last two on the extracted
       summer); vds 0.49889, 0.49802, 0.49874 V. The 0.9 mV fall in Vds came from Rtc loading the
       VTC tap, mended under R11. Each bench stops with no figure if a bias output of bias_gen is
       under 1 uA.
     - The benches named, every corner.
   * - R11
     - medium
     - The CVCC offset spread over 20 seeds left the held Vds outside 0.5 V +-5 mV on some silicon
       while the corner row was met. With the real neighbours it read -11.5 to +4.9 mV (sigma
       3.6 mV), split between the source amplifier (2.5 mV), the gate amplifier (2.0 mV) and the
       ladder (0.5 mV, with a -1.9 mV systematic part).
     - Source pair 32/0.5 to 192/1 and its mirror to 6/8, gate pair 5/4 to 16/8 and its mirror to
       6/6, Miller capacitors 1.6 to 2.4 pF and 9.8 to 12 pF. RC in the ladder feeds the VTC tap
       the current that Rtc draws, and the ladder units have four times the area. The spread is
       -4.51 to +0.71 mV (sigma 1.46 mV, nominal -1.14 mV, of which about 0.95 mV is the VREF
       source drop). The goal of +-2.5 mV is not met: it needs a sigma near 0.6 mV, and the
       sizings tried (design notes) did not reach it at the loops' phase margin. pm_src now reads
       71.3 to 74.4 deg (78.9 to 84.0 before), pm_gate 66.0 to 68.2 deg (68.7 to 72.2).
     - Project row ``vds_mismatch`` (cvcc_dc, 20 seeds at tt, 0.495 to 0.505 V); the +-2.5 mV
       goal is listed in ``signoff/pending``.
   * - R12
     - low
     - tc calibrated again at each temperature, so it did not show the drift of a sensor that stays
       powered with its power-up code.
     - tc also prints ``tc_fixed_code_mv_per_c``: the code found at 26 C held through the same six
       temperatures, as operating points of the chain in run mode.
     - tc (printed, no row); ``make tc-mismatch`` on 5 seeds.
   * - R13
     - low
     - BIAS_OK stayed high, and the start-up disarmed, when the reference current collapsed with EN
       high, because the detector's pull-down was switched out once it fired.
     - The pull-down stays in; a half-unit pull-up joins once fired for hysteresis.
     - bias_start pulls VN low for 5 us with EN high (project row ``bias_ok_collapse``, BIAS_OK
       under 0.1 V within 2 us) and times the restart as a third ``settle_us``.
   * - P1
     - high
     - In a configuration of kind analog a bench holding any cell without a layout fails, so the
       drawn cells' rows could not use bias_gen, the ladder or the schematic trim DAC.
     - Each drawn cell's bench holds that cell alone, fed through kit devices and source
       resistances set to what the neighbours give at each corner (corner parameters). The
       real-neighbour benches stay in the chain's configuration.
     - ``signoff/pnp_core.toml`` (pnp_core_vt), ``signoff/summer.toml`` (summer_alone).
   * - P2
     - high
     - LVS compares a merged series string by its total length, so a summer drawn with equal units
       would fail on Rt (+3.5%) and Rtrim (+10%).
     - Each string is drawn with the schematic's own unit lengths.
     - lvs of ``signoff/summer.toml``.
   * - P3
     - medium
     - A model record from pH 0 to 14 would run where the gate amplifier's output clips (0.82 to
       1.25 V in the plan), so the model would show a linear output where the transistors do not.
     - The model carries the span of the CVCC as vg_min and vg_max, fitted at each corner from a
       wide pH sweep of the transistor front end, and the output stage's range as vout_min and
       vout_max. The record covers the pH range that the CVCC holds and checks one transistor point
       beyond each end with the code held. The built gate amplifier swings from about 0.02 to
       1.78 V, so at tt and 25 C the CVCC holds pH -11.9 to 22.1, and the output's own floor, not the
       gate amplifier, ends the range at the top. The model is within 0.83 mV of the transistors at
       pH -12.86 and 0.10 mV at pH 23.10.
     - ``make model-records`` (README, Records outside CI); ``model`` at every corner.
   * - P4
     - medium
     - The model bench's error is the worst of nine points. Tests of a known answer, a swapped sign
       and a missing input pass code that keeps the first point, the last one or a signed maximum.
     - The worst-error code is tested with unequal errors in both orders, the largest error first,
       last and in the middle, a model below the chain, and a missing, garbled or NaN input. On copies
       of the bench, a signed error fails four of these tests, and keeping the first or the last
       point fails six.
     - tests/test_model.py: test_worst_error_is_the_largest_magnitude_wherever_it_stands,
       test_worst_error_picks_the_largest_of_unequal_positive_errors,
       test_worst_error_counts_a_model_below_the_chain, test_worst_error_fails_on_a_missing_model_point,
       test_worst_error_fails_on_no_points_and_on_nan, and the fit tests beside them.
   * - P5
     - medium
     - pnp_dc loaded VT with an ideal resistor into an ideal 0.75 V source.
     - pnp_dc's VT goes into the real summer in run mode, VCM from the ladder; an unloaded copy on
       its own bias_gen still gives R1||R2.
     - pnp_dc, every corner.
   * - D1
     - medium
     - The offset rows hold the summer's inputs at VCM, so the run-mode gain mismatch (Ri against Rf
       in 0.35 um units, Rt against Rt') and the CVCC offset never reach them, while V_G and V_T sit
       0.25 V and 0.17 V from VCM at pH 7.
     - A printed row of VOUT at pH 7 in run mode after each seed's own calibration, less the chain
       with no mismatch (both simulated in the same run), and beside it the summer's own share:
       VOUT less VCM plus each path's nominal gain times (VCM less that path's input), with every
       input measured at the seed, against the same at no mismatch.
     - ``vout_spread`` (project rows ``vout_spread_ph7`` and ``summer_share_ph7``), 20 seeds at tt.
   * - D2
     - medium
     - A DC bench can read a false operating point: ``sens`` had no guard, the others checked only
       bias currents, and a fallback to a transient operating point once left the ISFET drain 87 mV
       off.
     - Every DC and operating-point deck prints a guard line for each named working point (Vds,
       VREF, BIAS_OK and VDD, every bias current it can see), and its post step fails the run,
       naming the point, when Vds is more than 5 mV from 5/12 VREF, BIAS_OK is under 0.9 VDD, a bias
       current is under its floor, or a planned point is missing. ``sens`` sees no bias current
       inside the core, so BIAS_OK stands for them there.
     - ``sens``, ``cvcc_dc`` (pH 4, 7, 10, 0 and 65 C), ``cvcc_loop``, ``summer_loop``, ``pnp_dc``;
       the cell-alone benches check their fixture's bias. tests/test_measure.py: a drain 87 mV off
       fails, the 5 mV band either side, the off point named in either order, low BIAS_OK, starved
       currents, garbled lines and a missing point. The model bench guards every transistor point
       it reads; in the clean-clone CI run of a5ca2ec that guard failed its summer deck at ss_cold
       and ff_hot, and the deck now settles every point (Design notes, "Unsettled CVCC in the
       model bench's summer deck"; CI run of 95ee42b).
   * - D3
     - low
     - The comparator read 1.04 mV of systematic offset at ff, 1.98 V, 65 C with high passives,
       untraced. The bench read the input where OUT crosses VDD/2, when kickback may still sit on
       the 28 kohm INN side.
     - The bench also reads the input 2 ns before the deciding CLK edge, and both readings agreed
       (1.039 and 1.049 mV), so kickback at the reading was not the cause. The figure was a
       simulation artifact: on the falling ramp ngspice crossed a latch reset in one 1.7 ns step,
       the latch jumped state within it and cleared OUT for a cycle, which the bench took as the
       low decision. With time points every 0.5 ns through each reset as well as each decision the
       offset there is 0.03 mV (0.00 mV before the edge), and the other crossings move by less
       than 0.01 mV. The cell needs no change (design notes).
     - ``comparator`` (offset_mv and offset_edge_mv) at that crossing, ``make crossings``.
   * - D4
     - low
     - VREF reaches VOUT at 1.46 V/V, so 1 mV on VREF reads as 0.028 pH, and the datasheet gave its
       TC limit but no noise or ripple limit.
     - The datasheet states VREF noise from 0.1 to 10 Hz of at most 9.3 uV rms (adding 10% to the
       output noise) and ripple up to 1 MHz of at most 20 uV peak to peak.
     - Lugtec datasheet, operating conditions; the noise and VREF-sensitivity figures of ``make
       datasheet``.
   * - H1
     - low
     - At sf, 1.62 V, 0 C the function bench named its pH 7 plateau "6.99" and printed no
       vout_ph7_v, with no error.
     - Plateaus take the name of the nearest planned pH (4, 7, 10) within 0.05, and a planned level
       with no plateau fails the measurement.
     - tests/test_measure.py: a 6.99 plateau is named 7, a 6.8 plateau leaves pH 7 missing and
       fails, every planned level is printed.
   * - Q1
     - high
     - Once the gate amplifier is drawn, a fault that patches its schematic alone either fails LVS
       (no catch) or leaves the simulated extraction, and pm_gate, unchanged.
     - The fault keeps 2 of the 20 Miller units in the schematic and in the layout script alike,
       and the fault entry draws the layout again (``build = "make layout"``), so LVS matches and
       the margin falls.
     - ``gate_miller_tenth`` in ``signoff/lugtec.toml`` (pm_gate); on the cell alone the margin
       falls to -34.8 to -33.0 degrees.
   * - Q3
     - medium
     - A guard on every DC point would fail the model bench's wide pH sweep, which looks for where
       the CVCC stops holding; a cell-alone bench has no BIAS_OK.
     - Guards sit on named working points only. The model bench's span sweep runs from pH -30 to
       40 on purpose and says so; its other runs check every point. Cell-alone benches check the
       bias current of their fixture.
     - ``model``; ``summer_alone``, ``pnp_core_vt`` and the three new cell-alone benches.
   * - Q5
     - medium
     - A layout key committed for a cell whose own configuration fails turns every chain row red,
       and four layouts and two redraws do not fit one stage.
     - The two CVCC amplifiers and the comparator are drawn in this stage, each landing in its own
       commit with its passing configuration and its layout key together; the other redraws move
       to the stage that assembles the macro.
     - ``signoff/cvcc_src_amp.toml``, ``signoff/cvcc_gate_amp.toml``, ``signoff/comparator.toml``.

Readout core cells drawn
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - L1
     - medium
     - The summer was 90 x 260 um with a 7,920 um2 empty rectangle, because Rtrim and Rtc stood in
       200 um units in a second array.
     - Rtrim and Rtc are 29 and 32 of the 50 k unit in the one gain array; the cell is 21,340 um2
       against 24,210.
     - ``summer.area_um2``; ``summer_alone``.
   * - L2
     - medium
     - The gain strings were not common-centroid (Rt at 17.5 and Rt' at 21.4 unit pitches), and
       Rtrim and Rtc lay 80 um away in another unit.
     - One array of 101 units: each string spread evenly over the left half and mirrored about the
       middle unit, a dummy at each end.
     - The layout script stops with an error unless its pattern is its own mirror image.
   * - L4
     - low
     - The summer's arrays and MIM capacitors sat up to 205 um from a substrate tie, and no device
       had a guard.
     - p rings around the gain array and its channels and around the nmos and switch rows, an n
       ring around the pfet row.
     - DRC of ``signoff/summer.toml``.
   * - L5
     - low
     - pnp_core left a 98 x 34 um empty rectangle, and only one column of collector rings was
       strapped in metal.
     - The pnp array sits beside the divider row, centred on it, and every ring line of the array
       is strapped in metal1 both ways. The cell is 9,840 um2 against 11,819, and its largest empty
       rectangle is about 26 x 18 um, under 5% of it.
     - ``pnp_core.area_um2``; ``pnp_core_vt``.
   * - L6
     - medium
     - The comparator's latch pairs were mirror images, so matched devices carried current in
       opposite directions, an orientation shift of 0.07 to 0.2 mV at the input.
     - Each latch device is two half-width fingers of opposite orientation, the row still
       symmetric about its axis.
     - LVS of ``signoff/comparator.toml``; ``comparator`` (20 seeds).
   * - L7
     - low
     - The load strings were numbered left to right in both halves, so neg carried 73.1 fF of
       wiring against pos's 66.7 fF.
     - XRL1 is numbered from the other end, so the strings are true mirror images: pos 72.3 and
       neg 71.0 fF in the extraction. The bias row's ptail (3.95 against 7.05 fF) and nbias (1.88
       against 0.41 fF) still differ between pos and neg.
     - Extraction of the comparator (``signoff extract signoff/comparator.toml comparator``).
   * - L8
     - low
     - The source amplifier's diode fingers sat at the ends of its mirror row with no dummy.
     - A shorted dummy at each end of the mirror row; the cell grows from 7,039 to 8,072 um2.
     - ``cvcc_src_amp_alone``; ``cvcc_loop``.
   * - L9
     - low
     - INP and INN ran 1 um from clke, qb and OUT (2.6 fF each to clke), and clke's edge put about
       2 mV on the VCM tap.
     - INP and INN run beside pos and neg behind VSS shield columns: 0.29 fF to clke, and the kick
       read at OUT is -0.13 to +0.09 mV over 20 seeds.
     - ``comparator`` prints ``vcm_kick_at_out_mv`` and ``offset_edge_mv``.
   * - Q2
     - high
     - A summer redraw that adds 35 to 55 fF on the summing node takes the tie-mode margin at ff_hot
       under 55 degrees.
     - The sum-end units of Rtrim and Rtc and every switch-side end sit at the right end of the
       array beside the switch row, so the summing node gains 6.8 fF; XCL is 7.0 um, swept from the
       extraction.
     - ``summer_alone`` and ``summer_loop`` at ff_hot.
   * - Q4
     - medium
     - The ladder's RC (457 k from VREF to VTC) drawn apart from it fails LVS, and a fixture
       without Rtc's current moves every tap by 0.18%.
     - RC is nine of the summer's 50 k units (450 k, 3.4 nA more into VTC, 14 uV on VDREF - VSREF),
       and the ladder's own bench loads VTC with Rtc's 32 units into 0.75 V.
     - ``ref_ladder_alone``.
   * - S5
     - low
     - Redrawing the summer after the macro is routed moves its pins and outline, and a redraw that
       misses 55 degrees wastes the routing.
     - The summer is redrawn and settled first, kept only at 55 degrees or better at ff_hot; its
       outline and pins are now fixed for the macro.
     - ``summer_alone``: 60.8 degrees at ff_hot.
   * - RL1
     - medium
     - The ladder's own ratio row runs without mismatch, so it holds by construction. Over 30 seeds
       at tt the ratio spreads from 0.41640 to 0.41731 (sigma 0.043%, about 0.21 mV on Vds), past
       the 0.1% band at its high end.
     - None on the cell: the ladder's share is inside the Vds budget, which the chain holds on every
       seed.
     - ``vds_mismatch`` (20 seeds, 0.495 to 0.505 V).
   * - RB1
     - medium
     - Drawn, bias_gen's start-up on a 10 us supply ramp missed 10 us at ss_cold (10.014 us on the
       cell alone), because VP follows VDD and its capacitance to still nets is charged through the
       diode, so the mirror runs high until the ramp stops.
     - XCRAMP, a 2.5 um MIM from VDD to the cascode node X (14.0 fF at tt), feeds the same current
       into X and takes it off the cascode's share; it is in the schematic, so LVS and every
       schematic run see it. A route laid over VP later adds coupling that nothing cancels.
     - ``bias_gen_alone`` at every corner; ``bias_start`` (locked row).
   * - RC1
     - low
     - Moving INP and INN beside the preamp outputs more than doubles INN's coupling to pos (7.7 to
       16.8 fF), and INP's to neg (11.2 fF) does not equal it.
     - None yet: the 20-seed kick read at OUT is -0.13 to +0.09 mV. A second shield between INN
       and pos would even them if a later bench shows a kick.
     - ``comparator`` prints ``vcm_kick_at_out_mv``.
   * - RS1
     - medium
     - With every cell extracted the chain's matrices grow by a third and each chain run takes
       about 1.8 times the CPU, which CI cannot hold.
     - The chain simulates each cell's extraction with couplings under 0.2 fF moved to ground at
       both ends, which keeps every net's capacitance; each cell's own configuration keeps every
       coupling.
     - ``make extracted``; tests of ``scripts/lump_couplings.py``.
