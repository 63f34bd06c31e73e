# Strip readout channel datasheet

The channel converts the charge of one 10 pF silicon strip into an 8-bit Wilkinson code. One code is 1 fC, 240 fC is full scale, and either polarity is accepted. It runs on IHP SG13G2 at 1.2 V (1.08 to 1.32 V) from -20 to 85 C, with a 100 MHz clock.

## Operation

You start a conversion with a rising edge on TRIG, timed with the hit. The controller holds the shaper's peak on the 76 pF hold capacitor 98 clock cycles later. It then switches the rundown current (IRUN mirrored 1:2 on chip, 10 uA) onto the hold and counts clock cycles until the comparator sees the hold pass its threshold. The comparator averages its input noise over about 340 ns, so the count starts 35 cycles after the rundown (COUNT_LAG), and the trim code places the threshold so that zero charge reads code 8 (the pedestal). 48 fC then gives code 56 and 240 fC gives code 248. The code stops at 255 (OVF). When the comparator has already tripped as the rundown starts, or trips within the lag, the code is 0 and UNF is set.

After each conversion the controller resets the amplifier (RST, 30 ns) and clamps the shaper to its baseline (CLAMP, 1.6 us). It then waits 3 us more before BUSY falls, so that the noise the clamp leaves on the coupling capacitor decays before the next hit is accepted. After an overflow RST lasts 100 ns inside the same clamp, which clears the charge that a clipped hit leaves on the input. A full-scale or overflowing conversion keeps BUSY high for at most 8.6 us, so hits 10 us apart are always converted. When no hit arrives, an idle timer runs a normal reset 2000 cycles after BUSY falls, so the amplifier is reset every 24.6 us (the 20 us wait, the clamp and the settling time). A trigger on the same cycle as the idle reset wins and is converted.

A trigger that comes during the hold or the rundown has disturbed that conversion, and PILE is set with its code. A trigger that comes while the amplifier is being reset is discarded and LOST pulses for one cycle, so you can count the lost hits. If it comes after RST has fallen (during CLAMP or the wait), the reset also restarts, so that its charge does not stay on the input. A trigger during the delay or while RST is still high needs no restart, because RST clears its charge.

POL selects electrons (0) or holes (1). The controller takes POL, TEST and TRIM only inside a reset. A change of POL or TEST and the release of RST_N each cause a long reset. It lasts 3.5 us of RST, 4 us of CLAMP and 3 us of wait. PRECH switches a low-impedance divider onto both reference strings and bypasses the filters of the CSA's bias lines and the rundown's gates throughout, so the start level, the baseline and the bias lines reach their values while the amplifier is still in reset.

In test mode (TEST = 1) a trigger steps the far plate of the on-chip 200 fF injection capacitor between VINJ and VSS. With VINJ = 0.24 V it injects 48 fC, which is converted like an external hit. The plate returns to its rest level during the reset.

## Timing

Times are in cycles of the 100 MHz clock with the default settings.

| Step | Cycles | Time |
|---|---|---|
| TRIG to TRACK falling and RUN rising (synchroniser, then nhold) | 100 to 101 | 1.0 us |
| Rundown and count (COUNT_LAG plus the code) | 35 + code, at most 290 | up to 2.9 us |
| End of count to RST and CLAMP rising (rdly) | 1 | 10 ns |
| RST (rwid, 10 after an overflow, 350 in a long reset) | 3 | 30 ns |
| CLAMP, with TRACK high again from its start (cwid, 400 in a long reset) | 160 | 1.6 us |
| Wait before BUSY falls | 300 | 3 us |
| Idle time before the idle reset | 2000 | 20 us |

A conversion at full scale keeps BUSY high for about 8.6 us. A long reset (after RST_N, or a change of POL or TEST) keeps it high for 7 us: 3.5 us of RST inside 4 us of CLAMP with PRECH high, then the 3 us wait.

## Ports

