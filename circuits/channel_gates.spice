* Strip readout channel with the controller's gates

* The controller is the subcircuit channel_ctrl of kit cells that
* tools/gates_spice.py writes from the gate netlist. The deck includes it.
.subckt channel_gates IN VINJ IBIAS IRUN CLK TRIG POL TEST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RST_N
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID BUSY OVF UNF PILE LOST VDD VDDD VSS

* analog chain
XCSA IN CSAOUT CSAOUT VST RST RSTB INJ INJB VINJ PFOLD PCAS NCAS NICAS NSINK VDD VSS csa
XCSB IB_CSA PFOLD PCAS NCAS NICAS NSINK PRECH PRECHB VDD VSS csabias
XSHP CSAOUT SHOUT VBL CLAMP CLAMPB POLQ POLQB IB_SHP VDD VSS shaper
XHLD SHOUT HOLD TRACK TRACKB VDD VSS hold
XRUN HOLD IRUN RUN POLQ POLQB PRECH PRECHB VDD VSS rundown
XCMP HOLD VBL CMP TRIMP TRIMN POLQ POLQB IB_CMP VDD VSS comparator
XDAC TQ0 TQ1 TQ2 TQ3 TQ4 TRIMP TRIMN IB_DAC VDD VSS trimdac
XREF VST VBL VINJ POLQ POLQB PRECH PRECHB VDD VSS refs
XBIA IBIAS IB_CSA IB_SHP IB_CMP IB_DAC VDD VSS bias

* wire load estimate
Cw_IN IN VSS 0.3p
Cw_CSAOUT CSAOUT VSS 0.1p
Cw_SHOUT SHOUT VSS 0.1p
Cw_HOLD HOLD VSS 0.2p
Cw_VBL VBL VSS 0.3p

* controller inputs
XBCLK CLKB CLK VDDD VSS sg13g2_buf_2
XBTRG TRGB TRIG VDDD VSS sg13g2_buf_1
XBPOL POLB POL VDDD VSS sg13g2_buf_1
XBTST TSTB TEST VDDD VSS sg13g2_buf_1
XBRSN RSNB RST_N VDDD VSS sg13g2_buf_1
XBCMP CMPB CMP VDDD VSS sg13g2_buf_1
XBTR4 TRB4 TRIM4 VDDD VSS sg13g2_buf_1
XBTR3 TRB3 TRIM3 VDDD VSS sg13g2_buf_1
XBTR2 TRB2 TRIM2 VDDD VSS sg13g2_buf_1
XBTR1 TRB1 TRIM1 VDDD VSS sg13g2_buf_1
XBTR0 TRB0 TRIM0 VDDD VSS sg13g2_buf_1

* configuration: nhold 98, rdly 1, rwid 3, cwid 160
XTHI CFGHI VDDD VSS sg13g2_tiehi
XTLO CFGLO VDDD VSS sg13g2_tielo

XCTL CLKB RSNB TRGB POLB TSTB TRB4 TRB3 TRB2 TRB1 TRB0 CMPB
+ CFGLO CFGHI CFGHI CFGLO CFGLO CFGLO CFGHI CFGLO
+ CFGLO CFGLO CFGLO CFGHI
+ CFGLO CFGLO CFGHI CFGHI
+ CFGHI CFGLO CFGHI CFGLO CFGLO CFGLO CFGLO CFGLO
+ TRACKA RUNA RSTA CLAMPA INJA POLQA PRECHA TQA4 TQA3 TQA2 TQA1 TQA0
+ CA7 CA6 CA5 CA4 CA3 CA2 CA1 CA0 VALIDA BUSYA OVFA UNFA PILEA LOSTA VDDD VSS channel_ctrl

* analog controls
XBTRK TRACK TRACKA VDDD VSS sg13g2_buf_2
XITRK TRACKB TRACKA VDDD VSS sg13g2_inv_2
XBRUN RUN RUNA VDDD VSS sg13g2_buf_1
XBRST RST RSTA VDDD VSS sg13g2_buf_2
XIRST RSTB RSTA VDDD VSS sg13g2_inv_2
XBCLP CLAMP CLAMPA VDDD VSS sg13g2_buf_2
XICLP CLAMPB CLAMPA VDDD VSS sg13g2_inv_2
XBINJ INJ INJA VDDD VSS sg13g2_buf_1
XIINJ INJB INJA VDDD VSS sg13g2_inv_1
XBPLQ POLQ POLQA VDDD VSS sg13g2_buf_2
XIPLQ POLQB POLQA VDDD VSS sg13g2_inv_2
XBPRE PRECH PRECHA VDDD VSS sg13g2_buf_1
XIPRE PRECHB PRECHA VDDD VSS sg13g2_inv_1
XBTQ4 TQ4 TQA4 VDDD VSS sg13g2_buf_1
XBTQ3 TQ3 TQA3 VDDD VSS sg13g2_buf_1
XBTQ2 TQ2 TQA2 VDDD VSS sg13g2_buf_1
XBTQ1 TQ1 TQA1 VDDD VSS sg13g2_buf_1
XBTQ0 TQ0 TQA0 VDDD VSS sg13g2_buf_1

* result outputs
XBC7 CODE7 CA7 VDDD VSS sg13g2_buf_1
XBC6 CODE6 CA6 VDDD VSS sg13g2_buf_1
XBC5 CODE5 CA5 VDDD VSS sg13g2_buf_1
XBC4 CODE4 CA4 VDDD VSS sg13g2_buf_1
XBC3 CODE3 CA3 VDDD VSS sg13g2_buf_1
XBC2 CODE2 CA2 VDDD VSS sg13g2_buf_1
XBC1 CODE1 CA1 VDDD VSS sg13g2_buf_1
XBC0 CODE0 CA0 VDDD VSS sg13g2_buf_1
XBVAL VALID VALIDA VDDD VSS sg13g2_buf_1
XBBSY BUSY BUSYA VDDD VSS sg13g2_buf_1
XBOVF OVF OVFA VDDD VSS sg13g2_buf_1
XBUNF UNF UNFA VDDD VSS sg13g2_buf_1
XBPIL PILE PILEA VDDD VSS sg13g2_buf_1
XBLST LOST LOSTA VDDD VSS sg13g2_buf_1
.ends channel_gates
