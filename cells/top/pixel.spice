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

* Load the shared lines as an idle pixel does
* Its select switches and range-bit driver are held open, its SFD resets with the others, and its comparator
* samples VTH with them. Its CTIA output is taken at VREF.
.subckt pixel_idle VDD VSS VREF VRS VTH CDS SMP SMPB COL RBL VBN VBNC VBPC VBP
XSELCN VREF VSS COL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSELCP VREF VDD COL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSFD VDD VSS NODE VRS CDS VSS COL sfd
XRBLP RBL VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBLN RBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSAMPLEN VTH SMP SAMPLE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSAMPLEP VTH SMPB SAMPLE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSAMPLEC SAMPLE VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XSAMPLEG VSS SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Load the bias lines with the CTIA's gates
XGATEVBN VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGATEVBNC VSS VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGATEVBPC VDD VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGATEVBP VDD VBP VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends pixel_idle
