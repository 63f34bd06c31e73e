* CR-RC shaper

.subckt shaper IN OUT VBL CLAMP CLAMPB POLQ POLQB IB VDD VSS

* Derive bias lines from IB
XMN_REF IB IB VSS VSS sg13_lv_nmos w=10u l=2u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 1 uA per um unit for every NMOS mirror
XMN_PREF PB IB VSS VSS sg13_lv_nmos w=5u l=2u ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 5 uA into the PMOS reference
XMP_PREF PB PB VDD VDD sg13_lv_pmos w=5u l=2u ad=1.7p as=1.7p pd=10.68u ps=10.68u ; 1 uA per um unit for every PMOS mirror

* Generate PMOS cascode gate
XMN_CPS VCP IB VSS VSS sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1 uA
XMP_CPA CPM VCP VDD VDD sg13_lv_pmos w=1u l=6u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; triode, keeps the buffer's summing sources saturated at ss_cold
XMP_CPB VCP VCP CPM VDD sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; density of the summing cascodes

* Generate NMOS cascode gate
XMP_CNS VCN PB VDD VDD sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1 uA
XMN_CNA CNM VCN VSS VSS sg13_lv_nmos w=1u l=3u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; triode, keeps the bottom mirror out of triode
XMN_CNB VCN VCN CNM VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; density of the summing cascodes

* Generate class-AB gate references
XMN_ABPS VABP IB VSS VSS sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1 uA
XMP_ABP1 ABPM ABPM VDD VDD sg13_lv_pmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; 1/8 of the OTA's PMOS output device
XMP_ABP2 VABP VABP ABPM VDD sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; replica of the floating PMOS
XMP_ABNS VABN PB VDD VDD sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1 uA
XMN_ABN2 VABN VABN ABNM VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; replica of the floating NMOS
XMN_ABN1 ABNM ABNM VSS VSS sg13_lv_nmos w=3u l=2u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 1/8 of the OTA's NMOS output device, same L

* Generate the buffer's class-AB gate references
* The buffer's output devices have L = 0.5 um, so they get replicas of their own.
XMN_BRPS VABPB IB VSS VSS sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2 uA
XMP_BRP1 BRPM BRPM VDD VDD sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1/8 of XMP_BO, 16 uA quiescent
XMP_BRP2 VABPB VABPB BRPM VDD sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; half of the floating PMOS
XMP_BRNS VABNB PB VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2 uA
XMN_BRN2 VABNB VABNB BRNM VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; half of the floating NMOS
XMN_BRN1 BRNM BRNM VSS VSS sg13_lv_nmos w=0.75u l=0.5u ad=0.255p as=0.255p pd=2.18u ps=2.18u ; 1/8 of XMN_BO

* Decouple bias lines
* The cascode and class-AB gates are high-impedance nodes. Without these
* capacitors their noise reaches OUT above the loop bandwidth.
XC_VCP VCP VDD cap_cmim w=36u l=36u
XC_VCN VCN VSS cap_cmim w=36u l=36u
XC_VABP VABP VDD cap_cmim w=36u l=36u
XC_VABN VABN VSS cap_cmim w=36u l=36u
XC_VABPB VABPB VDD cap_cmim w=36u l=36u
XC_VABNB VABNB VSS cap_cmim w=36u l=36u
XC_PB PB VDD cap_cmim w=36u l=36u
XC_IB IB VSS cap_cmim w=36u l=36u

* buffer input pairs
XMN_BT BTN IB VSS VSS sg13_lv_nmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; 20 uA
XMN_B1 BFP2 IN BTN VSS sg13_lv_nmos w=60u l=1u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u ; weak inversion, 60 um2 for 1/f noise
XMN_B2 BFP1 BFB BTN VSS sg13_lv_nmos w=60u l=1u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u ; matches XMN_B1
XMP_BT BTP PB VDD VDD sg13_lv_pmos w=20u l=2u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u ; 20 uA
XMP_B1 BFN2 IN BTP VDD sg13_lv_pmos w=120u l=1u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u ; low VSG so it stays on up to VHI at tt
XMP_B2 BFN1 BFB BTP VDD sg13_lv_pmos w=120u l=1u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u ; matches XMP_B1

