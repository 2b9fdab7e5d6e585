* slice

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

* Drive the control lines of one column
* Kit buffers give each line a real source impedance and edge; complements come from kit inverters
.subckt lines VDD VSS RSTI SMPI CDSI CMPI LRNI FSFDI INTI XFERI SEL0I SEL1I SEL2I SEL3I SEL4I SEL5I SEL6I SEL7I PREI SHI
+ RST RSTB SMP SMPB CDS CDSB CMP LRN FSFD INT XFER XFERB SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 PRE SH
XBRST RSTI VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_4
XIRST RSTI VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_4
XBSMP SMPI VSS VSS VDD VDD SMP sky130_fd_sc_hd__buf_4
XISMP SMPI VSS VSS VDD VDD SMPB sky130_fd_sc_hd__inv_4
XBCDS CDSI VSS VSS VDD VDD CDS sky130_fd_sc_hd__buf_4
XICDS CDSI VSS VSS VDD VDD CDSB sky130_fd_sc_hd__inv_4
XBXFER XFERI VSS VSS VDD VDD XFER sky130_fd_sc_hd__buf_4
XIXFER XFERI VSS VSS VDD VDD XFERB sky130_fd_sc_hd__inv_4
XBCMP CMPI VSS VSS VDD VDD CMP sky130_fd_sc_hd__buf_4
XBLRN LRNI VSS VSS VDD VDD LRN sky130_fd_sc_hd__buf_4
XBFSFD FSFDI VSS VSS VDD VDD FSFD sky130_fd_sc_hd__buf_4
XBINT INTI VSS VSS VDD VDD INT sky130_fd_sc_hd__buf_4
XBSEL0 SEL0I VSS VSS VDD VDD SEL0 sky130_fd_sc_hd__buf_4
XBSEL1 SEL1I VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__buf_4
XBSEL2 SEL2I VSS VSS VDD VDD SEL2 sky130_fd_sc_hd__buf_4
XBSEL3 SEL3I VSS VSS VDD VDD SEL3 sky130_fd_sc_hd__buf_4
XBSEL4 SEL4I VSS VSS VDD VDD SEL4 sky130_fd_sc_hd__buf_4
XBSEL5 SEL5I VSS VSS VDD VDD SEL5 sky130_fd_sc_hd__buf_4
XBSEL6 SEL6I VSS VSS VDD VDD SEL6 sky130_fd_sc_hd__buf_4
XBSEL7 SEL7I VSS VSS VDD VDD SEL7 sky130_fd_sc_hd__buf_4
XBPRE PREI VSS VSS VDD VDD PRE sky130_fd_sc_hd__buf_4
XBSH SHI VSS VSS VDD VDD SH sky130_fd_sc_hd__buf_4

* Estimate the column wire of the global lines
* 240 um of second metal along eight pixels, about 0.15 fF per um
CWRST RST VSS 36f
CWRSTB RSTB VSS 36f
CWSMP SMP VSS 36f
CWSMPB SMPB VSS 36f
CWCDS CDS VSS 36f
CWCDSB CDSB VSS 36f
CWXFER XFER VSS 36f
CWXFERB XFERB VSS 36f
CWCMP CMP VSS 36f
CWLRN LRN VSS 36f
CWFSFD FSFD VSS 36f
CWINT INT VSS 36f
CWPRE PRE VSS 10f
CWSH SH VSS 10f

* Estimate the row wire of the select lines
* Each row line is loaded as if it crossed 32 columns of 30 um
CWSEL0 SEL0 VSS 150f
CWSEL1 SEL1 VSS 150f
CWSEL2 SEL2 VSS 150f
CWSEL3 SEL3 VSS 150f
CWSEL4 SEL4 VSS 150f
CWSEL5 SEL5 VSS 150f
CWSEL6 SEL6 VSS 150f
CWSEL7 SEL7 VSS 150f
.ends lines

.subckt slice VDD VSS VDDPIX DET VREF VRS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ RSTI SMPI CDSI CMPI LRNI FSFDI INTI XFERI SEL0I SEL1I SEL2I SEL3I SEL4I SEL5I SEL6I SEL7I PREI SHI RBL OUT

* Bias the column and set the threshold
XBIAS VDD VSS VBN VBNC VBPC VBP IUNIT biasgen
XTHRESHOLD VDD VSS VREF IUNIT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTH thdac

* Drive the lines
XLINES VDD VSS RSTI SMPI CDSI CMPI LRNI FSFDI INTI XFERI SEL0I SEL1I SEL2I SEL3I SEL4I SEL5I SEL6I SEL7I PREI SHI
+ RST RSTB SMP SMPB CDS CDSB CMP LRN FSFD INT XFER XFERB SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 PRE SH lines

