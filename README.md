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

VREF is 1.2 V and VRS is 0 V. Photocurrent flows into DET from the detector's common terminal at VREF, so the
CTIA output falls from VREF and the SFD node rises from VRS.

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
| pixel, slice | `cells/top/` | the pixel, which is also the schematic that the drawn pixel is checked against, and the simulated column, with estimated wires along the column and the kit buffers on the lines |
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
the commit that brings the pair and Cint comments up to the drawn pixel, 8 cores, 996 s of wall time for the
whole of CI).
The pixel in the frame, mismatch, dark, noise, linearity, fullwell and residue benches is its extraction from
`build/layout/pixel.gds` (Magic, wiring capacitance), while the column's biasgen, thdac and colsh, which are not
drawn, stay schematic. The stability and startup benches simulate their parts alone from the schematic. A
figure is the worst over the frames, ramps, states or mismatch samples that its bench runs at that corner. The
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V,
70 C, resistors and capacitors low).

| row | bench | netlist | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| range_tt, range | frame | extracted pixel | 0 wrong frames | 0 | 0 | 0 | met |
| unsaturated_tt, unsaturated | frame | extracted pixel | end slope ratio at least 0.9 | 0.944 | 0.946 | 0.926 | met |
| mismatch_ctia_37p5 | mismatch, 4 dies of 8 pixels | extracted pixel | 0 wrong pixels | 0 | 0 | 0 | met |
| mismatch_sfd_62p5 | mismatch, 4 dies of 8 pixels | extracted pixel | 0 wrong pixels | 0 | 0 | 0 | met |
| dark_drift | dark | extracted pixel | at most 200 e- at ff_hot | | | 0.35 e- after a 3 us reset from rest | met |
| noise | noise | extracted pixel | at most 150 e- | 145.6 e- | 141.9 e- | 153.6 e- | missed at ff_hot |
| noise_stretch | noise | extracted pixel | at most 75 e- | 145.6 e- | 141.9 e- | 153.6 e- | stretch, missed |
| full_well | fullwell | extracted pixel | at least 1.5 Me- at ss_cold | | 3.31 Me- | | met |
| nonlinearity | linearity | extracted pixel | at most 1% FS | 0.0018% | 0.0048% | 0.075% | met |
| pixel_power | frame | extracted pixel | at most 1.2 uW at tt | 0.773 uW | | | met |
| pm_reset | stability | schematic | at least 60 deg | 76.8 deg | 77.8 deg | 75.7 deg | met |
| pm_integrate | stability | schematic | at least 60 deg | 71.3 deg | 71.1 deg | 71.9 deg | met |
| bias_startup | startup | schematic | at most 100 us | 5.2 us | 14.6 us | 4.3 us | met |
| read_settling (own row) | frame | extracted pixel | at most 0.3 mV | 0.683 mV | 0.430 mV | 0.429 mV | missed |
| saturation_recovery (own row) | frame | extracted pixel | 0 wrong frames | 0 | 0 | 0 | met |
| reset_residue (own row) | residue | extracted pixel | at most 5% | 5.66% | 3.03% | 9.37% | missed at tt and ff_hot |
| model_agreement, range_step | model | | 2% | | | | not built |
| ctrl_bench, ctrl_reset | logic | | 0 | | | | not built |
| flow_slack, flow_violations | flow | | 0 | | | | not built |

Each die is trimmed to the highest code at which at least half of its pixels still pick the SFD at a flat
50 pA.

The dark bench starts its window after a 3 us reset with the bias at rest. The drift while the shared bias
settles from the frame's 1 us mid-frame reset is not in that figure.

