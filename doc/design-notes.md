# Design notes

Each entry is a failure met while building the channel, with its cause and the fix. Figures come from schematic simulations at the corner named.

## Charge-sensitive amplifier

- **Cascode gate collapsed.** The first PMOS cascode bias used a 1u/6u diode, which cannot carry 10 uA, so PCAS fell to 0.06 V and the cascode acted as a switch (open-loop gain 48 dB at tt). A 2u/2u diode holds the fold node near VDD - 0.3 V.
- **Output sink in triode at the reset level.** During reset the output equals the input's Vgs, 0.19 V at ff_hot. A 2u/2u sink at 30 uA needed 0.23 V. The sink is now cascoded, with 8u/2u units near weak inversion (Vdsat about 0.13 V).
- **Fold-node resistance set by the input array.** The 16 input devices (L = 0.18 to 0.35 um) have 12 uS each of output conductance from drain-induced barrier lowering, so the fold node was 4 kohm and the gain stayed at 63 to 66 dB whatever their length. An NMOS cascode above the array now holds the array's drains near its own Vgs. Its gate comes from a replica stack, so it tracks the corners. It also takes the Miller capacitance off IN. Gain is now 66 to 69 dB over the corners.
- **Dummy switch leaked through its gate.** A half-size dummy beside S1 held its gate at VDD with its channel on IN. At ff_hot, tunnelling through that 1 um2 of thin oxide put 1.8 nA onto IN, 18 times the strip leakage, and the output drooped 2.2 mV/us. The dummy is gone. S1 is now short (L = 0.18 um), so its channel charge moves the start level by only 4 to 9 mV, which the swing allows.
- **Reset loop near instability.** In reset, S1 closes the loop straight onto the 10 pF strip. The series capacitance of output and input with S1's resistance, plus the fold-node pole, left 27 to 39 degrees of phase margin. A shorter, wider S1 (R times charge scales with L squared) helped. So did 40 uA in the output branch and a smaller output cascode, which raise the fold-node pole. The reset loop now has 50 to 58 degrees and amplifying mode 73 to 82.
- **Filter drift after a long reset.** A filtered gate line relaxes at its gate leakage over the filter capacitance once PRECH stops bypassing it, and the CSA turns that into an output slope of about (C_in/Cf) x (G/gm_in) times as large, which the shaper turns into a baseline offset. With 29 thin-oxide folding units (1,900 um2 of gate, 4 to 10 nA at ff_hot) no practical capacitor met 20 V/s at the output. The folding source is now a small, strongly degenerated PMOS, so both its leakage and its G are small.
- **Resistive folding source.** An rppd resistor alone as the folding source (no gate, no drift) left the fold node at 830 ohm against the output cascode's 1 kohm, so less than half of the signal current reached OUT and the open-loop gain fell to 34 to 50 dB. A folding source must stay high-impedance; the degenerated PMOS keeps r_o (1 + gm R_s).
- **Floating PFOLD in the extracted core.** With the folding units removed the PFOLD port was open inside the core, and the extracted netlist stopped with a singular matrix. csabias drives the port in every version.
- **Filter resistors leaking from their own gates.** A 0.15u/150u NMOS resistor with its gate at VDD put enough tunnelling current into its line at ff_hot to lift NSINK 77 mV and double the sink. The filter resistors are now gated from a level near their channel, in weak inversion.
- **Filter capacitor to VDD on a 2 uA line.** At power-up the capacitor dragged PCAS to VDD and the CSA latched with OUT at 0. The filter capacitors of those lines go to VSS.
- **Array gate leakage moved OUT in the stability bench.** 640 um2 of array gate leaks about 0.45 nA at ff_hot, which put OUT 0.3 to 0.45 V off VST through the bench's 1 Gohm servo, and the gain read low. The servo is now 10 Mohm.

## References

- **Precharge divider off the main taps.** The precharge divider's end switches (about 100 and 54 ohm against its 12 kohm) left its taps 3.4 mV below the main VHI tap at tt. After every long reset VBL then relaxed by that much with a 3 us time constant, so the first conversion after a polarity change saw a drifting baseline. The switches are now four times wider, and the divider's end units are shortened by the switches' resistance. The shift is 0.02 mV at tt and within 1.3 mV at ss_cold and ff_hot, where the switches' resistance moves.

## Hold and rundown