* buffer summing circuit
* The cascodes carry what the summing sources leave over. Their source node
* takes the compensation current, so its pole (gm over about 0.2 pF) must stay
* far above the loop's crossover: 6 uA or more at ss_cold.
XMP_BS1 BFP1 PB VDD VDD sg13_lv_pmos w=25u l=2u ng=2 ad=4.75p as=8.5p pd=25.76u ps=51.36u ; 25 uA, 15 uA above the NMOS half tail
XMP_BS2 BFP2 PB VDD VDD sg13_lv_pmos w=25u l=2u ng=2 ad=4.75p as=8.5p pd=25.76u ps=51.36u ; matches XMP_BS1
XMP_BC1 BLT VCP BFP1 VDD sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; L=1u keeps DIBL mismatch off the offset
XMP_BC2 BGP VCP BFP2 VDD sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; matches XMP_BC1
XMN_BS1 BFN1 BLB VSS VSS sg13_lv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; mirror, carries 10 to 20 uA
XMN_BS2 BFN2 BLB VSS VSS sg13_lv_nmos w=6u l=2u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; matches XMN_BS1
XMN_BC1 BLB VCN BFN1 VSS sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u ; wide for a low VGS under the output gate
XMN_BC2 BGN VCN BFN2 VSS sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u ; matches XMN_BC1

* buffer class-AB control
XMP_BF BLB VABPB BLT VDD sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; floating source, same as XMP_BAB
XMN_BF BLT VABNB BLB VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; floating source, same as XMN_BAB
XMP_BAB BGN VABPB BGP VDD sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 2x replica at 4 uA
XMN_BAB BGP VABNB BGN VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2x replica

* buffer output stage
XMP_BO BUFO BGP VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; 150 uA at 0.8 V drive, ss_cold
XMN_BO BUFO BGN VSS VSS sg13_lv_nmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; narrow to lift the quiescent gate above the cascodes
XC_BCP BUFO BFP2 cap_cmim w=64u l=64u ; cascode compensation, 6.1 pF for the threefold pair gm, stable into Cd with the clamp closed
XC_BCN BUFO BFN2 cap_cmim w=64u l=64u

* loop probe, zero in operation
Vlpb_buf BFB BUFO dc 0 ac 0
Ilpb_buf 0 BFB dc 0 ac 0

* differentiator
* tau is 0.38 us rather than 0.56 us, because the OTA's finite loop gain in the
* shaping band delays the peak by about 0.2 us; the peak at the hold is then at 1.0 us.
XC_D1 BUFO X cap_cmim w=62.9u l=62.9u ; 16 x 5.94 pF = 95 pF, tau 0.38 us with XR_1
XC_D2 BUFO X cap_cmim w=62.9u l=62.9u
XC_D3 BUFO X cap_cmim w=62.9u l=62.9u
XC_D4 BUFO X cap_cmim w=62.9u l=62.9u
XC_D5 BUFO X cap_cmim w=62.9u l=62.9u
XC_D6 BUFO X cap_cmim w=62.9u l=62.9u
XC_D7 BUFO X cap_cmim w=62.9u l=62.9u
XC_D8 BUFO X cap_cmim w=62.9u l=62.9u
XC_D9 BUFO X cap_cmim w=62.9u l=62.9u
XC_D10 BUFO X cap_cmim w=62.9u l=62.9u
XC_D11 BUFO X cap_cmim w=62.9u l=62.9u
XC_D12 BUFO X cap_cmim w=62.9u l=62.9u
XC_D13 BUFO X cap_cmim w=62.9u l=62.9u
XC_D14 BUFO X cap_cmim w=62.9u l=62.9u
XC_D15 BUFO X cap_cmim w=62.9u l=62.9u
XC_D16 BUFO X cap_cmim w=62.9u l=62.9u
XR_1 X SUM VSS rppd w=2e-6 l=30.68e-6 ; 4.0 kohm including heads at tt

* integrator feedback
XR_2 OUT SUM VSS rppd w=2e-6 l=119.54e-6 ; 15.5 kohm, 3.87 times XR_1 for a peak gain of 1 at the hold
XC_F1 OUT SUM cap_cmim w=57.2u l=57.2u ; 5 x 4.91 pF = 24.6 pF
XC_F2 OUT SUM cap_cmim w=57.2u l=57.2u
XC_F3 OUT SUM cap_cmim w=57.2u l=57.2u
XC_F4 OUT SUM cap_cmim w=57.2u l=57.2u
XC_F5 OUT SUM cap_cmim w=57.2u l=57.2u

* clamp switches
XMN_CF OUT CLAMP SUM VSS sg13_lv_nmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u ; under 2.9 kohm over 0.3 to 0.9 V at ss_cold
XMP_CF OUT CLAMPB SUM VDD sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
* Return the X tie through a resistor. The series resistance puts a zero
* near the OTA crossover with Cd as load, and keeps the switch small so
* its charge on Cd at release stays low.
XR_X OUT OUTX VSS rppd w=2e-6 l=9.01e-6 ; 1.2 kohm, puts the zero with Cd below the clamped crossover
XMN_CX OUTX CLAMP X VSS sg13_lv_nmos w=50u l=0.5u ng=5 ad=11p as=11p pd=62.2u ps=62.2u ; about 0.1 kohm at VBL, ss_cold, small beside XR_X
XMP_CX OUTX CLAMPB X VDD sg13_lv_pmos w=100u l=0.5u ng=10 ad=19p as=22p pd=103.8u ps=124.4u

