# Comparator

The comparator is the cell that the flash quantizer repeats fifteen times. A continuous preamplifier with two NMOS input pairs forms the difference between the input and the reference pair, a StrongARM latch decides on it while clk is high, and an SR latch holds the decision through the reset phase. The topology is in src/nunquant/topology.py and the sizes in design/sizing.json, from which `nunquant draw` writes the xschem schematic and symbol and the layout generator draws the cell. A second cell from the redesign study, comparator_averaging, compares at one level through a network of rppd resistors and decides in a double-tail latch (Comparator with averaging network). It is drawn as a schematic, and its layout will replace this cell's in the quantizer.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal |
| vip, vin | input | loop-filter output |
| refp, refn | input | ladder taps k and 16 - k |
| ibias | input | 10 uA into a diode-connected NMOS |
| clk | input | the latch evaluates while clk is high |
| q, qb | output | q high when vip - vin is above refp - refn |

## Operation

Pair a (m1a, m2a) compares vip with refp and pair b (m1b, m2b) compares vin with refn. Their drains are crossed into one pair of diode-connected PMOS loads, so the differential output current is gm (vip - refp) + gm (refn - vin), which is zero at vip - vin = refp - refn whatever the gm of either pair. Each tail carries 10 uA mirrored from ibias (mb, mta, mtb at equal size).

The StrongARM (mc, mi1, mi2, mn1, mn2, mp1, mp2) evaluates on the rising edge of clk and is precharged by mr1 to mr4 while clk is low. Its outputs lo1 and lo2 drive two inverters, and those drive an SR latch of two NOR gates. The inverters keep the load on lo1 and lo2 equal whatever state the SR latch holds. A first version drove NAND gates directly from lo1 and lo2, and their state-dependent gate capacitance gave several millivolts of hysteresis. Two inverters buffer the latch outputs onto q and qb, each loaded with 10 fF in every bench.

## Sizing by hand

The first sizing is a hand calculation checked by short ngspice runs; the optimiser of the sizing step replaces it later. The devices step recomputes the input device's Vgs, the tail's margin and the preamplifier's gain and pole from the fitted device model and sets them beside the benches (Predicted against measured, Comparator, sizing by hand). The model adds the body effect of the raised source of the pair, which puts about 15 mV on its Vgs at ss_cold and tap 1 and which this calculation leaves out.

**Input pairs.** Comparator 1 has one pair balanced at 0.425 V, and at 0.57 V input common mode its vip sits 30 mV lower still. Each input device is 48 um wide for 5 uA (0.1 uA/um), where it needs 0.29 V of Vgs at ss_cold (0.425 V less the 131 mV of tail Vds in the table below), and the tail keeps more than 100 mV even at 0.57 V common mode. The channel is 1 um long because the kit's NMOS threshold falls with channel length up to about 1 um (reverse short-channel effect), which buys tail voltage at no current. Pelgrom mismatch with the kit's 3.9 mV um gives 0.56 mV for each input device and 1.13 mV input-referred for the four of them.

**Loads.** The diode loads (8 um / 0.3 um) carry 10 uA each. Their gm (160 uS at tt) is a little above that of one input device (150 uS), so by hand the preamplifier has a differential gain of 0.93. The ac run gives 0.85 and a bandwidth of 420 MHz at tt (`nunquant sim benches/comparator_preamp_ac.sp`), and the input-referred figures below use the hand value. Its job is the exact threshold, the common-mode rejection of the two tails and a low-kickback input, not gain. With the kit's 2.2 mV um for PMOS, the loads add 2.0 mV x gm_p / gm_n = 2.2 mV at the input.

**Latch.** The latch input pair (16 um / 0.2 um) has 2.2 mV of threshold mismatch per device, 3.1 mV for the pair and 3.3 mV referred through the preamplifier gain. The cross-coupled NMOS (4 um / 0.2 um) have 4.4 mV per device, and their share at the input depends on the regeneration, so it is taken from simulation.

`nunquant offset-budget` shifts the threshold of each device in turn by four of its sigmas and reads the trip point with the offset bench. At tt and tap 8 it gives these input-referred shares:

| devices | sigma per device | trip-point shift per mV of threshold | share of the pair |
|---|---|---|---|
| mi1, mi2 (latch input) | 2.18 mV | 1.3 | 4.0 mV |
| mn1, mn2 (latch, cross-coupled NMOS) | 4.36 mV | 0.53 | 3.3 mV |
| mlp, mln (loads) | 1.42 mV | 1.2 | 2.4 mV |
| m1a, m2a, m1b, m2b (input pairs) | 0.56 mV | 1.0 | 1.1 mV for all four |
| mp1, mp2 (latch, cross-coupled PMOS) | 4.31 mV | 0.16 | 1.0 mV |

The other devices add less than 0.2 mV each, and the sum of squares is 5.9 mV, against 5.8 mV from 40 mismatch samples of the same schematic in `signoff sim`. An input device moves the trip point one for one, as the balance of the two pairs requires (tests/test_mismatch.py holds this at 8 mV). A first latch of 8 um / 0.2 um input devices and 2 um / 0.13 um cross-coupled NMOS left too little margin to the 8 mV limit and was enlarged. The tail switch (4 um) and the latch devices are sized for a decision in 0.5 ns at 5 mV overdrive at ss_cold, inside the 0.8 ns budget of the high phase.

## Measured figures

Each figure names the command that produced it, run from the repository root after `make netlists layouts`. The extracted netlist is build/extracted/comparator.spice, written by `signoff extract signoff/backend.toml comparator`; a command run on it carries `--netlist build/extracted/comparator.spice`.

