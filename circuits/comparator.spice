* Hold comparator

.subckt comparator INP INM OUT TRIMP TRIMN POLQ POLQB IB VDD VSS

* One NMOS pair serves both baselines. A PMOS pair has no headroom at VLO
* (VSG near 0.7 V at 1.08 V and -20 C). TRIMN and TRIMP are the folding
* nodes on the INP and INM sides. The trim DAC sinks its currents there, and
* a larger TRIMP current raises the threshold in both polarities.
*
* Node X integrates the pair's difference current with a gain near 60 dB,
* so it rests at a rail until the input is within about a millivolt of the
* threshold. Every crossing then starts from the same state, and the delay
* does not depend on the charge.

* bias reference
* The bias block's copy only loads IB. Every unit below mirrors NG, which a
* loop near weak inversion sets through XR_PT, about 2.6 uA at tt.
* The unit current rises with absolute temperature, so the pair's gm stays
* nearly flat from -20 to 85 C, and the delay's fall there makes up for the
* threshold offset's rise.
XMN_REF IB IB VSS VSS sg13_lv_nmos w=20u l=8u ad=6.8p as=6.8p pd=41u ps=41u $ load for the bias block's 2.5 uA copy
XMN_B1 NG NG VSS VSS sg13_lv_nmos w=20u l=8u ad=6.8p as=6.8p pd=41u ps=41u $ one unit, so NG copies 1:1
XMN_B2 NR NG NS VSS sg13_lv_nmos w=20u l=8u m=8 ad=6.8p as=6.8p pd=41u ps=41u $ eight units for ln(8)
XR_PT NS VSS VSS rppd w=1e-6 l=130u $ 34 kohm, the unit current of the fixed bias at tt
XMP_B1 NR NR VDD VDD sg13_lv_pmos w=16u l=8u ad=5.44p as=5.44p pd=32.7u ps=32.7u $ wide, so NR keeps XMN_B2 saturated at ss_cold
XMP_B2 NG NR VDD VDD sg13_lv_pmos w=16u l=8u ad=5.44p as=5.44p pd=32.7u ps=32.7u $ 1:1 with B1

* start-up
* SU stays high only while the loop carries no current, and XMN_SS then
* pulls the PMOS gate line down.
XMP_SU SU VSS VDD VDD sg13_lv_pmos w=0.5u l=40u ad=0.17p as=0.17p pd=1.7u ps=1.7u $ weak pull-up, under 0.5 uA
XMN_SD SU NG VSS VSS sg13_lv_nmos w=20u l=8u ad=6.8p as=6.8p pd=41u ps=41u $ one unit outruns the pull-up
XMN_SS NR SU VSS VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.7u ps=2.7u $ off once SU is low

* input pair tail, 20 uA
XMN_T TAIL NG VSS VSS sg13_lv_nmos w=20u l=8u m=8 ad=6.8p as=6.8p pd=41u ps=41u $ weak inversion, saturates at 0.1 V for VLO

* input pair
XMN_IP TRIMN INP TAIL VSS sg13_lv_nmos w=100u l=2u ad=34p as=34p pd=201u ps=201u $ weak inversion for gm and low VGS
XMN_IM TRIMP INM TAIL VSS sg13_lv_nmos w=100u l=2u ad=34p as=34p pd=201u ps=201u $ 200 um2 against 1/f noise and offset

* folding sources, 20 uA each
XMN_PS PB NG VSS VSS sg13_lv_nmos w=20u l=8u ad=6.8p as=6.8p pd=41u ps=41u $ one bias unit
XMP_PB PB PB VDD VDD sg13_lv_pmos w=4u l=16u ad=1.36p as=1.36p pd=8.7u ps=8.7u $ long, low gm against the pair's
XMP_S1 TRIMN PB VDD VDD sg13_lv_pmos w=4u l=16u m=8 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ half tail, half DAC and offset, 4.5 uA in the branch
XMP_S2 TRIMP PB VDD VDD sg13_lv_pmos w=4u l=16u m=8 ad=1.36p as=1.36p pd=8.7u ps=8.7u $ same as S1

* threshold offset
* One unit moves the threshold about 10 mV past the baseline in the
* direction of the rundown, so a hit of no charge still starts with X at its
* rail. The offset's time on the rundown scales with the hold's cap_cmim,
* which is why it is kept small and the delay carries the rest.
XMN_OF OFS NG VSS VSS sg13_lv_nmos w=20u l=8u ad=6.8p as=6.8p pd=41u ps=41u $ one bias unit
XMN_OE TRIMP POLQB OFS VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u $ electrons, threshold above VBL
XMN_OH TRIMN POLQ OFS VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u $ holes, threshold below VBL

* cascode gate
XMN_CS VCP NG VSS VSS sg13_lv_nmos w=10u l=8u ad=3.4p as=3.4p pd=21u ps=21u $ half unit; PTAT, since the delay follows VCP
XMP_CB VCP VCP VDD VDD sg13_lv_pmos w=1u l=8u ad=0.34p as=0.34p pd=2.7u ps=2.7u $ weak diode sets VCP near VDD - 1 V

* folded cascodes and diode loads
XMP_C1 NA VCP TRIMN VDD sg13_lv_pmos w=8u l=1u ad=2.7p as=2.7p pd=17u ps=17u $ wide so the folding nodes sit high
XMP_C2 NB VCP TRIMP VDD sg13_lv_pmos w=8u l=1u ad=2.7p as=2.7p pd=17u ps=17u $ same as C1
XMN_D1 NA NA VSS VSS sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.7u ps=8.7u $ low gm and 1/f against the pair's, still fast
XMN_D2 NB NB VSS VSS sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.7u ps=8.7u $ same as D1

* output mirrors
XMN_M1 NC NA VSS VSS sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.7u ps=8.7u $ 1:1 with D1
XMP_DC NC NC VDD VDD sg13_lv_pmos w=8u l=8u ad=2.7p as=2.7p pd=17u ps=17u $ low noise into X
XMP_MC X NC VDD VDD sg13_lv_pmos w=8u l=8u ad=2.7p as=2.7p pd=17u ps=17u $ 1:1 with DC
XMN_M2 X NB VSS VSS sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.7u ps=8.7u $ 1:1 with D2

* integrating capacitor
* Gate capacitance in place of cap_cmim, whose 10 % passive corners moved
* the delay by about 20 ns. One device is inverted at either rail, so both
* polarities see about the same load. The sizes set the delay near 340 ns,
* which with the one-unit offset keeps the pedestal that the count lag of
* 35 cycles expects.
XC_XN VSS X VSS VSS sg13_lv_nmos w=22u l=4u ad=7.5p as=7.5p pd=44.7u ps=44.7u $ inverted while X is high (electrons)
XC_XP VDD X VDD VDD sg13_lv_pmos w=16u l=4u ad=5.4p as=5.4p pd=32.7u ps=32.7u $ inverted while X is low; smaller, holes were slower

* output inverter
XI_OUT OUT X VDD VSS sg13g2_inv_1

* wire load estimate
Cw_trimn TRIMN VSS 20f
Cw_trimp TRIMP VSS 20f
Cw_x X VSS 10f

.ends comparator
