Design review
=============

This table follows the findings raised against the plan and the design. Each entry gives the failing case, the rule that the design keeps because of it, what covers it and its status.

First review of the plan
------------------------

The nine findings below were raised against the plan before any design work. The severity is the review's. An entry waits for a named part where that part is not built yet, and the pending list holds a row for it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 20 14

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - DR1
     - serious
     - Comparator k has one pair at 0.6 V + (k - 8) x 25 mV and the other mirrored, so comparator 1 has a pair at 0.425 V, 0.395 V at an input common mode of 0.57 V. At ss_cold its tail leaves saturation, the two tails carry different currents and the threshold moves with the input common mode.
     - NMOS input pairs in weak inversion, at least 100 mV of Vds above Vdsat on every static current source of the signal path at every corner, tap and common mode, and the threshold and decision rows at 0.57 and 0.63 V with the references held.
     - ``nunquant headroom`` (tests/test_headroom.py, listed miss); offset_sigma at taps 1, 8 and 15; decision_time at vcm 0.57 and 0.63 V; threshold_error when the quantizer is built.
     - Open, listed. The least margin is -2.2 mV at ss_cold (tap 1, vcm 0.57 V) and 58.6 mV at tt, and the threshold moves by up to 7.75 mV for 30 mV of input common mode (comparator document, Headroom).
   * - DR2
     - serious
     - The stage-1 follower of the S/H has no room at 0.4 V and ss_cold, its switch is slow near mid-scale, and a bench stepped before the hold edge passes a quarter-width switch.
     - Level shift by the hold capacitor's bottom plate before an NMOS follower, the stage-1 switch sized at ss_cold near mid-scale, sh_step stepped at the falling edge, and a quarter-width fault in each stage.
     - sh_settling; faults sh_switch1_quarter and sh_switch2_quarter; a headroom table of every S/H device.
     - Waiting for the sample-and-hold.
   * - DR3
     - serious
     - The StrongARM resets at the falling edge, so a decision slower than the 1.0 ns high phase is lost although it fits the 2.0 ns clock_to_code row.
     - Decision and SR set at 5 mV overdrive within 0.8 ns at ss_cold; an output that does not change within the high phase is a failed measure.
     - The own row decision_time (benches/comparator_decision.sp, extracted, every corner); benches/comparator_hold.sp and tests/test_comparator_timing.py for 5 mV after a 5 mV cycle; the budget's delay table (budget document, Delay), whose test fails a decision line longer than the high phase and a path 1 ps over its budget; clock_to_code and the sizing test of a 1.5 ns latch when the quantizer and the sizing step are built.
     - Open, listed. After a 5 mV cycle the decision takes 0.64 ns at ss_cold (extracted); after a full-scale step no decision is reached at any corner (C-1). The budget step now holds the 0.8 ns line and the capture at the next rising edge, and it adds the DAC delay of 0.1 ns to the loop delay (1.55 cycles).
   * - DR4
     - serious
     - Impulse-response matching gives k2 and k4 of the ELD 0 row 5.2 % and 3.3 % away from the published table, and the published row put back into the loop gives b4 = 0.234 against 0.248.
     - The resonator order is stated (w1 on integrators 1 and 2); the two values stay listed misses and the loop is never adjusted to them.
     - ``nunquant loop`` and tests/test_loop.py: every value of the table against the 2 % bar, and each recomputed row put back into the loop. The table holds 16 coefficient values (k0 to k4 in three rows and a at ELD 1.5), one fewer than the review's count of 17.
     - Open, listed. The calculation agrees with the review: k2 = 0.5976 (5.21 %) and k4 = 0.0319 (3.27 %) at ELD 0, and the ELD 0.5 and 1.5 rows within 1.20 %. The printed digits of the NTF allow k4 between 0.0299 and 0.0340 but not the published k2 (loop document, ELD 0 row). The published ELD 1.5 row put back gives b4 = 0.227, further off than the ELD 0 row's 0.234, so the round trip alone does not single out the ELD 0 row.
   * - DR5
     - serious
     - With the LEF written after the sign-off that checks it, a moved outline failed the lef group before the LEF was rewritten.
     - The draw step writes the LEF and symbol, and a [[rebuilt]] entry holds the committed copies to the built ones.
     - make from a clean clone after an outline change.
     - Waiting for the backend views.
   * - DR6
     - serious
     - trnoise does not repeat between runs, and with 3.6 mV to 5 mV rms of comparator noise a 5 mV decision is wrong 8 % to 16 % of the time.
     - No gating bench carries trnoise; noise is held by its own figure from .noise.
     - comparator_offset and comparator_decision carry no noise source; tests/test_comparator_offset.py runs one tap twice without mismatch and one mismatch sample twice, and tests/test_spice.py holds a sample across the bench's resets. The reruns of clock_to_code and threshold_error wait for the quantizer.
     - Covered for the comparator benches; quantizer benches waiting.
   * - DR7
     - minor
     - A short between ladder taps 3 and 4 gives 0.267 LSB against the 0.25 LSB limit, so it is caught by 0.8 mV only.
     - ladder_taps_shorted shorts taps 7 and 8 (0.47 LSB).
     - The fault run, which must fail lvs and threshold_error.
     - Waiting for the ladder.
   * - DR8
     - serious
     - A clocked staircase through the 15 thresholds costs about 23 minutes a corner and the closed loop hours, so CI cannot end within 60 minutes on 2 cores.
     - Three corners in CI, a DC short form of the threshold bench, 256 loop cycles at tt and a one-core budget for each bench.
     - .ci/run prints the time of ``signoff run`` and of the whole run with the core count.
     - Covered for the comparator. The run of .ci/run on a clean clone of commit 03e1195, limited to 2 cores, printed 497 s for ``signoff run`` and 675 s for the whole run (370 s and 456 s at commit 7df2d7e, before the decision bench).
   * - DR9
     - minor
     - An offset sigma of 8 mV costs 1.16 dB and a 12.5 mV systematic error 2.43 dB, so 0.5 dB for noise alone was no budget.
     - One total SQNR loss split between threshold error, offset, noise and S/H error.
     - The budget test in which the shares add up to the total (tests/test_budget.py); the behavioural model with each share injected (budget document, SQNR).
     - Built. The sqnr_loss row's 3 dB is split into shares that add up to 207.3 mV^2 at the quantizer input. The simulation shows that a static offset pattern also puts harmonics of the signal in band, so 8 mV of offset sigma costs about 2.1 dB on average over 100 draws rather than the 1.16 dB of the white figure. The systematic threshold error is left 8.1 mV rms over the 15 thresholds, well inside the threshold_error row, and the quantizer bench must print that rms (listed).

