CSA core: amplifying loop gain by double injection between OUT and FB
.include $ROOT/circuits/csa.spice
.include $ROOT/circuits/csabias.spice
.include $ROOT/circuits/bias.spice

* supplies and bench references
VDD VDD 0 {vdd}
IIBIAS VDD IBIAS 10u
RIBIAS VDD IBIAS 1G
VVST VST 0 {vdd*4/12}
VVINJ VINJ 0 0.24

* strip: 10 pF with 10 ohm
RSTRIP IN STRIP 10
CSTRIP STRIP 0 10p

* controls while amplifying
VRST RST 0 0
VRSTB RSTB 0 {vdd}
VINJ INJ 0 0
VINJB INJB 0 {vdd}
VPRECH PRECH 0 0
VPRECHB PRECHB 0 {vdd}

* core with its loop opened between OUT and FB
XCSA IN OUT FB VST RST RSTB INJ INJB VINJ PFOLD PCAS NCAS NICAS NSINK VDD 0 csa
XCSB IB_CSA PFOLD PCAS NCAS NICAS NSINK PRECH PRECHB VDD 0 csabias
XBIA IBIAS IB_CSA IB_SHP IB_CMP IB_DAC VDD 0 bias
VP FB OUT DC 0 AC 0
IP 0 FB DC 0 AC 0

* loads estimated for the rest of the channel
* shaper buffer gates and the wire to them on OUT, the other blocks' bias inputs as 0.4 V diodes
CLOAD OUT 0 0.15p
VSHP IB_SHP 0 0.4
VCMP IB_CMP 0 0.4
VDAC IB_DAC 0 0.4

* Set the operating point with 1 Mohm from FB to IN, offset so that OUT
* sits at VST as after a reset. 1 Mohm rather than more, because the
* leakage of S1 at ff_hot would otherwise pull OUT away from VST. Above
* 1 uHz the branch is a plain feedback resistor, with its corner near
* 200 kHz against Cf, far below the loop's crossover.
BOFS OFSR 0 V=v(vst)-v(in)
ROFS OFSR OFS 1G noisy=0
COFS OFS 0 1
BSRV SRV 0 V=v(fb)-v(ofs)
RSRV SRV IN 1Meg

.control
define loopgain(va, vb, i2) ((-va/vb) - (1 - i2)*(1 - va/vb))/(1 + (1 - i2)*(1 - va/vb))
let vddv = @vdd[dc]
set wr_singlescale

* run both reset levels: electrons at 4/12 and holes at 7/12 of VDD
foreach level 4 7
  let vst = vddv*$level/12
  alter vvst dc = vst
  op
  let vout = v(out)
  echo "out_start_{$level}_v = $&vout"

  * inject a voltage, then a current
  alter vp acmag = 1
  ac dec 20 1 1g
  set pv = $curplot
  alter vp acmag = 0
  alter ip acmag = 1
  ac dec 20 1 1g
  alter ip acmag = 0

  * hand the loop gain to tools/loop_margin.py
  let t = loopgain({$pv}.v(out), {$pv}.v(fb), i(vp))
  let mag = abs(t)
  let ph = 180/pi*cph(t)
  let t0 = db(mag[0])
  echo "gain_1hz_{$level}_db = $&t0"
  wrdata loop_level{$level}.txt mag ph
  echo "loop level{$level} group pm_deg: file = loop_level{$level}.txt"
end
.endc
.end