- **Track-switch PMOS barely conducts at ss_cold.** With its body at VDD, a 100u/0.5u PMOS showed 3.7 Mohm at 0.6 V. The NMOS carries the switch there, and 120u/0.5u keeps it under 5 % of the 5 kohm track resistor up to 0.70 V.
- **Rundown polarities 8 % apart at ff_hot.** The sink's gate filter was a thin-oxide NMOS with its gate at VDD, whose tunnelling current lifted the sink's gate. Both gate filters are now rppd (0.4 Mohm, no gate), and the two polarities agree within 1 %.
- **Rundown noise over its window.** The 1:2 mirror passes four times the bench reference's shot noise, and the first filters (corner near 0.2 MHz) left 70 e- at ff_hot. The filters now sit near 40 kHz, and the output devices are 16 um long for a lower gm; the term is 24 to 31 e-.
- **240 fC overflowed at tt.** The CSA and shaper deliver 1.27 mV per fC at the hold and the comparator's delay is about 40 ns longer after a large hit, so with 80 pF (1.22 mV a code) 240 fC electrons counted past 255. The hold is now 76 pF in all (1.31 mV a code), and 240 fC reads 248 for electrons and 240 for holes in the conversion bench at tt.

## Shaper

- **Summing stage with mirrors at top and bottom.** The floating-source current was undefined (2 to 47 uA). Fixed top sources with a bottom mirror fixed it.
- **Polarity-switched sources sharing one switch node** leaked between branches and gave a 4.7 mV offset. Each branch now has its own switch.
- **Floating-source current was a small difference** (9 - 6 uA) and starved at ss_cold. It now has at least 5 uA of margin.
- **Cascode-gate generator dropped too much at ff_hot**, pushing the cascodes into triode (OTA gain 40 dB). A shorter triode device and a smaller output W/L fixed it.
- **Clamped loop with 100 pF of Cd** had 29 to 41 degrees of phase margin. Cascode compensation in the buffer and a 560 ohm resistor in the Cd tie fixed it.
- **Summing OTA with cascode compensation** let cascode noise reach the output and was slew-limited (peak gain 0.955). Mirror-loaded pairs with Miller compensation replaced it.
- **Undecoupled bias lines** added about 80 uV of high-frequency noise. Each line now has 2 pF.
- **Clamped loop at 41 degrees for holes.** With the clamp closed, the amplifier drives the 100 pF of Cd through the tie. A 560 ohm series resistor put the tie's zero above the output pole it must cancel, which left 41 to 42 degrees at every corner. A 1.5 kohm resistor puts the zero near the pole, giving 55 degrees or more. The tie is now about 1.6 kohm, above the 1 kohm of the plan. Cd still recharges with a time constant near 0.3 us within the 1.6 us clamp, and the baseline is back within 0.02 mV of its value 3.4 us after release. The noise that the clamp leaves on Cd rises by about 70 e- (the enc bench's clamp term).
- **Oversized Cd tie switch** (80/160 um) injected about 400 fC onto Cd at release. A 50/100 um gate with 560 ohm in series replaced it.
- **Wide single-finger devices.** A PMOS above about 20 um in one finger gave less current than a narrower one in this kit's models (64u/2u gave 4.6 uA where 5u/2u gave 4.5 uA). Every wide device is split into fingers of about 10 um.
- **Peak came late behind the track pole.** The OTA's finite loop gain in the shaping band delayed the peak by about 0.2 us (1.23 us with tau = 0.56 us). The shaper is retimed to tau = 0.38 us with R2/R1 = 3.87, which puts the peak at the hold at 1.0 us with a gain near 1.
- **Buffer loops at 5 to 38 degrees clamped** after the pair gm tripled. The buffer's compensation capacitors went from 1.5 to 6.1 pF.
- **NMOS OTA pair with 26 dB of first-stage gain.** The lv NMOS has a poor output resistance near weak inversion below 0.2 V of drain-source voltage, and the 1 um pair sat at 0.21 V, so electrons got 53 dB and 50.8 dB at ss, 1.08 V, 85 C (the case of finding N6). A 2 um pair at 80 um sits lower, and a 48 um output PMOS with a lower VSG lifts OGP; the gain is now 61 dB or more at every corner and crossing.
- **Class-AB floating PMOS nearly off.** It carried 40 nA against 0.56 uA in the floating NMOS, so OGN hardly followed OGP and the output NMOS added no gain. Widening it from 2 to 6 um lets both output devices take part.
- **Offset from unequal pair drains.** Lifting OGP left the pair's drains 60 mV apart, 2.3 mV of offset at the shaper output for electrons. A 100u/2u mirror load brings the diode's VSG near the output PMOS's, and the offset is 0.15 mV.
- **Clamped loop at 38 to 42 degrees.** In clamp mode the OTA drives Cd through the tie, which adds an output pole near the crossover. A 2 kohm nulling resistor in series with each Miller capacitor puts a zero on that pole, giving 54.5 degrees or more everywhere.
- **Peak gain 10 % apart between polarities.** The peak gain follows the OTA's bandwidth in the shaping band, and the NMOS pair's side was faster. Its Miller capacitor of 14.4 pF brings the two to 0.979 and 1.008, with the peak 30 to 40 ns later.
- **Holes compressed 5 % at 240 fC.** In hole mode the OTA's PMOS pair drives OGN, and OGP follows it only through the floating NMOS of the class-AB pair, a 1u/0.5u device, so a large rising output was slew-limited: 240 fC read 275 mV at the hold against 294 mV from five times the 48 fC swing. A 3u/0.5u floating NMOS brings 240 fC to within 1 % of linear, and the shaper loops' margins rose to 63 degrees or more.
- **Buffer loop oscillating at 44 MHz, read as stable.** At ss_cold for electrons the chain oscillated while idle (1.1 mV rms at CSAOUT and 1.4 mV rms at SHOUT above 20 MHz, idle bench), and the buffer's loop gain crossed unity three times: at 6.1 MHz with 78 degrees, back up near 45 MHz and down at 59 MHz with -44 degrees. The stability bench measured only the first falling crossing, and the whole-channel benches' 5 ns steps damped the oscillation. The buffer's PMOS summing sources had 0.11 V across them against the 0.18 V they need at ss_cold, so each cascode carried only 1.5 uA. The cascodes' source nodes take the compensation current, and with 48 uS over about 0.2 pF their pole fell near 45 MHz. The output stage idled at 4.7 uA, because its class-AB references were replicas of the OTA's output devices (L = 2 um for the NMOS) and not of the buffer's own (L = 0.5 um). A 6 um triode device in the cascode-gate generator, 25 uA summing sources and class-AB references of the buffer's own give 6 to 10 uA in each cascode and 13 to 23 uA in the output stage. Every loop now crosses unity once at the locked corners, where the buffer's loop keeps 80 degrees or more (stability bench). At the crossings every loop keeps 53 degrees or more (doc/crossings.md). The idle bench reads 0.02 uV rms at ss_cold. The summing sources and the cascode-gate line add noise, so the buffer's ENC term rose from 58 to 66 e- at tt and the channel's ENC from 269, 240 and 316 e- to 270, 242 and 320 e- at tt, ss_cold and ff_hot (enc bench of the whole run). The channel's power at tt rose from 0.92 to 0.95 mW (power bench). The benches now read the margin at every crossing (tools/loop_margin.py), and the idle bench runs at 0.5 ns steps.

