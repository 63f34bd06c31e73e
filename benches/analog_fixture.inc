* Analog channel without the controller

.include $ROOT/circuits/csa.spice
.include $ROOT/circuits/csabias.spice
.include $ROOT/circuits/shaper.spice
.include $ROOT/circuits/hold.spice
.include $ROOT/circuits/rundown.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/circuits/trimdac.spice
.include $ROOT/circuits/refs.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/benches/trim.inc
.option klu xtrtol=7
.func bit(x, n) {floor(x/pow(2, n)) - 2*floor(x/pow(2, n+1))}

* the controller's count lag (COUNT_LAG in rtl/channel_ctrl.sv)
.param count_lag=35

* The including deck replays the controller's outputs with sources named
* TRACKA RUNA RSTA CLAMPA INJA PRECHA POLQA TQA4 to TQA0, and its hits
* with a current into STRIP. The buffers below are the channel's own. The
* supply ramps up in 1 us, so the deck replays the controller's power-up
* long reset too: RST until 5.6 us, CLAMP and PRECH until 6.1 us.

* supply and bench references
VDD VDD 0 PWL(0 0 1u {vdd})
IIBIAS VDD IBIAS 10u
RIBIAS VDD IBIAS 1G
IIRUN VDD IRUN 5u
RIRUN VDD IRUN 1G
VVINJ VINJS 0 0.24
RVINJ VINJS VINJ 1k

* strip: 10 pF with 10 ohm and 100 pA of leakage
RSTRIP IN STRIP 10
CSTRIP STRIP 0 10p
ILEAK STRIP 0 100p

* analog chain as in the channel
XCSA IN CSAOUT CSAOUT VST RST RSTB INJ INJB VINJ PFOLD PCAS NCAS NICAS NSINK VDD 0 csa
XCSB IB_CSA PFOLD PCAS NCAS NICAS NSINK PRECH PRECHB VDD 0 csabias
XSHP CSAOUT SHOUT VBL CLAMP CLAMPB POLQ POLQB IB_SHP VDD 0 shaper
XHLD SHOUT HOLD TRACK TRACKB VDD 0 hold
XRUN HOLD IRUN RUN POLQ POLQB PRECH PRECHB VDD 0 rundown
XCMP HOLD VBL CMP TRIMP TRIMN POLQ POLQB IB_CMP VDD 0 comparator
XDAC TQ0 TQ1 TQ2 TQ3 TQ4 TRIMP TRIMN IB_DAC VDD 0 trimdac
XREF VST VBL VINJ POLQ POLQB PRECH PRECHB VDD 0 refs
XBIA IBIAS IB_CSA IB_SHP IB_CMP IB_DAC VDD 0 bias

* wire load estimate, as in the channel
Cw_IN IN 0 0.3p
Cw_CSAOUT CSAOUT 0 0.1p
Cw_SHOUT SHOUT 0 0.1p
Cw_HOLD HOLD 0 0.2p
Cw_VBL VBL 0 0.3p

* control drivers, as in the channel
XBTRK TRACK TRACKA VDD 0 sg13g2_buf_2
XITRK TRACKB TRACKA VDD 0 sg13g2_inv_2
XBRUN RUN RUNA VDD 0 sg13g2_buf_1
XBRST RST RSTA VDD 0 sg13g2_buf_2
XIRST RSTB RSTA VDD 0 sg13g2_inv_2
XBCLP CLAMP CLAMPA VDD 0 sg13g2_buf_2
XICLP CLAMPB CLAMPA VDD 0 sg13g2_inv_2
XBINJ INJ INJA VDD 0 sg13g2_buf_1
XIINJ INJB INJA VDD 0 sg13g2_inv_1
XBPLQ POLQ POLQA VDD 0 sg13g2_buf_2
XIPLQ POLQB POLQA VDD 0 sg13g2_inv_2
XBPRE PRECH PRECHA VDD 0 sg13g2_buf_1
XIPRE PRECHB PRECHA VDD 0 sg13g2_inv_1
XBTQ4 TQ4 TQA4 VDD 0 sg13g2_buf_1
XBTQ3 TQ3 TQA3 VDD 0 sg13g2_buf_1
XBTQ2 TQ2 TQA2 VDD 0 sg13g2_buf_1
XBTQ1 TQ1 TQA1 VDD 0 sg13g2_buf_1
XBTQ0 TQ0 TQA0 VDD 0 sg13g2_buf_1
XBCMP CMPB CMP VDD 0 sg13g2_buf_1

