* biasgen

.subckt biasgen VDD VSS VBN VBNC VBPC VBP IUNIT

* core pair at ratio 4
* Both sides stay in weak inversion at 200 nA, so I R is n Ut ln 4.
XM1a core_gate core_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1b core_gate core_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2a mirror_gate core_gate degen VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2b mirror_gate core_gate degen VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2c mirror_gate core_gate degen VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2d mirror_gate core_gate degen VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2e mirror_gate core_gate degen VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2f mirror_gate core_gate degen VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2g mirror_gate core_gate degen VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2h mirror_gate core_gate degen VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* degeneration resistor
* Four 57 um legs give 231 kOhm, 47 mV at 205 nA. The thdac uses legs of the same width.
XR1 degen r1 VSS sky130_fd_pr__res_high_po w=0.35 l=57
XR2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=57
XR3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=57
XR4 r3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=57

* core mirror
* Every PMOS copy of the core current is 16/4, long enough to hold the supply error to about 1.4% per 0.1 V.
XM3 core_gate mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4 mirror_gate mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* start-up
* XC1 lifts start_sense with a rising supply, so XM5 pulls mirror_gate down and core_gate up. Once the core
* runs, XM6 holds start_sense at VSS and the branch draws nothing. It acts only while the supply rises.
XM5 mirror_gate start_sense core_gate VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks microamps at full gate drive
XM6 start_sense core_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ core unit, 100 nA against the coupled ramp current
XC1 VDD start_sense sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, large against the few fF of start_sense

* VBN from four unit diodes at 200 nA
XM7 VBN mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM8a VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8b VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8c VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8d VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against kick from the pixel gates

* VBP from four unit diodes at 200 nA
XM9a VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9b VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9c VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9d VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10a VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10b VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10c VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10d VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3 VDD VBP sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF to VDD so VBP follows the supply

* VBNC from unit cascode diodes on a triode foot
* The foot drops the Vds that a unit source gets under a unit cascode, about 0.2 V above its saturation voltage.
XM11 VBNC mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM12a VBNC VBNC ncasc_foot VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12b VBNC VBNC ncasc_foot VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12c VBNC VBNC ncasc_foot VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12d VBNC VBNC ncasc_foot VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 ncasc_foot VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ triode foot, 0.2 to 0.3 V at 200 nA. Width 0.42 at this length fails the ss model check
XC4 VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, as on VBN

* VBPC from unit cascode diodes under a triode head
XM14a VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14b VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14c VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14d VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15a VBPC VBPC pcasc_head VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM15b VBPC VBPC pcasc_head VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM15c VBPC VBPC pcasc_head VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM15d VBPC VBPC pcasc_head VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM16 pcasc_head VBPC VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=20 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ triode head, 0.2 to 0.3 V at 200 nA
XC5 VDD VBPC sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, as on VBP

* IUNIT into the thdac diode
XM17 IUNIT mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends biasgen