## Comparator and trim DAC

- **PMOS input pair at VLO.** A PMOS pair needs 0.64 to 0.72 V of source-gate voltage, which leaves no tail headroom at 1.08 V. One low-Vgs NMOS pair in weak inversion serves both baselines, so POLQ is unused in the comparator.
- **PMOS diode loads with the NMOS pair at VHI** left the load node at 0.39 V at ss_cold, below the pair's source. A folded cascode into NMOS diodes fixed it.
- **Tail and source mirrors off by up to 20 %** through drain-induced barrier lowering. Unit devices of L = 8 um fixed it.
- **Comparator noise over its share.** At about 40 ns of delay the comparator averages over 3 to 4 MHz, and its input noise there is 22 to 36 uV (120 to 156 e- at the hold) against the 10 uV of the plan. Reaching 10 uV at this delay needs 2 to 3 mS of input gm, more than the power budget allows. The next attempt narrows its bandwidth instead; the trim then absorbs the longer delay. This is part of the open enc row.
- **Trim currents floating.** TRIMP and TRIMN first went nowhere inside the cell. They are now the folding nodes themselves.
- **Charge-dependent delay of a slow comparator.** Narrowing the comparator's noise band means a delay of about 250 ns, much longer than the 80 ns pedestal ramp, and a comparator that starts near balance lags less than one that starts far away (193 ns at 10 mV, 199 ns at 60 mV in the first try). Node X now integrates the difference current with a gain near 60 dB, so it rests at a rail until the input is within a millivolt of the threshold, and a fixed offset of two bias units puts the threshold about 17 mV past the baseline in the rundown's direction, so even zero charge starts far from balance. The delay then varies by 1 to 2 ns with the charge for electrons and 9 to 15 ns for holes.
- **Pedestal of 8 codes with a 250 ns delay.** No threshold trim can give code 8 when the comparator needs longer than the pedestal ramp, because the threshold would have to lie behind the held baseline (UNF). The controller now starts its count COUNT_LAG = 35 cycles after RUN rises, and the trim absorbs the rest (codes 15 and 16 at tt).
- **Mirror noise into X.** The first narrow-band version had 4u/4u mirrors at X, whose 1/f noise gave 12 to 14 uV at the input. Mirrors of 8 um length lower it to about 7 to 9 uV, while the mirror poles stay fast enough that the delay does not remember the input's start.
- **Pedestal moving 7 to 9 codes with temperature (row main_crossings).** The pair runs in weak inversion from a fixed current, so its gm falls as 1/T. The threshold offset is a current into a folding node and grew from 18.5 to 25.4 mV between -20 and 85 C at tt, which is 53 ns of rundown, and the delay grew from 254 to 284 ns. Every unit of the comparator now mirrors its own weak-inversion loop, whose current rises 1.40 times over that range, and the codes at 48 fC move by 0 to 6 instead (doc/attempts/main_crossings-1.md).
- **Delay and offset following cap_cmim.** The integrating capacitor at X and the hold are both cap_cmim, so at the 10 % passive corners the delay and the offset's time on the rundown moved together, 35 ns between ff_hot and tt at -20 C. X now uses NMOS and PMOS gate capacitance, which keeps the delay within 12 ns across the corners at 27 C, and the offset is one bias unit (about 10 mV), with a delay near 340 ns in place of the second unit.
- **Bias loop 65 % over its current.** XR_PT sized for UT ln(8) across it gave 4.3 uA a unit instead of 2.6 uA, because the 20u/8u units run in moderate inversion, and the 4u/16u PMOS mirror left NR at 0.2 V, so XMN_B2 had 0.11 V across it. A 16u/8u mirror and 34 kohm (130 um of rppd) give 2.57 uA at tt. Moderate inversion also lets the current follow the mobility (2.83 uA at ff_hot and 2.31 uA at tt, at -20 C).
- **Delay still rising with the cascode gate on the fixed current.** With the pair and folding sources on the loop but XMN_CS still on IB, the delay rose from 324 to 348 ns between -20 and 85 C at tt and 1.08 V, because it follows the folding nodes' level, which VCP sets. With XMN_CS on the loop it falls from 366 to 318 ns, which offsets the offset's rise.

