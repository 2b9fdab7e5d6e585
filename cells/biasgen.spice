* biasgen

.subckt biasgen VDD VSS VBN VBNC VBPC VBP IUNIT

* core pair at ratio 4
* Both sides stay in weak inversion at 200 nA. XM2 runs at a lower Vds than the diode XM1, so I R comes out
* 43 mV at tt, a little below n Ut ln 4.
XM1a core_gate core_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1b core_gate core_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2a core_drain core_gate degen VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2b core_drain core_gate degen VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2c core_drain core_gate degen VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2d core_drain core_gate degen VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2e core_drain core_gate degen VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2f core_drain core_gate degen VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2g core_drain core_gate degen VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2h core_drain core_gate degen VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* degeneration resistor
* Four 52.5 um legs give 213 kOhm, 43 mV at 204 nA. That length sets IUNIT to 205 nA at tt with the cascode
* in place. The thdac uses legs of the same width.
XR1 degen r1 VSS sky130_fd_pr__res_high_po w=0.35 l=52.5
XR2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=52.5
XR3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=52.5
XR4 r3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=52.5

* core cascode
* Without it the drains of XM2 sat on mirror_gate and followed the supply. The kit's nfet loses 3% of its
* weak-inversion current per 0.18 V of Vds at L = 2 and still 2% at L = 8, so the core moved about 2.5% per 10%
* of supply. XM21 holds those drains between 0.18 and 0.31 V. Its gate is one wide diode above core_gate, and the
* long narrow cascode needs 0.21 to 0.26 V more gate drive than that diode at the core current.
XM20 cascode_gate cascode_gate core_gate VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6 $ wide, so XM3 keeps 0.39 V at ss_cold and 1.46 V
XM21 mirror_gate cascode_gate core_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long and narrow, so core_drain sits low enough to leave XM21 0.11 V at ss_cold and 1.46 V

* core mirror
* Every PMOS copy of the core current is 16/4. A copy moves about 0.15% per 10% of supply at this length, and
* nine times as much at L = 8 in the kit's pfet, so the copies were not made longer.
XM3 cascode_gate mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4 mirror_gate mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* start-up
* XM18 pulls start_sense down while mirror_gate stands near VDD, which happens only with the core off, and XM5
* then drives cascode_gate up, and core_gate through XM20. XM6 copies the core current and lifts start_sense
* once the core runs. XM18 sits on the diode XM19, so it needs two NMOS thresholds on mirror_gate. Only at the
* high supply does the running core leave it that much, and the branch then draws up to 9 nA.
XM5 cascode_gate start_sense VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 to 8 uA at full drive, over ten times the core current
XM6 start_sense mirror_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter copy, 43 to 64 nA against under 10 nA in XM18
XM18 start_sense mirror_gate start_foot VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, over 100 nA with the core off and under 10 nA with it on
XM19 start_foot start_foot VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM18, for its second threshold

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