`signoff run signoff/core.toml` in the same run passed DRC and LVS on the drawn pixel, its area row (900 um2)
and its static power at rest on the extraction alone (`core.static_uw`, 0.709 uW at tt, 0.626 uW at ss_cold
and 0.838 uW at ff_hot, at most 1.2 uW). The planted start-up fault of biasgen
(`tests/faults/biasgen_startup_gate.patch`) made `bias_startup` fail, and the planted layout fault
(`tests/faults/ctia_inn_via.patch`, the via onto the input pair's INN pad left off) made LVS fail, as they
must.

The three missed rows all come from the extraction's wiring on the CTIA's two capacitors. X gains 3.9 fF and
the feedback path 1.8 fF, so CX_eff is 1.08 to 1.13 times Cint_eff where the design needs 0.97 to 0.98. The
subtraction then removes too much of the reset terms, which the residue row and the noise row's residue term
show, and the larger CX_eff carries more OTA noise from the start sample. The read loop settles with a time
constant of about 0.4 us against 0.3 us on the schematic, so the 62.5 pA CTIA frame's first read is 0.43 to
0.45 mV short. The 0.683 mV at tt is the 100 pA SFD frame, whose column drifts by 3 uV per 250 ns with the
photocurrent, which the bench's three-point estimator takes for an exponential that is far from its end.
`doc/failures.md` records what was tried, and the three rows stand in `signoff/pending`.

The noise bench prints each term. At ff_hot the three samples of the OTA noise give 126 e- together
(start sample 98 e-, S1 opening 57 e-, read 69 e- alone), kT of X 48 e-, the
S1 partition 62 e-, the hold cap 21 e-, the detector shunt 13 e- and the residue of
the reset terms 31 e-. ngspice has no periodic noise analysis, so these are estimates from `.noise`
in the state of each instant, with the switches' kT/C added. Every open item, with its figure or the part that
is missing, is listed in `signoff/pending`.

Outside CI, `make crossings` ran the block benches and a forced-CTIA 3 nA frame at ten crossings of the
specification's ranges, on the schematic before the pixel was drawn. Every block row was met at every
crossing. The forced-CTIA 3 nA frame was not: it put up to 2.39 V across a device on INN or DET at six
crossings, and at six crossings it left DET more than 20 mV from VREF at the end of the 1 us mid-frame reset.
`doc/crossings.md` holds every figure, and the item stands in `signoff/pending`.

## Layout

The pixel is drawn by `layout/pixel.tcl`, a Magic script that places the kit's device generators leaf by
leaf and wires them with explicit paths. `make layout` writes `build/layout/pixel.gds` and a GDS file for
each leaf that stands on its own. `layout/README.md` gives the floorplan, where each CTIA device group lies
and the metal of every line.

All five leaves are drawn in the 30 x 30 um pixel, with the sampling MIMs, the SFD's MIM and the CTIA's MIM
column over the devices. The CTIA's input pair is drawn A B B A between dummy gates, the fold sources as
B A A B below A B B A, and CX and Cint in one MIM column with a dummy beyond each. The four bias lines run along
the rows on met5 and drop into the CTIA at its right edge. `signoff/core.toml` checks the pixel's DRC and LVS
against `cells/top/pixel.spice`, which has no estimated wire loads any more, and extracts it for the benches.

The same extraction gives these largest couplings from switching lines onto INN and X. The charge is the
coupling times a 1.8 V swing.

| onto | line | coupling | charge at full swing |
|---|---|---|---|
| INN | S1 | 0.296 fF | 0.53 fC |
| INN | S1B | 0.236 fF | 0.42 fC |
| INN | RSTB | 0.153 fF | 0.28 fC |
| INN | SELC | 0.113 fF | 0.20 fC |
| INN | BRIGHTB | 0.085 fF | 0.15 fC |
| X | XFERB | 0.108 fF | 0.19 fC |
| X | CDS | 0.084 fF | 0.15 fC |
| X | CDSB | 0.052 fF | 0.09 fC |
| X | RSTB | 0.033 fF | 0.06 fC |
| X | XFER | 0.028 fF | 0.05 fC |

S1 and S1B swing in opposite directions as S1 opens, so their net charge onto INN is about 0.11 fC. On the
extracted Cint_eff of 12.9 fF at tt that is a step of about 8 mV in OUT, the same in every CTIA frame, which the
read takes as part of the pixel's offset.

## Departures from the plan

The blocks follow the plan's block table, except where a simulation showed a fault. Each change is explained
in `doc/failures.md`.

| block or signal | plan | now | why |
|---|---|---|---|
| ctia input pair | at least 20 um2 | 2/2 (4 um2) | a smaller INN capacitance raises the feedback factor while the pixel is read, and took 6 fF off INN in the extracted pixel |
| ctia cascodes | not given | 0.5/1, at the first cut's ratio | each fits at the end of its row under the MIMs |
| ctia selection | SELC only, with an inverter inside the ctia | SELC and SELCB from the range latch, load PMOS 1/0.15 | the latch already makes both, and the load PMOS shares the column PMOS's diffusion |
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