## Controller and co-simulation

- **Clock counted twice.** An adc_bridge with in_low below in_high gives an unknown state between them, and 0 to X to 1 is two rising edges in Verilog. The bridges now have one threshold at VDDD/2.
- **Bits above 31 lost.** The Icarus shim carries at most 32 bits a port. The wrapper splits the inputs into din[10:0] and cfg[23:0].
- **RST width that ignored rwid in simulation.** reset_width() read rwid from the module, and the continuous assignments that call it list only the mode flags as operands, so a change of rwid was not seen until a flag changed. Synthesis was correct. The width is now passed as an argument. Found by the logic bench.
- **Injection plate returning after the reset with rwid below 2.** The plate returns on the first edge after RST rises, which with a one-cycle RST is the edge where RST falls, so the return injected a charge into a free amplifier. RST now lasts at least 2 cycles in test mode.
- **Controller at 0.5 mW.** The first transistor-level power run of the flow's netlist drew 5 pJ a clock cycle, half of the channel's budget. The platform built the clock tree from sg13g2_buf_16, and every one of the 67 flip-flops took the clock on every edge at about 25 fJ each. The tree now uses sg13g2_buf_2 (CTS_BUF_LIST), the idle timer shares the sequence counter (9 flip-flops fewer), and every register group but the synchronisers and the counter's four low bits is clocked through a kit clock gate (sg13g2_lgcp_1) that opens only when the group's next value differs from its present one. A busy cycle now costs about 1 pJ. The logic bench's 1547 checks pass unchanged.

