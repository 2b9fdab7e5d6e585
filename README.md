# sawrange-pixel

sawrange-pixel is an auto-ranging readout pixel for a short-wave infrared image sensor, designed at transistor
level on the SKY130 kit. In each frame a 16 us level check on a capacitive transimpedance amplifier (CTIA)
decides whether the pixel integrates its detector current for the next 48 us on the CTIA, for low flux, or on
a PMOS source follower per detector (SFD), for high flux. The pixel reports its choice as a range bit beside
its level, so photocurrents from 10 pA to 3 nA are read without saturating. Two pins force either range for
the whole array.

## Block diagram

One column is simulated as a slice: the pixel under test with its detector model, seven idle pixels that load
the column lines, the column sample-and-hold, the shared bias and threshold, and the timing controller.

```
 pins  VREF   VRS   TRIM[4:0]              CLK RST_N FORCE_CTIA FORCE_SFD
        |      |        |                          |
        |      |   biasgen --IUNIT--> thdac --VTH  pixel_ctrl (SystemVerilog, d_cosim in the benches)
        |      |      | VBN VBNC VBPC VBP     |      | RST SMP CDS CMP LRN FSFD INT XFER SEL[7:0] PRE SH
        |      |      |                       |      |   (kit buffers and inverters drive every line)
        v      v      v                       v      v
 DET --- insel ---INN--- ctia (Cint, CX) ---OUTC---+--> strongarm --BRIGHT--> rangelatch --> S0 S1 S2, SELC SELS
  |        |                  |                    |    (OUTC and VTH sampled)               | RB
 detector  +---NODE--- sfd    +-SELC-+             |                                          v
 model                  |            |             |                                         RBL ----> range bit
                        +----SELS----+-------------+--> COL --> colsh (precharge, hold, buffer) --> OUT
```

| block | file | what it does |
|---|---|---|
| ctia | `cells/ctia.spice` | NMOS-input folded-cascode OTA, 400 nA, with a 2.15 x 2.15 um MIM integration capacitor, a guarded reset T-switch, the reset sample cap CX with its sample and transfer T-switches, a 20 fF load MIM on OUT and the column select |
| sfd | `cells/sfd.spice` | PMOS follower 8/0.5 in its own n-well on a 660 fF MIM node, reset to VRS while CDS is high, with its column select |
| insel | `cells/insel.spice` | guarded T-switches from DET to the CTIA and to the SFD, and a dump switch to VREF |
| strongarm | `cells/strongarm.spice` | clocked comparator with OUTC and VTH sampled on matched 150 fF MIMs and an SR latch |
| rangelatch | `cells/rangelatch.spice` | resettable D-latch that takes BRIGHT or FSFD at the strobe and drives the switches and the range bit |
| biasgen | `cells/biasgen.spice` | weak-inversion beta multiplier of about 200 nA on res_high_po, with a start-up that senses the core |
| thdac | `cells/thdac.spice` | 5-bit current DAC into res_high_po from VREF that sets VTH |
| colsh | `cells/colsh.spice` | column load for the SFD, precharge, 50 fF hold cap and source-follower buffer |
| pixel, slice | `cells/top/` | the pixel and the simulated column, with estimated wire loads and the kit buffers on the lines |
| pixel_ctrl | `rtl/pixel_ctrl.sv` | timing controller with IDLE, LEVEL_CHK, INTEGRATION and READ |

## Frame

The controller runs at 4 MHz. A frame is 390 cycles (97.5 us).

| state | cycles | what happens |
|---|---|---|
| IDLE | 12 | RST and CDS reset the CTIA and the SFD, X follows OUTC, LRN resets the latch to the CTIA range, and DET is on the CTIA. |
| LEVEL_CHK | 10 + 64 + 1 | RST falls and the loop settles for 10 cycles. CDS then falls, X holds the reset level, and the 16.0 us level window starts. XFER moves X onto Cint 8 cycles before SMP opens, exactly 16.0 us after CDS fell, and holds OUTC and VTH. |
| INTEGRATION | 1 + 4 + 10 + 192 | CMP strobes, the latch takes BRIGHT or FSFD, and XFER falls. RST and CDS reset both integrators with the new selection, CDS falls 10 cycles after RST, and the chosen one integrates for exactly 48.0 us. |
| READ | 8 x 12 | INT falls and S0 holds DET at VREF. One cycle later SMP falls and XFER moves the start sample onto Cint. Each row slot precharges COL and the hold cap to VREF for one cycle, tracks for ten cycles and holds for one. |

The CTIA's read is therefore its output at the end of the window less CX_eff / Cint_eff times its output at
the start, and the noise and pedestal that the reset froze on the input node cancel. SMP keeps the sampling
caps on OUTC in every reset and through both windows, and takes them off only for the strobe and the read.
FORCE_CTIA holds LRN low for the whole frame, and FORCE_SFD holds FSFD high for the whole frame.

