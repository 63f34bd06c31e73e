* Comparator trim DAC

.subckt trimdac T0 T1 T2 T3 T4 TRIMP TRIMN IB VDD VSS

* reference, 36 units
XMN_REF IB IB VSS VSS sg13_lv_nmos w=1u l=8u m=54 ad=0.34p as=0.34p pd=2.7u ps=2.7u $ 10 uA over 54 units, 1.5 mV a step against the pair's gm at tt

* binary-weighted sinks plus one fixed unit
XMN_U0 S0 IB VSS VSS sg13_lv_nmos w=1u l=8u m=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u $ long unit for matching
XMN_U1 S1 IB VSS VSS sg13_lv_nmos w=1u l=8u m=2 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMN_U2 S2 IB VSS VSS sg13_lv_nmos w=1u l=8u m=4 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMN_U3 S3 IB VSS VSS sg13_lv_nmos w=1u l=8u m=8 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMN_U4 S4 IB VSS VSS sg13_lv_nmos w=1u l=8u m=16 ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMN_UF SF IB VSS VSS sg13_lv_nmos w=1u l=8u m=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u $ centers code 16 at zero

* complementary bit lines
XI_B0 T0B T0 VDD VSS sg13g2_inv_1
XI_B1 T1B T1 VDD VSS sg13g2_inv_1
XI_B2 T2B T2 VDD VSS sg13g2_inv_1
XI_B3 T3B T3 VDD VSS sg13g2_inv_1
XI_B4 T4B T4 VDD VSS sg13g2_inv_1

* steering switches
* Switch width follows the bit weight to keep the drop near 50 mV.
XMN_P0 TRIMP T0 S0 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMN_N0 TRIMN T0B S0 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMN_P1 TRIMP T1 S1 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMN_N1 TRIMN T1B S1 VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u
XMN_P2 TRIMP T2 S2 VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMN_N2 TRIMN T2B S2 VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u
XMN_P3 TRIMP T3 S3 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.7u ps=8.7u
XMN_N3 TRIMN T3B S3 VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.7u ps=8.7u
XMN_P4 TRIMP T4 S4 VSS sg13_lv_nmos w=8u l=0.5u ad=2.7p as=2.7p pd=17u ps=17u
XMN_N4 TRIMN T4B S4 VSS sg13_lv_nmos w=8u l=0.5u ad=2.7p as=2.7p pd=17u ps=17u
XMN_NF TRIMN VDD SF VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.7u ps=2.7u

* wire load estimate
Cw_trimp TRIMP VSS 20f
Cw_trimn TRIMN VSS 20f

.ends trimdac
