* insel

.subckt insel VDD VSS DET INN NODE VREF S1 S1B S2 S2B S0 S0B

* Every switch is a minimum device, so the junctions on DET and INN leak and inject as little as the
* kit allows. Their PMOS drains on DET, with the wells at VDD, are the clamp that holds DET near
* VDD + 0.5 V when the CTIA saturates.

* S1, detector side
XMs1nd DET S1 s1_middle VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs1pd DET S1B s1_middle VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* S1, INN side
XMs1ni s1_middle S1 INN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs1pi s1_middle S1B INN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* S1 guard
* While S1 is open this holds the middle node at VREF, so the INN side sees almost no voltage.
XMs1g s1_middle S1 VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* S2, detector side
XMs2nd DET S2 s2_middle VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2pd DET S2B s2_middle VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* S2, NODE side
XMs2nn s2_middle S2 NODE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2pn s2_middle S2B NODE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* S2 guard
XMs2g s2_middle S2 VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* S0 to VREF
XMs0n DET S0 VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs0p DET S0B VREF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends insel
