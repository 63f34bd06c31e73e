Stability: CSA and shaper loop gains by double injection
.include $ROOT/circuits/csa.spice
.include $ROOT/circuits/csabias.spice
.include $ROOT/circuits/shaper.spice
.include $ROOT/circuits/hold.spice
.include $ROOT/circuits/rundown.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/circuits/trimdac.spice
.include $ROOT/circuits/refs.spice
.include $ROOT/circuits/bias.spice

* supplies and bench references
VDD VDD 0 {vdd}
IIBIAS VDD IBIAS 10u
RIBIAS VDD IBIAS 1G
IIRUN VDD IRUN 5u
RIRUN VDD IRUN 1G
VVINJ VINJS 0 0.24
RVINJ VINJS VINJ 1k

* strip: 10 pF with 10 ohm
RSTRIP IN STRIP 10
CSTRIP STRIP 0 10p

* controls, set per mode in the control block
VRST RST 0 0
VRSTB RSTB 0 {vdd}
VCLAMP CLAMP 0 0
VCLAMPB CLAMPB 0 {vdd}
VPOLQ POLQ 0 0
VPOLQB POLQB 0 {vdd}
VINJ INJ 0 0
VINJB INJB 0 {vdd}
VPRECH PRECH 0 0
VPRECHB PRECHB 0 {vdd}
VTRACK TRACK 0 {vdd}
VTRACKB TRACKB 0 0
VRUN RUN 0 0
VTQ4 TQ4 0 {vdd}
VTQ3 TQ3 0 0
VTQ2 TQ2 0 0
VTQ1 TQ1 0 {vdd}
VTQ0 TQ0 0 {vdd}

* analog chain as in the channel, CSA loop opened between OUT and FB
XCSA IN CSAOUT FB VST RST RSTB INJ INJB VINJ PFOLD PCAS NCAS NICAS NSINK VDD 0 csa
XCSB IB_CSA PFOLD PCAS NCAS NICAS NSINK PRECH PRECHB VDD 0 csabias
VP FB CSAOUT DC 0 AC 0
IP 0 FB DC 0 AC 0
XSHP CSAOUT SHOUT VBL CLAMP CLAMPB POLQ POLQB IB_SHP VDD 0 shaper
XHLD SHOUT HOLD TRACK TRACKB VDD 0 hold
XRUN HOLD IRUN RUN POLQ POLQB PRECH PRECHB VDD 0 rundown
XCMP HOLD VBL CMP TRIMP TRIMN POLQ POLQB IB_CMP VDD 0 comparator
XDAC TQ0 TQ1 TQ2 TQ3 TQ4 TRIMP TRIMN IB_DAC VDD 0 trimdac
XREF VST VBL VINJ POLQ POLQB PRECH PRECHB VDD 0 refs
XBIA IBIAS IB_CSA IB_SHP IB_CMP IB_DAC VDD 0 bias
CLCMP CMP 0 5f

* wire load estimate, as in the channel
Cw_IN IN 0 0.3p
Cw_CSAOUT CSAOUT 0 0.1p
Cw_SHOUT SHOUT 0 0.1p
Cw_HOLD HOLD 0 0.2p
Cw_VBL VBL 0 0.3p

* Set the amplifying operating point with 10 Mohm from FB to IN, offset so
* that OUT sits at VST as after a reset. The offset is the DC difference
* VST - V(IN) through a 1e9 s low-pass, so above 1 uHz the branch is a
* plain 10 Mohm feedback resistor, with a corner near 20 kHz against the
* feedback capacitor. The array's gate leakage (up to 0.5 nA at ff_hot)
* then moves OUT by under 5 mV.
BOFS OFSR 0 V=v(vst)-v(in)
ROFS OFSR OFS 1G noisy=0
COFS OFS 0 1
BSRV SRV 0 V=v(fb)-v(ofs)
RSRV SRV IN 10Meg

.control
set wr_singlescale
* Tian's formula from the voltage run (va, vb) and the current run (i2)
define loopgain(va, vb, i2) ((-va/vb) - (1 - i2)*(1 - va/vb))/(1 + (1 - i2)*(1 - va/vb))
let vddv = @vdd[dc]

