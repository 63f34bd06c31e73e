* CSA gate bias lines

.subckt csabias IB PFOLD PCAS NCAS NICAS NSINK PRECH PRECHB VDD VSS

* sink reference
* 10 uA from the bias block; 8u/2u units run near weak inversion so the sink saturates at 0.1 V
XMNR IB IB VSS VSS sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* the sink gate line carries no DC current
XRSNK IB NSINK VSS rppd w=1e-6 l=1e-6

* folding source reference
XMNP PFOLD IB VSS VSS sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* PMOS unit 16u/4u at 10 uA: gm/Id near 7 keeps the folding source quiet, long L for a high fold-node resistance
XMPR PFOLD PFOLD VDD VDD sg13_lv_pmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u

* PMOS cascode gate
* a narrower diode drops more than the cascode's Vsg, which leaves the source its Vdsat
XMNC PCAS IB VSS VSS sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPC PCAS PCAS VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* NMOS cascode gate
* 10 uA in a 1u/2u diode sits about 0.15 V above the sink's Vgs
XMPN NCAS PFOLD VDD VDD sg13_lv_pmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMNN NCAS NCAS VSS VSS sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* input cascode gate
* an array replica at the same density under a cascode replica, 10 uA
XMPI NICAS PFOLD VDD VDD sg13_lv_pmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMIR1 NICAS NICAS NIR VSS sg13_lv_nmos w=2.5u l=0.25u ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMIR0 NIR NIR VSS VSS sg13_lv_nmos w=10u l=0.25u ad=3.4p as=3.4p pd=20.68u ps=20.68u
.ends csabias