## Test mode

- **Test mode off by up to 5 LSB at the process corners (stretch row testmode_process).** The injected charge is Cinj times VINJ, and Cinj is an absolute cap_cmim, whose value moves by 10 % at the worst- and best-case passive corners, while the external charge of the bench is exact. At ss_cold (cmim 10 % high) 0.24 V injects about 52.8 fC, about 5 codes above 48 fC; at ff_hot about 4 codes below. The ratio Cinj/Cf cancels in the gain but not in the comparison with an external charge. It is not mended in the circuit: the production tester calibrates VINJ per chip against a known external charge, or the datasheet quotes the injected charge with the cmim tolerance.

## Simulation

- **Pedestal bench too slow with the controller in the loop.** Running the controller through d_cosim with its clock cost 5 to 8 CPU-minutes a mismatch sample, most of it the clock through the kit buffers and the controller's fixed waits, so 20 samples would take over two CPU-hours. The block bench now drives TRACK and RUN itself with no clock. It turns the comparator's trip time into a code with the controller's counting rule (code = ceil((t_cmp - t0)/T) + 1, from the two-stage synchroniser), in tools/pedestal.py with its tests. A sample costs about 4 CPU-seconds, and the codes agree with the controller-based bench within one code, always on the low side near a clock edge.

- **Whole-channel transients too slow.** With XSPICE devices present, ngspice lowers trtol to 1. One channel bench needed over 30 minutes for 30 us. Setting xtrtol = 7, trapezoidal integration, reltol = 1e-3 and the KLU solver brought 4 us from 296 s to 82 s. KLU stays out of .noise decks, where it is known to break.
- **Codes read mid-change.** VALID and the code register change on the same clock edge, so a code sampled as VALID rises catches bits half-way. The benches read the code as VALID falls, while the register holds it.
- **Comparisons inside `let`.** `>` in a control-block `let` is an output redirect, not a comparison. The whole-channel fixture now decodes the code bits into one node (CODEV) with a measurement-only B-source.
- **Cd residual read at the switching edge.** Reading node X against the shaper output as CLAMP crosses mid-supply gave -28 and -57 mV, because it includes the tie switch's own release kick. The pileup bench reads it 10 ns before the clamp opens, where it is under 0.1 mV.
- **Test-mode run too short.** The external hit's conversion ends 0.56 us of rundown after its hold, which the first deck left out, so no second code came. The run now ends at 19.8 us.
- **Parameter names that ngspice reads as functions.** `ln` (natural log) and `sgn` as .param names give expression errors or silent zeros. They are renamed.
- **Per-device noise totals that do not add up.** In a .noise run whose input source has almost no gain to the output, ngspice printed per-device totals for the PSP devices that disagree with their own parts by orders of magnitude. The enc bench's breakdown is therefore checked in quadrature against onoise_total and must agree within 5 %; it does to 0.1 %.
- **Bench runs that mostly wait for the clock.** A whole-channel transient costs about 20 CPU-seconds per simulated microsecond whatever the time step or tolerances, because the 100 MHz clock sets the time points. The pileup and test-mode benches now replay the controller's outputs with sources through the channel's kit buffers, as the pedestal bench does, and cost about a minute a corner instead of 15.
- **Transfer benches over the CI budget.** With the extracted CSA the transfer and hole-linearity benches cost about 28 CPU-minutes a run with the controller in d_cosim, and the whole CI used 231 CPU-minutes against 180. Both now replay the controller's outputs like the pileup bench and cost about one CPU-minute for the transistor run. The electron codes at tt came out the same as with the controller in the loop (INL 0.4778 % FS in both). The channel bench's largest time step went from 2 to 5 ns, which cut it from 21.7 to 17.9 CPU-minutes at tt with the same codes.
- **Transistor-level controller too slow for a whole period.** The flow's netlist at transistor level has about 5,900 PSP devices and takes 1 to 3 CPU-seconds per simulated nanosecond, so the 17 us of power-up and period would take hours. The power bench now runs the analog channel over the period with the controller replayed, runs the same netlist in Icarus with the channel's comparator output, and simulates four windows of 16 cycles at transistor level from the states that Icarus gives (at the hit, at the comparator's decision, in the clamp and in the idle time). Each window must end in the state that Icarus reaches. The other cycles of the period take the mean energy of the busy or idle window. With a largest step of 1 ns three of the four windows stopped with a timestep too small (on a tie cell's inner node, then on CLK), with Gear and with the trapezoidal rule. The windows now run with Gear, 1 Tohm shunts on every node, the settings pins held by sources, and a largest step of 0.5 ns, and a window that still stops runs once more at 0.25 ns. At tt the bench gave 0.92 mW (0.81 analog, 0.11 controller and interface) in 43 CPU-minutes including the stopped runs.
- **Timestep too small on an ideal clamp source.** A 1 ns source driving the shaper's clamp switches directly stopped a transient. Every control line in the benches goes through the channel's own kit buffers.
- **Clamp term checked against a seeded transient.** benches/clamp_check.sp drives the shaper and hold with one gaussian source (20 mV every 10 ns, 2.83 uV/rtHz, about 1000 times the devices' own noise) and, in .noise, with a noiseless 694.7-times copy of a 1 kohm resistor's thermal noise of the same density. Over 39 releases 4.6 us apart at tt, the voltage across Cd read 1.84 mV rms late in the shaping state against 2.13 mV from .noise, and 3.97 mV at the release against 4.16 mV. The excess that a release left at the hold 1 us later read 3.81 mV rms against the 3.56 mV that the enc bench's method predicts (the kept excess of 3.63 mV times the hold's response of 0.98 to a step at the buffer). With 39 samples the transient figures carry about 11 % of statistical spread, so the method agrees within it. The run used the shaper of the second pass (tools/clamp_check.py, run `signoff sim` of a scratch configuration holding only that bench).

