* Hold comparator

.subckt comparator INP INM OUT TRIMP TRIMN POLQ POLQB IB VDD VSS

* One NMOS pair serves both baselines. A PMOS pair has no headroom at VLO
* (VSG near 0.7 V at 1.08 V and -20 C), so POLQ and POLQB are not used here.
* TRIMN and TRIMP are the folding nodes on the INP and INM sides. The trim
* DAC sinks its currents there, and a larger TRIMP current raises the
* threshold in both polarities.

* bias reference
XMN_REF IB IB VSS VSS sg13_lv_nmos w=20u l=8u m=4 ad=6.8p as=6.8p pd=41u ps=41u $ long unit to cut DIBL in the tail copy

* input pair tail, 32.5 uA
XMN_T TAIL IB VSS VSS sg13_lv_nmos w=20u l=8u m=13 ad=6.8p as=6.8p pd=41u ps=41u $ weak inversion, saturates at 0.1 V for VLO

* input pair
XMN_IP TRIMN INP TAIL VSS sg13_lv_nmos w=100u l=2u ad=34p as=34p pd=201u ps=201u $ weak inversion for gm and low VGS
XMN_IM TRIMP INM TAIL VSS sg13_lv_nmos w=100u l=2u ad=34p as=34p pd=201u ps=201u $ 200 um2 keeps offset near 0.4 mV

* folding sources, about 29 uA each
XMN_PS PB IB VSS VSS sg13_lv_nmos w=20u l=8u m=1 ad=6.8p as=6.8p pd=41u ps=41u $ one bias unit
XMP_PB PB PB VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.7u ps=8.7u $ long for low noise
XMP_S1 TRIMN PB VDD VDD sg13_lv_pmos w=4u l=4u m=10 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ covers half tail, half DAC and the cascode
XMP_S2 TRIMP PB VDD VDD sg13_lv_pmos w=4u l=4u m=10 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ same as S1

* cascode gate
XMN_CS VCP IB VSS VSS sg13_lv_nmos w=10u l=8u ad=3.4p as=3.4p pd=21u ps=21u $ half unit, 1.25 uA
XMP_CB VCP VCP VDD VDD sg13_lv_pmos w=1u l=8u ad=0.34p as=0.34p pd=2.7u ps=2.7u $ weak diode sets VCP near VDD - 1 V

* folded cascodes and diode loads
XMP_C1 NA VCP TRIMN VDD sg13_lv_pmos w=8u l=1u ad=2.7p as=2.7p pd=17u ps=17u $ wide so the folding nodes sit high
XMP_C2 NB VCP TRIMP VDD sg13_lv_pmos w=8u l=1u ad=2.7p as=2.7p pd=17u ps=17u $ same as C1
XMN_D1 NA NA VSS VSS sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.7u ps=8.7u $ small gate load keeps the mirror pole fast
XMN_D2 NB NB VSS VSS sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.7u ps=8.7u $ same as D1

* output mirrors
XMN_M1 NC NA VSS VSS sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.7u ps=8.7u $ 1:1 with D1
XMP_DC NC NC VDD VDD sg13_lv_pmos w=8u l=2u ad=2.7p as=2.7p pd=17u ps=17u $ leaves 0.3 V for M1 at 1.08 V
XMP_MC X NC VDD VDD sg13_lv_pmos w=8u l=2u ad=2.7p as=2.7p pd=17u ps=17u $ 1:1 with DC
XMN_M2 X NB VSS VSS sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.7u ps=8.7u $ 1:1 with D2

* integrating capacitor
XC_X X VSS cap_cmim w=6u l=6u $ 54 fF sets the trip delay near 40 ns

* output inverter
XI_OUT OUT X VDD VSS sg13g2_inv_1

* wire load estimate
Cw_trimn TRIMN VSS 20f
Cw_trimp TRIMP VSS 20f
Cw_x X VSS 10f

.ends comparator
