# ENC, attempt 3: the second design

Run: `signoff sim signoff/channel.toml enc` at tt, ss_cold and ff_hot (benches/enc.sp with tools/enc.py), with the drawn CSA extracted (capacitance only) and every other block from the schematic. The bench now prints every term of the budget, and their quadrature sum agrees with the track-mode total within 0.1 %.

## Changes against attempt 2

- Enc bench: the clamp term is the excess of the clamped over the shaping state of the voltage across Cd, weighted by the pulse's tail at the first accepted sample; the comparator term is its output noise over its whole response divided by its gain; the rundown term is the simulated current noise of the 1:2 mirror over the time to the threshold; IBIAS and IRUN carry their shot noise.
- CSA: 16 x 20u/1u array (320 um2), a PMOS folding source of four 96u/0.5u units with 1 kohm rppd degeneration on a replica-set PFOLD line filtered into 160 pF, a degenerated sink, and filtered cascode lines, all in csabias (14 uA).
- Shaper: R1 4.0 kohm, Cd 95 pF, R2 15.5 kohm, tau 0.38 us, OTA tails 60 uA with nulling-resistor Miller compensation. Hold: 5 kohm rppd track resistor into 80 pF. Rundown: 1:2 mirror behind 40 kHz rppd filters.
- Comparator: X integrates with a pole near 0.1 MHz; the controller's count lag of 35 cycles absorbs the delay.

## Results (e- rms, worse polarity, holes)

| Term | Budget (ff_hot) | tt | ff_hot |
|---|---|---|---|
| input array, white and gate shot | 105 | 118 | 147 |
| input array, 1/f | 80 | 122 | 135 |
| csa core (folding source, cascodes, sink, switches) | 55 | 148 | 187 |
| csa bias lines (csabias, bias block) | 20 | 40 | 51 |
| shaper OTA | 50 | 88 | 93 |
| shaper buffer | 50 | 58 | 62 |
| shaper R1, R2 | 50, 40 | 40, 44 | 42, 47 |
| hold (track resistor and switch) | 38 | 35 | 37 |
| VBL reference | 20 | 26 | 27 |
| leakage and strip | 40 | 36 | 38 |
| comparator | 40 | 44 | 48 |
| rundown | 29 | 31 | 33 |
| clamp | 40 | 3 | 3 |
| whole channel (enc_e) | 200 | 270 | 318 |

ss_cold reads 242 e-, and electrons read 266, 234 and 316 e- at tt, ss_cold and ff_hot. The first cut read 932 to 1171 e-, attempt 2 454 to 510 e-.

## Why it still misses

The CSA's folding source is the largest term. With 0.27 V between VDD and the fold node, its four units get only 0.1 V of degeneration (gm R_s near 1.4), because they need 0.17 to 0.18 V of their own to keep the open-loop gain above 70 dB at 1.08 V. Most of their noise is 1/f of the short (0.5 um) units. Longer units leak more gate current into the filtered line, whose drift after a long reset the shaper turns into a baseline offset. The array's 1/f noise is the second term: 320 um2 of gate against the 300 to 700 of the budget, kept small because its gate tunnelling adds parallel noise and leakage into IN at ff_hot. The shaper's OTA would need about four times its pair gm (about 120 uA of tail) to reach its share, which the power budget does not leave.

## Analysis of what would reach 200 e-

At ff_hot, 200 e- needs the CSA's terms near 55 + 105 + 80 together in quadrature, i.e. the folding source a third of its noise now and the array 1/f halved. Both need headroom that a 1.08 V supply does not give a folded cascode with 70 dB: either a thick-oxide folding source (which the leaf circuits' device set, sg13_lv only, excludes) or a topology that does not fold the array's current through a PMOS source, for example a telescopic input stage whose load current is set by a resistor through the whole supply. This is the third recorded attempt.
