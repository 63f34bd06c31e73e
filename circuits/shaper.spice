* CR-RC shaper

.subckt shaper IN OUT VBL CLAMP CLAMPB POLQ POLQB IB VDD VSS

* Derive bias lines from IB
XMN_REF IB IB VSS VSS sg13_lv_nmos w=10u l=2u ad=3.4p as=3.4p pd=21u ps=21u ; 1 uA per um unit for every NMOS mirror
XMN_PREF PB IB VSS VSS sg13_lv_nmos w=5u l=2u ad=1.7p as=1.7p pd=11u ps=11u ; 5 uA into the PMOS reference
XMP_PREF PB PB VDD VDD sg13_lv_pmos w=5u l=2u ad=1.7p as=1.7p pd=11u ps=11u ; 1 uA per um unit for every PMOS mirror

* Generate PMOS cascode gate
XMN_CPS VCP IB VSS VSS sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; 1 uA
XMP_CPA CPM VCP VDD VDD sg13_lv_pmos w=1u l=3u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; triode, sets 0.1 to 0.15 V across the summing sources
XMP_CPB VCP VCP CPM VDD sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.7u ps=8.7u ; density of the summing cascodes

* Generate NMOS cascode gate
XMP_CNS VCN PB VDD VDD sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; 1 uA
XMN_CNA CNM VCN VSS VSS sg13_lv_nmos w=1u l=3u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; triode, keeps the bottom mirror out of triode
XMN_CNB VCN VCN CNM VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.7u ps=4.7u ; density of the summing cascodes

* Generate class-AB gate references
XMN_ABPS VABP IB VSS VSS sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; 1 uA
XMP_ABP1 ABPM ABPM VDD VDD sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u ; 1/8 of the PMOS output devices
XMP_ABP2 VABP VABP ABPM VDD sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u ; replica of the floating PMOS
XMP_ABNS VABN PB VDD VDD sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; 1 uA
XMN_ABN2 VABN VABN ABNM VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; replica of the floating NMOS
XMN_ABN1 ABNM ABNM VSS VSS sg13_lv_nmos w=0.75u l=0.5u ad=0.26p as=0.26p pd=2.2u ps=2.2u ; 1/8 of the NMOS output devices

* Decouple bias lines
* The cascode and class-AB gates are high-impedance nodes. Without these
* capacitors their noise reaches OUT above the loop bandwidth.
XC_VCP VCP VDD cap_cmim w=36u l=36u
XC_VCN VCN VSS cap_cmim w=36u l=36u
XC_VABP VABP VDD cap_cmim w=36u l=36u
XC_VABN VABN VSS cap_cmim w=36u l=36u
XC_PB PB VDD cap_cmim w=36u l=36u
XC_IB IB VSS cap_cmim w=36u l=36u

* buffer input pairs
XMN_BT BTN IB VSS VSS sg13_lv_nmos w=10u l=2u ad=3.4p as=3.4p pd=21u ps=21u ; 10 uA
XMN_B1 BFP2 IN BTN VSS sg13_lv_nmos w=20u l=1u ad=6.8p as=6.8p pd=41u ps=41u ; weak inversion for gm/Id, small input capacitance
XMN_B2 BFP1 BFB BTN VSS sg13_lv_nmos w=20u l=1u ad=6.8p as=6.8p pd=41u ps=41u ; matches XMN_B1
XMP_BT BTP PB VDD VDD sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=21u ps=21u ; 10 uA
XMP_B1 BFN2 IN BTP VDD sg13_lv_pmos w=40u l=1u ad=13.6p as=13.6p pd=81u ps=81u ; low VSG so it stays on up to VHI at tt
XMP_B2 BFN1 BFB BTP VDD sg13_lv_pmos w=40u l=1u ad=13.6p as=13.6p pd=81u ps=81u ; matches XMP_B1