| Port | Direction | Function |
|---|---|---|
| IN | analog in | strip input |
| VINJ | analog in | injection level for test mode (0.24 V gives 48 fC); 20 pF on chip |
| IBIAS | current in | 10 uA bias reference |
| IRUN | current in | 5 uA rundown reference, mirrored 1:2; sets 0.125 V/us on the hold |
| CLK | in | 100 MHz clock |
| RST_N | in | reset, active low; asserted asynchronously, released synchronously to CLK (the flow times its release against CLK); a long reset follows its release |
| TRIG | in | starts a conversion (synchronised) |
| POL | in | 0 electrons, 1 holes |
| TEST | in | 1 selects charge injection |
| TRIM[4:0] | in | comparator threshold trim, about 1.5 mV a step, code 16 near zero |
| CODE[7:0] | out | result, valid from the VALID strobe until the next one |
| VALID | out | one-cycle strobe with each result |
| BUSY | out | conversion or reset under way |
| OVF, UNF | out | count reached 255; comparator already past the threshold at the start |
| PILE | out | a trigger arrived during this conversion's hold or rundown |
| LOST | out | one-cycle pulse for each trigger discarded by a reset |
| VDD, VDDD, VSS | supply | analog and logic supplies, ground |

## Levels

| Node | Electrons (POL = 0) | Holes (POL = 1) |
|---|---|---|
| CSA start level VST | VDD/3 (0.40 V) | 7 VDD/12 (0.70 V) |
| CSA output during a hit | rises by Q/0.8 pF | falls by Q/0.8 pF |
| Shaper baseline VBL | 7 VDD/12 | VDD/3 |
| Rundown current into the hold | sourced | sunk |

## Trim

The trim code sets the comparator's threshold in steps of about 1.5 mV (1.2 codes) over 32 codes. Code 16 puts the threshold about 10 mV past the baseline in the rundown's direction, which with the count lag of 35 cycles gives a pedestal near 8 codes. You find the code for each chip and polarity on the tester: convert with no charge (or in test mode with VINJ at 0 V), and step TRIM until the code reads 8, then keep it for that polarity. A larger code raises the threshold, which lengthens the count for electrons and shortens it for holes. The controller takes TRIM only inside a reset, together with POL.

The trim must cover the spread of the pedestal before trim. Over 20 fixed-seed mismatch samples of the hold, rundown, comparator and trim DAC at tt the untrimmed pedestal spreads from 4 to 8 codes, and the chosen codes stay at least 13 steps from the ends of the range (run `signoff sim signoff/channel.toml pedestal`, schematic). The comparator biases itself with a current that rises with absolute temperature, so its delay no longer grows with temperature, and 48 fC reads within 8 codes of 56 at every combination of 1.08 and 1.32 V with -20 and 85 C at the three corners (doc/attempts/main_crossings-1.md). At the crossings of process, supply, temperature and passives in doc/crossings.md (`make crossings`, schematic) the untrimmed pedestal moves from 2 to 12 codes and the codes that the trim search picks stay at least 11 steps from the ends of the range.

## Controller settings

The settings are pins of the controller. circuits/channel.spice ties them to their defaults.

| Setting | Default | Meaning |
|---|---|---|
| nhold[7:0] | 98 | cycles from trigger to hold |
| rdly[3:0] | 1 | cycles from the end of the count to RST |
| rwid[3:0] | 3 | RST width in cycles; at least 2 in test mode and 10 after an overflow |
| cwid[7:0] | 160 | CLAMP width in cycles |

A setting of 0 acts as 1. In test mode RST lasts at least 2 cycles, because the injection plate returns on the first edge after RST rises and must do so inside the reset. TRIM is loaded into the trim register on every cycle while RST is high, without a synchroniser, so treat it as a static setting and change it only between conversions.

## Real-number model

rtl/channel_model.sv models the analog channel in SystemVerilog reals, and drives the same controller RTL, so a hit converts to a code as it does in the circuit. It steps the chain every 0.5 ns:

| Block | Model | Figures |
|---|---|---|
| CSA | a step of Q/Cf on each hit, cleared by RST | cf_pf, and the front end's large-signal gain tabled against the step (front_mv_k, front_gain_k) |
| Shaper | CR-RC of one time constant, whose peak is the shaper gain times the step; CLAMP clears it | shaper_gain, peak_ns |
| Hold | a single pole while TRACK is high, a step as TRACK falls that grows with the level held, a ramp while RUN is high | track_ns, baseline_mv, track_step_mv, track_step_per_v, slope_mv_ns, slope_per_v |
| Reference | VBL follows the hold through the comparator's input pair, directly and through one low-pass | ref_direct_gain, ref_slow_gain, ref_slow_ns |
| Comparator | trips a fixed delay after the hold passes its threshold; the trim code moves the threshold | threshold_mv, delay_ns, trim_step_mv, trim_code |
| Noise | a Gaussian of the ENC added to each hit's charge, from a fixed seed | enc_e, seed |