Second review of the plan
-------------------------

The four cases below came from a reading of the plan and the specification. Each was checked with the shortest simulation or hand calculation that the built parts allow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 18 16

   * - Case
     - Failing case
     - Rule
     - Covered by
     - Status
   * - R2-1
     - The a path moves the quantizer input right after the rising edge while the comparators decide. A comparator clocked late behind the quantizer's clock buffer can see its input reverse before it has decided.
     - The comparator's input hold time is measured, and the S/H output's minimum delay after the rising edge must exceed the quantizer's clock-buffer delay plus that hold time. The clock_to_code bench reverses the input by full scale at the S/H's minimum delay after the edge.
     - benches/comparator_hold.sp (schematic: under 4 ps at tt, ss_cold and ff_hot, taps 1, 8 and 15); benches/comparator_averaging_hold.sp in the budget step, which sets the least S/H delay (budget document, Delay of the S/H output); benches/quantizer_delay.sp, whose cycles 10 and 11 reverse the input by full scale 0.284 ns after the edge at threshold 8 in both directions, in clock_to_code at every corner; ``nunquant quantizer``, which also runs the reversal earlier at ss_cold (quantizer document, Hold after the edge). The S/H part is not built.
     - Quantizer part met on its schematic at vcm 0.6 V at every corner and crossing, and failing at ss_cold at vcm 0.57 V, where both reversal cycles lose their code at 0.284 ns. S/H not built. Open, listed.
   * - R2-2
     - sh_settling compares the S/H output with what the same circuit holds after a long track, so a stuck or clipped output passes it.
     - sh_step also fits the long-track outputs at five levels from -FS to +FS to a line, within 25 mV and with a gain in a budgeted range, at every corner and at vcm 0.57, 0.6 and 0.63 V, and fails otherwise.
     - The budget's gain range (budget document, Sample-and-hold): 0.90 to 1.008 times the gain the a path is set for, which is the S/H's highest over corners and vcm. The row is not built.
     - Range budgeted, S/H not built yet, listed.
   * - R2-3
     - The DAC steps the summing node after the falling edge, by the register's clock-to-Q and the switch delay, so stage 1 has less than 1.0 ns. A stage 1 that settles 800 mV to 25 mV in 1.0 ns has a time constant of 0.29 ns and leaves about 50 mV after 0.8 ns (hand calculation: 800 mV x exp(-0.8 / 0.289) = 50 mV).
     - The budget step sets a maximum DAC delay, stage 1 is sized for the time that is left, sh_step has a case stepped that long after the falling edge, and the a path must finish by the falling edge.
     - The budget step's S/H path (budget document, Delay): a DAC delay of at most 0.1 ns, which leaves stage 1 0.9 ns of the low phase; the sh_step case after that delay is not built.
     - Budget built, S/H not built yet, listed. The DAC delay was first set to 0.2 ns. At ss_hot (a corner outside CI) comparator_averaging then took 0.86 ns to decide after a full-scale step 0.8 ns before the sampling edge, so the delay was cut to 0.1 ns, which gives 0.78 ns. The decision benches now step the input 0.9 ns before the sampling edge.
   * - R2-4
     - At OSR 25 a 256-cycle record has five bins in the signal band (256 / 50), too few to judge a 3 dB SQNR difference, and the stretch row runs one amplitude.
     - sqnr_loss is taken from at least 4096 settled cycles at each loop's peak amplitude, run outside CI before a release. The 256-cycle run in CI is a stability check only and cannot pass the row.
     - Not built.
     - Not built yet, listed.

