ENC: equivalent noise charge estimate from .noise
.include $ROOT/circuits/csa.spice
.include $ROOT/circuits/csabias.spice
.include $ROOT/circuits/shaper.spice
.include $ROOT/circuits/hold.spice
.include $ROOT/circuits/rundown.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/circuits/trimdac.spice
.include $ROOT/circuits/refs.spice
.include $ROOT/circuits/bias.spice

* The channel is clocked, so .noise cannot see a whole conversion. This deck
* writes the pieces: the track-mode noise at the hold with its per-device
* breakdown, the voltage across Cd in the clamped and the shaping states, the
* comparator's output noise and gain at its trip point, and the rundown
* current's noise. tools/enc.py refers each to the input and adds them.

.param qe=1.602177e-19 kb=1.380649e-23 t0=300.15 ileak=100p

* supplies
VDD VDD 0 {vdd}
VVINJ VINJS 0 0.24
RVINJ VINJS VINJ 1k

* bench references: current sources with 1 Gohm in parallel
IIBIAS VDD IBIAS 10u
RIBIAS VDD IBIAS 1G
IIRUN VDD IRUN 5u
RIRUN VDD IRUN 1G

* Give each reference its shot noise 2qI. A resistor of 2kT/(qI) whose far
* end follows the pin through a noiseless source carries no DC current and
* adds no load, only its noise current 4kT/R. The control block sizes it for
* the run's temperature.
RNIBIAS IBIAS NIBIAS 1Meg
BNIBIAS NIBIAS 0 V=v(ibias)
RNIRUN IRUN NIRUN 1Meg
BNIRUN NIRUN 0 V=v(irun)

* strip: 10 pF with 10 ohm, 4 fC hit over 20 ns of either sign
RSTRIP IN STRIP 10
CSTRIP STRIP 0 10p
IHITE STRIP 0 DC 0 AC 1 PULSE(0 0.2u 1u 1n 1n 19n 1)
IHITH 0 STRIP DC 0 PULSE(0 0 1u 1n 1n 19n 1)

* Model the leakage's shot noise 2qI as the thermal noise of 2kT/(qI).
* Current sources are silent in .noise, and ngspice turns a resistor with
* temper in its value into a noiseless behavioural one, so the control
* block sets the value from the run's temperature. The far end follows
* STRIP 2kT/q lower, which sets the 100 pA and keeps the resistor off the
* node's impedance.
RLEAK STRIP LEAKN {2*kb*t0/(qe*ileak)}
BLEAK LEAKN 0 V=v(strip)-2*kb*(temper+273.15)/qe
BTEMP TEMPC 0 V=temper

* controls, set per polarity and mode in the control block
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

* mid-scale trim code; the noise does not depend on it
VTQ4 TQ4 0 {vdd}
VTQ3 TQ3 0 0
VTQ2 TQ2 0 0
VTQ1 TQ1 0 0
VTQ0 TQ0 0 0

* analog chain as in the channel, comparator and rundown idle as loads
XCSA IN CSAOUT CSAOUT VST RST RSTB INJ INJB VINJ PFOLD PCAS NCAS NICAS NSINK VDD 0 csa
XCSB IB_CSA PFOLD PCAS NCAS NICAS NSINK PRECH PRECHB VDD 0 csabias
XSHP CSAOUT SHOUT VBL CLAMP CLAMPB POLQ POLQB IB_SHP VDD 0 shaper
XHLD SHOUT HOLD TRACK TRACKB VDD 0 hold
XRUN HOLD IRUN RUN POLQ POLQB PRECH PRECHB VDD 0 rundown
XCMP HOLD VBL CMP TRIMP TRIMN POLQ POLQB IB_CMP VDD 0 comparator
XDAC TQ0 TQ1 TQ2 TQ3 TQ4 TRIMP TRIMN IB_DAC VDD 0 trimdac
XREF VST VBL VINJ POLQ POLQB PRECH PRECHB VDD 0 refs
XBIA IBIAS IB_CSA IB_SHP IB_CMP IB_DAC VDD 0 bias
CLCMP CMP 0 5f

