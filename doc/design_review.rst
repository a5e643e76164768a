Design review
=============

This table follows the findings raised against the plan and the design. Each entry gives the failing case, the rule that the design keeps because of it, what covers it and its status. The findings DR1 to DR9 of the first review of the plan are not entered yet (see the pending list).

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
     - benches/comparator_hold.sp (schematic: under 4 ps at tt, ss_cold and ff_hot, taps 1, 8 and 15); the quantizer and S/H parts are not built.
     - Comparator part measured; quantizer and S/H not built yet, listed.
   * - R2-2
     - sh_settling compares the S/H output with what the same circuit holds after a long track, so a stuck or clipped output passes it.
     - sh_step also fits the long-track outputs at five levels from -FS to +FS to a line, within 25 mV and with a gain in a budgeted range, at every corner and at vcm 0.57, 0.6 and 0.63 V, and fails otherwise.
     - Not built.
     - Not built yet, listed.
   * - R2-3
     - The DAC steps the summing node after the falling edge, by the register's clock-to-Q and the switch delay, so stage 1 has less than 1.0 ns. A stage 1 that settles 800 mV to 25 mV in 1.0 ns has a time constant of 0.29 ns and leaves about 50 mV after 0.8 ns (hand calculation: 800 mV x exp(-0.8 / 0.289) = 50 mV).
     - The budget step sets a maximum DAC delay, stage 1 is sized for the time that is left, sh_step has a case stepped that long after the falling edge, and the a path must finish by the falling edge.
     - Not built.
     - Not built yet, listed.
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
     - After a cycle 100 mV or more below the threshold, a 5 mV decision at the next edge is lost at every corner, because the preamplifier (420 MHz bandwidth on the schematic, 270 MHz after extraction) is still on the wrong side. The comparator remembers the previous sample for large steps, and no row of the specification sees it.
     - The comparator must decide 5 mV correctly after a full-scale step within one cycle.
     - tests/test_comparator_timing.py (listed miss); `nunquant sim benches/comparator_hold.sp --param before=-0.2`.
     - Open, listed.
   * - C-2
     - At ss_cold and the lowest pair level, the tail keeps 106 mV of Vds but only a few millivolts above its Vdsat, so the low pair's tail current falls by about 14 %.
     - Tail Vds at least 100 mV at every corner and vcm (met). Whether the margin counts from Vdsat is to be settled with the tail-margin check.
     - `nunquant sim benches/comparator_op.sp --param tap=1,15 --param vcm=0.57,0.6,0.63`.
     - Vds met; margin above Vdsat open, listed.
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
