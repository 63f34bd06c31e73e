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

* The channel is clocked, so .noise cannot see the whole conversion. The
* figure adds, in quadrature, the track-mode noise at the hold, the
* comparator's input noise over its own bandwidth, the rundown's shot noise
* over the pedestal and the clamp noise left on the differentiator, each
* referred to the input with the hold's volts per electron from a transient.

.param qe=1.602177e-19 kb=1.380649e-23 t0=300.15 ileak=100p

* supplies and bench references
VDD VDD 0 {vdd}
IIBIAS VDD IBIAS 10u
RIBIAS VDD IBIAS 1G
IIRUN VDD IRUN 5u
RIRUN VDD IRUN 1G
VVINJ VINJS 0 0.24
RVINJ VINJS VINJ 1k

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
VTQ4 TQ4 0 {vdd}
VTQ3 TQ3 0 0
VTQ2 TQ2 0 0
VTQ1 TQ1 0 {vdd}
VTQ0 TQ0 0 {vdd}

* analog chain as in the channel, comparator and rundown idle as loads
XCSA IN CSAOUT CSAOUT VST RST RSTB INJ INJB VINJ PFOLD PCAS NCAS NICAS NSINK VDD 0 csa
XCSB IB_CSA PFOLD PCAS NCAS NICAS NSINK PRECH PRECHB VDD 0 csabias
XSHP CSAOUT SHOUT VBL CLAMP CLAMPB POLQ POLQB IB_SHP VDD 0 shaper
XHLD SHOUT HOLD TRACK TRACKB VDD 0 hold
XRUN HOLD IRUN RUN POLQ POLQB VDD 0 rundown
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

* rundown shot noise over the 8 LSB pedestal, 5 uA for 80 ns on 40 pF
let v_rundown = sqrt(2*q*5e-6*80e-9)/40e-12
set vruns = "$&v_rundown"
let vrun_uv = v_rundown*1e6
echo "vn_rundown_uv = $&vrun_uv"
* clamp weight for a hit 3 us after release, x = 3 us / 1 us
let wclamp = exp(1)*(1 + 3)*exp(-(1 + 3))
set wclamps = "$&wclamp"

set worst = 0
foreach pol 0 1
  * set polarity levels, hit sign and trim code (19 electrons, 13 holes)
  if $pol = 0
    set pn = elec
    alter vpolq dc = 0
    alter vpolqb dc = $vdds
    alter vtq4 dc = $vdds
    alter vtq3 dc = 0
    alter vtq2 dc = 0
    alter vtq1 dc = $vdds
    alter vtq0 dc = $vdds
    let vcm = 7*$vdds/12
    alter @ihite[pulse] = [ 0 2e-7 1u 1n 1n 19n 1 ]
    alter @ihith[pulse] = [ 0 0 1u 1n 1n 19n 1 ]
  else
    set pn = hole
    alter vpolq dc = $vdds
    alter vpolqb dc = 0
    alter vtq4 dc = 0
    alter vtq3 dc = $vdds
    alter vtq2 dc = $vdds
    alter vtq1 dc = 0
    alter vtq0 dc = $vdds
    let vcm = $vdds/3
    alter @ihite[pulse] = [ 0 0 1u 1n 1n 19n 1 ]
    alter @ihith[pulse] = [ 0 2e-7 1u 1n 1n 19n 1 ]
  end
  alter vcmn dc = vcm

  * hold gain from a 4 fC hit, track mode
  tran 2n 3.5u 0 5n
  let dv = v(hold) - v(vbl)
  meas tran hold_base_{$pn}_v find dv at=0.95u
  meas tran hold_min_{$pn}_v min dv from=1u to=3.5u
  meas tran hold_max_{$pn}_v max dv from=1u to=3.5u
  let base = hold_base_{$pn}_v
  let peak = max(abs(hold_min_{$pn}_v - base), abs(hold_max_{$pn}_v - base))
  let vpe = peak/$nhits
  let vpe_uv = vpe*1e6
  echo "gain_{$pn}_uv_per_e = $&vpe_uv"
  set vpes = "$&vpe"

  * track-mode noise at the hold, 1 kHz to 100 MHz
  noise v(hold, vbl) ihite dec 20 1k 100meg
  let vn = onoise_total
  let enc_track = vn/$vpes
  let vn_uv = vn*1e6
  echo "vn_hold_{$pn}_uv = $&vn_uv"
  echo "enc_track_{$pn}_e = $&enc_track"
  set enc1 = "$&enc_track"

  * shaper output alone, informational
  noise v(shout, vbl) ihite dec 20 1k 100meg
  let vn = onoise_total
  let enc_shout = vn/$vpes
  echo "enc_shaper_out_{$pn}_e = $&enc_shout"

  * noise left on Cd at the clamp's release, weighted for a hit 3 us later
  alter vclamp dc = $vdds
  alter vclampb dc = 0
  noise v(xshp.x, shout) ihite dec 20 1k 100meg
  let v0 = onoise_total
  let enc_clamp = $wclamps*v0/$vpes
  let v0_uv = v0*1e6
  echo "v0_clamp_{$pn}_uv = $&v0_uv"
  echo "enc_clamp_{$pn}_e = $&enc_clamp"
  set enc4 = "$&enc_clamp"
  alter vclamp dc = 0
  alter vclampb dc = $vdds

  * comparator gain and bandwidth at its trip point
  ac dec 20 1 1g
  let gdb = db(v(xcn.x))
  let g0db = gdb[0]
  let g3db = g0db - 3
  meas ac cmp_bandwidth_{$pn}_hz when gdb=g3db fall=1
  let f3 = cmp_bandwidth_{$pn}_hz
  echo "cmp_gain_{$pn}_db = $&g0db"

  * comparator input noise over its bandwidth
  noise v(xcn.x) vdn dec 20 1 $&f3
  let vc = inoise_total
  let enc_cmp = vc/$vpes
  let vc_uv = vc*1e6
  echo "vn_cmp_{$pn}_uv = $&vc_uv"
  echo "enc_comparator_{$pn}_e = $&enc_cmp"
  set enc2 = "$&enc_cmp"

  * rundown over the pedestal
  let enc_run = $vruns/$vpes
  echo "enc_rundown_{$pn}_e = $&enc_run"
  set enc3 = "$&enc_run"

  * total for this polarity
  let enc = sqrt($enc1^2 + $enc2^2 + $enc3^2 + $enc4^2)
  echo "enc_{$pn}_e = $&enc"
  set encs = "$&enc"
  if $encs > $worst
    set worst = $encs
  end
end

echo "enc_e = $worst"
echo "enc_e is an estimate from .noise in track and clamp modes, because the channel is clocked"
.endc
.end
