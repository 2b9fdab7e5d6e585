* sfd

.subckt sfd VDD VSS NODE VRS RST SELS COL

* integration node
XC1 NODE VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 660 fF, 742 fF at cap high

* follower in its own n-well
* The well is tied to the source, so the follower has no body effect.
XM1 VSS NODE follower follower sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8/0.5, |Vgs| 0.88 V at tt and 0.94 V at ss_cold on the column load

* reset to VRS
XM2 NODE RST VRS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, long enough to keep leakage off the node

* select inverter
XM3 select_bar SELS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4 select_bar SELS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* select transmission gate
* COL starts near 0.95 V at ss_cold, where the body effect leaves the NMOS off and a PMOS with its
* well at VDD barely on. The PMOS therefore sits in its own n-well tied to COL, which holds the
* follower gain at 0.98 or more from the reset level up.
XM5 COL SELS follower VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ adds conductance at tt and ff_hot
XM6 COL select_bar follower COL sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ its drop varies by under 2% of the COL step at ss_cold

.ends sfd