* Place the pixel under test in row 0
XPIXEL VDDPIX VSS DET VREF VRS VTH RST RSTB CDS CDSB XFER XFERB SMP SMPB CMP LRN INT FSFD SEL0 COL RBL VBN VBNC VBPC VBP pixel

* Load the column with seven idle pixels
XIDLE1 VDD VSS VREF VRS VTH CDS SMP SMPB COL RBL VBN VBNC VBPC VBP pixel_idle
XIDLE2 VDD VSS VREF VRS VTH CDS SMP SMPB COL RBL VBN VBNC VBPC VBP pixel_idle
XIDLE3 VDD VSS VREF VRS VTH CDS SMP SMPB COL RBL VBN VBNC VBPC VBP pixel_idle
XIDLE4 VDD VSS VREF VRS VTH CDS SMP SMPB COL RBL VBN VBNC VBPC VBP pixel_idle
XIDLE5 VDD VSS VREF VRS VTH CDS SMP SMPB COL RBL VBN VBNC VBPC VBP pixel_idle
XIDLE6 VDD VSS VREF VRS VTH CDS SMP SMPB COL RBL VBN VBNC VBPC VBP pixel_idle
XIDLE7 VDD VSS VREF VRS VTH CDS SMP SMPB COL RBL VBN VBNC VBPC VBP pixel_idle

* Read the column
XCOLUMN VDD VSS COL RBL PRE SH VBP VBN OUT VREF colsh

* Estimate the column wires
* 8 x 30 um of second metal for COL and RBL, and the VTH line shared along the column
CWCOL COL VSS 36f
CWRBL RBL VSS 36f
CWVTH VTH VSS 36f
.ends slice

.subckt die VDD VSS VDDPIX DET0 DET1 DET2 DET3 DET4 DET5 DET6 DET7 VREF VRS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ RSTI SMPI CDSI CMPI LRNI FSFDI INTI XFERI SEL0I SEL1I SEL2I SEL3I SEL4I SEL5I SEL6I SEL7I PREI SHI RBL OUT

* Bias the column and set the threshold
XBIAS VDD VSS VBN VBNC VBPC VBP IUNIT biasgen
XTHRESHOLD VDD VSS VREF IUNIT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VTH thdac

* Drive the lines
XLINES VDD VSS RSTI SMPI CDSI CMPI LRNI FSFDI INTI XFERI SEL0I SEL1I SEL2I SEL3I SEL4I SEL5I SEL6I SEL7I PREI SHI
+ RST RSTB SMP SMPB CDS CDSB CMP LRN FSFD INT XFER XFERB SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 PRE SH lines

* Place eight whole pixels on one VTH line
XPIXEL0 VDDPIX VSS DET0 VREF VRS VTH RST RSTB CDS CDSB XFER XFERB SMP SMPB CMP LRN INT FSFD SEL0 COL RBL VBN VBNC VBPC VBP pixel
XPIXEL1 VDDPIX VSS DET1 VREF VRS VTH RST RSTB CDS CDSB XFER XFERB SMP SMPB CMP LRN INT FSFD SEL1 COL RBL VBN VBNC VBPC VBP pixel
XPIXEL2 VDDPIX VSS DET2 VREF VRS VTH RST RSTB CDS CDSB XFER XFERB SMP SMPB CMP LRN INT FSFD SEL2 COL RBL VBN VBNC VBPC VBP pixel
XPIXEL3 VDDPIX VSS DET3 VREF VRS VTH RST RSTB CDS CDSB XFER XFERB SMP SMPB CMP LRN INT FSFD SEL3 COL RBL VBN VBNC VBPC VBP pixel
XPIXEL4 VDDPIX VSS DET4 VREF VRS VTH RST RSTB CDS CDSB XFER XFERB SMP SMPB CMP LRN INT FSFD SEL4 COL RBL VBN VBNC VBPC VBP pixel
XPIXEL5 VDDPIX VSS DET5 VREF VRS VTH RST RSTB CDS CDSB XFER XFERB SMP SMPB CMP LRN INT FSFD SEL5 COL RBL VBN VBNC VBPC VBP pixel
XPIXEL6 VDDPIX VSS DET6 VREF VRS VTH RST RSTB CDS CDSB XFER XFERB SMP SMPB CMP LRN INT FSFD SEL6 COL RBL VBN VBNC VBPC VBP pixel
XPIXEL7 VDDPIX VSS DET7 VREF VRS VTH RST RSTB CDS CDSB XFER XFERB SMP SMPB CMP LRN INT FSFD SEL7 COL RBL VBN VBNC VBPC VBP pixel

* Read the column
XCOLUMN VDD VSS COL RBL PRE SH VBP VBN OUT VREF colsh

* Estimate the column wires
CWCOL COL VSS 36f
CWRBL RBL VSS 36f
CWVTH VTH VSS 36f
.ends die
