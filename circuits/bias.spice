* Bias distribution

.subckt bias IBIAS IB_CSA IB_SHP IB_CMP IB_DAC VDD VSS

* input diode
* 10 uA from the bench; 8u/4u keeps gm low, so mirror noise stays under the blocks' own
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMN1 PB IBIAS VSS VSS sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* PMOS reference
XMP0 PB PB VDD VDD sg13_lv_pmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u

* block currents
* 1:1 copies, 10 uA each into the blocks' own NMOS diodes; long L for a flat current over their levels
* The comparator biases itself, so its copy is a quarter, 2.5 uA.
XMP1 IB_CSA PB VDD VDD sg13_lv_pmos w=3.2u l=4u ad=1.09p as=1.09p pd=7.08u ps=7.08u
XMP2 IB_SHP PB VDD VDD sg13_lv_pmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMP3 IB_CMP PB VDD VDD sg13_lv_pmos w=4u l=4u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP4 IB_DAC PB VDD VDD sg13_lv_pmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u

* mirror gate decoupling: 2 pF filters the reference's noise below the shaper band
XCPB PB VDD cap_cmim w=36.5e-6 l=36.5e-6
.ends bias