Every figure is a plusarg. The transfer bench (tools/transfer.py) takes them from block simulations at the corner it runs: the front end (CSA, shaper and hold) tracking hits of 0, 6, 30, 90, 160 and 250 fC, and the hold, rundown and comparator with the hold set from a source, where the comparator's threshold is swept at three trim codes and the hold is run down from 60 and from 320 mV. It then converts 3.6, 12, 48, 120 and 240 fC with the model and compares the codes with the transistors' (row model, at most 1 LSB). The gain table's charges are chosen apart from the five compared charges. The noise figure is not used there, because the transistor runs are noiseless.

## Noise

The equivalent noise charge is an estimate from .noise, because the channel is clocked. It adds in quadrature the track-mode noise of HOLD against VBL, referred to the input through the hold's gain for a small hit, the comparator's noise over its whole response at its trip point, the rundown current's noise over the time it takes to reach the threshold, and the noise that the clamp leaves on Cd where the first accepted hit is sampled. The strip is 10 pF with 10 ohm and 100 pA of leakage with its shot noise, and IBIAS and IRUN carry their shot noise. The table gives every term in e- rms for electrons and holes from the enc bench of the last whole `signoff run signoff/channel.toml` (tools/enc.py, the CSA extracted, the other blocks from the schematic). The ENC row (200 e-) is not met; doc/attempts/enc-3.md gives the analysis.

| Term | tt e / h | ss_cold e / h | ff_hot e / h |
|---|---|---|---|
| input array | 117 / 118 | 96 / 97 | 147 / 149 |
| input array 1/f | 121 / 122 | 111 / 111 | 134 / 134 |
| csa core | 145 / 148 | 120 / 127 | 185 / 188 |
| csa bias lines | 41 / 40 | 35 / 34 | 54 / 52 |
| bench references | 8 / 5 | 6 / 4 | 12 / 10 |
| leakage and strip | 36 / 36 | 35 / 35 | 38 / 38 |
| shaper buffer | 66 / 65 | 63 / 66 | 75 / 73 |
| shaper ota | 88 / 89 | 81 / 85 | 98 / 94 |
| shaper r1 | 40 / 41 | 39 / 39 | 41 / 42 |
| shaper r2 | 45 / 44 | 43 / 42 | 47 / 46 |
| shaper other | 21 / 18 | 19 / 18 | 33 / 30 |
| hold | 38 / 36 | 36 / 35 | 39 / 38 |
| vbl reference | 25 / 25 | 23 / 24 | 26 / 27 |
| converter in track | 2 / 2 | 2 / 1 | 2 / 2 |
| comparator | 30 / 33 | 27 / 32 | 32 / 33 |
| rundown | 18 / 19 | 16 / 18 | 20 / 20 |
| clamp | 3 / 3 | 2 / 0 | 2 / 2 |
| total | 268 / 270 | 235 / 242 | 319 / 320 |


## Power

With one 48 fC hit every 10 us (10^5 hits/s) at tt the channel draws 0.95 mW, within the specification's 1.0 mW. The shaper's OTA draws more current while it recovers from a large pulse, so full-scale hits at 10^5 hits/s take the channel over 1.0 mW. The figures come from the power bench of the last whole `signoff run signoff/channel.toml` (the CSA extracted, the other blocks from the schematic, the controller as the flow's final netlist in the kit's cell SPICE).

| Part | Supply | Power (mW) |
|---|---|---|
| Analog blocks, with IBIAS and IRUN | VDD | 0.8395 |
| Controller | VDDD | 0.1063 |
| Interface cells (control drivers, clock and trigger inputs) | VDDD | 0.0035 |
| Total | | 0.9493 |

