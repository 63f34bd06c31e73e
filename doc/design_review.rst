Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the
kit's corner files. Each finding below is a failing case with its fix, or the reason there is none,
and the bench or run that covers it. No limit was eased. A second review of the plan added the
cases R2.1 to R2.4. The "status" column says what the first-cut transistor benches have shown so
far; the README's results table gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - ENC at ff_hot. The best-case passives cut the peaking time to 0.81 us and 85 C cuts the
       input's gm/Id. The first budget also left out the strip's series resistance, the shaper
       amplifier, the hold's kT/C, the baseline, the comparator and the rundown's shot noise, so the
       whole channel came to 210 to 245 e- against 200.
     - blocks enc
     - ENC is taken as the whole channel's noise: .noise of HOLD - VBL in track mode, plus the
       comparator's input noise over its bandwidth and the rundown's shot noise over the pedestal.
       Hold 40 pF with a 1:1 rundown mirror, 100 pF on VBL, CSA current about 280 uA.
     - enc bench at every corner, printing each contribution
   * - 2
     - Pileup at ss_cold. An 800 ns clamp through 5 kohm with a class-A buffer leaves 23 to 110 mV
       on Cd after a 240 fC hit, and its CR-RC tail puts a 3.6 fC hit 1.2 to 5.6 LSB off.
     - blocks pileup
     - The clamp ties the Cd-R1 node to the shaper amplifier's output through 1 kohm or less;
       class-AB outputs; an 8-bit clamp width with a 1.6 us default.
     - pileup bench at every corner in both polarities, printing the voltage left on Cd
   * - 3
     - A polarity change, power-up or overflow leaves Cd 0.6 V from its new level and the CSA input
       floating until the first idle reset; a hole hit 2 us after a polarity change read about
       90 LSB off.
     - blocks main rows
     - A long reset (RST 100 ns, CLAMP 4 us, BUSY high) while and after rst_n, after a change of
       POL or TEST, and after an overflow.
     - channel bench (supply ramp, polarity change between its hits)
   * - 4
     - A buffer with one input pair clips at mid-supply at 1.08 V, where its input must pass;
       240 fC read 165 to 200.
     - blocks INL
     - The buffer has both input pairs always on. Only the stages whose input sits at VBL select
       their pair by POLQ.
     - transfer bench at ss_cold, inl_holes bench
   * - 5
     - The idle timer counted from the last reset and fired inside conversions; a hit during the
       clamp after RST was ignored and left up to 0.3 V on the CSA.
     - blocks the rate
     - The idle timer restarts on each accepted trigger and at the end of BUSY, never fires while
       BUSY and loses a tie to a trigger. Triggers while BUSY are latched, set PILE, and repeat RST
       and CLAMP when they came after RST.
     - controller scratch bench; logic bench (pending)
   * - 6
     - R2/R1 = 2.70 and 60 dB of CSA gain put the 48 fC code 1.05 LSB low before trim.
     - costs margin
     - R2 = 27.2 kohm (e times R1); a CSA gain target of 70 dB over its output range.
     - channel bench; stability bench prints the CSA's open-loop gain
   * - 7
     - IRUN through a 1 Mohm bench source loses 7 to 10 % of the rundown current, and 240 fC
       saturates at every corner.
     - blocks main rows
     - Bench current references are current sources with 1 Gohm in parallel.
     - every whole-channel bench
   * - 8
     - VINJ through 1 Mohm and 10 pF sags 5 mV per injection, about -1 LSB for holes.
     - costs margin
     - 20 pF of cmim on VINJ on chip, a 1 kohm tester source in the benches, Cinj sized with its
       perimeter term.
     - testmode bench
   * - 9
     - TRIM reached the DAC at once while POL waited for a reset, so a conversion could use the
       other polarity's trim code (about 6 LSB).
     - costs margin
     - trimq is latched together with polq inside a reset.
     - controller scratch bench; logic bench (pending)
   * - 10
     - A comparator already past its threshold when the rundown starts gives no change and code
       255, which sends a per-chip trim search the wrong way.
     - blocks pedestal
     - Code 0 with UNF; the trim search reads UNF as too low.
     - pedestal bench
   * - 11
     - A TEST change waited up to 20 us for the idle reset and moved the injection plate outside a
       reset.
     - costs margin
     - A TEST change forces the long reset.
     - testmode bench (enters test mode)
   * - 12
     - The first bench table left out the planted faults and the CSA's own configuration, about
       220 CPU-minutes.
     - costs margin
     - INL with electrons and the model share the transfer bench; faults aim at short benches;
       the CI time is measured and printed.
     - CI log
   * - 13
     - A 60 dB range up to 0.75 V is beyond a folded cascode at 1.08 V.
     - minor
     - The CSA's range is given as 0.30 V to VDD - 0.40 V.
     - stability bench at ss_cold
   * - R2.1
     - After a polarity change RST ends before VST has moved (29 kohm and 20 pF, tau 0.58 us), so a
       first 240 fC hit clips near 120 fC.
     - blocks main rows
     - During every long reset the controller raises PRECH, which switches a 12 kohm divider onto
       both reference strings; VST then settles with a tau near 60 ns.
     - channel bench prints VST at its hole hit
   * - R2.2
     - The long reset ends while VBL (27 kohm, 100 pF, tau 2.7 us) is still tens of millivolts from
       its new level; the shaper differentiates the drift, about 12 LSB.
     - blocks main rows
     - The same precharge divider drives VBL for the whole 4 us clamp of a long reset (tau near
       0.4 us through its mux).
     - channel bench sends its hole hit as BUSY falls and prints how far VBL still is from its end
       value
   * - R2.3
     - Noise that the clamp samples onto Cd at release is missing from the ENC figure; it exceeds
       200 e- for hits in the first microsecond after BUSY falls.
     - blocks enc
     - BUSY stays high for 3 us after the clamp falls, so the sampled term has decayed to about
       a fifth before a hit is accepted; the enc bench adds the remaining term from a clamped
       .noise run.
     - enc bench prints the clamp term
   * - R2.4
     - The enc and stability benches ran one polarity, while the polarities use different levels,
       input pairs and mirrors.
     - blocks enc and stability
     - Both benches run both polarities and report the worse figure in each row.
     - enc and stability benches

