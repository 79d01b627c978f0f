* wiring of one drawn channel for schematic runs, rounded from its extraction
* A deck that runs the extracted channel, which holds its own wiring, defines
* tdc_channel_wiring empty before this file, and ngspice keeps that definition.

.subckt tdc_channel_wiring C1 C2 CHG CHGB RST1 RAMP RAMPB CKC XI1 SI1 SUM VBP VBC VSS
cc1    C1    VSS 42f
cc2    C2    VSS 122f
cchg   CHG   VSS 24f
cchgb  CHGB  VSS 28f
crst1  RST1  VSS 15f
cramp  RAMP  VSS 39f
crampb RAMPB VSS 37f
cckc   CKC   VSS 16f
cxi1   XI1   VSS 36f
csi1   SI1   VSS 129f
csum   SUM   VSS 43f
cvbp   VBP   VSS 87f
cvbc   VBC   VSS 61f
.ends tdc_channel_wiring