Comparator
----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 18 16

   * - Case
     - Failing case
     - Rule
     - Covered by
     - Status
   * - C-1
     - After a cycle 100 mV or more below the threshold, a 5 mV decision at the next edge is lost at every corner, because the tail of the pair whose gate fell slews on 10 uA across about 145 fF and the preamplifier is still on the wrong side. The comparator remembers the previous sample for large steps, and for small ones too when they come at the falling edge: the extracted cell loses 5 mV after a 10 mV step there at tt and ff_hot.
     - The comparator must decide 5 mV correctly at the sampling edge after its input stood at the far end of the full scale until the falling edge before it, in both directions, at taps 1, 8 and 15, vcm 0.57 and 0.63 V and every corner, on the extracted cell.
     - The own row decision_time (benches/comparator_decision.sp); tests/test_comparator_timing.py (listed misses); the redesign study in the comparator document.
     - Unmet for the signed-off comparator, listed: no decision in any of the 36 runs, and benches/comparator_setup.sp gives a setup time of 1.15 ns to 1.63 ns after a 10 mV step and more than 1.9 ns after 50 mV (extracted). The first redesign round's five candidates and the second round's three are compared in the comparator document (Redesign study). The second round's comparator_averaging, an rppd averaging network ahead of a double-tail latch, decides all 36 cases of the rule within 0.66 ns at ss_cold on its schematic, and all 36 after the loop's 250 mV step (decision_after_loop_step). Its rows run on the schematic in ``signoff run`` until its layout replaces the comparator's, which the pending list holds.
   * - C-2
     - At ss_cold and the lowest pair level, the tail keeps 106 mV of Vds but only -2.2 mV above its Vdsat, so the low pair's tail carries 8.1 uA against the high pair's 10.3 uA.
     - Every static current source of the signal path keeps 100 mV above its Vdsat at every corner, tap and vcm.
     - ``nunquant headroom`` (tests/test_headroom.py, listed miss).
     - Open for the signed-off comparator, listed. Least margin -2.2 mV at ss_cold and 58.6 mV at tt. comparator_averaging has no static current source, because its first stage is a clocked latch stage whose pair sits at (vcm + 0.6 V) / 2, 0.585 V to 0.615 V.
   * - C-3
     - An SR latch of NAND gates driven straight from the StrongARM outputs loaded them according to its state, and the first comparator decided 6 mV the wrong way.
     - Inverters between the StrongARM and the SR latch keep the latch outputs equally loaded.
     - benches/comparator_hold.sp decides 5 mV after a cycle 5 mV on the other side (tests/test_comparator_timing.py).
     - Fixed.
   * - C-4
     - The offset bench read the second of two decisions at one input. The kickback of the first decision pulled the second towards the opposite result, and the schematic's offset sigma read low for a latch whose single decisions gave more than the 8 mV limit.
     - The offset bench reads one decision from a fresh operating point; the latch was enlarged until the single-decision sigma met the limit with margin.
     - tests/test_comparator_offset.py; `nunquant offset-budget`, whose sum of squares (5.9 mV) agrees with the 40-sample figure (5.8 mV) on the schematic.
     - Fixed.
   * - C-5
     - The first layout loaded lo2 with 2.1 fF more than lo1, and the extracted comparator tripped 23 mV (tt) to 50 mV (ff_hot) off without any mismatch. The sigma row cannot see a mean offset.
     - The latch is drawn as a mirror image with its output tracks crossed at the centre. An own row of the sign-off configuration, offset_systematic, holds the trip point without mismatch within 2.5 mV at taps 1, 8 and 15 at every corner.
     - offset_systematic in `signoff run`.
     - Fixed.
   * - C-6
     - The comparator benches moved the ladder taps with the input common mode, so the threshold's dependence on the input common mode never showed. With the taps held, 30 mV of common mode moves the thresholds of comparators 1 and 15 by up to 8.75 mV at ss_cold (extracted), because the unequal tail currents of C-2 give the two pairs unequal gm. A double-tail latch with both pairs in its dynamic first stage moves them by up to 49 mV.
     - The decision row holds the ladder taps at 0.6 V +- (k - 8) x 25 mV while the input common mode moves, and the offset bench can do the same (parameter ladder). A redesign is judged on this shift as much as on its memory.
     - decision_time at vcm 0.57 and 0.63 V; tests/test_comparator_offset.py compares the shift with the hand calculation from the tail currents (7.4 mV at ss_cold, tap 1); threshold_error when the quantizer is built.
     - Open for the signed-off comparator, listed. comparator_averaging compares (vip + refn) / 2 with (vin + refp) / 2 on one pair, so the common mode reaches both gates alike. Its trip point with the taps held lies within 0.25 mV of (k - 8) x 50 mV (the bench resolves 0.5 mV) at taps 1, 8 and 15, vcm 0.57, 0.6 and 0.63 V and every corner, on the schematic (the own row threshold_hold).