| figure | netlist | tt | ss_cold | ff_hot | command |
|---|---|---|---|---|---|
| least tail Vds, pair levels 0.425 V to 0.775 V, vcm 0.6 V | schematic | 219 mV | 131 mV | 335 mV | `nunquant sim benches/comparator_op.sp --param tap=1,15 --param vcm=0.57,0.6,0.63` |
| least tail Vds, vcm 0.57 V to 0.63 V | schematic | 194 mV | 106 mV | 309 mV | the same |
| tail Vdsat (PSP vdss) | schematic | 135 mV | 108 mV | 176 mV | the same |
| preamplifier gain, tap 8 | both | 0.85 | 0.90 | 0.80 | `nunquant sim benches/comparator_preamp_ac.sp --param tap=8` |
| preamplifier bandwidth, tap 8 | schematic | 419 MHz | 435 MHz | 421 MHz | the same |
| preamplifier bandwidth, tap 8 | extracted | 269 MHz | 281 MHz | 260 MHz | the same |
| decision time, 5 mV after a cycle 5 mV on the other side, taps 1, 8 and 15 | schematic | 0.29 ns | 0.50 ns | 0.23 ns | `nunquant sim benches/comparator_hold.sp --param tap=1,8,15` |
| the same | extracted | 0.39 ns | 0.64 ns | 0.31 ns | the same |
| input hold time after the edge, full-scale reversal | both | under 4 ps | under 4 ps | under 4 ps | the same |
| offset sigma, 40 samples, taps 1, 8 and 15 | schematic | 5.8 mV | | | `signoff sim signoff/backend.toml comparator_offset --corner tt --schematic` |
| offset sigma, 40 samples, taps 1, 8 and 15 | extracted | 4.4 mV to 4.5 mV | | | `signoff run signoff/backend.toml` |
| offset without mismatch, taps 1, 8 and 15 | extracted | 0.75 mV | 0.25 mV to 0.75 mV | 0.75 mV | the same |
| bounding box | layout | 731.7 um2 | | | the same |
| tail Vds minus Vdsat, least over taps 1, 8, 15 and vcm 0.57 V to 0.63 V | schematic | 58.6 mV | -2.2 mV | 132.9 mV | `nunquant headroom` |
| threshold shift for 30 mV of input common mode with the taps held, taps 1 and 15 | extracted | 4.75 mV to 6.75 mV | 6.75 mV to 8.75 mV | 3.25 mV to 4.75 mV | `nunquant sim benches/comparator_offset.sp --param tap=1,15 --param vcm=0.57,0.63 --param ladder=0.6` |
| decision after a full-scale step (the own row decision_time) | extracted | none of 12 | none of 12 | none of 12 | `signoff sim signoff/backend.toml comparator_decision` |
| supply current at 500 MHz, tap 8, ibias included | schematic | 94 uA | | | `nunquant sim benches/comparator_power.sp --corner tt --param tap=8` |
| the same | extracted | 85 uA | | | the same |
| least overdrive decided within the high phase after a cycle on the other side, tap 8 | extracted | 3 mV (0.43 ns) | 1.5 mV (0.81 ns) | | `nunquant sim benches/comparator_hold.sp --param tap=8 --param overdrive=X --param before=-X` |

The extracted sigma is lower than the schematic's because the kit's mismatch model draws its length and width deviations once for each instance, whatever its size, and the extracted netlist has one instance for each finger, as the layout has. The schematic figure is the more pessimistic of the two.

The corners outside CI (design/crossings.toml: ss_hot, ff_cold, ff at 125 C and 1.14 V, sf, fs, and ss and ff with res and cap skewed against them) give decision times from 0.21 ns (ff_cold) to 0.50 ns (ss with bcs) and a least tail Vds of 106 mV (ss with bcs), with `nunquant sim benches/comparator_hold.sp --corners-file design/crossings.toml --param tap=8` and the same for benches/comparator_op.sp at tap 1 and vcm 0.57 V. The comparator has no resistor or capacitor of the kit, so the skewed res and cap corners differ from their MOS corners only after extraction.

The overdrive sweep at tap 8 on the extracted cell, each decision after a cycle at the same overdrive on the other side, shows where the decision stops fitting the high phase. At ss_cold, 5 mV decides in 0.64 ns, 2 mV in 0.74 ns and 1.5 mV in 0.81 ns, and 1.2 mV and below (down to 0.1 mV) is not decided before the falling edge. At tt, 3 mV decides in 0.43 ns and 2 mV and below is lost. The trip point without mismatch lies at +0.25 mV (ss_cold) and +0.75 mV (tt), so a decision is lost within about 1 mV of it. At tt the band is wider than the regeneration time alone explains, which points to the previous decision on the other side moving the trip point by about a millivolt; that was not measured separately. The band is well inside the 8 mV offset sigma.

## Datasheet

| figure | value | run |
|---|---|---|
| input hold time after the sampling edge, full-scale reversal, taps 1, 8 and 15 | under 4 ps at tt, ss_cold and ff_hot | `nunquant sim benches/comparator_hold.sp --param tap=1,8,15` on both netlists |
| decision time, 5 mV after a cycle 5 mV on the other side | 0.64 ns at ss_cold, extracted | the same |
| decision after a full-scale step | not reached at any corner | `signoff sim signoff/backend.toml comparator_decision` |
| setup time after a step, tap 8 | table below | `nunquant sim benches/comparator_setup.sp --netlist build/extracted/comparator.spice --param tap=8 --param dir=1,-1 --param swing=0.01,0.02,0.05,0.1,0.2,0.4` |
| average supply current at 500 MHz, tt, ibias included | 85 uA extracted (94 uA schematic) | `nunquant sim benches/comparator_power.sp --corner tt --param tap=8` |
| offset sigma at tt, taps 1, 8 and 15 | 4.4 mV to 4.5 mV extracted | `signoff run signoff/backend.toml` |
| bounding box | 25.86 um x 28.25 um | the same |

The setup time is the time from the start of the input's last step to the sampling edge (clk at half supply) that the extracted cell needs to decide 5 mV past threshold 8 correctly. The step comes from the far side (vip - vin at minus the step, then 5 mV above the threshold, or the mirror image), and the first figure of each pair is for a decision above the threshold. No figure means that even a step 1.9 ns before the edge is too late.

| step | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 mV | 1.35 ns, 1.38 ns | 1.15 ns, 1.63 ns | 1.47 ns, 1.56 ns |
| 20 mV | 1.60 ns, 1.63 ns | 1.41 ns, 1.90 ns | 1.72 ns, 1.80 ns |
| 50 mV | none | 1.84 ns, none | none |
| 100 mV to 400 mV | none | none | none |

Fifteen comparators draw 1.28 mA of the 3.0 mA supply_current row at tt. For the S/H minimum-delay rule of R2-1, the hold time is the comparator's share; the quantizer's clock-buffer delay is added to it when the quantizer is drawn.

## Headroom

`nunquant headroom` runs benches/comparator_op.sp at the pair levels of taps 1, 8 and 15 and input common modes of 0.57, 0.6 and 0.63 V at every corner, and prints Vds, Vdsat and their difference for each static current source in the signal path. In this design those are the two tails, mta and mtb. A margin under 100 mV fails. The tail Vds stays above 100 mV everywhere, but at the low pair level (0.395 V at tap 1 and vcm 0.57 V) the margin above Vdsat is -2.2 mV at ss_cold and 58.6 mV at tt, so the check fails. The tail of the low pair leaves saturation and carries 8.1 uA at ss_cold (tap 1, vcm 0.6 V) where the high pair's carries 10.3 uA.

The unequal tails give the two pairs unequal gm, and the threshold then moves with the input common mode once the ladder taps stay where they are. With gm_a (c + e/2) + gm_b (-c + e/2) = 0 for a common-mode error c, the threshold moves by e = 2 c (gm_b - gm_a) / (gm_a + gm_b). At ss_cold and tap 1 the tail currents give 7.4 mV for c = -30 mV, and the offset bench with the ladder held (`--param ladder=0.6`) gives 7.25 mV on the schematic and up to 8.75 mV after extraction. That is 0.175 LSB of the 0.25 LSB threshold_error row, and more than the 5 mV of overdrive that the decision row allows. Tails of 16 um to 96 um width and 1 um to 8 um length left the shift at ss_cold and tap 1 between 3.75 mV and 10.25 mV, because the low tail still sits at the edge of saturation. No NMOS pair has the 100 mV margin at 0.395 V and ss_cold. By hand (0.29 V of Vgs, 100 mV above a Vdsat of about 0.1 V) an NMOS pair needs a level of about 0.5 V, so the low pair of roughly comparators 1 to 4 and 12 to 15 must become PMOS, as the architecture foresees.

