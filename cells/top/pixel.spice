* pixel

.subckt pixel VDD VSS DET VREF VRS VTH RST RSTB CDS CDSB XFER XFERB SMP SMPB CMP LRN INT FSFD SEL COL RBL VBN VBNC VBPC VBP
XSELECT VDD VSS DET INN NODE VREF S1 S1B S2 S2B S0 S0B insel
XCTIA VDD VSS INN VREF OUTC RST RSTB CDS CDSB XFER XFERB SELC COL VBN VBNC VBPC VBP ctia
* The SFD reset takes CDS, so its window starts with the CTIA's
XSFD VDD VSS NODE VRS CDS SELS COL sfd
XCOMPARE VDD VSS OUTC VTH SMP SMPB CMP BRIGHT BRIGHTB strongarm
XLATCH VDD VSS BRIGHT FSFD CMP LRN INT SEL RBL S0 S0B S1 S1B S2 S2B SELC SELS rangelatch

* Estimate wire loads
* A 30 um pitch with the MIMs over the devices, about 0.1 fF per um of first metal
CWINN INN VSS 0.5f
CWDET DET VSS 1f
CWNODE NODE VSS 1f
CWOUTC OUTC VSS 3f
CWBRIGHT BRIGHT VSS 1f
CWS1 S1 VSS 1f
CWS1B S1B VSS 1f
CWS2 S2 VSS 1f
CWS2B S2B VSS 1f
CWS0 S0 VSS 1f
CWS0B S0B VSS 1f
CWSELC SELC VSS 1.5f
CWSELS SELS VSS 1.5f
.ends pixel