Review of the comparator rules
------------------------------

The five findings below were raised against the rewritten comparator paragraphs of the plan after the first redesign round. The figures of the status column are from the schematic of comparator_averaging unless another cell is named, and the comparator document (Redesign study) names the run of each.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 20 14

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - CR1
     - serious
     - A systematic offset of 2.5 mV and a common-mode shift of 2.5 mV in the same direction use the whole 5 mV overdrive of the decision rows.
     - The trip point without mismatch, with the taps held, stays within 3 mV of (k - 8) x 50 mV at vcm 0.57, 0.6 and 0.63 V, every tap and corner, and 2 mV is decided within 0.8 ns at ss_cold after a cycle 2 mV on the other side.
     - The own row threshold_hold; tests/test_comparator_averaging.py (2 mV after 2 mV at ss_cold, and the held trip point against clocked decisions 1.5 mV either side of it).
     - Met on the schematic: largest error 0.25 mV over 27 cases, and 2 mV decided in 0.70 ns at ss_cold. The signed-off comparator misses it by up to 7.75 mV.
   * - CR2
     - serious
     - Before the falling edge the quantizer input stands up to about 240 mV from the next sample, while samples differ by at most about 140 mV, so a row built from sampled steps is too weak.
     - The own row decision_after_loop_step steps the input by 250 mV at the falling edge; it moves later by the largest DAC delay once the budget step sets it.
     - The loop document (Quantizer input between samples) prints the largest distance, 228 mV to 240 mV at 0.3 to 0.8 of full scale, and tests/test_loop.py holds the row's 250 mV at or above it.
     - Met on the schematic: all 36 cases decided, the slowest in 0.64 ns at ss_cold. The DAC delay is not set yet (budget step, pending).
   * - CR3
     - serious
     - The level limits at 2.5 uA/um counted 100 mV of tail Vds, not 100 mV above Vdsat.
     - Every candidate states its pair level and current density, and its static current sources keep 100 mV above Vdsat.
     - ``nunquant headroom`` for cells with static sources; the candidates' statements in the comparator document.
     - Met by comparator_averaging, which has no static current source. The signed-off comparator still misses it (C-2).
   * - CR4
     - serious
     - An rppd averaging network of 8 kOhm to 12 kOhm bows a 200 uA ladder by 0.32 LSB to 0.46 LSB at taps 1 and 15, loads the loop-filter output and halves the signal ahead of the latch's offset.
     - The network states its resistance, tap load, ladder current and loop-filter load, may pre-distort the ladder for its static load, and has a preamplifier gain of at least 1.7.
     - The comparator document (Comparator with averaging network) from `nunquant study` and benches/comparator_averaging_load.sp; tests/test_study.py checks the ladder calculation against a first-order hand sum; quantizer_static and backend_power when the quantizer is built.
     - Stated: 7.62 kOhm per resistor, 23 uA at taps 1 and 15, a bow of 0.20 LSB at 0.5 mA of ladder current that the common mode does not move, 1.02 kOhm per side on the loop-filter output, and a first-stage gain of 3.0 (tt) to 3.5 (ss_cold). The ladder is not built yet.
   * - CR5
     - serious
     - A weak-inversion pair compresses more than a moderate-inversion pair at 30 mV of input, which moves the threshold of a comparator with two pairs at different levels.
     - The large-signal transconductances of the two paths at 30 mV are matched to about 5 %, from characterisation.
     - The offset bench with the ladder held on a mixed-polarity comparator; the equation model of the devices step.
     - Not applicable to comparator_averaging, which has one pair. The second round's complementary candidate matches its two paths within 2.3 % at tt, ss_cold, ff_hot, sf and fs and within 4.4 % at ff_cold on its schematic, but loses decisions and offset and was not chosen (comparator document, Redesign study). The equation model now exists (devices document), and no kept comparator has two pairs whose shift it would predict.

