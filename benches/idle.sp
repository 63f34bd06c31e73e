Idle: the analog chain after the long reset, without a hit
.include $ROOT/benches/analog_fixture.inc

* The controller's outputs are replayed from power-up, as in
* benches/convert.sp, and the chain then idles. The largest step is 0.5 ns,
* because steps of 5 ns damp a tone of tens of MHz until it no longer shows.
* tools/idle.py takes what lies above 20 MHz at CSAOUT and SHOUT from
* 1 us after the clamp opens.
.param pol=0 t_rel=5.6u t_open=6.1u t_from={t_open + 1u} t_end={t_open + 3u}

VTRK TRACKA 0 {vdd}
VRUN RUNA 0 0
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

.csparam t_from_level={t_from}
.csparam t_end_level={t_end}

.control
save v(csaout) v(shout)
set wr_singlescale
let t_from = t_from_level
let t_end = t_end_level

foreach pol 0 1
  if $pol = 0
    set side = elec
  else
    set side = hole
    alterparam pol = 1
    reset
  end
  tran 0.5n $&t_end 0 0.5n
  wrdata idle_{$side}.txt v(csaout) v(shout)
  echo "idle {$side}: from = $&t_from file = idle_{$side}.txt"
  destroy all
end
.endc
.end