Review of the first cut
-----------------------

The first transistor cut was reviewed by its netlists, a per-device noise breakdown, the short
benches at the crossings of the specified ranges and whole-channel cases that no bench held. Each
finding is a repair of the second design. Figures in the last column come from the runs that the
README's results table and doc/crossings.md name.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - N1
     - The clamp term was the noise across the Cd tie, mostly buffer noise that the track term
       already counts and that does not stay on Cd.
     - blocks enc
     - The enc bench takes the excess of the clamped over the shaping state of the voltage across
       Cd, weighted by the pulse's tail where the first accepted hit is sampled. A seeded
       transient (benches/clamp_check.sp) checks the method once; the comparison is in
       doc/design-notes.md.
     - enc bench, every corner
   * - N2
     - The CSA's gate lines were unfiltered and IBIAS was noiseless in the bench.
     - blocks enc
     - A csabias cell carries the CSA's reference branches with filtered, PRECH-bypassed gate
       lines. IBIAS and IRUN carry their shot noise in the enc bench through bootstrapped
       resistors, so the filters are judged against a real reference.
     - enc bench (term "csa bias lines" and "bench references")
   * - N3
     - The shaper OTA's noise reached the hold with a noise gain of 1 up to a 1.25 MHz track pole.
     - blocks enc
     - A 5 kohm rppd track resistor into 80 pF sets a linear pole near 0.4 MHz, the shaper is
       retimed so that the peak at the hold stays at 1 us, and the OTA carries more current.
     - enc bench (term "shaper ota"), transfer bench
   * - N4
     - The input array's 1/f noise with 64 um2 of gate.
     - blocks enc
     - 320 um2 of gate in the 16 array devices, with the gate shot noise of the larger array
       counted in the same term.
     - enc bench (terms "input array" and "input array 1/f")
   * - N5
     - The comparator's 3 to 4 MHz band, integrated flat to f3.
     - blocks enc
     - The comparator's X node integrates with a pole near 0.1 MHz; the bench integrates its
       output noise over the whole response and divides by the gain. The longer delay is absorbed
       by a count lag of 35 cycles in the controller and the trim.
     - enc bench (term "comparator"), pedestal bench
   * - N6
     - 48 fC electrons read 9 LSB off at ss, 1.08 V, 85 C with worst-case passives.
     - blocks main_corners at a crossing
     - Headroom for the OTA pair's load (61 dB or more) and the CSA's output branch (70 dB or more);
       the case is kept as the row main_crossings, a clockless conversion of 48 fC in both
       polarities at every combination of 1.08 and 1.32 V with -20 and 85 C at each locked corner.
       The N6 case reads within 6 LSB. The row missed at ff and -20 C through the comparator's
       delay, and is met since the comparator biases itself (doc/attempts/main_crossings-1.md).
     - row main_crossings (benches/convert.sp)
   * - N7
     - A hit 10 us after an overflowing hit was lost, because an overflow started a long reset.
     - blocks the rate
     - An overflow only lengthens RST to 100 ns inside the normal clamp and wait; BUSY stays high
       for at most 8.6 us.
     - channel bench (480 fC, then 48 fC 10 us later); logic bench of the next stage
   * - N8
     - PILE marked the conversion after a lost hit, and a hit lost to a reset went unreported.
     - costs data
     - PILE marks the conversion during whose hold or rundown another trigger came; a trigger
       discarded by a reset pulses the new output LOST.
     - channel bench prints LOST; logic bench of the next stage
   * - N9
     - The rundown term was a shot-noise formula.
     - minor
     - The enc bench simulates the rundown's output current noise, with the bench reference's shot
       noise, and integrates it over the time the rundown needs to reach the threshold. The 1:2
       mirror's gates sit behind 40 kHz rppd filters.
     - enc bench (term "rundown")
   * - N10
     - Whole-channel transients used 164 of the 180 CPU-minutes before the extracted CSA, faults,
       logic, flow and power were added.
     - blocks CI on 2 cores
     - The pileup and test-mode benches replay the controller with sources through the channel's
       kit buffers (about a minute a corner instead of 15); CI prints each bench's time. The
       extracted CSA made the controller's benches slower, and the whole CI used 231 CPU-minutes;
       this stays open in signoff/pending (ci_time).
     - CI log (tools/ci_time.py), README's CI table

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The budget's levers did not reach 193 e-, and the first cut's terms left 300 e- unexplained.
     - blocks enc
     - The enc bench prints every term of the budget, groups every noise source of the track-mode
       run into one of them, and fails unless their quadrature sum is within 5 % of the total.
     - enc bench (enc_track_check_*)
   * - V2
     - A comparator pole under 1 MHz makes the delay depend on the charge.
     - blocks INL
     - X clips at a rail within a millivolt of the threshold, and a fixed offset puts the
       threshold about 10 mV past the baseline, so every crossing starts from the same state; the
       count lag absorbs the delay.
     - transfer and inl_holes benches; benches/convert.sp
   * - V3
     - A 5 kohm track resistor is no larger than the switch at ss_cold.
     - blocks INL at ss_cold
     - A 120u/0.5u NMOS carries the switch at ss_cold, under 5 % of the resistor up to 0.70 V.
     - transfer bench at ss_cold
   * - V4
     - A polarity change and power-up outran the long reset.
     - already handled
     - PRECH rises through every long reset, as built.
     - channel bench
   * - V5
     - 240 fC ends within 13 mV of the CSA's range at ss, 1.08 V, -20 C with cmim 10 % low.
     - costs margin
     - Checked at that crossing in both polarities with the conversion bench at 240 fC: 242 and
       231 codes, 6 and 17 LSB short of 248; listed in signoff/pending (crossing_full_scale).
     - doc/crossings.md (convert240 at ss_cold_bcs)

Findings on the built channel
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - At ss_cold, electrons, the shaper's buffer loop crossed unity again near 45 MHz; the idle
       chain oscillated.
     - blocks stability rows
     - Margins read at every crossing; buffer cascodes at 6 uA or more, own class-AB references.
     - stability bench; idle_ringing