Review of the current shares
----------------------------

The five findings below were raised against the current and area shares, the averaging comparator and the short form of quantizer_static after the second redesign round. The sizing step answers CR6, CR7 and CR10, and the quantizer's schematic CR8 and CR9.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 20 14

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - CR6
     - serious
     - Each tap sources (tap_j - vcm) / R into its two networks, so an undistorted 0.5 mA ladder puts threshold 1 5.56 mV off and takes the overdrive of clock_to_code at d1 and d15.
     - The ladder is pre-distorted for the networks' static current, and every threshold stays within 3 mV of (k - 8) x 50 mV for the comparator and the ladder together.
     - ``nunquant size`` writes the pre-distorted ladder into design/sizing.json and ``nunquant ladder`` runs it with fifteen comparator_averaging cells at tt, ss_cold and ff_hot and vcm 0.57, 0.6 and 0.63 V (sizing document, Chosen sizing or Outcome); tests/test_ladder.py holds a pre-distorted ladder within 3 mV in ngspice and keeps the undistorted 0.5 mA ladder (tests/cases/ladder_undistorted.spice) as a listed miss; the own row threshold_dc on quantizer_static's dc figures at every corner and vcm; clock_to_code at thresholds 1 and 15; ``nunquant quantizer`` runs the undistorted ladder through quantizer_delay at ss_cold and the full staircase through every threshold at tt (quantizer document).
     - The ladder's dc error is met on the quantizer's schematic, within 0.10 mV at every corner and vcm, and the undistorted ladder loses thresholds 1 and 15 in clock_to_code at ss_cold as expected. The full staircase finds the comparators and the ladder together up to 5.5 mV off at tt, because the comparators' kickback moves the taps with the code (quantizer document, Kickback into the ladder). A 300 uA ladder brings the worst taps within 3 mV, at 225 uA more than the first line has. That part of the rule is open, listed (nunquant:quantizer:kickback_threshold), and a listed miss in tests/test_quantizer.py.
   * - CR7
     - serious
     - Fifteen comparator_averaging cells at 152 uA draw 2.28 mA at ff_hot before the ladder, and the networks pass a further 54 uA to 89 uA from vrefp, against the 2.0 mA first line.
     - The comparator's own current is a variable of the sizing step, bound to 120 uA at ff_hot, the networks' current from vrefp counts in the first line, and the shares are divided again before layout if no sizing meets offset_sigma within the bound.
     - ``nunquant size``; the own row averaging_supply_current (at most 120 uA from the power bench); tests/test_size.py, which rejects the second round's cell against the first line, both with its measured 152 uA and on the model, and holds the drawn cell with its ladder to both bounds as a listed miss.
     - Open, listed (nunquant:comparator:current_share). The sizing step's verified trial within the share misses offset_sigma at 8.7 mV to 8.9 mV, so comparator_averaging keeps 152 uA at ff_hot and the first line comes to about 2.5 mA (comparator document, Redesign study, Third round).
   * - CR8
     - serious
     - A short form that reads a and b inside each comparator voids every threshold_error run under a layout fault.
     - The short form reads only the quantizer's ports and the taps labelled in its top cell.
     - benches/quantizer_static.sp reads the ports, the outputs d1 to d15 and the taps, which the quantizer's layout is to label in its top cell; the fault comparator8_half_width in signoff/backend.toml, caught by signoff's faults check on the schematic; ``nunquant quantizer`` runs the patched copy (quantizer document, Comparator-8 fault); ladder_taps_shorted and the control patch of an unconnected shape wait for the layout.
     - comparator8_half_width is caught on the schematic: on the patched copy the bench prints 14 of 15 figures and reports comparator 8 deciding below threshold 8 with the input 0.25 LSB above it. The layout faults are not built yet, listed.
   * - CR9
     - serious
     - Faults that rerun the short form at every corner and vcm double its time.
     - The clocked cycles run at vcm 0.6 V only, the DC part at all three.
     - CI's printed times; the bench's own words at each vcm.
     - Built. On the schematic a clocked run of quantizer_static takes about 2.5 minutes of one core and each dc run about 2 s, so the short form costs under 3 minutes a corner. The comparator-8 fault reruns threshold_error in 133 s on 8 cores. The extracted quantizer is not built yet.
   * - CR10
     - serious
     - comparator_averaging decides slowest at ss_hot, which CI never ran, and the layout adds about 0.1 ns.
     - The sizing step holds the decision rows at ss_hot as well as ss_cold, and the decision rows carry at = {temp = [-40, 125]}.
     - ``nunquant size`` judges and verifies every trial at ss_hot; averaging_decision_time and decision_after_loop_step in signoff/backend.toml run at -40 C and 125 C at every corner, on the schematic until the layout exists.
     - Covered on the schematic; the extracted cell waits for its layout.