* buffer summing circuit
XMP_BS1 BFP1 PB VDD VDD sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=21u ps=21u ; 10 uA, 5 uA above the NMOS half tail
XMP_BS2 BFP2 PB VDD VDD sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=21u ps=21u ; matches XMP_BS1
XMP_BC1 BLT VCP BFP1 VDD sg13_lv_pmos w=8u l=1u ad=2.7p as=2.7p pd=17u ps=17u ; L=1u keeps DIBL mismatch off the offset
XMP_BC2 BGP VCP BFP2 VDD sg13_lv_pmos w=8u l=1u ad=2.7p as=2.7p pd=17u ps=17u ; matches XMP_BC1
XMN_BS1 BFN1 BLB VSS VSS sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.7u ps=8.7u ; mirror, carries 5 to 10 uA
XMN_BS2 BFN2 BLB VSS VSS sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.7u ps=8.7u ; matches XMN_BS1
XMN_BC1 BLB VCN BFN1 VSS sg13_lv_nmos w=12u l=1u ad=4.1p as=4.1p pd=25u ps=25u ; wide for a low VGS under the output gate
XMN_BC2 BGN VCN BFN2 VSS sg13_lv_nmos w=12u l=1u ad=4.1p as=4.1p pd=25u ps=25u ; matches XMN_BC1

* buffer class-AB control
XMP_BF BLB VABP BLT VDD sg13_lv_pmos w=6u l=0.5u ad=2p as=2p pd=13u ps=13u ; floating source, same as XMP_BAB
XMN_BF BLT VABN BLB VSS sg13_lv_nmos w=3u l=0.5u ad=1p as=1p pd=6.7u ps=6.7u ; floating source, same as XMN_BAB
XMP_BAB BGN VABP BGP VDD sg13_lv_pmos w=6u l=0.5u ad=2p as=2p pd=13u ps=13u ; 3x replica at 5 uA, about 20 uA quiescent
XMN_BAB BGP VABN BGN VSS sg13_lv_nmos w=3u l=0.5u ad=1p as=1p pd=6.7u ps=6.7u ; 3x replica

* buffer output stage
XMP_BO BUFO BGP VDD VDD sg13_lv_pmos w=16u l=0.5u ad=5.4p as=5.4p pd=33u ps=33u ; 150 uA at 0.8 V drive, ss_cold
XMN_BO BUFO BGN VSS VSS sg13_lv_nmos w=6u l=0.5u ad=2p as=2p pd=13u ps=13u ; narrow to lift the quiescent gate above the cascodes
XC_BCP BUFO BFP2 cap_cmim w=32u l=32u ; cascode compensation, stable into 100 pF with the clamp closed
XC_BCN BUFO BFN2 cap_cmim w=32u l=32u

* loop probe, zero in operation
Vlpb_buf BFB BUFO dc 0 ac 0
Ilpb_buf 0 BFB dc 0 ac 0

* differentiator
XC_D1 BUFO X cap_cmim w=74.5u l=74.5u ; 12 x 8.34 pF = 100 pF
XC_D2 BUFO X cap_cmim w=74.5u l=74.5u
XC_D3 BUFO X cap_cmim w=74.5u l=74.5u
XC_D4 BUFO X cap_cmim w=74.5u l=74.5u
XC_D5 BUFO X cap_cmim w=74.5u l=74.5u
XC_D6 BUFO X cap_cmim w=74.5u l=74.5u
XC_D7 BUFO X cap_cmim w=74.5u l=74.5u
XC_D8 BUFO X cap_cmim w=74.5u l=74.5u
XC_D9 BUFO X cap_cmim w=74.5u l=74.5u
XC_D10 BUFO X cap_cmim w=74.5u l=74.5u
XC_D11 BUFO X cap_cmim w=74.5u l=74.5u
XC_D12 BUFO X cap_cmim w=74.5u l=74.5u
XR_1 X SUM VSS rppd w=2e-6 l=77.12e-6 ; 10.0 kohm including heads at tt

* integrator feedback
XR_2 OUT SUM VSS rppd w=2e-6 l=210.1e-6 ; 27.18 kohm, e times XR_1 within 0.01 % at every corner
XC_F1 OUT SUM cap_cmim w=70u l=70u ; 5 x 7.36 pF = 36.8 pF
XC_F2 OUT SUM cap_cmim w=70u l=70u
XC_F3 OUT SUM cap_cmim w=70u l=70u
XC_F4 OUT SUM cap_cmim w=70u l=70u
XC_F5 OUT SUM cap_cmim w=70u l=70u

