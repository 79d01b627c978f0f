* wiring of one drawn channel for schematic runs, rounded from its extraction
* A deck that runs the extracted channel, which holds its own wiring, defines
* tdc_channel_wiring empty before this file, and ngspice keeps that definition.

.subckt tdc_channel_wiring C1 C2 CHG CHGB RST1 RAMP RAMPB CKC XI1 SI1 SUM VBP VBC VSS
cc1    C1    VSS 45f
cc2    C2    VSS 130f
cchg   CHG   VSS 26f
cchgb  CHGB  VSS 33f
crst1  RST1  VSS 10f
cramp  RAMP  VSS 39f
crampb RAMPB VSS 32f
cckc   CKC   VSS 17f
cxi1   XI1   VSS 61f
csi1   SI1   VSS 130f
csum   SUM   VSS 56f
cvbp   VBP   VSS 87f
cvbc   VBC   VSS 58f
.ends tdc_channel_wiring