## Real-number model

- **Model off by 2 to 4 LSB at 240 fC with a quadratic gain rise.** The front end's gain at the hold rises from about 1.24 mV/fC for small hits to 1.29 mV/fC above 120 fC, and the rise is not quadratic, so a gain fitted at 48 and 240 fC put 120 fC 2 LSB low. The transfer bench now tables the front end's gain at 6, 30, 90, 160 and 250 fC, none of them a charge that the model is compared at, and the model interpolates it.
- **VBL moves with the hold.** With the hold at 300 mV of signal VBL sits about 4 mV off and recovers over microseconds, also in the back-end bench where no shaper runs, so the comparator's input pair pulls the reference, which its filter then restores. A rundown slope taken against the moving VBL was 1 % off, and the model missed 240 fC by 2 to 3 LSB. The model now moves its threshold with the hold, directly and through one low-pass, with gains and time constant fitted on the front-end run within 0.1 to 0.2 mV rms, and the back-end bench measures slopes against VBL as it was before the rundown and the comparator's delay from the moment the hold passes the moving threshold.
- **Comparator output stuck after a polarity change.** The model set CMP only when the hold crossed the threshold, so after POL changed every hole conversion read UNF. CMP is now POLQ exclusive-or the delayed decision.
- **Spurious decision at power-up.** The threshold jumps when the trim code is first latched, and the crossing time interpolated from that jump scheduled a decision 20 us late. A crossing that the threshold caused is now placed at the end of the step.
- **First hit after power-up.** The shaper's baseline is still 0.55 mV off 3 us after the power-up clamp opens and within 0.1 mV after 4 us. The transfer bench's first hit now comes 4 us after the clamp, so all five hits meet the baseline that the model takes.

## CSA layout

- **Notch on the input array's gate bars.** Each device's gate bar stopped 0.04 um short of the next, which gave 15 Metal1 spacing errors. The bars now overlap, and contacts start 0.2 um in from each end, so contacts on neighbouring bars stay 0.24 um apart.
- **Dummies left floating.** The dummies' source bar did not reach their outer tie, so their gate and drain formed a separate net and LVS failed. The bar now reaches the tie.
- **Drain drop landing on the gate drop.** With an even finger count the last drain stripe lies in the middle of the device, so the drain drop hit the gate drop on Metal2. Drains now drop to the right of each device and sources to the left.
- **Via pads shorting tracks.** Via pads on neighbouring Metal3 tracks came 0.20 um apart. The vias onto tracks have no pads, since the track and the wire already enclose the cut.
- **Coupling onto the fold node.** The first track order put FOLD next to FB, with 10 fF between them. IN and FOLD now sit between bias lines, and FB to FOLD is 3 fF.
