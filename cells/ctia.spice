* ctia

.subckt ctia VDD VSS INN VREF OUT RST RSTB CDS CDSB XFER XFERB SELC SELCB COL VBN VBNC VBPC VBP

* tail, four VBN units for 200 nA
XMtail1 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail2 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail3 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtail4 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* 4 um2 each. The pair's gate sets most of the INN capacitance, which sets the feedback factor while the
* pixel is read. Going from 3 to 2 um of width took 6 fF off INN in the extracted pixel and 1.8 e- off the
* noise at ff_hot. The fold sources and the mirror set most of the offset at any pair size.
XMinref fold_left VREF tail VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMininn fold_right INN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fold sources, four VBP units each for 200 nA
XMtopl1 fold_left VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtopl2 fold_left VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtopl3 fold_left VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtopl4 fold_left VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtopr1 fold_right VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtopr2 fold_right VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtopr3 fold_right VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtopr4 fold_right VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascodes, 100 nA each
* The PMOS runs at four times the density of a VBP unit and the NMOS at twice that of a VBN unit, so
* each drops 25 to 50 mV more Vgs than the cascode lines assume. The fold node then sits higher, which
* keeps the PMOS cascode saturated with OUT at 1.2 V and VDD at 1.62 V. They are drawn at half the
* width and length of the first cut, the same ratio, so that each fits at the end of its row.
XMcpl mirror VBPC fold_left VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcpr OUT VBPC fold_right VDD sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcnl mirror VBNC sink_left VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMcnr OUT VBNC sink_right VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wide-swing mirror
* A long narrow mirror runs in moderate inversion at a lower gm than the first cut's 2/2, so the input pair
* sets more of the noise: with all else equal the tt estimate fell from 134 to 127 e-. It keeps the 4 um2 of
* gate and the offset share, but its pole falls with its gm, which cost about 5 degrees in reset.
XMsinkl sink_left mirror VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMsinkr sink_right mirror VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* integration capacitor
* Cint is drawn larger than CX, so that CX with the junctions of both switches on X takes 0.97 to 0.98 of
* Cint_eff. The rest cancels the sample switch's own charge injection, which grows with the level on X and
* made the subtraction remove 2 to 5% too much with the two caps matched. That holds on the schematic. In
* the extracted pixel the wiring on X makes CX_eff 1.08 to 1.13 of Cint_eff, which is still open.
XCint INN OUT sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15 $ 10.6 fF at tt

* reset T-switch, INN side
* Minimum devices keep charge injection and junction leakage on INN small. The guard holds the middle
* node at VREF while open, so this pair sees only the OTA offset across it.
XMrnin INN RST middle VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMrpin INN RSTB middle VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset T-switch, OUT side
XMrnout middle RST OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMrpout middle RSTB OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* guard
XMguard middle RST VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, passes VREF with 1.2 V of drive

* reset sample capacitor
* The bottom plate sits on VREF, so X holds OUT against the level that INN returns to in the transfer.
XCx X VREF sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ the kit's smallest MIM, 9.2 fF at tt

* sample T-switch, X side
* X follows OUT while CDS is high and holds the reset level while the window runs.
XMsnx X CDS cds_middle VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as the reset switch
XMspx X CDSB cds_middle VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* sample T-switch, OUT side
XMsno cds_middle CDS OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMspo cds_middle CDSB OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMsguard cds_middle CDS VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* transfer T-switch, X side
* XFER moves the charge of X onto INN, where the loop puts it on Cint.
XMtnx X XFER xfer_middle VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMtpx X XFERB xfer_middle VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* transfer T-switch, INN side
XMtni xfer_middle XFER INN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMtpi xfer_middle XFERB INN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMtguard xfer_middle XFER VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* output load while not read
* A MIM loads OUT whenever SELC is open. It holds the loop's phase margin while the other rows are read,
* when S1 is open, the sampling caps are off and OUT would see nothing but the wire, and it narrows the
* noise band at the start sample and at S1 opening. It comes off while COL loads OUT, so the read settles fast.
XMloadn OUT SELCB load VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMloadp OUT SELC load VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as wide as XMselp, whose row it shares
XCload load VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 20 fF at tt

* column switch
* COL sits near VREF, where the NMOS has little drive, so the PMOS is the wider one. Near 0.85 V at
* ss_cold both are weak (about 0.5 MOhm), which still leaves the COL pole above 1 MHz.
XMseln OUT SELC COL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
XMselp OUT SELCB COL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 9 kOhm at VREF at tt

.ends ctia
