* Rundown current source and sink

.subckt rundown OUT IRUN RUN POLQ POLQB VDD VSS

* input diode, cascoded
* 5 uA from the bench; 8u/8u in weak inversion, its drain held at the outputs' level by the cascode
XMN0C IRUN NCAS N0 VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMN0 N0 IRUN VSS VSS sg13_lv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* PMOS cascode gate
* an uncascoded copy of IRUN into a narrow diode; it also starts the NMOS cascode
XMN2 PCAS IRUN VSS VSS sg13_lv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMPC PCAS PCAS VDD VDD sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* NMOS cascode gate
XMPX NCAS PCAS VDD VDD sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNC NCAS NCAS VSS VSS sg13_lv_nmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PMOS reference, cascoded diode
XMN1C PB NCAS N1 VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMN1 N1 IRUN VSS VSS sg13_lv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMP0C PB PCAS P0 VDD sg13_lv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMP0 P0 PB VDD VDD sg13_lv_pmos w=16u l=8u ad=5.44p as=5.44p pd=32.68u ps=32.68u

* sink for holes
* 1:1 with the input diode, same cascode, so its current equals IRUN over the hold's range
XMN5 N5 IRUN VSS VSS sg13_lv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMN5C NSD NCAS N5 VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* source for electrons
XMP5 P5 PB VDD VDD sg13_lv_pmos w=16u l=8u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMP5C PSD PCAS P5 VDD sg13_lv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u

* steering logic
XG1 NSELB RUN POLQ VDD VSS sg13g2_nand2_1
XG2 NSEL NSELB VDD VSS sg13g2_inv_1
XG3 PSELB RUN POLQB VDD VSS sg13g2_nand2_1
XG4 PSEL PSELB VDD VSS sg13g2_inv_1

* sink steering
* the idle current flows into a diode near the hold's level, so the cascode drain barely moves
XMSN1 OUT NSEL NSD VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSN0 NDMP NSELB NSD VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDN NDMP NDMP VDD VDD sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* source steering
XMSP1 OUT PSELB PSD VDD sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSP0 PDMP PSEL PSD VDD sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMDP PDMP PDMP VSS VSS sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends rundown
