Pileup: 3.6 fC alone, then 240 fC and 3.6 fC 10 us later, without the clock
.include $ROOT/benches/analog_fixture.inc

* The controller's outputs are replayed from power-up, as in
* benches/convert.sp. After the 240 fC hit, RUN
* stops at its nominal count, then RST (30 ns), CLAMP (1.6 us) and TRACK
* follow 20 ns later as the controller issues them; the 3.6 fC hit comes
* 10 us after the large one. The run "alone" converts 3.6 fC with nothing
* before it.
.param pol=0 late=1 qs=3.6f ql=240f t_rel=5.6u t_open=6.1u t_hit={t_open + 3u} t_run={t_hit + 1.005u}
.param t_stop={t_run + (8 + 240 + count_lag + 3)*10n} t_clr={t_stop + 20n}
.param t_late={t_hit + 10u} t_run2={t_late + 1.005u}

* hit currents: the large one only in the run with a late hit
IHIT STRIP 0 PWL(0 0 {t_hit} 0 {t_hit+1n} {(1 - 2*pol)*(late*ql + (1 - late)*qs)/20n}
+ {t_hit+20n} {(1 - 2*pol)*(late*ql + (1 - late)*qs)/20n} {t_hit+21n} 0
+ {t_late} 0 {t_late+1n} {late*(1 - 2*pol)*qs/20n} {t_late+20n} {late*(1 - 2*pol)*qs/20n} {t_late+21n} 0)

VTRK TRACKA 0 PWL(0 {vdd} {t_run} {vdd} {t_run+80p} 0 {t_clr} 0 {t_clr+80p} {vdd} {t_run2} {vdd} {t_run2+80p} 0)
VRUN RUNA 0 PWL(0 0 {t_run} 0 {t_run+80p} {vdd} {t_stop} {vdd} {t_stop+80p} 0 {t_run2} 0 {t_run2+80p} {vdd})
VRST RSTA 0 PWL(0 {vdd} {t_rel} {vdd} {t_rel+80p} 0 {t_clr} 0 {t_clr+80p} {vdd} {t_clr+30n} {vdd} {t_clr+30.08n} 0)
VCLP CLAMPA 0 PWL(0 {vdd} {t_open} {vdd} {t_open+80p} 0 {t_clr} 0 {t_clr+80p} {vdd} {t_clr+1.6u} {vdd} {t_clr+1.60008u} 0)
VINJA INJA 0 0
VPRE PRECHA 0 PWL(0 {vdd} {t_open} {vdd} {t_open+80p} 0)
VPLQ POLQA 0 {pol*vdd}
VTQ4 TQA4 0 {vdd*bit(pol*trim_h + (1 - pol)*trim_e, 4)}
VTQ3 TQA3 0 {vdd*bit(pol*trim_h + (1 - pol)*trim_e, 3)}
VTQ2 TQA2 0 {vdd*bit(pol*trim_h + (1 - pol)*trim_e, 2)}
VTQ1 TQA1 0 {vdd*bit(pol*trim_h + (1 - pol)*trim_e, 1)}
VTQ0 TQA0 0 {vdd*bit(pol*trim_h + (1 - pol)*trim_e, 0)}

.csparam vdd_level={vdd}
.csparam t_run_level={t_run}
.csparam t_run2_level={t_run2}
.csparam t_clr_level={t_clr}

.control
save v(cmpb) v(xshp.x) v(shout)
set wr_singlescale
let threshold = vdd_level/2
let t0 = t_run_level
let t2 = t_run2_level
let t_pre = t_clr_level + 1.6u - 10n
let t_alone = t0 + 1.6u
let t_end = t2 + 1.6u

foreach pol 0 1
  if $pol = 0
    set side = elec
  else
    set side = hole
  end

  * 3.6 fC alone
  alterparam pol = $pol
  alterparam late = 0
  reset
  tran 2n $&t_alone 0 5n
  wrdata cmp_{$side}_alone.txt v(cmpb)
  echo "conversion {$side}_alone: t0 = $&t0 polarity = $pol threshold = $&threshold file = cmp_{$side}_alone.txt"
  destroy all

  * 240 fC, then 3.6 fC 10 us later
  alterparam late = 1
  reset
  tran 2n $&t_end 0 5n
  wrdata cmp_{$side}_biglate.txt v(cmpb)
  echo "conversion {$side}_big: t0 = $&t0 polarity = $pol threshold = $&threshold file = cmp_{$side}_biglate.txt"
  echo "conversion {$side}_late: t0 = $&t2 polarity = $pol threshold = $&threshold file = cmp_{$side}_biglate.txt"

  * Cd's node against the amplifier output, 10 ns before the clamp opens
  let cd_left = v(xshp.x) - v(shout)
  meas tran cd_{$side}_v find cd_left at=$&t_pre
  let cd_mv = cd_{$side}_v*1000
  echo "cd_before_release_{$side}_mv = $&cd_mv"
  destroy all
end
.endc
.end
