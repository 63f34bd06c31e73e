Conversion: 48 fC of each polarity without the clock
.include $ROOT/benches/analog_fixture.inc

* The controller's outputs are replayed from power-up: the long reset that
* follows RST_N (RST until 5.6 us, CLAMP and PRECH until 6.1 us), the hit 3 us
* after that as after the controller's wait, and TRACK falling and RUN rising
* 100 clocks after the hit (synchroniser and nhold = 98). tools/clockless.py
* counts the comparator's trip as the controller does.
.param pol=0 qin=48f t_rel=5.6u t_open=6.1u t_hit={t_open + 3u} t_run={t_hit + 1.005u}

IHIT STRIP 0 PULSE(0 {(1 - 2*pol)*qin/20n} {t_hit} 1n 1n 19n 1)
VTRK TRACKA 0 PWL(0 {vdd} {t_run} {vdd} {t_run+80p} 0)
VRUN RUNA 0 PWL(0 0 {t_run} 0 {t_run+80p} {vdd})
VRST RSTA 0 PWL(0 {vdd} {t_rel} {vdd} {t_rel+80p} 0)
VCLP CLAMPA 0 PWL(0 {vdd} {t_open} {vdd} {t_open+80p} 0)
VINJA INJA 0 0
VPRE PRECHA 0 PWL(0 {vdd} {t_open} {vdd} {t_open+80p} 0)
VPLQ POLQA 0 {pol*vdd}
VTQ4 TQA4 0 {vdd*bit(pol*trim_h + (1 - pol)*trim_e, 4)}
VTQ3 TQA3 0 {vdd*bit(pol*trim_h + (1 - pol)*trim_e, 3)}
VTQ2 TQA2 0 {vdd*bit(pol*trim_h + (1 - pol)*trim_e, 2)}
VTQ1 TQA1 0 {vdd*bit(pol*trim_h + (1 - pol)*trim_e, 1)}
VTQ0 TQA0 0 {vdd*bit(pol*trim_h + (1 - pol)*trim_e, 0)}

.csparam vdd_level={vdd}
.csparam charge_fc={qin*1e15}
.csparam t_run_level={t_run}

.control
save v(cmpb) v(hold) v(vbl)
set wr_singlescale
let threshold = vdd_level/2
let t0 = t_run_level
let t_stop = t0 + (charge_fc + 8 + 60)*10n
echo "charge_fc = $&charge_fc"

foreach pol 0 1
  if $pol = 0
    set side = elec
  else
    set side = hole
    alterparam pol = 1
    reset
  end
  tran 2n $&t_stop 0 5n
  meas tran hold_{$side}_v find v(hold) at=$&t0
  meas tran vbl_{$side}_v find v(vbl) at=$&t0
  let swing_mv = abs(hold_{$side}_v - vbl_{$side}_v)*1000
  echo "hold_swing_{$side}_mv = $&swing_mv"
  wrdata cmp_{$side}.txt v(cmpb)
  echo "conversion {$side}: t0 = $&t0 polarity = $pol threshold = $&threshold file = cmp_{$side}.txt"
  destroy all
end
.endc
.end
