* Hold, rundown and comparator without the front end

.include $ROOT/circuits/hold.spice
.include $ROOT/circuits/rundown.spice
.include $ROOT/circuits/comparator.spice
.include $ROOT/circuits/trimdac.spice
.include $ROOT/circuits/refs.spice
.include $ROOT/circuits/bias.spice
.param voff=0

* The including deck drives TRACKA RUNA PRECHA POLQA and TQA4 to TQA0.

* supply and bench references
VDD VDD 0 {vdd}
IIBIAS VDD IBIAS 10u
RIBIAS VDD IBIAS 1G
IIRUN VDD IRUN 5u
RIRUN VDD IRUN 1G
VVINJ VINJS 0 0.24
RVINJ VINJS VINJ 1k

* shaper output at rest
* A bench source copies VBL, plus the offset voff, into the hold through
* 50 ohm in place of the CSA and shaper.
EBASE BASE 0 VBL 0 1
VOFF BASEO BASE {voff}
RBASE BASEO SHOUT 50

* loads in place of the CSA and shaper bias diodes
RLCSA IB_CSA 0 50k
RLSHP IB_SHP 0 50k

* analog blocks
XHLD SHOUT HOLD TRACK TRACKB VDD 0 hold
XRUN HOLD IRUN RUN POLQ POLQB PRECH PRECHB VDD 0 rundown
XCMP HOLD VBL CMP TRIMP TRIMN POLQ POLQB IB_CMP VDD 0 comparator
XDAC TQ0 TQ1 TQ2 TQ3 TQ4 TRIMP TRIMN IB_DAC VDD 0 trimdac
XREF VST VBL VINJ POLQ POLQB PRECH PRECHB VDD 0 refs
XBIA IBIAS IB_CSA IB_SHP IB_CMP IB_DAC VDD 0 bias

* wire load estimate
Cw_SHOUT SHOUT 0 0.1p
Cw_HOLD HOLD 0 0.2p
Cw_VBL VBL 0 0.3p

* control drivers, as in the channel
XBTRK TRACK TRACKA VDD 0 sg13g2_buf_2
XITRK TRACKB TRACKA VDD 0 sg13g2_inv_2
XBRUN RUN RUNA VDD 0 sg13g2_buf_1
XBPLQ POLQ POLQA VDD 0 sg13g2_buf_2
XIPLQ POLQB POLQA VDD 0 sg13g2_inv_2
XBPRE PRECH PRECHA VDD 0 sg13g2_buf_1
XIPRE PRECHB PRECHA VDD 0 sg13g2_inv_1
XBTQ4 TQ4 TQA4 VDD 0 sg13g2_buf_1
XBTQ3 TQ3 TQA3 VDD 0 sg13g2_buf_1
XBTQ2 TQ2 TQA2 VDD 0 sg13g2_buf_1
XBTQ1 TQ1 TQA1 VDD 0 sg13g2_buf_1
XBTQ0 TQ0 TQA0 VDD 0 sg13g2_buf_1

* comparator output into the controller's input buffer
XBCMP CMPB CMP VDD 0 sg13g2_buf_1