## Results

Every figure below comes from one CI run of `signoff run signoff/pixel.toml` (`.ci/run` on a clean clone at
the commit that ended the tap implants short of the pixel's edge, 8 cores, 985 s of wall time for the whole of
CI). An earlier clean run of the same circuits and benches, 836 s, gave the same figures. Every block was
simulated from its schematic with estimated wire loads, because the pixel is not drawn yet. A figure is the
worst over the frames, ramps, states or mismatch samples that its bench runs at that corner. The corners are
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C,
resistors and capacitors low).

| row | bench | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| range_tt, range | frame | 0 wrong frames | 0 | 0 | 0 | met |
| unsaturated_tt, unsaturated | frame | end slope ratio at least 0.9 | 0.951 | 0.950 | 0.944 | met |
| mismatch_ctia_37p5 | mismatch, 4 dies of 8 pixels | 0 wrong pixels | 0 | 0 | 0 | met |
| mismatch_sfd_62p5 | mismatch, 4 dies of 8 pixels | 0 wrong pixels | 0 | 0 | 0 | met |
| dark_drift | dark | at most 200 e- at ff_hot | | | 10.3 e- | met |
| noise | noise | at most 150 e- | 125 e- | 125 e- | 128 e- | met |
| noise_stretch | noise | at most 75 e- | 125 e- | 125 e- | 128 e- | stretch, missed |
| full_well | fullwell | at least 1.5 Me- at ss_cold | | 3.04 Me- | | met |
| nonlinearity | linearity | at most 1% FS | 0.0015% | 0.0016% | 0.106% | met |
| pixel_power | frame | at most 1.2 uW at tt | 0.768 uW | | | met |
| pm_reset | stability | at least 60 deg | 73.7 deg | 74.9 deg | 72.4 deg | met |
| pm_integrate | stability | at least 60 deg | 69.4 deg | 69.0 deg | 70.2 deg | met |
| bias_startup | startup | at most 100 us | 5.2 us | 14.6 us | 4.3 us | met |
| read_settling (own row) | frame | at most 0.3 mV | 0.121 mV | 0.212 mV | 0.083 mV | met |
| saturation_recovery (own row) | frame | 0 wrong frames | 0 | 0 | 0 | met |
| reset_residue (own row) | residue | at most 5% | 0.36% | 2.25% | 2.25% | met |
| model_agreement, range_step | model | 2% | | | | not built |
| ctrl_bench, ctrl_reset | logic | 0 | | | | not built |
| flow_slack, flow_violations | flow | 0 | | | | not built |

The same run found the threshold codes 12 (tt), 7 (ss_cold) and 16 (ff_hot) in the frame bench, and 9 to 20,
4 to 15 and 13 to 26 in the mismatch dies. The closest pixel of all the dies sampled its OUTC 3.6 mV from VTH
at ff_hot (6.1 mV at tt, 5.4 mV at ss_cold), on the right side. The planted start-up fault of biasgen
(`tests/faults/biasgen_startup_gate.patch`) made `bias_startup` fail, as it must. The worst
phase margin is the state in which another row is read, and the worst read settling is the 62.5 pA CTIA frame
at ss_cold.

The noise bench prints each term. At ff_hot the three samples of the OTA noise give 105 e- together (start
sample 75 e-, S1 opening 60 e-, read 56 e- alone), kT of X 40 e-, the S1 partition 58 e-, the hold cap 16 e-,
the detector shunt 13 e- and the residue of the reset terms 3.7 e-. ngspice has no periodic noise analysis,
so these are estimates from `.noise` in the state of each instant, with the switches' kT/C added. Every open
item, with its figure or the part that is missing, is listed in `signoff/pending`.

Outside CI, `make crossings` ran the block benches and a forced-CTIA 3 nA frame at ten crossings of the
specification's ranges. Every block row was met at every crossing. The forced-CTIA 3 nA frame was not: it
put up to 2.39 V across a device on INN or DET at six crossings, and at six crossings it left DET more than
20 mV from VREF at the end of the 1 us mid-frame reset. `doc/crossings.md` holds every figure, and the item stands in `signoff/pending`.

## Layout

The pixel is drawn by `layout/pixel.tcl`, a Magic script that places the kit's device generators leaf by
leaf and wires them with explicit paths. `make layout` writes `build/layout/pixel.gds` and a GDS file for
each leaf that stands on its own. `layout/README.md` gives the floorplan and the metal of every line.

