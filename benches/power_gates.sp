Power: one 48 fC hit in a 10 us window, controller at transistor level
.include $ROOT/benches/channel_gates_fixture.inc

* The long reset after power-up ends near 7.3 us. One hit every 10 us is the
* rate of 1e5 hits/s.
.param qin=48f t0=7.4u t1=17.4u t_hit=7.5u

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
save v(codev) v(valid) v(busy) i(vdd) i(vddd) v(vdd) v(vddd)
tran 2n 17.4u 0 5n

* energy of each supply over the window
* VDDD feeds the interface cells as well as the controller, so both are in
* the logic share.
let p_analog = -v(vdd)*i(vdd)
let p_logic = -v(vddd)*i(vddd)
meas tran e_analog integ p_analog from=7.4u to=17.4u
meas tran e_logic integ p_logic from=7.4u to=17.4u

* read the hit's code at VALID
meas tran busy_start find v(busy) at=7.4u
meas tran t_valid when v(valid)=0.6 fall=1
meas tran code find v(codev) when v(valid)=0.6 fall=1
echo "code = $&code"

* print power only for a window that starts idle and converts its hit
let power_analog_mw = e_analog/10u*1000
let power_logic_mw = e_logic/10u*1000
let power_mw = power_analog_mw + power_logic_mw
if busy_start < 0.6 and t_valid > 7.5u and t_valid < 17.4u and code >= 48 and code <= 64
  echo "power_mw = $&power_mw"
  echo "power_analog_mw = $&power_analog_mw"
  echo "power_logic_mw = $&power_logic_mw"
else
  echo "error: no valid conversion in the window (busy at start $&busy_start V, valid at $&t_valid s, code $&code)"
end
.endc
.end
