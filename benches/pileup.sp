Pileup: 3.6 fC alone, then 240 fC and 3.6 fC 10 us later, both polarities
.include $ROOT/benches/channel_fixture.inc

* electrons first; the polarity change lands inside the third conversion, so its reset is the long one
.param qs=3.6f ql=240f
.param te1=9.2u te2=15.5u te3=25.5u t_pol=25.9u th1=34.1u th2=40.4u th3=50.4u

IHITE STRIP 0 PWL(0 0 {te1} 0 {te1+1n} {qs/20n} {te1+20n} {qs/20n} {te1+21n} 0
+ {te2} 0 {te2+1n} {ql/20n} {te2+20n} {ql/20n} {te2+21n} 0
+ {te3} 0 {te3+1n} {qs/20n} {te3+20n} {qs/20n} {te3+21n} 0)
IHITH 0 STRIP PWL(0 0 {th1} 0 {th1+1n} {qs/20n} {th1+20n} {qs/20n} {th1+21n} 0
+ {th2} 0 {th2+1n} {ql/20n} {th2+20n} {ql/20n} {th2+21n} 0
+ {th3} 0 {th3+1n} {qs/20n} {th3+20n} {qs/20n} {th3+21n} 0)
VVINJ VINJS 0 0.24
VTESTS TESTS 0 0
VTRIG TRIGS 0 PWL(0 0
+ {te1} 0 {te1+0.1n} {vddd} {te1+50n} {vddd} {te1+50.1n} 0
+ {te2} 0 {te2+0.1n} {vddd} {te2+50n} {vddd} {te2+50.1n} 0
+ {te3} 0 {te3+0.1n} {vddd} {te3+50n} {vddd} {te3+50.1n} 0
+ {th1} 0 {th1+0.1n} {vddd} {th1+50n} {vddd} {th1+50.1n} 0
+ {th2} 0 {th2+0.1n} {vddd} {th2+50n} {vddd} {th2+50.1n} 0
+ {th3} 0 {th3+0.1n} {vddd} {th3+50n} {vddd} {th3+50.1n} 0)
VPOL POLS 0 PWL(0 0 {t_pol} 0 {t_pol+0.1n} {vddd})
VTR4 TR4S 0 PWL(0 {vddd*bit(trim_e, 4)} {t_pol} {vddd*bit(trim_e, 4)} {t_pol+0.1n} {vddd*bit(trim_h, 4)})
VTR3 TR3S 0 PWL(0 {vddd*bit(trim_e, 3)} {t_pol} {vddd*bit(trim_e, 3)} {t_pol+0.1n} {vddd*bit(trim_h, 3)})
VTR2 TR2S 0 PWL(0 {vddd*bit(trim_e, 2)} {t_pol} {vddd*bit(trim_e, 2)} {t_pol+0.1n} {vddd*bit(trim_h, 2)})
VTR1 TR1S 0 PWL(0 {vddd*bit(trim_e, 1)} {t_pol} {vddd*bit(trim_e, 1)} {t_pol+0.1n} {vddd*bit(trim_h, 1)})
VTR0 TR0S 0 PWL(0 {vddd*bit(trim_e, 0)} {t_pol} {vddd*bit(trim_e, 0)} {t_pol+0.1n} {vddd*bit(trim_h, 0)})

.control
save v(codev) v(valid) v(xch.clamp) v(xch.xshp.x) v(xch.shout)
tran 2n 52.1u 0 2n

* codes: isolated, large, late small; electrons then holes
meas tran e_iso find v(codev) when v(valid)=0.6 fall=1
meas tran e_big find v(codev) when v(valid)=0.6 fall=2
meas tran e_late find v(codev) when v(valid)=0.6 fall=3
meas tran h_iso find v(codev) when v(valid)=0.6 fall=4
meas tran h_big find v(codev) when v(valid)=0.6 fall=5
meas tran h_late find v(codev) when v(valid)=0.6 fall=6
let pileup_error_lsb = max(abs(e_late - e_iso), abs(h_late - h_iso))

* voltage left on Cd, node X against the amplifier output, 10 ns before each clamp after a 240 fC hit opens
let cd_left = v(xch.xshp.x) - v(xch.shout)
meas tran rel_e when v(xch.clamp)=0.6 fall=3
meas tran rel_h when v(xch.clamp)=0.6 fall=6
let pre_e = rel_e - 10n
let pre_h = rel_h - 10n
meas tran cd_left_e find cd_left at=$&pre_e
meas tran cd_left_h find cd_left at=$&pre_h
let cd_left_e_mv = cd_left_e*1000
let cd_left_h_mv = cd_left_h*1000

echo "code_iso_e = $&e_iso"
echo "code_big_e = $&e_big"
echo "code_late_e = $&e_late"
echo "code_iso_h = $&h_iso"
echo "code_big_h = $&h_big"
echo "code_late_h = $&h_late"
echo "pileup_error_lsb = $&pileup_error_lsb"
echo "cd_left_e_mv = $&cd_left_e_mv"
echo "cd_left_h_mv = $&cd_left_h_mv"
.endc
.end
