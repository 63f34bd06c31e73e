# Pileup, attempt 1: first-cut channel

Run: the whole `signoff run signoff/channel.toml` of the first-cut channel (benches/pileup.sp), schematic. Each polarity sends 3.6 fC alone, then 240 fC as BUSY falls, then 3.6 fC 10 us after the 240 fC hit.

| Corner | Electrons: alone, 240 fC, late | Holes: alone, 240 fC, late | Figure (LSB) |
|---|---|---|---|
| tt | 13, 250, 13 | 10, 250, 10 | 0 |
| ss_cold | 10, 237, 12 | 11, 227, 10 | 2 |
| ff_hot | 14, 251, 13 | 10, 253, 10 | 1 |

The limit is 1 LSB. The voltage left on Cd 10 ns before the clamp opens after the 240 fC hit is under 0.1 mV at every corner, so the clamp itself has settled. The two small hits differ in where they fall after their last clamp release. The lone hit comes about 3 us after its clamp opens, and the late one about 5 us after. ss_cold has the longest peaking time (1.2 us), so the tail of the release step reaches further. That is the first suspect: the kick of the large clamp-tie switch at release, shaped by the CR-RC. It has not been measured yet.

Next: measure the shaper output's baseline against time after a clamp release at ss_cold, in both polarities, then cut the release kick (a smaller tie switch with its resistor, or a two-step release) or lengthen the wait after the clamp.