## Memory

The hold time is short because the preamplifier's own delay keeps the latch input still for a while after the comparator's input has moved. The same delay is the cell's main weakness, and two effects make it longer than the preamplifier's bandwidth alone (269 MHz extracted) suggests.

- When the StrongARM resets at the falling edge, x1, x2 and tl rise from ground to vdd and the channels of mi1 and mi2 vanish, so op and on are kicked up together by about 190 mV (schematic, tt). The diode loads then carry less than the pair current, and op and on come back down on that current alone, by about 65 mV in the first 0.6 ns. While they do, the differential output grows only slowly, so an input step at the falling edge is still unresolved at the next sampling edge even for 10 mV at tt and ff_hot.
- After a cycle at the far end of the full scale, the tail node of the pair whose gate fell must slew down on its 10 uA across about 145 fF (the intrinsic and overlap capacitance of the 48 um input devices, at tt and tap 1), which takes about 5 ns for 0.375 V.

benches/comparator_setup.sp measures the result as a setup time. It moves the step of the decision case by bisection between 0.6 ns after the previous sampling edge and 75 ps before the next, and prints setup_ns, the time from the start of the latest step that is still decided to the sampling edge, with 7 ps of resolution. The extracted cell needs 1.15 ns to 1.63 ns after a 10 mV step and more than 1.9 ns after 50 mV at most corners (Datasheet). The test of the bench runs the decision bench once at the latest passing step, where it decides, and once 20 ps later, where it does not.

