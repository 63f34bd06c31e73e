# Crossings, attempt 1: a comparator that biases itself

Run: `signoff sim signoff/channel.toml convert --corner C -j 3` for C = tt, ss_cold and ff_hot, which runs benches/convert.sp with tools/clockless.py at the four combinations of 1.08 and 1.32 V with -20 and 85 C. The CSA is extracted (capacitance only) and every other block is schematic. The trim codes are the typical corner's from benches/trim.inc at every combination.

## Where the 12 LSB came from

A code is the time from RUN to the comparator's trip, counted in 10 ns cycles less the count lag of 35. The trip time has three parts: the rundown from the held level to VBL (hold swing over rundown slope), the threshold offset past VBL divided by the slope, and the comparator's delay after the hold passes its threshold. The first part was read from copies of the conversion deck that also save the hold and VBL. The other two come from a deck of the comparator, trim DAC and bias block alone, with an ideal VBL and a ramp at each corner's rundown slope (1.18, 1.30 and 1.43 mV per 10 ns at ss_cold, tt and ff_hot). It reproduced the bench's offset and delay within 1 ns for electrons and within 7 to 10 ns for holes. These scratch decks are not kept.

Electrons at 1.08 V before the change:

| Part (ns) | tt -20 C | tt 85 C | ss_cold -20 C | ff_hot -20 C |
|---|---|---|---|---|
| rundown to VBL | 479 | 468 | 451 | 458 |
| threshold offset (mV) | 18.5 | 25.4 | 18.3 | 18.6 |
| offset over the slope | 143 | 196 | 155 | 130 |
| comparator delay | 254 | 284 | 281 | 231 |
| trip time | 877 | 951 | 890 | 819 |

The pair runs in weak inversion from a fixed current, so its gm falls as 1/T. The two-unit offset is a current into one folding node, and the threshold it sets rises in proportion to absolute temperature, which alone added 53 ns (5 codes) from -20 to 85 C. The delay added 29 ns more. Over process, the threshold offset stays at 18.5 mV, but its time on the rundown scales with the hold's cap_cmim, and the delay scales with the integrating cap_cmim at X and with the slope. At tt and 27 C, X's capacitor 10 % low shortened the delay by 10 ns, and a slope 10 % steeper shortened the delay by 7 ns and the offset's time by 15 ns. The ff models alone took off 5 ns more.

At the failing combination (ff_hot, -20 C, 1.32 V, holes, code 44) the trip came 73 ns earlier than at tt with the same supply and temperature (code 51). 37 ns of that is the front end, because the held hole swing at ff_hot is 60.5 mV against 64.5 mV for electrons, and 35 ns is the comparator. Another 3 to 4 codes come from -20 C lying 47 K below the typical temperature, 1.32 V took 2 codes more (14 ns in the comparator and 10 ns in the rundown for holes), mostly through the bias block's copy, whose current rises with the supply (the comparator's supply current went from 98 to 106 uA).

## Changes

- Comparator bias: the pair's tail, the folding sources, the offset unit and the cascode gate mirror a weak-inversion loop (one 20u/8u unit against eight, 34 kohm of rppd, wide PMOS mirror, start-up), about 2.6 uA a unit at tt. The unit current rises 1.40 times from -20 to 85 C. The bias block's copy for the comparator is cut to 2.5 uA, since it now only loads IB.
- Integrating capacitor: NMOS and PMOS gate capacitors (22u/4u and 16u/4u) in place of the 0.6 pF cap_cmim, which leaves the delay out of the passive corners. The delay is about 340 ns at tt.
- Threshold offset: one bias unit instead of two (about 10 mV in place of 17 mV past VBL), so less of the pedestal depends on the hold's slope. The longer delay takes its place, and the count lag stays at 35.
- benches/trim.inc: the pedestal bench's search at tt now finds 17 for electrons and 15 for holes, against 16 and 15 before, so the channel runs at 18 and 15.

## Results (codes at 48 fC, electrons / holes, and the figure in LSB)

| Corner | Supply, temperature | Before (17, 15) | After (17, 15) | After (18, 15) |
|---|---|---|---|---|
| tt | 1.08 V, -20 C | 54 / 53, 3 | 58 / 57, 2 | 59 / 57, 3 |
| tt | 1.32 V, -20 C | 53 / 51, 5 | 59 / 57, 3 | 60 / 57, 4 |
| tt | 1.08 V, 85 C | 62 / 60, 6 | 55 / 54, 2 | 56 / 54, 2 |
| tt | 1.32 V, 85 C | 61 / 58, 5 | 56 / 55, 1 | 58 / 55, 2 |
| ss_cold | 1.08 V, -20 C | 55 / 55, 1 | 61 / 60, 5 | 62 / 60, 6 |
| ss_cold | 1.32 V, -20 C | 55 / 54, 2 | 61 / 60, 5 | 63 / 60, 7 |
| ss_cold | 1.08 V, 85 C | 62 / 62, 6 | 55 / 55, 1 | 56 / 55, 1 |
| ss_cold | 1.32 V, 85 C | 62 / 61, 6 | 57 / 57, 1 | 58 / 57, 2 |
| ff_hot | 1.08 V, -20 C | 48 / 46, 10 | 51 / 49, 7 | 52 / 49, 7 |
| ff_hot | 1.32 V, -20 C | 47 / 44, 12 | 51 / 48, 8 | 53 / 48, 8 |
| ff_hot | 1.08 V, 85 C | 57 / 54, 2 | 51 / 49, 7 | 52 / 49, 7 |
| ff_hot | 1.32 V, 85 C | 56 / 52, 4 | 52 / 49, 7 | 53 / 49, 7 |

The last column is the design as committed. The worst figure per corner is 4, 7 and 8 LSB at tt, ss_cold and ff_hot.

Other rows at tt, schematic with the extracted CSA:

| Bench | Before | After |
|---|---|---|
| pedestal, nominal: trim_e, trim_h | 16, 15 | 17, 15 |
| pedestal, nominal: pedestal_error_lsb, trim_margin_steps | 1, 15 | 1, 14 |
| pedestal, 20 samples: pedestal_error_lsb, trim_margin_steps | | 0 to 1, 13 to 15 |
| enc: enc_e | 271 | 268.6 |
| enc: comparator term, holes | 44 | 32.6 |

The nominal pedestal runs used `--samples 0`, the one before the change on the committed design of the branch. Electrons read 29.9 e- in the comparator term. The stability bench, whose loops do not contain the comparator, reads 71.6, 58.1 and 68.9 degrees for the CSA, the CSA in reset and the shaper.

## Outcome

The row is met at all 12 combinations, with no margin left at ff_hot. From -20 to 85 C the codes now fall by 0 to 6 instead of rising by 7 to 9, because the delay falls as the bias rises while the offset still grows in proportion to absolute temperature. What keeps ff_hot at the edge is process. The loop's 20u/8u units run in moderate inversion, so their current follows the mobility as well as the rppd corner (at -20 C, 2.83 uA a unit at ff_hot and 1.32 V, 2.31 uA at tt and 1.2 V, 1.87 uA at ss_cold and 1.08 V), and the front end's hole swing at ff_hot is low. A loop in deeper weak inversion would leave only the rppd corner in the current. The longer delay narrows the comparator's noise band, which lowers its enc term. The whole-channel, transfer, power and hole-linearity benches were not run with this change.
