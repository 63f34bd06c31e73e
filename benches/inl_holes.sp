INL with holes: five hits in one transient
.include $ROOT/benches/channel_fixture.inc

* Each later hit comes 0.3 us after busy is expected to fall (565 clocks plus the
* nominal code 8 + Q), as in the electron transfer bench (tools/transfer.py).
.param t1=9.4u t2=15.466u t3=21.616u t4=28.126u t5=35.356u

* POL is high from the start, so the power-up long reset sets the hole levels.
IHIT1 0 STRIP PULSE(0 {3.6f/20n} {t1} 1n 1n 19n 1)
IHIT2 0 STRIP PULSE(0 {12f/20n} {t2} 1n 1n 19n 1)
IHIT3 0 STRIP PULSE(0 {48f/20n} {t3} 1n 1n 19n 1)
IHIT4 0 STRIP PULSE(0 {120f/20n} {t4} 1n 1n 19n 1)
IHIT5 0 STRIP PULSE(0 {240f/20n} {t5} 1n 1n 19n 1)
VVINJ VINJS 0 0.24
VTRIG TRIGS 0 PWL(0 0 {t1} 0 {t1+0.1n} {vddd} {t1+50n} {vddd} {t1+50.1n} 0
+ {t2} 0 {t2+0.1n} {vddd} {t2+50n} {vddd} {t2+50.1n} 0
+ {t3} 0 {t3+0.1n} {vddd} {t3+50n} {vddd} {t3+50.1n} 0
+ {t4} 0 {t4+0.1n} {vddd} {t4+50n} {vddd} {t4+50.1n} 0
+ {t5} 0 {t5+0.1n} {vddd} {t5+50n} {vddd} {t5+50.1n} 0)
VPOL POLS 0 {vddd}
VTESTS TESTS 0 0

* trim code 13 for holes
VTR4 TR4S 0 0
VTR3 TR3S 0 {vddd}
VTR2 TR2S 0 {vddd}
VTR1 TR1S 0 0
VTR0 TR0S 0 {vddd}

.control
save v(codev) v(valid) v(busy) v(pile)
tran 2n 39.1760u 0 2n

* codes as each valid strobe ends, while the code register holds
let k = 1
repeat 5
  let code = -1
  meas tran c_$&k find v(codev) when v(valid)=0.6 fall=$&k
  let code = c_$&k
  echo "code_$&k = $&code"
  let k = k + 1
end

* end of each busy period ahead of the next hit
let k = 1
repeat 5
  let fall = -1
  meas tran busy_$&k when v(busy)=0.6 fall=$&k
  let fall = busy_$&k
  echo "busy_fall_$&k = $&fall"
  let k = k + 1
end
meas tran pile_max max v(pile)
echo "pile_max_v = $&pile_max"
.endc

.end
