# ENC, attempt 2: filtered CSA bias and a larger input array

The candidate CSA was simulated in place of circuits/csa.spice through a scratch configuration that overrides the csa cell. It was run with benches/enc.sp, benches/stability.sp and benches/channel.sp, all from the schematic. It is not merged, for the reasons below.

## Changes against the first cut

- Input array: 16 x 32u/0.5u (256 um2 of gate, about 2 pF) instead of 16 x 16u/0.25u, for 1/f noise.
- Folding-source gate: PREF reaches it through a long triode NMOS (0.15u/30u, 1.5 to 2.2 Mohm) into 15 pF of cmim. The sink, input-cascode and output-cascode gates get similar filters (about 9, 13 to 70 and 2.5 Mohm into 10, 5 and 5 pF).
- Power-up: the filters settle in 50 to 350 us, so a delayed copy of RST bypasses them with transmission gates during long resets only. Three extra reference units charge the filter capacitors meanwhile.
- S1 shortened to L = 0.13 um, where it leaks less into IN.

## Results

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| enc_e, worse polarity (e- rms), first cut | 1033 | 932 | 1171 |
| enc_e, worse polarity (e- rms), this attempt | 475 | 454 | 510 |
| csa_pm_deg | 75.5 | 64.3 | 78.6 |
| csa_reset_pm_deg | 66.7 | 58.9 | 69.2 |
| channel code error (LSB) | 0 | | 3 |

The reference branch's noise at the hold fell from about 170 uV to under 6 uV, and the array's from 42 to 29 uV (tt, electrons). The largest remaining terms are the shaper's output devices in hole mode (about 62 uV together), the folding source itself and its filter resistor (about 18 uV each), the clamp term (about 150 e-) and the comparator (about 126 e-).

## Why it is not merged

- The filter resistor on the folding source carries the gate leakage of 29 large devices (4 nA at tt, 10 nA at ff_hot), a 21 mV drop at ff_hot that builds up over about 50 us after the bypass opens. The output drifts by about -2 mV/us at ff_hot in that time, and the first electron hit after power-up reads 4 codes low.
- The longer array sits lower (IN at 0.16 V at ff_hot), where S1 and the array's gates leak about 60 pA net into IN, against 12 pA before.
- cmim area grows from 1,300 to 26,500 um2.

## Next

Keep the filters but cut the gate area that leaks through them (fewer, narrower folding-source units, or a lower-leakage reference at the filter's far end). Keep the input array at 16u/0.5u, which stays 36 mV higher at ff_hot. Then lower the shaper amplifier's noise in hole mode and the comparator's noise bandwidth. All three are needed: even with a silent CSA, the shaper, clamp and comparator terms add up to more than 200 e-.