The own row decision_time holds this case. benches/comparator_decision.sp lets the input stand at vip - vin = -0.4 V (or +0.4 V) until 0.9 ns before the sampling edge, when the DAC steps (the falling edge plus the budget's largest DAC delay of 0.1 ns), steps it with a 50 ps ramp to 5 mV above (or below) threshold k with the ladder taps held at 0.6 V +- (k - 8) x 25 mV, and prints decision_ns from clk to q at half supply only when the decision before the step and the one after it are both right. It runs on the extracted cell at every corner, taps 1, 8 and 15, vcm 0.57 and 0.63 V and both directions. The present cell gives no figure in any of the 36 runs, and the row stays on the pending list.

## Redesign study

### First round

The candidates of the first round were simulated on the schematic at tt and ss_cold, then at ff_hot, with benches/comparator_decision.sp, the offset bench with the ladder held (`--param ladder=0.6`), and benches/comparator_power.sp. The offset sigma comes from 40 seeded mismatch samples at tap 8 (`nunquant.spice.run_deck(..., seed=N)` over seeds 1 to 40). The same procedure on the present cell gives 5.80 mV at tt, as `signoff sim` does on the schematic. The netlists of the candidates are kept in tests/cases/, and `nunquant sim DECK --netlist tests/cases/NAME.spice --param ...` reruns any of their benches.

| candidate | decisions after a full-scale step, of 36 | threshold shift, taps 1 and 15, 30 mV of common mode | offset sigma, tap 8 | supply current, tt | size |
|---|---|---|---|---|---|
| present cell: static preamplifier, StrongARM, SR latch | none | 3.75 mV (ff_hot) to 7.75 mV (ss_cold) | 5.80 mV (tt), 6.22 mV (ss_cold) | 94 uA | 36 devices, 192 um2 of input gate |
| double-tail latch with both pairs in the dynamic first stage (comparator_double_tail.spice) | 24, in 0.25 ns to 0.77 ns; the others lost at taps 1 and 15 | 23.25 mV (ff_hot) to 49.25 mV (ss_cold) | 27.9 mV (tt), 23.7 mV (ss_cold) | 92 uA | 34 devices, 16 um2 of input gate |
| present cell with tails and preamplifier outputs pulled low and the loads cut from the decision to the next reset, 16 um / 1 um input devices (comparator_reset_tails.spice) | 24 reached, in 0.25 ns to 0.94 ns, 19 of them within 0.8 ns; the 12 lost are the cases where the shift works against the overdrive | 12 mV to 20 mV from the second decision of a clocked run | not run | 242 uA | 47 devices, 64 um2 of input gate |
| present cell with each tail source in series with an NMOS of 48 um / 1 um gated by the other pair's tap (comparator_cross_cascode.spice) | 2 (ss_cold, 0.52 ns and 0.65 ns) | 0.25 mV to 1.75 mV | not run | 93 uA | 38 devices, 288 um2 of input and series gate |
| input sampled on two 150 fF cap_cmim capacitors whose bottom plates move from vip and vin to refp and refn after the sampling edge, top plates reset to vdd, StrongARM and SR latch as in the present cell (comparator_charge_redistribution.spice) | 15 (4 at tt, 3 at ss_cold, 8 at ff_hot), in 0.39 ns to 0.94 ns | 20.25 mV to 52.25 mV off threshold at taps 1 and 15 already at vcm 0.6 V, moving by up to 17.5 mV over 60 mV of common mode | 28.1 mV (tt), 30.9 mV (ss_cold) | 166 uA | 46 transistors and 2 capacitors, 200 um2 of capacitor |
| present cell with both tails pulled down by a 2 um / 0.13 um NMOS for about 0.3 ns after each falling edge, from a pulse generator of a three-inverter delay and a NOR gate (comparator_tail_pulse.spice) | 24 (8 at each corner), in up to 0.45 ns (tt), 0.86 ns (ss_cold) and 0.33 ns (ff_hot); the 12 lost are the cases where the shift works against the overdrive | 3.75 mV (ff_hot) to 7.75 mV (ss_cold), as the present cell | 5.72 mV (tt) | 206 uA | 48 devices, 192 um2 of input gate; setup time 0.79 ns to 0.83 ns after a full-scale step (tap 8, tt and ss_cold) |

The double-tail latch forgets the previous sample, because every node of its first stage is precharged each cycle. Its input devices have grounded sources, so the pair at 0.425 V and the pair at 0.775 V have very different gm, and the threshold moves by nearly twice the common-mode error (e = 2 c for gm_a much smaller than gm_b), one LSB at ss_cold. As sized, its small latch devices also give 28 mV of offset sigma.

Pulling the tails low after the decision removes the memory at tap 8, but it drives the input devices into strong inversion. On release the tails and the preamplifier outputs must recharge the inverted channels, and that charge differs between the low and the high pair, so the next decision carries a threshold shift of 12 mV to 20 mV that depends on the common mode. The same recharge raises the supply current to 242 uA and draws 35 fC to 97 fC from refp, refn and vip in each cycle. The figures of this candidate, apart from the decisions, come from the study runs of this session with a variant of the offset bench that reads the second decision after one reset cycle; that variant is not kept.

The series device under each tail holds the drains of both tail sources at about the same voltage, because each is pulled down to the low pair's level, so the two tails carry equal currents and the threshold shift falls to 1.75 mV or less. Both sources then sit below saturation, so it does not meet the headroom rule either, and it does nothing for the memory.

The capacitor candidate keeps no static current and resets every node that could hold the last sample, but its switches pass mid-scale voltages. A transmission gate of 1 um NMOS and 1 um PMOS passing 10 mV at 0.57 V measures 74 kOhm at ss_cold against 6.2 kOhm at tt and 2.3 kOhm at ff_hot (ngspice operating points of the study, at 0.4 V it is 5.0 kOhm at ss_cold). A bottom plate of 150 fF that must follow vip to 0.5 mV in the 0.9 ns before the sampling edge needs a time constant of 0.13 ns, so each of the four switches would need about 85 um of each device at ss_cold. With 4 um and 8 um switches the bottom plates do not settle at tt or ss_cold, and wider switches make it worse, because the StrongARM's kickback through the floating top plates drags both bottom plates down by about 0.2 V and they recover through switches of unequal resistance at refp and refn. That common-mode kick becomes a differential error of up to 20 mV during the decision, which gives the offsets of up to 52 mV at taps 1 and 15. Without a gain stage in front of it, the StrongARM's own mismatch reaches the input at 28 mV sigma.

The tail pulse attacks the cause of the memory directly. Each falling edge pulls both tails well below their operating level, so every pair afterwards recovers from below, where its devices conduct strongly, and the preamplifier outputs are drawn together by the large currents of that recovery. Every case is then decided at every corner except the 12 at taps 1 and 15 in which the static shift of C-6 (3.75 mV to 7.75 mV) works against the 5 mV overdrive, and the pulse does nothing while the clock stands still, so the offset bench reads nearly the present cell's figures (5.72 mV of sigma against 5.80 mV at tt). Variants of the study show the limits of this fix. A weaker pull-down (1 um instead of 2 um) decides 6, 6 and 2 of 12 cases at tt, ss_cold and ff_hot, a longer pulse (delay devices of 0.7 um instead of 0.4 um) decides 6 of 12 at ss_cold, and input devices of 16 um / 0.5 um speed the recovery only to 0.80 ns at ss_cold while raising the offset sigma to 7.8 mV (tt) and 9.2 mV (ss_cold). A boost current mirrored from ibias instead of the plain pull-down decides the same 24 cases. In every variant the supply current rises to 150 uA to 250 uA, of which the pulse generator itself takes 13 uA to 23 uA at tt and the rest is the charge with which the pairs refill their tails from the loads, so fifteen such comparators would draw about 3 mA, the whole supply_current row. With the pulse, benches/comparator_setup.sp finds a setup time of 0.27 ns to 0.34 ns after a 10 mV step and 0.79 ns to 0.83 ns after a full-scale step (schematic, tap 8, tt and ss_cold), against 0.92 ns to 1.03 ns and more than 1.9 ns for the present schematic. Dummy devices of half the size of mi1 and mi2 on op and on, whose channels are switched by a buffered clk against the StrongARM's, cancel part of the reset kick. They bring the setup after a 10 mV step from 1.03 ns to 0.96 ns (tt) but lengthen it after 50 mV, from 1.53 ns to 1.67 ns, so they were not pursued. A variant with series devices under the tails as in the third candidate (32 um / 0.5 um, with input devices of 16 um / 0.5 um and both outputs pulled to vdd during the pulse) holds the static shift within 1.75 mV, but loses the 12 cases at taps 1 and 15 and vcm 0.57 V instead. The low pair's tail then recovers from the pulse with a time constant of about 0.4 ns (tt, tap 1), which fits the channel capacitance of its strongly inverted series device.

The present cell stays the signed-off comparator, because none of the five candidates is free of memory without breaking the threshold rows or the current budget. Each kind fails for a reason that sizing cannot remove at ss_cold and 1.14 V, where the pairs sit between 0.395 V and 0.805 V:

- A static preamplifier needs its tail to settle to a few percent within 1.0 ns, because 30 mV of common mode moves the threshold by 2c (g_a - g_b) / (g_a + g_b). Its tail capacitance grows with the input width and its current with the width times the density, so both the slewing time C dV / I and the settling time constant C n U_T / I fall only with a higher current density. At 10 uA and 145 fF they are 2.9 ns for 0.2 V and 0.48 ns. The density is capped by the headroom rule, which the low pair already misses by 2.2 mV at ss_cold. A PMOS pair does not lift the cap near mid-scale, because at a 0.57 V gate and 1.14 V its source may sit only 0.37 V above the gate, just as an NMOS source may sit only 0.37 V below it. Small steps are limited by the outputs instead, which settle with the preamplifier's gm over its load capacitance after the reset kick of the StrongARM, so the extracted cell needs 1.15 ns to 1.63 ns even after a 10 mV step. A pulse can replace the slewing and speed the outputs, but the pulses of the study double the supply current.
- The remaining misses of the pulsed cell are the static shift of C-6, which comes from the low pair's tail at taps 1 and 15 and ss_cold. It needs PMOS pairs wherever the pair level is low, summed into the loads through a folded branch, as the plan foresees where no NMOS solution exists; the folding mirrors add nodes whose current falls to zero for a full-scale input and must slew back.
- A dynamic first stage has no tail to settle, but its pairs take their gm from their own gate levels, so the low and the high pair differ in gm by far more than a few percent.
- A sampled input removes the levels from the pairs, but its switches must pass mid-scale voltages, where they are slowest at ss_cold.

The row decision_time therefore stays unmet with the analysis above and the five recorded candidates. The present cell gives no figure, and the best candidates decide 24 of the 36 cases. The next step is the plan's own remedy for the low pairs (PMOS pairs with a folded branch for comparators 1 to 4 and 12 to 15) together with a tail pulse, judged on its supply current.

### Second round

The second round attacked the causes that the first round left: pairs at two levels with unequal currents, wide weak-inversion devices whose tails slew, a preamplifier gain below one, and the StrongARM's reset kick on a static preamplifier. Each candidate was first sized by hand and then run on its schematic. `nunquant study` runs every candidate through the same benches and prints the table below. It takes the netlists in tests/cases/ and the present schematic, runs decision_time's 36 cases and decision_after_loop_step's 36 cases with benches/comparator_decision.sp and benches/comparator_loop_step.sp, the trip point with the taps held (`ladder=0.6`) at taps 1, 8 and 15 and vcm 0.57, 0.6 and 0.63 V at every corner, 40 seeded mismatch samples at tap 8 at tt and ss_cold (resistor mismatch included), and benches/comparator_power.sp at tt and ff_hot. Candidates that need no bias run the power bench with `bias=0`, so their figure is the current from vdd alone. The area is the sum of the device footprints times 1.61, the ratio of the present cell's bounding box to its own footprints. benches/comparator_load.sp gives the mean currents into the cell from refp and vip and the charge of the sampling edge at threshold 1 and tt.

| candidate | decision after full scale, of 36 (slowest) | decision after the loop step, of 36 (slowest) | trip point with the taps held, largest error (shift over vcm) | offset sigma, 40 samples from seed 1, tap 8, tt and ss_cold | supply current, tt and ff_hot | estimated area | load at threshold 1, tt: mean current into the cell from refp and from vip, charge from each within 0.3 ns of the edge |
|---|---|---|---|---|---|---|---|
| present | 0 (tt lost, ss_cold lost, ff_hot lost) | 0 (tt lost, ss_cold lost, ff_hot lost) | 7.75 mV (15.00 mV), 15 of 27 within 3 mV | 5.8 mV, 6.2 mV | 94 uA, 119 uA | 732 um2 | 0.0 uA, 0.0 uA, 3.4 fC, 3.5 fC |
| averaging_double_tail | 36 (tt 0.51 ns, ss_cold 0.66 ns, ff_hot 0.44 ns) | 36 (tt 0.50 ns, ss_cold 0.64 ns, ff_hot 0.43 ns) | 0.25 mV (0.50 mV), 27 of 27 within 3 mV | 6.0 mV, 5.4 mV | 121 uA, 152 uA | 388 um2 | -23.1 uA, -23.1 uA, 3.5 fC, 3.5 fC |
| averaging_double_tail_small | 36 (tt 0.58 ns, ss_cold 0.76 ns, ff_hot 0.49 ns) | 36 (tt 0.58 ns, ss_cold 0.76 ns, ff_hot 0.49 ns) | 0.25 mV (0.50 mV), 27 of 27 within 3 mV | 6.9 mV, 6.1 mV | 95 uA, 119 uA | 359 um2 | -23.1 uA, -23.1 uA, 3.2 fC, 3.3 fC |
| averaging_strongarm | 24 (tt 0.67 ns, ss_cold lost, ff_hot 0.53 ns) | 24 (tt 0.67 ns, ss_cold lost, ff_hot 0.53 ns) | 0.25 mV (0.50 mV), 27 of 27 within 3 mV | 6.1 mV, 5.4 mV | 82 uA, 102 uA | 366 um2 | -23.1 uA, -23.1 uA, 6.1 fC, 6.1 fC |
| complementary | 21 (tt lost, ss_cold lost, ff_hot lost) | 18 (tt lost, ss_cold lost, ff_hot lost) | 1.75 mV (3.00 mV), 27 of 27 within 3 mV | 6.2 mV, 5.3 mV | 72 uA, 86 uA | 474 um2 | 0.0 uA, 0.0 uA, -0.4 fC, -0.7 fC |

The table is the output of `nunquant study` (all candidates, 40 samples from seed 1 at tap 8). A lost corner has at least one case without a decision. At tap 8 the complementary candidate runs its cell of the middle taps. The areas include the bias diode that the shared benches need on ibias, about 25 um2, which the averaging cells do not use. The load column shows the resistive path of the averaging network, which at threshold 1 returns 23.1 uA into refp and into vip (it comes from refn and vin), and the charge that the sampling edge moves, which is largest for the StrongARM's wide input devices.

| candidate | least headroom margin of a static current source | command |
|---|---|---|
| present | -2.2 mV at ss_cold (tap 1, vcm 0.57 V) | `nunquant headroom` |
| averaging_double_tail, averaging_double_tail_small, averaging_strongarm | no static current source | |
| complementary | 125 mV at ss_cold, 214 mV at tt, 140 mV at ff_hot (taps 1 and 15, vcm 0.57 V to 0.63 V) | `nunquant sim tests/cases/comparator_complementary_op.sp --netlist tests/cases/comparator_complementary.spice --param tap=1 --param vcm=0.57,0.6,0.63` |

The averaging network makes every comparator compare at one level. Resistors of equal value from vip and refn to node a, and from vin and refp to node b, give a = (vip + refn) / 2 and b = (vin + refp) / 2, so a - b = ((vip - vin) - (refp - refn)) / 2 and the common mode of a and b is (vcm + 0.6 V) / 2, 0.585 V to 0.615 V, whatever the tap. One pair then decides, and its threshold does not depend on the gm of anything. The common mode of the input reaches both gates alike, so the trip point with the taps held stays within the bench's resolution at every tap, vcm and corner. The price is the halved signal, which doubles the pair's offset at the input, a load on the taps and on the loop-filter output, and the settling of a and b through the resistors after a step.

In the double-tail latch the first stage is a dynamic preamplifier. While clk is low, fa and fb are precharged to vdd and the pair is off. From the rising edge, the pair discharges fa and fb through a small tail switch, which keeps the pair near moderate inversion, and the second stage latches once fa or fb has fallen far enough to release its output. Every node is precharged in every cycle and no current flows while clk stands still, so the cell forgets the previous sample except through the settling of a and b, and it has no static current source for the headroom rule to hold. Its first stage divides the second stage's offset by 3.0 at tt and 3.5 at ss_cold. These are the trip-point shifts per millivolt of threshold of m1 (2.0 mV at the input) and of da (0.68 mV at tt, 0.58 mV at ss_cold) divided into each other, from the offset bench at tap 8 with one device's threshold moved by 10 mV through a source in its gate, as `nunquant offset-budget` does for the present cell.

The same network ahead of the present StrongARM, with 16 um / 0.5 um input devices and the tail pulled to vdd while clk is low, decides every case at tt and ff_hot but none at ss_cold. At a gate level of 0.6 V and 1.14 V the StrongARM's input devices regenerate too slowly, and even 5 mV after a 5 mV cycle takes 0.83 ns at ss_cold, with an input hold time of 336 ps (`nunquant sim benches/comparator_hold.sp --netlist tests/cases/comparator_averaging_strongarm.spice --corner ss_cold --param tap=8`). Its supply current is lower (82 uA at tt) because it has no second stage.

The complementary candidate keeps two pairs but gives each a level that it can take. For comparators 1 to 4 the low pair (vip against refp, 0.395 V to 0.455 V at ss_cold and tap 1) is PMOS, 24 um / 0.3 um at 0.14 uA/um in its own well with its body on its source, and is folded into the loads through NMOS cascodes. The high pair (refn against vin) stays NMOS, 9 um / 0.5 um at 0.35 uA/um. Comparators 12 to 15 use the same cell with its inputs and outputs swapped (tests/cases/comparator_complementary_high.spice), and comparators 5 to 11 a cell with two NMOS pairs (tests/cases/comparator_complementary_mid.spice). By hand, the PMOS source sits at most 0.895 V, which leaves 0.245 V for its tail against a Vdsat of about 0.12 V. Both pairs run at a gm/Id of about 32 at ss_cold, so they compress alike at 30 mV, and mirrors of one finger width set their current ratio at every corner. On the schematic (`nunquant sim tests/cases/comparator_complementary_op.sp --netlist tests/cases/comparator_complementary.spice --param tap=1 --param vcm=0.57,0.6,0.63`, also with `--corners-file design/crossings.toml`) the least headroom margin is 214 mV at tt, 125 mV at ss_cold and 140 mV at ff_hot, and the large-signal transconductances of the two paths at 30 mV match within 2.3 % at tt, ss_cold, ff_hot, sf and fs, and within 4.4 % at ff_cold. The trip point with the taps held stays within 1.75 mV at tap 1 at the three corners, but reaches 3.25 mV at ff_cold. The candidate fails on its memory and its offset. The fold adds a pole beside the output pole, so the 30 mV that each pair sees with the taps held have not cancelled 1 ns after a step, and the cases at vcm 0.57 V against the common mode are lost (21 and 18 of 36 decided). The preamplifier's gain is 0.76 at tt and tap 1 (`nunquant sim benches/comparator_preamp_ac.sp --netlist tests/cases/comparator_complementary.spice --corner tt --param tap=1`), so the latch's mismatch reaches the input undivided: 9.2 mV of offset sigma at tap 1 and tt, 7.9 mV at ss_cold (`nunquant study complementary --sample-tap 1`), where the study's tap 8 runs the cell of the middle taps. Attempts to raise the gain (a PMOS bleed, cross-coupled loads) lost the decisions, and a larger latch took the current at ff_hot over the share. Those variants are not kept. The cell of the middle taps keeps the 100 mV margin only at tap 8, and tap 4 at ss_cold is covered by neither cell.

The double-tail candidate reached its final sizes in steps, each judged by its offset sigma at tap 8, its slowest decisions at ss_cold and its supply current at tt. Those sizing runs were made on variants of the candidate netlist that are not kept, so their figures are not given here. A first sizing with 2 um / 0.13 um devices in the second stage had far more offset sigma than the row allows. The kit's mismatch model draws a length deviation of 2 nm for every device, which at 0.13 um channel length gives far more offset than the area suggests, so the second stage's devices sit at 0.2 um. Resistors of 7.5 kOhm instead of 10 kOhm shortened the settling of a and b enough to keep the decisions after a full-scale step inside the high phase at ss_cold. Output buffers after the SR latch added more delay than they saved, so the NAND latch drives q and qb itself. With the NAND latch alone, the decisions that end with q low took one gate longer than those that end with q high, and at ss_hot among the crossings they passed the end of the high phase, so kq and kqb were added. Smaller precharge devices and logic then brought the current down. Going further, to 10 um input devices, a 2 um tail switch and a 3 um second-stage tail (averaging_double_tail_small), met the current share at tt but left the offset sigma at the limit of the row. A pull-up of cs during the reset phase shortened the settling of a and b but raised the current markedly, and a second stage of two NOR gates, or a second-stage tail gated by fa and fb instead of the clock, saved current but lost every decision at ss_cold. Those variants were not pursued.

Where the figures fall short:
- The current share. comparator_averaging draws 121 uA from vdd at tt and 152 uA at ff_hot, against a share of 100 uA at every corner, since divided into 120 uA at ff_hot (Third round). Most of it is the precharge of fa, fb and cs and the current that flows through the second stage's tail while fa still holds op low. The smaller sizing (averaging_double_tail_small) meets the share at tt, but 120 further samples at tap 15 put its offset sigma at 8.5 mV, against 7.7 mV for the chosen sizing (`nunquant study averaging_double_tail averaging_double_tail_small --samples 120 --first-seed 41 --sample-tap 15`), so the offset row was given the priority.
- The offset margin. Sign-off's 40 samples give 7.1 mV to 7.3 mV on the schematic, 9 % to 11 % inside the row, and the 120 further samples at tap 15 give 7.7 mV at tt and 6.7 mV at ss_cold.
- The margin of the decision rows. The slowest case takes 0.66 ns at ss_cold on the schematic, and 0.73 ns at ss_hot among the crossings. The present comparator lost about 0.14 ns at ss_cold to its layout.
- The input hold time. The dynamic first stage integrates its input for 0.15 ns to 0.18 ns after the sampling edge (Comparator with averaging network, What changes at the ports).

### Third round

The third round is the sizing step, `nunquant size` (sizing document). It searches the pair, the tail switch, the precharge devices, the second stage, the latch, the SR latch and the pull-downs of the losing output, the network resistance and the ladder current together with optuna over an equation model of the cell, and it runs the best five trials through the rows' benches in ngspice. The model is calibrated on ngspice runs of 23 sizings. Its current is bound to 120 uA at ff_hot, and the first line (fifteen cells, the ladder and the networks' current from vrefp) to 2.0 mA. It keeps margins of 15 % on the offset and on the decision at ss_cold and ss_hot, and 10 % on the noise.