foreach pol 0 1
  * set polarity levels and trim code (19 electrons, 13 holes)
  if $pol = 0
    set pn = e
    alter vpolq dc = 0
    let vpb = vddv
    alter vpolqb dc = vpb
    let vt = vddv
    alter vtq4 dc = vt
    alter vtq3 dc = 0
    alter vtq2 dc = 0
    alter vtq1 dc = vt
    alter vtq0 dc = vt
  else
    set pn = h
    alter vpolq dc = vddv
    alter vpolqb dc = 0
    let vt = vddv
    alter vtq4 dc = 0
    alter vtq3 dc = vt
    alter vtq2 dc = vt
    alter vtq1 dc = 0
    alter vtq0 dc = vt
  end

  * modes: amplifying, reset with the clamp, clamp alone as after the reset
  foreach mode 0 1 2
    if $mode = 0
      alter vrst dc = 0
      alter vrstb dc = vddv
      alter vclamp dc = 0
      alter vclampb dc = vddv
      set loops = ( 1 2 3 )
      set sfx = ""
    end
    if $mode = 1
      alter vrst dc = vddv
      alter vrstb dc = 0
      alter vclamp dc = vddv
      alter vclampb dc = 0
      set loops = ( 1 2 3 )
      set sfx = "_reset"
    end
    if $mode = 2
      alter vrst dc = 0
      alter vrstb dc = vddv
      set loops = ( 2 3 )
      set sfx = ""
    end

    * inject at the CSA probe
    if $mode < 2
      alter vp acmag = 1
      ac dec 20 1 1g
      set pcv = $curplot
      alter vp acmag = 0
      alter ip acmag = 1
      ac dec 20 1 1g
      set pci = $curplot
      alter ip acmag = 0
    end

    * inject at the shaper probes
    alter @v.xshp.vlpb_buf[acmag] = 1
    ac dec 20 1 1g
    set pbv = $curplot
    alter @v.xshp.vlpb_buf[acmag] = 0
    alter @i.xshp.ilpb_buf[acmag] = 1
    ac dec 20 1 1g
    set pbi = $curplot
    alter @i.xshp.ilpb_buf[acmag] = 0
    alter @v.xshp.vlpb_ota[acmag] = 1
    ac dec 20 1 1g
    set pov = $curplot
    alter @v.xshp.vlpb_ota[acmag] = 0
    alter @i.xshp.ilpb_ota[acmag] = 1
    ac dec 20 1 1g
    set poi = $curplot
    alter @i.xshp.ilpb_ota[acmag] = 0

    * report the CSA gain from IN to OUT at 1 Hz, and its start level
    if $mode = 0
      op
      let vout = v(csaout)
      echo "csa_start_{$pn}_v = $&vout"
      setplot $pcv
      let a0 = db(abs(v(csaout)[0]/v(in)[0]))
      echo "csa_dc_gain_{$pn}_db = $&a0"
    end

    * hand each loop gain to tools/loop_margin.py
    foreach loop $loops
      if $loop = 1
        setplot $pci
        let t = loopgain({$pcv}.v(csaout), {$pcv}.v(fb), i(vp))
        set tag = csa{$sfx}
        set group = csa{$sfx}_pm_deg
      end
      if $loop = 2
        setplot $pbi
        let t = loopgain({$pbv}.v(xshp.bufo), {$pbv}.v(xshp.bfb), i(v.xshp.vlpb_buf))
        set tag = shaper_buf
        set group = shaper_pm_deg
        if $mode = 1
          set tag = shaper_clamp_reset_buf
        end
        if $mode = 2
          set tag = shaper_clamp_buf
        end
      end
      if $loop = 3
        setplot $poi
        let t = loopgain({$pov}.v(xshp.oao), {$pov}.v(shout), i(v.xshp.vlpb_ota))
        set tag = shaper_ota
        set group = shaper_pm_deg
        if $mode = 1
          set tag = shaper_clamp_reset_ota
        end
        if $mode = 2
          set tag = shaper_clamp_ota
        end
      end
      let mag = abs(t)
      let ph = 180/pi*cph(t)
      let t0 = db(mag[0])
      echo "{$tag}_gain_1hz_{$pn}_db = $&t0"
      wrdata loop_{$tag}_{$pn}.txt mag ph
      echo "loop {$tag}_{$pn} group {$group}: file = loop_{$tag}_{$pn}.txt"
    end
  end
end

.endc
.end