* probe for the hold capacitance, off in every other analysis
IHC 0 HOLD DC 0 AC 0

* wire load estimate, as in the channel
Cw_IN IN 0 0.3p
Cw_CSAOUT CSAOUT 0 0.1p
Cw_SHOUT SHOUT 0 0.1p
Cw_HOLD HOLD 0 0.2p
Cw_VBL VBL 0 0.3p

* The amplifying CSA has no DC path at its input. A 1 Tohm bench resistor
* from OUT to IN gives one; its noise current is 400 times below the
* leakage's. Its far end moves with a DC servo through a 1e9 s low-pass, so
* OUT starts within 0.1 mV of VST while the 100 pA flows, and above 1 uHz
* the branch is a plain 1 Tohm resistor.
BOFS OFSR 0 V=v(vst)-v(in)-1e6*(v(csaout)-v(vst))
ROFS OFSR OFS 1G noisy=0
COFS OFS 0 1
BSRV SRV 0 V=v(csaout)-v(ofs)
RSRV SRV IN 1T

* comparator alone, held at its trip point
* A servo through a 1e9 s low-pass moves INP until the integrating node
* sits at mid-supply; above 1 uHz the loop is open and VDN is the input.
XCN INPN CMN OUTN TPN TNN POLQ POLQB IBN VDD 0 comparator
XDN TQ0 TQ1 TQ2 TQ3 TQ4 TPN TNN IBDN VDD 0 trimdac
IIBN VDD IBN 10u
RIBN VDD IBN 1G
IIBDN VDD IBDN 10u
RIBDN VDD IBDN 1G
VCMN CMN 0 {7*vdd/12}
BERR ERR 0 V=v(xcn.x)-{vdd/2}
RERR ERR ERRF 1G noisy=0
CERR ERRF 0 1
BINP INPD 0 V=v(cmn)+v(errf)
VDN INPN INPD DC 0 AC 1
CLN OUTN 0 5f

* rundown alone, running into a level near the baseline
* Its output current crosses a noiseless 1 ohm, so the voltage there reads
* the current noise in A/rtHz.
XRN RNO IRN RNON POLQ POLQB PRECH PRECHB VDD 0 rundown
IIRN VDD IRN 5u
RIRN VDD IRN 1G
RNIRN IRN NIRN 1Meg
BNIRN NIRN 0 V=v(irn)
VRNON RNON 0 {vdd}
RRNS RNO RNL 1 noisy=0
VRNL RNL 0 DC {7*vdd/12} AC 0

.control
let vddv = @vdd[dc]
set vdds = "$&vddv"
let q = 1.602177e-19
let nhit = 4e-15/q
set nhits = "$&nhit"

* size the leakage resistor for this temperature
op
let rleak = 2*1.380649e-23*(v(tempc) + 273.15)/(q*100e-12)
alter rleak = rleak
let rleak_mohm = rleak/1e6
echo "rleak_mohm = $&rleak_mohm"

* size the references' shot-noise resistors
let kt2 = 2*1.380649e-23*(v(tempc) + 273.15)/q
let rshot = kt2/10e-6
alter rnibias = rshot
let rshot = kt2/5e-6
alter rnirun = rshot
alter rnirn = rshot

* hold capacitance, from the admittance of HOLD with the track switch open
alter vtrack dc = 0
alter vtrackb dc = $vdds
alter ihc acmag = 1
ac lin 1 1meg 1meg
let chold = 1/(2*pi*1e6*abs(v(hold)))
let hold_pf = chold*1e12
echo "hold_pf = $&hold_pf"
alter ihc acmag = 0
alter vtrack dc = $vdds
alter vtrackb dc = 0

