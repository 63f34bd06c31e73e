Clamp term: seeded transient against .noise
.include $ROOT/circuits/shaper.spice
.include $ROOT/circuits/hold.spice
.include $ROOT/circuits/refs.spice
.include $ROOT/circuits/bias.spice
.option method=gear

* The shaper's input carries one noise source, and the devices are silent
* in a transient. A gaussian of 20 mV every 10 ns, interpolated, has a
* one-sided density of 2 sigma^2 T = 8e-12 V^2/Hz. In .noise the same
* density comes from the thermal noise of 1 kohm at 300.15 K amplified 694.7
* times by a noiseless source (the run is at tt, 27 C), about 1000 times
* the devices' own noise.
* tools/clamp_check.py compares the variance of the voltage across Cd in
* both states, and the excess that a release leaves at the hold 1 us later,
* with the .noise prediction.
.param seed_sigma=20m seed_step=10n gain=694.7 step=0 clampon=1

VDD VDD 0 {vdd}
IIBIAS VDD IBIAS 10u
RIBIAS VDD IBIAS 1G
XBIA IBIAS IB_CSA IB_SHP IB_CMP IB_DAC VDD 0 bias
RLCSA IB_CSA 0 50k
RLCMP IB_CMP 0 50k
RLDAC IB_DAC 0 50k
XREF VST VBL VINJ POLQ POLQB PRECH PRECHB VDD 0 refs
VVINJ VINJ 0 0.24

* input: the electron start level, plus the seeded source in the transient
* or the amplified resistor noise in .noise
VIN INDC 0 DC {vdd/3} AC 1 PULSE({vdd/3} {vdd/3 + step} 1u 1n 1n 1 2)
VSEED INDC NSEED DC 0 TRRANDOM(2 {seed_step} 0 {seed_sigma} 0)
ESEED NSEED CSAOUT NZ 0 {gain}
RZ NZ 0 1k

XSHP CSAOUT SHOUT VBL CLAMP CLAMPB POLQ POLQB IB_SHP VDD 0 shaper
XHLD SHOUT HOLD TRACK TRACKB VDD 0 hold

* controls: electrons, tracking, clamp toggled in the transient
VPOLQ POLQ 0 0
VPOLQB POLQB 0 {vdd}
VPRECH PRECH 0 0
VPRECHB PRECHB 0 {vdd}
VTRACK TRACK 0 {vdd}
VTRACKB TRACKB 0 0
VCLAMP CLAMPA 0 DC 0 PULSE({clampon*vdd} 0 1.8u 1n 1n 3u 4.6u)
XBCLP CLAMP CLAMPA VDD 0 sg13g2_buf_2
XICLP CLAMPB CLAMPA VDD 0 sg13g2_inv_2

.control
set wr_singlescale
let vd = @vdd[dc]

* .noise across Cd, shaping and clamped
noise v(xshp.bufo, xshp.x) vin dec 40 1k 1g
setplot previous
wrdata check_shape.txt onoise_spectrum
alter vclamp dc = $&vd
noise v(xshp.bufo, xshp.x) vin dec 40 1k 1g
setplot previous
wrdata check_clamp.txt onoise_spectrum

* hold response to a 10 mV step at the buffer input at 1 us, shaping, no noise
alterparam seed_sigma = 0
alterparam step = 10m
alterparam clampon = 0
reset
tran 5n 6u 0 5n
wrdata check_step.txt v(hold)
destroy all

* seeded transient: the clamp opens every 4.6 us from 1.8 us
alterparam seed_sigma = 20m
alterparam step = 0
alterparam clampon = 1
reset
tran 5n 184.2u 0 5n
let cd = v(xshp.bufo) - v(xshp.x)
wrdata check_run.txt cd v(hold)
.endc
.end
