* Switched-reset charge-sensitive amplifier

* OUT and FB are the same net in the channel; the split lets a bench break the loop.
* The gate lines PFOLD, PCAS, NCAS, NICAS and NSINK arrive filtered from csabias.
.subckt csa IN OUT FB VST RST RSTB INJ INJB VINJ PFOLD PCAS NCAS NICAS NSINK VDD VSS

* input array
* 16 x 20u/1u, 320 um2 of gate: 1/f noise against the gate current's shot noise, which also grows with area
XMI1 DRN IN VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.0p as=5.4p pd=21.5u ps=43u
XMI2 DRN IN VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.0p as=5.4p pd=21.5u ps=43u
XMI3 DRN IN VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.0p as=5.4p pd=21.5u ps=43u
XMI4 DRN IN VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.0p as=5.4p pd=21.5u ps=43u
XMI5 DRN IN VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.0p as=5.4p pd=21.5u ps=43u
XMI6 DRN IN VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.0p as=5.4p pd=21.5u ps=43u
XMI7 DRN IN VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.0p as=5.4p pd=21.5u ps=43u
XMI8 DRN IN VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.0p as=5.4p pd=21.5u ps=43u
XMI9 DRN IN VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.0p as=5.4p pd=21.5u ps=43u
XMI10 DRN IN VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.0p as=5.4p pd=21.5u ps=43u
XMI11 DRN IN VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.0p as=5.4p pd=21.5u ps=43u
XMI12 DRN IN VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.0p as=5.4p pd=21.5u ps=43u
XMI13 DRN IN VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.0p as=5.4p pd=21.5u ps=43u
XMI14 DRN IN VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.0p as=5.4p pd=21.5u ps=43u
XMI15 DRN IN VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.0p as=5.4p pd=21.5u ps=43u
XMI16 DRN IN VSS VSS sg13_lv_nmos w=20u l=1u ng=2 ad=3.0p as=5.4p pd=21.5u ps=43u

* input cascode
* holds the array's drains near its Vgs: no DIBL on the fold node and no Miller capacitance on IN
XMIC FOLD NICAS DRN VSS sg13_lv_nmos w=64u l=0.5u ng=8 ad=8.2p as=9.6p pd=72u ps=82u

* folding source
* Four PMOS units over 1.06 kohm of rppd each, 0.1 V at 80 uA. The degeneration divides the gain from
* PFOLD by about 2.3, so the line's noise and its leakage drift reach FOLD weakened. L = 0.5 um keeps
* the units' output resistance up with only 0.18 V across them, at 192 um2 of gate in all.
XMPS1 FOLD PFOLD PSRC1 VDD sg13_lv_pmos w=96u l=0.5u ng=16 ad=14.0p as=17.4p pd=52u ps=66u
XRPS1 VDD PSRC1 VSS rppd w=2e-6 l=7.9e-6
XMPS2 FOLD PFOLD PSRC2 VDD sg13_lv_pmos w=96u l=0.5u ng=16 ad=14.0p as=17.4p pd=52u ps=66u
XRPS2 VDD PSRC2 VSS rppd w=2e-6 l=7.9e-6
XMPS3 FOLD PFOLD PSRC3 VDD sg13_lv_pmos w=96u l=0.5u ng=16 ad=14.0p as=17.4p pd=52u ps=66u
XRPS3 VDD PSRC3 VSS rppd w=2e-6 l=7.9e-6
XMPS4 FOLD PFOLD PSRC4 VDD sg13_lv_pmos w=96u l=0.5u ng=16 ad=14.0p as=17.4p pd=52u ps=66u
XRPS4 VDD PSRC4 VSS rppd w=2e-6 l=7.9e-6

* output branch
* wide, long cascode in weak inversion: small Vdsat under the fold node and gain at both reset levels
XMPK OUT PCAS FOLD VDD sg13_lv_pmos w=192u l=1u ng=16 ad=28.0p as=34.8p pd=104u ps=132u
* 24 uA sink over 1.67 kohm of rppd (0.04 V); L = 2 um for output resistance with 0.2 V across the sink
XMNK OUT NCAS NSNK VSS sg13_lv_nmos w=96u l=2u ng=8 ad=14.4p as=21.6p pd=103u ps=155u
XMNS1 NSNK NSINK NSRC VSS sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMNS2 NSNK NSINK NSRC VSS sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRNS NSRC VSS VSS rppd w=2e-6 l=12.7e-6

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
