Hit: one 48 fC electron hit with waveforms
.include $ROOT/benches/channel_fixture.inc

.param qin=48f t_hit=9.4u

IHIT STRIP 0 PULSE(0 {qin/20n} {t_hit} 1n 1n 19n 1)
VVINJ VINJS 0 0.24
VTRIG TRIGS 0 PWL(0 0 {t_hit} 0 {t_hit+0.1n} {vddd} {t_hit+50n} {vddd} {t_hit+50.1n} 0)
VPOL POLS 0 0
VTESTS TESTS 0 0

* electron trim code
VTR4 TR4S 0 {vddd*bit(trim_e, 4)}
VTR3 TR3S 0 {vddd*bit(trim_e, 3)}
VTR2 TR2S 0 {vddd*bit(trim_e, 2)}
VTR1 TR1S 0 {vddd*bit(trim_e, 1)}
VTR0 TR0S 0 {vddd*bit(trim_e, 0)}

.control
save v(xch.csaout) v(xch.shout) v(xch.hold) v(xch.vbl) v(valid) v(busy) v(codev)
tran 2n 11.6u 0 2n

* code as the valid strobe ends
meas tran code find v(codev) when v(valid)=0.6 fall=1
echo "code = $&code"

* waveforms for the plot, one time column
set wr_singlescale
set wr_vecnames
wrdata hit_waves.txt v(xch.csaout) v(xch.shout) v(xch.hold) v(xch.vbl) v(valid) v(busy)
.endc
.end