| search | trials verified | own current at ff_hot | first line at ff_hot | offset sigma, largest of taps 1, 8 and 15 | other rows |
|---|---|---|---|---|---|
| first, calibrated on the two hand sizings and 16 drawn ones | 5 | 102 uA to 117 uA | not computed | 8.9 mV to 9.9 mV | one trial missed decision_time (0.89 ns at ss_cold, 0.85 ns at ss_hot), three missed noise at ss_cold (3.3 mV to 3.7 mV) |
| second, with the first search's five trials and their mismatch samples in the calibration | 5, nearest to feasible | 117 uA to 179 uA | 1.92 mA to 2.80 mA | 8.3 mV to 9.6 mV | met, except noise at ss_cold and ss_hot for the trial with 11.4 kOhm networks |

The first search's model took the pair's offset from the kit's Pelgrom coefficients alone and put its trials at 6.8 mV to 7.0 mV. Their mismatch samples showed that the pair's offset power in the clocked first stage is about 2.2 times that figure, so the pair's area counts for more than the model allowed. With that factor in the calibration, the model finds no sizing that meets every row with its margins, and the second round's own sizing misses the offset margin in the model as well (8.0 mV against 6.8 mV). The trial of the second search that keeps the share (trial526: a pair of 21 um / 0.3 um, t2 of 2.25 um, a second stage and latch at 0.13 um, 8.3 kOhm networks, 117 uA at ff_hot and a first line of 1.92 mA) decides every case within 0.77 ns, but its offset sigma is 8.7 mV to 8.9 mV, 9 % to 11 % over the row. The trials that come closest on the offset (8.3 mV to 8.6 mV) draw 133 uA to 179 uA. The second round's sizing, with the larger pair area of 16 um / 0.5 um, keeps 7.1 mV to 7.3 mV at 152 uA.

