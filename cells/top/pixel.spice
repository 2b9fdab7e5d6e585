* pixel

.subckt pixel VDD VSS DET VREF VRS VTH RST RSTB CDS CDSB XFER XFERB SMP SMPB CMP LRN INT FSFD SEL COL RBL VBN VBNC VBPC VBP
XSELECT VDD VSS DET INN NODE VREF S1 S1B S2 S2B S0 S0B insel
XCTIA VDD VSS INN VREF OUTC RST RSTB CDS CDSB XFER XFERB SELC SELCB COL VBN VBNC VBPC VBP ctia
* The SFD reset takes CDS, so its window starts with the CTIA's
XSFD VDD VSS NODE VRS CDS SELS COL sfd
XCOMPARE VDD VSS OUTC VTH SMP SMPB CMP BRIGHT BRIGHTB strongarm
XLATCH VDD VSS BRIGHT FSFD CMP LRN INT SEL RBL S0 S0B S1 S1B S2 S2B SELC SELCB SELS rangelatch
.ends pixel
