Power: one 48 fC hit in a 10 us window, analog blocks and interface cells
.include $ROOT/benches/channel_fixture.inc

* one hit every 10 us is the rate of 1e5 hits/s
.param qin=48f t_hit=9.3u t0=9.2u t1=19.2u

VVINJ VINJS 0 0.24
IHITE STRIP 0 PULSE(0 {qin/20n} {t_hit} 1n 1n 19n 1)
VTESTS TESTS 0 0
VTRIG TRIGS 0 PWL(0 0 {t_hit} 0 {t_hit+0.1n} {vddd} {t_hit+50n} {vddd} {t_hit+50.1n} 0)
VPOL POLS 0 0
VTR4 TR4S 0 {vddd*bit(trim_e, 4)}
VTR3 TR3S 0 {vddd*bit(trim_e, 3)}
VTR2 TR2S 0 {vddd*bit(trim_e, 2)}
VTR1 TR1S 0 {vddd*bit(trim_e, 1)}
VTR0 TR0S 0 {vddd*bit(trim_e, 0)}

.control
save v(codev) v(valid) i(vdd) i(vddd) v(vdd) v(vddd)
tran 2n 19.2u 0 2n
let p_analog = -v(vdd)*i(vdd)
let p_logic_cells = -v(vddd)*i(vddd)
meas tran e_analog integ p_analog from=9.2u to=19.2u
meas tran e_cells integ p_logic_cells from=9.2u to=19.2u
meas tran code find v(codev) when v(valid)=0.6 fall=1
let power_analog_mw = e_analog/10u*1000
let power_interface_mw = e_cells/10u*1000
echo "code = $&code"
echo "power_analog_mw = $&power_analog_mw"
echo "power_interface_mw = $&power_interface_mw"
echo "note: the controller runs in d_cosim here, so its own power is not in these figures"
.endc
.end