The offset and the current are tied through the pair. Halving by the network doubles the pair's offset at the input, and the calibration puts the clocked pair's mismatch at about 1.5 times its Pelgrom sigma. Every verified trial has a pair of 13.5 um to 21 um at 0.3 um (4 um2 to 6.3 um2 of gate), which the search preferred for its lower capacitance on fa, fb and cs and at a and b, and every one of them misses the offset by 4 % to 20 %. The second round's sizing has 8 um2 at 0.5 um and keeps 7.1 mV to 7.3 mV at 152 uA. Within 120 uA at ff_hot the best verified offset is 8.7 mV, so the current share stays out of reach for this cell, and comparator_averaging keeps the second round's sizing. The sizing step writes the ladder for its networks at 75 uA, the largest current whose segments the rppd model covers, and that ladder holds every threshold within 0.1 mV in ngspice (sizing document, Ladder). The first line then comes to about 2.5 mA at ff_hot, 0.5 mA over its share, and the shares are to be divided again before the layout (nunquant:comparator:current_share).

## Layout

src/nunquant/layout/comparator.py draws the cell from the sizing file with Magic's device generators and places and wires the devices with klayout.db. Each input pair sits in its own row, drawn ABBA with every device split into two halves of four fingers, with the tails and the bias device below. Above them, the StrongARM, its resets and the loads are placed as mirror images about the centre line, and the inverters, the SR latch and the output buffers stand in mirrored gate columns on either side.

