* Switched-reset charge-sensitive amplifier

* OUT and FB are the same net in the channel; the split lets a bench break the loop.
* The gate lines PFOLD, PCAS, NCAS, NICAS and NSINK come from csabias.
.subckt csa IN OUT FB VST RST RSTB INJ INJB VINJ PFOLD PCAS NCAS NICAS NSINK VDD VSS

* input array
* 16 x 16u/0.25u at about 16 uA each: gm/Id near 25, two fingers each for low gate resistance
XMI1 DRN IN VSS VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=2.4p as=4.3p pd=17.2u ps=34.4u
XMI2 DRN IN VSS VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=2.4p as=4.3p pd=17.2u ps=34.4u
XMI3 DRN IN VSS VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=2.4p as=4.3p pd=17.2u ps=34.4u
XMI4 DRN IN VSS VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=2.4p as=4.3p pd=17.2u ps=34.4u
XMI5 DRN IN VSS VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=2.4p as=4.3p pd=17.2u ps=34.4u
XMI6 DRN IN VSS VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=2.4p as=4.3p pd=17.2u ps=34.4u
XMI7 DRN IN VSS VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=2.4p as=4.3p pd=17.2u ps=34.4u
XMI8 DRN IN VSS VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=2.4p as=4.3p pd=17.2u ps=34.4u
XMI9 DRN IN VSS VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=2.4p as=4.3p pd=17.2u ps=34.4u
XMI10 DRN IN VSS VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=2.4p as=4.3p pd=17.2u ps=34.4u
XMI11 DRN IN VSS VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=2.4p as=4.3p pd=17.2u ps=34.4u
XMI12 DRN IN VSS VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=2.4p as=4.3p pd=17.2u ps=34.4u
XMI13 DRN IN VSS VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=2.4p as=4.3p pd=17.2u ps=34.4u
XMI14 DRN IN VSS VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=2.4p as=4.3p pd=17.2u ps=34.4u
XMI15 DRN IN VSS VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=2.4p as=4.3p pd=17.2u ps=34.4u
XMI16 DRN IN VSS VSS sg13_lv_nmos w=16u l=0.25u ng=2 ad=2.4p as=4.3p pd=17.2u ps=34.4u

* input cascode
* holds the array's drains near its Vgs: no DIBL on the fold node and no Miller capacitance on IN
XMIC FOLD NICAS DRN VSS sg13_lv_nmos w=64u l=0.25u ng=8 ad=8.2p as=9.6p pd=72u ps=82u

* folding source
* 29 reference units, 290 uA; the array takes what the output sink leaves
XMPS FOLD PFOLD VDD VDD sg13_lv_pmos w=16u l=4u m=29 ad=5.44p as=5.44p pd=32.68u ps=32.68u

* output branch
* wide cascode in weak inversion: small Vdsat under the fold node, OUT reaches VDD - 0.4 V
XMPK OUT PCAS FOLD VDD sg13_lv_pmos w=24u l=0.5u ng=6 ad=3.4p as=4.7p pd=30u ps=36u
* cascoded 40 uA sink: 2 x 0.1 V of headroom, so the loop still has gain at the reset level; 40 uA also lifts the fold-node pole
XMNK OUT NCAS NSNK VSS sg13_lv_nmos w=16u l=0.5u ng=2 ad=2.4p as=4.3p pd=17.2u ps=34.4u
XMNS NSNK NSINK VSS VSS sg13_lv_nmos w=8u l=2u m=4 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* compensation
* 1 pF on the output: amplifying-loop crossover near 20 MHz, below the fold-node pole
XCC OUT VSS cap_cmim w=25.75e-6 l=25.75e-6

* feedback and injection capacitors
* 23.05 um square: 0.80 pF with the perimeter term
XCF IN PLATE cap_cmim w=23.05e-6 l=23.05e-6
* 11.5 um square: 200 fF with the perimeter term
XCINJ IN INJP cap_cmim w=11.5e-6 l=11.5e-6

* reset switches
* S1, input to output: NMOS alone at 0.2 to 0.4 V; short and wide for low R x charge, under 300 ohm
XMS1 IN RST FB VSS sg13_lv_nmos w=8u l=0.18u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* S2, far plate to VST: transmission gate at 0.36 to 0.77 V, under 5 kohm
XMS2N PLATE RST VST VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS2P PLATE RSTB VST VDD sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* S3, far plate to output: inside the loop, under 2 kohm from 0.3 V to VDD - 0.4 V
XMS3N PLATE RSTB FB VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMS3P PLATE RST FB VDD sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* injection switches
* plate to VINJ (0.24 V) when INJ is high, to VSS otherwise
XMJ1 INJP INJ VINJ VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMJ0 INJP INJB VSS VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends csa
