Test mode: 48 fC injected against 48 fC external, electrons, without the clock
.include $ROOT/benches/analog_fixture.inc

* The controller's outputs are replayed from power-up, as in
* benches/convert.sp. In the run "injected" the
* plate of Cinj rests at VINJ (INJ high) and steps to VSS 30 ns after the
* trigger, when the controller accepts it. In the run "external" INJ stays
* low and 48 fC arrives at the strip.
.param injected=1 qin=48f t_rel=5.6u t_open=6.1u t_hit={t_open + 3u} t_step={t_hit + 30n} t_run={t_hit + 1.005u}

IHIT STRIP 0 PULSE(0 {(1 - injected)*qin/20n} {t_hit} 1n 1n 19n 1)
VINJA INJA 0 PWL(0 {injected*vdd} {t_step} {injected*vdd} {t_step+80p} 0)
VTRK TRACKA 0 PWL(0 {vdd} {t_run} {vdd} {t_run+80p} 0)
VRUN RUNA 0 PWL(0 0 {t_run} 0 {t_run+80p} {vdd})
VRST RSTA 0 PWL(0 {vdd} {t_rel} {vdd} {t_rel+80p} 0)
VCLP CLAMPA 0 PWL(0 {vdd} {t_open} {vdd} {t_open+80p} 0)
VPRE PRECHA 0 PWL(0 {vdd} {t_open} {vdd} {t_open+80p} 0)
VPLQ POLQA 0 0
VTQ4 TQA4 0 {vdd*bit(trim_e, 4)}
VTQ3 TQA3 0 {vdd*bit(trim_e, 3)}
VTQ2 TQA2 0 {vdd*bit(trim_e, 2)}
VTQ1 TQA1 0 {vdd*bit(trim_e, 1)}
VTQ0 TQA0 0 {vdd*bit(trim_e, 0)}

.csparam vdd_level={vdd}
.csparam t_run_level={t_run}

.control
save v(cmpb) v(vinj)
set wr_singlescale
let threshold = vdd_level/2
let t0 = t_run_level
let t_stop = t0 + 1.6u

foreach injected 1 0
  if $injected = 1
    set run = injected
  else
    set run = external
    alterparam injected = 0
    reset
  end
  tran 2n $&t_stop 0 5n
  wrdata cmp_{$run}.txt v(cmpb)
  echo "conversion {$run}: t0 = $&t0 polarity = 0 threshold = $&threshold file = cmp_{$run}.txt"
  if $injected = 1
    meas tran vinj_min min v(vinj) from=8u to=$&t0
    let vinj_sag_mv = (0.24 - vinj_min)*1000
    echo "vinj_sag_mv = $&vinj_sag_mv"
  end
  destroy all
end
.endc
.end