The StrongARM is very sensitive to unequal capacitance on lo1 and lo2 and on x1 and x2: 0.5 fF more on lo1 moves the trip point by 7 mV at tt and 15 mV at ff_hot. The first drawing had lo2 2.1 fF heavier than lo1 (it ran beside sqb) and an offset of -23 mV at tt and -50 mV at ff_hot without mismatch. The tracks of lo1 and lo2, and of sq and sqb, now change places on metal3 at the centre line, so each net has its partner's neighbours, and a short metal4 strap past the crossing balances the crossing's own capacitance. The extracted capacitances then agree within 0.01 fF for lo1 and lo2, x1 and x2, s and r, and sq and sqb. The own row offset_systematic holds the trip point without mismatch within 2.5 mV (0.05 LSB) at taps 1, 8 and 15 at every corner, so that a layout change that unbalances the latch fails sign-off.

The long op and on wires through the pair rows cost 19 fF each and bring the preamplifier's bandwidth from 419 MHz to 269 MHz at tt. The tails ta and tb still differ by 1.9 fF, which moves the trip point by less than the bench resolution.

## Sign-off

`make` runs `signoff run signoff/backend.toml`, which checks DRC and LVS of build/gds/comparator.gds against the xschem netlist, extracts it and runs two benches on the extracted netlist. The comparator_offset bench runs at taps 1, 8 and 15 with 40 mismatch samples each at tt for offset_sigma, and without mismatch at every corner for offset_systematic. The comparator_decision bench runs the own row decision_time at every corner.

comparator_averaging has no layout yet, so `signoff run` holds its rows to its schematic (the items ROW/schematic) and lists each row as pending until the layout exists. Its decks are written by `nunquant benches` from the comparator's own decks, with the instance line of the new cell and without the bias source, and a test holds the committed copies equal to what it writes. decision_after_loop_step runs benches/comparator_averaging_loop_step.sp at taps 1, 8 and 15, vcm 0.57 and 0.63 V and both directions, at -40 C and 125 C of every corner, because the cell decides slowest at ss_hot. threshold_hold runs the offset bench with the ladder held (`ladder = 0.6`) at taps 1, 8 and 15 and vcm 0.57, 0.6 and 0.63 V, within 3 mV. averaging_decision_time and averaging_offset_sigma hold the new cell to decision_time and offset_sigma, the first at both temperatures like decision_after_loop_step, the second with 40 mismatch samples at each of taps 1, 8 and 15 that draw resistor mismatch too. averaging_supply_current holds the current of benches/comparator_averaging_power.sp within 120 uA, the comparator's part of the first line of the current shares. averaging_noise runs benches/comparator_averaging_noise.sp at every corner and holds the input-referred noise to the budget's share of 3.0 mV (budget document, Comparator noise). It is written for this cell alone, since the static case depends on its clocked first stage.

## Offset bench

benches/comparator_offset.sp biases the comparator as at tap k (refp = 0.6 V + (k - 8) x 25 mV, refn = 0.6 V - (k - 8) x 25 mV) and searches the trip point of vip - vin around (k - 8) x 50 mV. Each step starts from a fresh operating point with the latch in reset and reads q after one decision. The search first checks that q is low at -64 mV and high at +64 mV and prints no figure otherwise, so a comparator that never decides cannot pass with a steady reading. Eight halving steps then leave 0.5 mV of resolution. The deck has no noise source, so a rerun of a sample repeats its figure.

A first version read the second of two decisions at the same input. The kickback of the first decision was still on the preamplifier's outputs at the second and pulled the trip point towards zero, so that version read the offset low. Reading the first decision measures the static offset, and the effect of one decision on the next is part of the comparator's memory (design review C-1).

## Comparator with averaging network

comparator_averaging is the comparator of the second redesign round. Its schematic is drawn from design/sizing.json like the present cell's, and its rows run on the schematic in `signoff run` until its layout is drawn and it replaces the present cell in the quantizer.

### Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal |
| vip, vin | input | loop-filter output, loaded by the averaging network |
| refp, refn | input | ladder taps k and 16 - k, loaded by the averaging network |
| clk | input | the first stage integrates and the second stage latches while clk is high |
| q, qb | output | q high when vip - vin is above refp - refn |

The cell takes no bias current, so it has no ibias port.

### Operation

Four rppd resistors of 7.62 kOhm, each drawn as four segments of 1 um by 7.1 um, form a = (vip + refn) / 2 and b = (vin + refp) / 2. The input pair m1 and m2 compares a with b, so the threshold is at vip - vin = refp - refn and the pair sits at (vcm + 0.6 V) / 2 at every tap.

While clk is low, pa and pb hold fa and fb at vdd, the tail switch t1 is off and the pair carries no current. The clock inverter (ck, cp) turns the second stage's tail t2 off, and da and db, whose gates are fa and fb, hold op and on low. From the rising edge, t1 connects the pair's sources to vss and the pair discharges fa and fb, the one on the higher input faster. As fa or fb falls, da or db lets go of its output, t2 and the cross-coupled pairs lp1, lp2, ln1 and ln2 drive that output high and hold the other low. The inverters sp, sn, rp and rn load op and on alike whatever the SR latch holds (case C-3), and the SR latch of NAND gates (qp1 to bn2) drives q and qb through the reset phase. In a NAND latch an output rises one gate after its inverter but falls only after the other output has risen, so kq and kqb, whose gates are on and op, pull the losing output low at once. Their gates load op and on alike, and their drains change only once the second stage has decided.

### Sizing

| device | size | reason |
|---|---|---|
| network resistors | 7.62 kOhm, four segments of 1 um x 7.1 um | a and b settle after a full-scale step within the low phase, and four segments give the ratio half of one resistor's mismatch |
| m1, m2 | 16 um / 0.5 um, 4 fingers | offset of the pair, 2 x 3.9 mV um / sqrt(8 um2) = 2.8 mV at the input for each device |
| t1 | 1.5 um / 0.13 um | small enough to keep the first stage's gain, large enough for the decision at ss_cold |
| da, db | 3 um / 0.2 um | second-stage offset, divided by the first stage's gain |
| lp1, lp2 | 4 um / 0.2 um | regeneration; at 0.13 um the kit's length mismatch would dominate the offset |
| t2 | 4 um / 0.13 um | regeneration speed against the current that flows while fa still holds op low |

The first stage divides the second stage's offset by 3.0 at tt and 3.5 at ss_cold (Redesign study, Second round), above the 1.7 that the averaging network needs. The second stage still gives most of the offset, because the first stage's gain is bounded by the gm of the pair over the capacitance of fa and fb within the time before the second stage commits.

### Measured figures