set wr_singlescale
foreach pol 0 1
  * set polarity levels and hit sign
  if $pol = 0
    set pn = elec
    alter vpolq dc = 0
    alter vpolqb dc = $vdds
    let vcm = 7*$vdds/12
    alter @ihite[pulse] = [ 0 2e-7 1u 1n 1n 19n 1 ]
    alter @ihith[pulse] = [ 0 0 1u 1n 1n 19n 1 ]
  else
    set pn = hole
    alter vpolq dc = $vdds
    alter vpolqb dc = 0
    let vcm = $vdds/3
    alter @ihite[pulse] = [ 0 0 1u 1n 1n 19n 1 ]
    alter @ihith[pulse] = [ 0 2e-7 1u 1n 1n 19n 1 ]
  end
  alter vcmn dc = vcm
  alter vrnl dc = vcm

  * hold gain and pulse tail from a 4 fC hit, track mode
  * The tail is read 4 us after the hit, where the earliest hit accepted
  * after a clamp's release is sampled.
  tran 2n 5.5u 0 5n
  let dv = v(hold) - v(vbl)
  meas tran hold_base_{$pn}_v find dv at=0.95u
  meas tran hold_min_{$pn}_v min dv from=1u to=3.5u
  meas tran hold_max_{$pn}_v max dv from=1u to=3.5u
  meas tran hold_tail_{$pn}_v find dv at=5u
  meas tran csa_base_{$pn}_v find v(csaout) at=0.95u
  meas tran csa_step_{$pn}_v find v(csaout) at=1.3u
  let base = hold_base_{$pn}_v
  let peak = max(abs(hold_min_{$pn}_v - base), abs(hold_max_{$pn}_v - base))
  let vpe_uv = peak/$nhits*1e6
  let tail = abs(hold_tail_{$pn}_v - base)/peak
  echo "gain_{$pn}_uv_per_e = $&vpe_uv"
  echo "tail_{$pn} = $&tail"
  let shaper_gain = peak/abs(csa_step_{$pn}_v - csa_base_{$pn}_v)
  echo "shaper_gain_{$pn} = $&shaper_gain"

  * track-mode noise at the hold, 1 kHz to 100 MHz, with its breakdown
  noise v(hold, vbl) ihite dec 20 1k 100meg 1
  let vn_uv = onoise_total*1e6
  echo "vn_hold_{$pn}_uv = $&vn_uv"
  echo "breakdown {$pn} begin"
  print all
  echo "breakdown {$pn} end"

  * shaper output alone, for comparison with published figures
  noise v(shout, vbl) ihite dec 20 1k 100meg
  let vn_uv = onoise_total*1e6
  echo "vn_shout_{$pn}_uv = $&vn_uv"

  * voltage across Cd, shaping and clamped
  noise v(xshp.bufo, xshp.x) ihite dec 20 1k 100meg
  setplot previous
  wrdata cd_shape_{$pn}.txt onoise_spectrum
  alter vclamp dc = $vdds
  alter vclampb dc = 0
  noise v(xshp.bufo, xshp.x) ihite dec 20 1k 100meg
  setplot previous
  wrdata cd_clamp_{$pn}.txt onoise_spectrum
  alter vclamp dc = 0
  alter vclampb dc = $vdds

  * comparator output noise and gain at its trip point, 1 kHz to 1 GHz
  noise v(xcn.x) vdn dec 20 1k 1g
  setplot previous
  wrdata comparator_{$pn}.txt onoise_spectrum inoise_spectrum

  * rundown current noise, 1 kHz to 1 GHz
  noise v(rno, rnl) vrnl dec 20 1k 1g
  setplot previous
  wrdata rundown_{$pn}.txt onoise_spectrum
  op
  let irun_ua = (v(rno) - v(rnl))*1e6
  echo "rundown_{$pn}_ua = $&irun_ua"

  * comparator threshold against the baseline, which the rundown covers for zero charge
  let offset_mv = (v(inpn) - v(cmn))*1000
  echo "threshold_offset_{$pn}_mv = $&offset_mv"
end
echo "enc_e is formed by tools/enc.py, an estimate from .noise because the channel is clocked"
.endc
.end