The strongarm, insel, the range latch and the SFD are drawn and wired in the 30 x 30 um pixel, with the
sampling MIMs and the SFD's MIM over the devices. The CTIA's region (x 9.5 to 29.5 um, y 18.7 to 29.5 um) is
still empty. A CTIA leaf was drawn on its own (20 x 12.5 um), but it is too tall for the region and its lines
do not reach the pixel's, so it is not in the tree. The pixel is therefore not yet checked or extracted by
`signoff`, and every bench still simulates the schematic. Magic's own checks and the kit's KLayout deck, run
while drawing, gave no DRC error on the pixel and on a 2 x 2 array, and netgen matched the pixel without the
CTIA. Three of the four bias lines (VBNC, VBPC and VBP) have no free path down to the CTIA's region, because
the MIM plates and their keep-outs cover their met5 tracks there. Running all four across the region as row
lines on met5 was drawn and checked clean, but it was not taken, because it would feed the bias along the
rows rather than from each column's bias cell.

The same Magic extractions, which are not signoff's, give these couplings from switching lines. The charge is
the coupling times a 1.8 V swing.

| onto | line | coupling | charge at full swing | extraction |
|---|---|---|---|---|
| INN | S1 | 0.288 fF | 0.52 fC | pixel without the CTIA |
| INN | S1B | 0.240 fF | 0.43 fC | pixel without the CTIA |
| INN | RSTB | 0.062 fF | 0.11 fC | CTIA leaf alone |
| INN | RST | 0.049 fF | 0.09 fC | CTIA leaf alone |
| INN | XFERB | 0.028 fF | 0.05 fC | CTIA leaf alone |
| X | RST | 0.030 fF | 0.05 fC | CTIA leaf alone |
| X | RSTB | 0.030 fF | 0.05 fC | CTIA leaf alone |
| X | SELC | 0.019 fF | 0.03 fC | CTIA leaf alone |
| X | CDS | 0.016 fF | 0.03 fC | CTIA leaf alone |
| X | XFER | 0.015 fF | 0.03 fC | CTIA leaf alone |

S1 and S1B swing in opposite directions as S1 opens, so their net charge onto INN is about 0.09 fC. On a
10.6 fF Cint that is a step of about 8 mV in OUT, the same in every CTIA frame, which the read takes as part of
the pixel's offset.

## Departures from the plan

The blocks follow the plan's block table, except where a simulation showed a fault. Each change is explained
in `doc/failures.md`.

| block or signal | plan | now | why |
|---|---|---|---|
| ctia input pair | at least 20 um2 | 3/2 (6 um2) | a smaller INN capacitance raises the feedback factor while the pixel is read |
| Cint and CX | Cint one 2 x 2 um MIM, CX its matched twin | Cint 2.15 x 2.15 um, CX 2 x 2 um | CX_eff at 0.97 to 0.98 of Cint_eff cancels the sample switch's own charge injection |
| ctia output | not given | a 3 x 3 um MIM on OUT while SELC is open | OUT with only its wire had 53 to 57 degrees of margin while the other rows were read |
| ctia fold sources | low gm/Id | the shared VBP unit (2/2) | they are copies of the VBP unit that biasgen and colsh share, and the noise row is met without them |
| colsh | 100 fF hold cap, no VREF port | 50 fF hold cap, VREF as its last port | the read settles within its slot, and PRE precharges to VREF |
| sfd select switch | not given | PMOS in its own n-well tied to COL | the select switch stays on at ss_cold, where COL is near 0.95 V |
| thdac | 0.7x to 1.4x of the tt level | legs of 79 um, with the tt level near mid code | the level at 50 pA holds the start sample's pedestal, about 20 mV |
| SMP | high while CDS falls and from one cycle before INT falls | high from the mid-frame reset through INT falling | reconnecting the sampling caps just before INT fell kicked INN |
| controller in the benches | CLK, RST_N and the force pins driven by the bench | RST_N and the force pins, with the 4 MHz clock inside the co-simulation | an analog clock put four breakpoints in every cycle, and the frame and mismatch runs took four times as long |

## Using it

You need the tools of this machine kind on the path: ngspice 45 with its d_cosim and Icarus shim, Icarus
Verilog, Yosys with `read_slang`, Tcl 8.6, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command that this project is judged by. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off;
`SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`.

| command | what it does |
|---|---|
| `.ci/install` | installs the Debian packages that the project uses |
| `make build` | builds the controller for d_cosim and draws the layout |
| `make slice` | runs the slice through its trim search and eight frames at the typical corner, reports each step as it goes, and prints its figures |
| `make test` | passes the tests: the measurement tests, the controller's co-simulation test and its lint |
| `make corners` | runs `signoff run signoff/pixel.toml`, every bench at every corner, as CI does |
| `make crossings` | runs the block benches and a forced-CTIA 3 nA frame at the ten crossings, outside CI, and writes `doc/crossings.md` |

`.ci/run` does all of this from a clean clone and prints its wall time.