The schematic is build/netlist/comparator_averaging.spice after `make netlists`. `nunquant study` runs the study netlist tests/cases/comparator_averaging_double_tail.spice, which holds exactly the drawn devices (tests/test_comparator_averaging.py compares them) behind the present cell's ports.

| figure | tt | ss_cold | ff_hot | command |
|---|---|---|---|---|
| decision after a full-scale step, slowest of 12 (decision_time's case) | 0.51 ns | 0.66 ns | 0.44 ns | `nunquant study averaging_double_tail` |
| decision after the loop's 250 mV step, slowest of 12 (decision_after_loop_step) | 0.50 ns | 0.64 ns | 0.43 ns | the same |
| trip point with the taps held, largest error over taps 1, 8 and 15 and vcm 0.57, 0.6 and 0.63 V (threshold_hold) | 0.25 mV | 0.25 mV | 0.25 mV | the same |
| offset sigma, 40 samples, tap 8 | 6.0 mV | 5.4 mV | | the same |
| offset sigma, 40 samples of sign-off's seeds, taps 1, 8 and 15 | 7.2 mV, 7.1 mV, 7.3 mV | | | `signoff sim signoff/backend.toml averaging_offset --corner tt --schematic --samples 40 --at tap=K` |
| supply current at 500 MHz, tap 8 | 121 uA | | 152 uA | `nunquant study averaging_double_tail` |
| estimated area | 363 um2 | | | the same, less the bench's bias diode |
| decision, 5 mV after a cycle 5 mV on the other side, taps 1, 8 and 15 | 0.49 ns | 0.63 ns | 0.43 ns | `nunquant sim benches/comparator_averaging_hold.sp --netlist build/netlist/comparator_averaging.spice --param tap=1,8,15` |
| input hold time after the edge, full-scale reversal | 160 ps | 184 ps | 148 ps | the same |
| decision, 2 mV after a cycle 2 mV on the other side, tap 8 | | 0.70 ns | | the same with `--corner ss_cold --param overdrive=0.002 --param before=-0.002` |
| mean current out of the cell into refp and into vip at threshold 1 | 23.1 uA | 21.2 uA | 25.2 uA | `nunquant sim benches/comparator_averaging_load.sp --netlist build/netlist/comparator_averaging.spice --param tap=1,8,15` |
| charge from refp and from vip within 0.3 ns of the sampling edge | 3.5 fC | 2.3 fC | 4.9 fC | the same |
| input-referred noise (the own row averaging_noise, budget document) | 2.03 mV | 2.76 mV | 2.43 mV | `signoff sim signoff/backend.toml averaging_noise --schematic` |

The study ran the decision and loop-step benches with the step on the falling edge, 1.0 ns before the sampling edge. The budget step has since moved it to 0.9 ns before, where the DAC steps (budget document, Delay). With the decks at that step, the slowest of the 12 decisions after a full-scale step take 0.51 ns, 0.66 ns and 0.44 ns and those after the loop's step 0.50 ns, 0.64 ns and 0.43 ns (tt, ss_cold, ff_hot), all 36 of each decided (`nunquant sim benches/comparator_averaging_decision.sp --netlist build/netlist/comparator_averaging.spice --param tap=1,8,15 --param vcm=0.57,0.63 --param dir=1,-1`, and the same with the loop-step deck).

Among the corners outside CI (design/crossings.toml), all 84 decisions after a full-scale step and all 84 after the loop's step are reached, the slowest in 0.78 ns and 0.69 ns at ss_hot with the step 0.9 ns before the sampling edge (0.73 ns and 0.68 ns with it on the falling edge). A step 0.8 ns before the edge, as a DAC delay of 0.2 ns would put it, took 0.86 ns at ss_hot (taps 1 and 15, vcm 0.63 V, from the far end of the full scale), which is why the budget allows the DAC only 0.1 ns. The trip point with the taps held stays within 0.25 mV in all 63 cases. These runs are `nunquant sim DECK --netlist build/netlist/comparator_averaging.spice --corners-file design/crossings.toml` with the decision, loop-step and offset decks of the cell and the parameters of their rows (and `--param step=1.7n` for the 0.8 ns case). The trip point lies within the offset bench's resolution of 0.5 mV, so the largest error is given as 0.25 mV, the half step. `signoff run` holds the rows to the schematic with the same decks (Sign-off).

### What changes at the ports

- **Input hold time.** The present cell's preamplifier keeps the latch input still after the edge, so its hold time is under 4 ps. The dynamic first stage integrates its input for about 0.15 ns to 0.18 ns after the edge, so the quantizer input must not move within that time. For the rule of R2-1, the S/H output's least delay must exceed the clock buffer's delay plus this hold time.
- **Load on vip and vin.** Each comparator puts 2R = 15.2 kOhm between vip and its refn tap (and between vin and its refp tap), so fifteen put 1.02 kOhm on each side of the loop-filter output towards the ladder's middle. At full scale that is about 200 uA per side, and each sampling edge takes 2.3 fC to 4.9 fC from each input of each comparator. The loop filter's output stage must drive it.
- **Load on the taps.** Tap j gives comparator j its refp and comparator 16 - j its refn, and the two resistors draw (tap_j - vcm) / R between them whatever the differential input: 23 uA at taps 1 and 15 at vcm 0.6 V, and 3.9 uA more or less at every tap for 30 mV of common mode. The part that follows the common mode is the same at every tap and bows the ladder symmetrically, so refp - refn, and with it every threshold, does not move. The static part bows the ladder antisymmetrically. `nunquant study averaging_double_tail` prints the bow:

  | ladder current | largest tap error, vcm 0.6 V | largest tap error, vcm 0.57 or 0.63 V | largest threshold error |
  |---|---|---|---|
  | 0.2 mA | 12.1 mV | 20.2 mV | 24.2 mV (0.48 LSB) |
  | 0.3 mA | 8.3 mV | 14.3 mV | 16.6 mV (0.33 LSB) |
  | 0.5 mA | 5.1 mV | 9.1 mV | 10.2 mV (0.20 LSB) |
  | 1.0 mA | 2.6 mV | 4.7 mV | 5.2 mV (0.10 LSB) |

  Without correction the ladder needs about 0.5 mA to keep the threshold error at 0.2 LSB of the 0.25 LSB threshold_error row. The static part can instead be taken out by pre-distorting the ladder's segments, because it depends neither on the input nor on the common mode, and a ladder of rppd scales with the network's resistors at every resistor corner. The ladder current counts in supply_current. The sizing step pre-distorts the ladder's segments for the networks at vcm 0.6 V (sizing document, Ladder).
- **Clock and bias.** The cell needs only clk, makes its own inverted clock and draws no bias current.
- **Current and area.** Fifteen cells draw 1.82 mA at tt and 2.28 mA at ff_hot, and take about 5500 um2 of the 7500 um2 of the first line of the shares. The pre-distorted ladder runs 75 uA, and with the networks vrefp delivers about 0.2 mA at ff_hot, so the first line comes to about 2.5 mA against its 2.0 mA (Redesign study, Third round).
