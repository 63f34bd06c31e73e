* Reference levels and their polarity muxes

.subckt refs VST VBL VINJ POLQ POLQB PRECH PRECHB VDD VSS

* amplifier string
* twelve 10 kohm units, 10 uA; taps at 4/12 (VLO) and 7/12 (VHI) of VDD
XRA1 VDD A11 VSS rppd w=1e-6 l=38.2e-6
XRA2 A11 A10 VSS rppd w=1e-6 l=38.2e-6
XRA3 A10 A9 VSS rppd w=1e-6 l=38.2e-6
XRA4 A9 A8 VSS rppd w=1e-6 l=38.2e-6
XRA5 A8 AHI VSS rppd w=1e-6 l=38.2e-6
XRA6 AHI A6 VSS rppd w=1e-6 l=38.2e-6
XRA7 A6 A5 VSS rppd w=1e-6 l=38.2e-6
XRA8 A5 ALO VSS rppd w=1e-6 l=38.2e-6
XRA9 ALO A3 VSS rppd w=1e-6 l=38.2e-6
XRA10 A3 A2 VSS rppd w=1e-6 l=38.2e-6
XRA11 A2 A1 VSS rppd w=1e-6 l=38.2e-6
XRA12 A1 VSS VSS rppd w=1e-6 l=38.2e-6

* shaper and comparator string
* separate, so the charge that a reset draws from VST never reaches VBL
XRB1 VDD B11 VSS rppd w=1e-6 l=38.2e-6
XRB2 B11 B10 VSS rppd w=1e-6 l=38.2e-6
XRB3 B10 B9 VSS rppd w=1e-6 l=38.2e-6
XRB4 B9 B8 VSS rppd w=1e-6 l=38.2e-6
XRB5 B8 BHI VSS rppd w=1e-6 l=38.2e-6
XRB6 BHI B6 VSS rppd w=1e-6 l=38.2e-6
XRB7 B6 B5 VSS rppd w=1e-6 l=38.2e-6
XRB8 B5 BLO VSS rppd w=1e-6 l=38.2e-6
XRB9 BLO B3 VSS rppd w=1e-6 l=38.2e-6
XRB10 B3 B2 VSS rppd w=1e-6 l=38.2e-6
XRB11 B2 B1 VSS rppd w=1e-6 l=38.2e-6
XRB12 B1 VSS VSS rppd w=1e-6 l=38.2e-6

* precharge string
* 1 kohm units, 100 uA only while PRECH is high; settles VST and VBL within a long reset
* wide end switches (about 52 and 14 ohm at tt), and the end units shortened by as much, keep its taps on the main ones
XMPH PTOP PRECHB VDD VDD sg13_lv_pmos w=80u l=0.13u ad=27.2p as=27.2p pd=160.68u ps=160.68u
XRP1 PTOP P11 VSS rppd w=1e-6 l=3.402e-6
XRP2 P11 P10 VSS rppd w=1e-6 l=3.6e-6
XRP3 P10 P9 VSS rppd w=1e-6 l=3.6e-6
XRP4 P9 P8 VSS rppd w=1e-6 l=3.6e-6
XRP5 P8 PHI VSS rppd w=1e-6 l=3.6e-6
XRP6 PHI P6 VSS rppd w=1e-6 l=3.6e-6
XRP7 P6 P5 VSS rppd w=1e-6 l=3.6e-6
XRP8 P5 PLO VSS rppd w=1e-6 l=3.6e-6
XRP9 PLO P3 VSS rppd w=1e-6 l=3.6e-6
XRP10 P3 P2 VSS rppd w=1e-6 l=3.6e-6
XRP11 P2 P1 VSS rppd w=1e-6 l=3.6e-6
XRP12 P1 PBOT VSS rppd w=1e-6 l=3.546e-6
XMNF PBOT PRECH VSS VSS sg13_lv_nmos w=40u l=0.13u ad=13.6p as=13.6p pd=80.68u ps=80.68u

* precharge taps onto both strings
* transmission gates of 4u/8u at L = 0.5 um, about 1 kohm at mid-supply and ss_cold
XMQ1N ALO PRECH PLO VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMQ1P ALO PRECHB PLO VDD sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMQ2N AHI PRECH PHI VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMQ2P AHI PRECHB PHI VDD sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMQ3N BLO PRECH PLO VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMQ3P BLO PRECHB PLO VDD sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMQ4N BHI PRECH PHI VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMQ4P BHI PRECHB PHI VDD sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* VST mux
* electrons start the amplifier at VLO, holes at VHI
XMV0N VST POLQB ALO VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMV0P VST POLQ ALO VDD sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMV1N VST POLQ AHI VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMV1P VST POLQB AHI VDD sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* VBL mux
* the inverting shaper's baseline is the opposite tap
XMB0N VBL POLQB BHI VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB0P VBL POLQ BHI VDD sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMB1N VBL POLQ BLO VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB1P VBL POLQB BLO VDD sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* decoupling
* 20 pF on VST against the reset's charge draw; 81.6 um squares are 10 pF each
XCST1 VST VSS cap_cmim w=81.6e-6 l=81.6e-6
XCST2 VST VSS cap_cmim w=81.6e-6 l=81.6e-6
* 100 pF on VBL, whose noise reaches the shaper and the comparator
XCBL1 VBL VSS cap_cmim w=81.6e-6 l=81.6e-6
XCBL2 VBL VSS cap_cmim w=81.6e-6 l=81.6e-6
XCBL3 VBL VSS cap_cmim w=81.6e-6 l=81.6e-6
XCBL4 VBL VSS cap_cmim w=81.6e-6 l=81.6e-6
XCBL5 VBL VSS cap_cmim w=81.6e-6 l=81.6e-6
XCBL6 VBL VSS cap_cmim w=81.6e-6 l=81.6e-6
XCBL7 VBL VSS cap_cmim w=81.6e-6 l=81.6e-6
XCBL8 VBL VSS cap_cmim w=81.6e-6 l=81.6e-6
XCBL9 VBL VSS cap_cmim w=81.6e-6 l=81.6e-6
XCBL10 VBL VSS cap_cmim w=81.6e-6 l=81.6e-6
* 20 pF on VINJ holds the injection step against the tester's source resistance
XCIJ1 VINJ VSS cap_cmim w=81.6e-6 l=81.6e-6
XCIJ2 VINJ VSS cap_cmim w=81.6e-6 l=81.6e-6

* wire load estimate
Cw_VBL VBL VSS 0.2p
Cw_VST VST VSS 0.2p
.ends refs
