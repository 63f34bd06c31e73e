Test mode: 48 fC injected against 48 fC external, electrons
.include $ROOT/benches/channel_fixture.inc

* the logic supply follows the analog supply in this bench
.param vlogic={vdd}

* the injection converts first; TEST falls inside it, so its reset is the long one
.param qin=48f
.param t_inj=9.2u t_test=9.6u t_ext=18.4u

VVINJ VINJS 0 0.24
IHITE STRIP 0 PULSE(0 {qin/20n} {t_ext} 1n 1n 19n 1)
VTESTS TESTS 0 PWL(0 {vlogic} {t_test} {vlogic} {t_test+0.1n} 0)
VTRIG TRIGS 0 PWL(0 0 {t_inj} 0 {t_inj+0.1n} {vlogic} {t_inj+50n} {vlogic} {t_inj+50.1n} 0
+ {t_ext} 0 {t_ext+0.1n} {vlogic} {t_ext+50n} {vlogic} {t_ext+50.1n} 0)
VPOL POLS 0 0
VTR4 TR4S 0 {vlogic*bit(trim_e, 4)}
VTR3 TR3S 0 {vlogic*bit(trim_e, 3)}
VTR2 TR2S 0 {vlogic*bit(trim_e, 2)}
VTR1 TR1S 0 {vlogic*bit(trim_e, 1)}
VTR0 TR0S 0 {vlogic*bit(trim_e, 0)}

.control
save v(codev) v(valid) v(busy) v(vinj)
tran 2n 20.5u 0 2n
meas tran code_inj find v(codev) when v(valid)=0.6 fall=1
meas tran code_ext find v(codev) when v(valid)=0.6 fall=2
let testmode_error_lsb = abs(code_inj - code_ext)
meas tran busy_end when v(busy)=0.6 fall=2
let busy_end_us = busy_end*1e6
meas tran vinj_min min v(vinj) from=9u to=11u
let vinj_sag_mv = (0.24 - vinj_min)*1000
echo "code_inj = $&code_inj"
echo "code_ext = $&code_ext"
echo "testmode_error_lsb = $&testmode_error_lsb"
echo "vinj_sag_mv = $&vinj_sag_mv"
echo "busy_end_us = $&busy_end_us"
.endc
.end