* clamp switches
XMN_CF OUT CLAMP SUM VSS sg13_lv_nmos w=5u l=0.5u ad=1.7p as=1.7p pd=11u ps=11u ; under 2.9 kohm over 0.3 to 0.9 V at ss_cold
XMP_CF OUT CLAMPB SUM VDD sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=21u ps=21u
* Return the X tie through a resistor. The series resistance puts a zero
* below the OTA crossover with Cd as load, and keeps the switch small so
* its charge on Cd at release stays low.
XR_X OUT OUTX VSS rppd w=2e-6 l=11.3e-6 ; 1.5 kohm, zero near the output pole with Cd as load
XMN_CX OUTX CLAMP X VSS sg13_lv_nmos w=50u l=0.5u ad=17p as=17p pd=101u ps=101u ; about 0.1 kohm at VBL, ss_cold, small beside XR_X
XMP_CX OUTX CLAMPB X VDD sg13_lv_pmos w=100u l=0.5u ad=34p as=34p pd=201u ps=201u

* OTA input pairs
XMN_OTS OTNS POLQB VSS VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.7u ps=8.7u ; tail switch, 10 mV drop
XMN_OT OTN IB OTNS VSS sg13_lv_nmos w=16u l=2u ad=5.4p as=5.4p pd=33u ps=33u ; 16 uA
XMN_O1 OGP VBL OTN VSS sg13_lv_nmos w=40u l=2u ad=13.6p as=13.6p pd=81u ps=81u ; weak inversion, area for 1/f noise
XMN_O2 OND SUM OTN VSS sg13_lv_nmos w=40u l=2u ad=13.6p as=13.6p pd=81u ps=81u ; matches XMN_O1
XMP_OM1 OGP OND VDD VDD sg13_lv_pmos w=32u l=4u ad=10.9p as=10.9p pd=65u ps=65u ; moderate inversion, lower noise than the pair
XMP_OM2 OND OND VDD VDD sg13_lv_pmos w=32u l=4u ad=10.9p as=10.9p pd=65u ps=65u ; matches XMP_OM1
XMP_OTS OTPS POLQB VDD VDD sg13_lv_pmos w=8u l=0.5u ad=2.7p as=2.7p pd=17u ps=17u ; tail switch, 10 mV drop
XMP_OT OTP PB OTPS VDD sg13_lv_pmos w=16u l=2u ad=5.4p as=5.4p pd=33u ps=33u ; 16 uA
XMP_O1 OGN VBL OTP VDD sg13_lv_pmos w=40u l=1u ad=13.6p as=13.6p pd=81u ps=81u ; weak inversion
XMP_O2 OPD SUM OTP VDD sg13_lv_pmos w=40u l=1u ad=13.6p as=13.6p pd=81u ps=81u ; matches XMP_O1
XMN_OM1 OGN OPD VSS VSS sg13_lv_nmos w=8u l=2u ad=2.7p as=2.7p pd=17u ps=17u ; mirror load
XMN_OM2 OPD OPD VSS VSS sg13_lv_nmos w=8u l=2u ad=2.7p as=2.7p pd=17u ps=17u ; matches XMN_OM1

* OTA class-AB control
XMP_OAS OGP PB VDD VDD sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; 1 uA, small to limit offset and noise
XMN_OAS OGN IB VSS VSS sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; 1 uA
XMP_OAB OGN VABP OGP VDD sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u ; 4x replica density, 15 to 28 uA quiescent
XMN_OAB OGP VABN OGN VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u ; matches XMP_OAB

* OTA output stage
XMP_OO OAO OGP VDD VDD sg13_lv_pmos w=16u l=0.5u ad=5.4p as=5.4p pd=33u ps=33u ; 150 uA at 0.8 V drive, ss_cold
XMN_OO OAO OGN VSS VSS sg13_lv_nmos w=6u l=0.5u ad=2p as=2p pd=13u ps=13u ; same as the buffer
XC_OCP OAO OGP cap_cmim w=32u l=32u ; Miller, 1.5 pF per side
XC_OCN OAO OGN cap_cmim w=32u l=32u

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
