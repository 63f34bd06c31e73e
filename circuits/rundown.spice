* Rundown current source and sink

.subckt rundown OUT IRUN RUN POLQ POLQB PRECH PRECHB VDD VSS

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
XMP0C PB PCAS P0 VDD sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMP0 P0 PB VDD VDD sg13_lv_pmos w=16u l=16u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* gate filters
* The 1:2 mirrors pass four times the reference's noise, the bench's shot
* noise included, into the hold while the current flows. Each output gate
* therefore sits behind 0.4 Mohm of rppd and 10 pF (corner near 40 kHz);
* rppd has no gate to leak into the line. Transmission gates on PRECH bypass
* both during a long reset, so they have settled at power-up. A lone PMOS
* barely conducts at the PMOS gate's level at 1.08 V and -20 C.
XRRN IRUN NG VSS rppd w=0.5e-6 l=770e-6
XCRN NG VSS cap_cmim w=81.6u l=81.6u
XBRN IRUN PRECH NG VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XBRNP IRUN PRECHB NG VDD sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRRP PB PG VSS rppd w=0.5e-6 l=770e-6
XCRP PG VDD cap_cmim w=81.6u l=81.6u
XBRP PB PRECHB PG VDD sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XBRPN PB PRECH PG VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* sink for holes
* two units of the input diode, 10 uA, same cascode, so the current stays twice IRUN over the hold's range
XMN5 N5 NG VSS VSS sg13_lv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMN5C NSD NCAS N5 VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMN6 N6 NG VSS VSS sg13_lv_nmos w=8u l=8u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMN6C NSD NCAS N6 VSS sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* source for electrons
* two units of the PMOS reference, 10 uA
XMP5 P5 PG VDD VDD sg13_lv_pmos w=16u l=16u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMP5C PSD PCAS P5 VDD sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMP6 P6 PG VDD VDD sg13_lv_pmos w=16u l=16u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMP6C PSD PCAS P6 VDD sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* steering logic
XG1 NSELB RUN POLQ VDD VSS sg13g2_nand2_1
XG2 NSEL NSELB VDD VSS sg13g2_inv_1
XG3 PSELB RUN POLQB VDD VSS sg13g2_nand2_1
XG4 PSEL PSELB VDD VSS sg13g2_inv_1

* sink steering
* the idle current flows into a diode near the hold's level, so the cascode drain barely moves
XMSN1 OUT NSEL NSD VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSN0 NDMP NSELB NSD VSS sg13_lv_nmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDN NDMP NDMP VDD VDD sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* source steering
XMSP1 OUT PSELB PSD VDD sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSP0 PDMP PSEL PSD VDD sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMDP PDMP PDMP VSS VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
.ends rundown
