# ENC, attempt 1: first-cut channel

Run: `signoff sim` of benches/enc.sp at tt, ss_cold and ff_hot, both polarities, schematic, on the first-cut leaf cells (commit "Add the first-cut channel").

| Corner | Electrons (e- rms) | Holes (e- rms) |
|---|---|---|
| tt | 972 | 1023 |
| ss_cold | 843 | 922 |
| ff_hot | 1128 | 1161 |

The limit is 200 e-. The track-mode term dominates (821 to 1143 e-). The per-device noise of the .noise run at tt shows about 170 of the 186 uV at the hold coming from the CSA's folding source. It is 29 units that mirror an unfiltered 10 uA reference, so the reference branch's noise (its diode, the NMOS that feeds it and the bias block's mirrors) reaches the fold node about 29 times larger. With an ideal 10 nF on the folding source's gate, the track term fell from 953 to 390 e-. The remaining terms were the input array's 1/f noise (64 um2 of gate, about 215 e-), the shaper (about 200 e-, against 91 in the budget), the comparator (120 to 156 e-, against 50) and the clamp term (106 to 142 e-).

Next: filter the folding source's gate, enlarge the input array for 1/f noise, lower the shaper amplifier's noise and narrow the comparator's noise bandwidth.