* OTA input pairs
XMN_OTS OTNS POLQB VSS VSS sg13_lv_nmos w=12u l=0.5u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u ; tail switch, 10 mV drop
XMN_OT OTN IB OTNS VSS sg13_lv_nmos w=60u l=2u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u ; 60 uA
XMN_O1 OGP VBL OTN VSS sg13_lv_nmos w=80u l=2u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u ; L=2u for output resistance, near weak inversion; higher VGS lowers OTN for headroom
XMN_O2 OND SUM OTN VSS sg13_lv_nmos w=80u l=2u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u ; matches XMN_O1
XMP_OM1 OGP OND VDD VDD sg13_lv_pmos w=100u l=2u ng=10 ad=19p as=22p pd=103.8u ps=124.4u ; VSG near that of XMP_OO, so both pair drains sit alike (offset under 0.5 mV)
XMP_OM2 OND OND VDD VDD sg13_lv_pmos w=100u l=2u ng=10 ad=19p as=22p pd=103.8u ps=124.4u ; matches XMP_OM1
XMP_OTS OTPS POLQB VDD VDD sg13_lv_pmos w=24u l=0.5u ng=3 ad=5.76p as=5.76p pd=33.44u ps=33.44u ; tail switch, 10 mV drop
XMP_OT OTP PB OTPS VDD sg13_lv_pmos w=60u l=2u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u ; 60 uA
XMP_O1 OGN VBL OTP VDD sg13_lv_pmos w=240u l=1u ng=24 ad=45.6p as=48.6p pd=249.1u ps=269.7u ; weak inversion
XMP_O2 OPD SUM OTP VDD sg13_lv_pmos w=240u l=1u ng=24 ad=45.6p as=48.6p pd=249.1u ps=269.7u ; matches XMP_O1
XMN_OM1 OGN OPD VSS VSS sg13_lv_nmos w=16u l=4u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; mirror load, long for low gm
XMN_OM2 OPD OPD VSS VSS sg13_lv_nmos w=16u l=4u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u ; matches XMN_OM1

* OTA class-AB control
XMP_OAS OGP PB VDD VDD sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1 uA, small to limit offset and noise
XMN_OAS OGN IB VSS VSS sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1 uA
XMP_OAB OGN VABP OGP VDD sg13_lv_pmos w=6u l=0.5u ad=2.04p as=2.04p pd=12.68u ps=12.68u ; wide enough to conduct with the NMOS pair on, so OGN follows OGP
XMN_OAB OGP VABN OGN VSS sg13_lv_nmos w=3u l=0.5u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; floating NMOS, three replicas of XMN_ABN2, so OGP follows a falling OGN fast enough for a hole-mode rise

* OTA output stage
XMP_OO OAO OGP VDD VDD sg13_lv_pmos w=48u l=0.5u ng=5 ad=10.56p as=10.56p pd=59.8u ps=59.8u ; low VSG lifts OGP, giving the NMOS pair 0.3 V of drain-source voltage
XMN_OO OAO OGN VSS VSS sg13_lv_nmos w=24u l=2u ng=3 ad=5.76p as=5.76p pd=33.44u ps=33.44u ; L=2u for output resistance
* Put 2 kohm in series with each Miller capacitor. Its zero offsets the
* output pole that Cd sets through the tie while the clamp is closed.
XR_ZP OAO OZP VSS rppd w=2e-6 l=15.3e-6 ; 2.0 kohm nulling resistor
XC_OCP OZP OGP cap_cmim w=98u l=98u ; 14.4 pF, slows the NMOS pair's path to match the PMOS pair's peak gain
XR_ZN OAO OZN VSS rppd w=2e-6 l=15.3e-6 ; 2.0 kohm nulling resistor
XC_OCN OZN OGN cap_cmim w=80u l=80u ; 9.6 pF

* loop probe, zero in operation
Vlpb_ota OUT OAO dc 0 ac 0
Ilpb_ota 0 OUT dc 0 ac 0

* wire load estimate
Cw_bufo BUFO VSS 50f
Cw_x X VSS 100f
Cw_sum SUM VSS 50f
Cw_out OUT VSS 100f
Cw_bgp BGP VSS 10f
Cw_bgn BGN VSS 10f
Cw_ogp OGP VSS 10f
Cw_ogn OGN VSS 10f

.ends shaper
