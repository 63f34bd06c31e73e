Channel: an overflowing hit, 48 fC electrons 10 us later, polarity change, 48 fC holes
.include $ROOT/benches/channel_fixture.inc

* hits and event times
* The polarity changes during the electron conversion, so its reset is the
* long one, and the hole hit comes as BUSY falls after it.
.param qin=48f qbig=480f
.param t_o=9.4u t_e=19.4u t_pol=20u t_h=28.5u

IHITE STRIP 0 PWL(0 0 {t_o} 0 {t_o+1n} {qbig/20n} {t_o+20n} {qbig/20n} {t_o+21n} 0
+ {t_e} 0 {t_e+1n} {qin/20n} {t_e+20n} {qin/20n} {t_e+21n} 0)
IHITH 0 STRIP PULSE(0 {qin/20n} {t_h} 1n 1n 19n 1)
VVINJ VINJS 0 0.24
VTEST TESTS 0 0
VTRIG TRIGS 0 PWL(0 0 {t_o} 0 {t_o+0.1n} {vddd} {t_o+50n} {vddd} {t_o+50.1n} 0
+ {t_e} 0 {t_e+0.1n} {vddd} {t_e+50n} {vddd} {t_e+50.1n} 0
+ {t_h} 0 {t_h+0.1n} {vddd} {t_h+50n} {vddd} {t_h+50.1n} 0)
VPOL POLS 0 PWL(0 0 {t_pol} 0 {t_pol+0.1n} {vddd})

* trim follows the polarity; the controller takes it inside the reset
VTR4 TR4S 0 PWL(0 {vddd*bit(trim_e, 4)} {t_pol} {vddd*bit(trim_e, 4)} {t_pol+0.1n} {vddd*bit(trim_h, 4)})
VTR3 TR3S 0 PWL(0 {vddd*bit(trim_e, 3)} {t_pol} {vddd*bit(trim_e, 3)} {t_pol+0.1n} {vddd*bit(trim_h, 3)})
VTR2 TR2S 0 PWL(0 {vddd*bit(trim_e, 2)} {t_pol} {vddd*bit(trim_e, 2)} {t_pol+0.1n} {vddd*bit(trim_h, 2)})
VTR1 TR1S 0 PWL(0 {vddd*bit(trim_e, 1)} {t_pol} {vddd*bit(trim_e, 1)} {t_pol+0.1n} {vddd*bit(trim_h, 1)})
VTR0 TR0S 0 PWL(0 {vddd*bit(trim_e, 0)} {t_pol} {vddd*bit(trim_e, 0)} {t_pol+0.1n} {vddd*bit(trim_h, 0)})

.control
save v(codev) v(valid) v(busy) v(ovf) v(lost) v(xch.vbl) v(xch.vst)
tran 2n 30.9u 0 5n

* codes while each result is held, after its valid strobe
meas tran code_o find v(codev) when v(valid)=0.6 fall=1
meas tran ovf_o find v(ovf) when v(valid)=0.6 fall=1
meas tran code_e find v(codev) when v(valid)=0.6 fall=2
meas tran code_h find v(codev) when v(valid)=0.6 fall=3
meas tran lost_max max v(lost)
let code_error_lsb = max(abs(code_e - 56), abs(code_h - 56))

* reference settling at the hole hit, against the end of the run
meas tran vbl_hit find v(xch.vbl) at=28.5u
meas tran vbl_end find v(xch.vbl) at=30.8u
meas tran vst_hit find v(xch.vst) at=28.5u
meas tran busy_fall when v(busy)=0.6 fall=3
let vbl_settle_mv = (vbl_hit - vbl_end)*1000
let busy_fall_us = busy_fall*1e6
echo "code_overflow = $&code_o"
echo "ovf_at_overflow_v = $&ovf_o"
echo "lost_max_v = $&lost_max"
echo "code_e = $&code_e"
echo "code_h = $&code_h"
echo "code_error_lsb = $&code_error_lsb"
echo "vbl_settle_mv = $&vbl_settle_mv"
echo "vst_hit_v = $&vst_hit"
echo "busy_fall_us = $&busy_fall_us"
.endc
.end