The bench runs the analog channel over one 10 us period with a 48 fC hit, with the controller's outputs replayed through the interface cells. It runs the flow's netlist in Icarus with the channel's comparator output, and then simulates 48 of the period's 1000 clock cycles at transistor level from the states that Icarus gives: 8 cycles at the trigger, 8 at the comparator's decision, and 16 each of a busy and an idle stretch. Every window must end in the state that Icarus reaches. The remaining cycles take the mean energy of the busy or idle window (about 1.05 pJ a cycle in both).

The controller's power depends little on the hit rate. Only the input synchronisers and the counter's four low bits take every clock edge. Every other register group is clocked through a kit clock gate (sg13g2_lgcp_1) that opens only when the group's next value differs from its present one, and the clock tree is built from sg13g2_buf_2.

## Measured figures

Each figure is the worst over the corners that its row names, from the last whole sign-off run, with the CSA extracted and the other blocks from the schematic. The benches are described in README.md. ENC is still open; signoff/pending gives the reason.

<!-- results: generated by tools/splice_results.py, do not edit -->
Generated by tools/splice_results.py from build/signoff/channel/spec/table.md, the table of the last whole `signoff run signoff/channel.toml`. The Status column says whether a figure is from the schematic.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 48 fC hit, both polarities, against the nominal code at typical | at most 2 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| 48 fC hit, both polarities, against the nominal code at every corner, untrimmed | at most 8 | 7 | LSB | ss_cold | 1 | 7 | met on the schematic |
| ENC with 10 pF and 100 pA leakage, estimate from .noise | at most 200 | 319.5 | e- rms | ff_hot | 242 | 319.5 | missed on the schematic |
| ENC stretch goal | at most 160 | 319.5 | e- rms | ff_hot | 242 | 319.5 | missed on the schematic (stretch) |
| INL at 3.6, 12, 48, 120 and 240 fC, electrons | at most 2 | 0.4493 | % FS | ff_hot | 0.2632 | 0.4493 | met on the schematic |
| INL at 3.6, 12, 48, 120 and 240 fC, holes | at most 2 | 0.3717 | % FS | tt | 0.3717 | 0.3717 | met on the schematic |
| pedestal after trim, each fixed-seed mismatch sample | at most 2 | 1 | LSB | tt sample 1 | 0 | 1 | met on the schematic |
| 3.6 fC hit 10 us after 240 fC, against its isolated code | at most 1 | 0 | LSB | tt | 0 | 0 | met on the schematic |
| 48 fC injection against 48 fC external charge, typical process across supply and temperature | at most 3 | 1 | LSB | tt temp=-20 vdd=1.08 | 0 | 1 | met on the schematic |
| test mode at the process corners, printed | at most 3 | 4 | LSB | ss_cold | 1 | 4 | missed on the schematic (stretch) |
| analog and logic power at 1e5 hits/s | at most 1 | 0.9493 | mW | tt | 0.9493 | 0.9493 | met on the schematic |
| CSA phase margin while amplifying | at least 45 | 64.412 | deg | ss_cold | 64.412 | 75.391 | met on the schematic |
| CSA phase margin in reset | at least 45 | 51.464 | deg | ss_cold | 51.464 | 59.903 | met on the schematic |
| worst phase margin of the shaper's loops, shaping and clamped | at least 45 | 65.985 | deg | ff_hot | 65.985 | 70.856 | met on the schematic |
| real-number model against transistors at five charges | at most 1 | 1 | LSB | ss_cold | 0 | 1 | met on the schematic |
| self-checking logic bench around the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| outputs still unknown after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| violations after routing in the kit's OpenROAD flow | at most 0 | 0 | violations | tt | 0 | 0 | met |
| worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0.3332 | ns | tt | 0.3332 | 0.3332 | met |
| worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.1134 | ns | tt | 0.1134 | 0.1134 | met |
| 48 fC hit of each polarity without the clock, at the supply and temperature crossings, untrimmed | at most 8 | 8 | LSB | ff_hot temp=-20 vdd=1.32 | 1 | 8 | met on the schematic |
| content above 20 MHz at CSAOUT and SHOUT, idling after the long reset, both polarities | at most 10 | 0.02245 | uV rms | ss_cold | 0.02245 | 0.02245 | met on the schematic |
| trim steps left between the chosen code and the nearer end of the range, each fixed-seed mismatch sample | at least 3 | 13 | steps | tt sample 4 | 13 | 15 | met on the schematic |
<!-- end of results -->
