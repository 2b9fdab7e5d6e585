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
        |      |      | VBN VBNC VBPC VBP     |      | RST SMP CMP LRN FSFD INT SEL[7:0] PRE SH
        |      |      |                       |      |   (kit buffers drive every line)
        v      v      v                       v      v
 DET --- insel ---INN--- ctia ---OUTC---+--> strongarm --BRIGHT--> rangelatch --> S0 S1 S2, SELC SELS
  |        |                  |         |    (OUTC and VTH sampled)               | RB
 detector  +---NODE--- sfd    +-SELC-+  |                                          v
 model                  |            |  |                                         RBL ----------> range bit
                        +----SELS----+--+--> COL --> colsh (precharge, hold, buffer) --> OUT
```

| block | file | what it does |
|---|---|---|
| ctia | `cells/ctia.spice` | NMOS-input folded-cascode OTA, 400 nA, with a 2 x 2 um MIM integration capacitor, a guarded reset T-switch and the column select |
| sfd | `cells/sfd.spice` | PMOS follower 8/0.5 in its own n-well on a 660 fF MIM node, reset to VRS, with its column select |
| insel | `cells/insel.spice` | guarded T-switches from DET to the CTIA and to the SFD, and a dump switch to VREF |
| strongarm | `cells/strongarm.spice` | clocked comparator with OUTC and VTH sampled on matched 150 fF MIMs and an SR latch |
| rangelatch | `cells/rangelatch.spice` | resettable D-latch that takes BRIGHT or FSFD at the strobe and drives the switches and the range bit |
| biasgen | `cells/biasgen.spice` | weak-inversion beta multiplier of about 200 nA on res_high_po, with a start-up branch |
| thdac | `cells/thdac.spice` | 5-bit current DAC into res_high_po from VREF that sets VTH |
| colsh | `cells/colsh.spice` | column load for the SFD, precharge, 50 fF hold cap and source-follower buffer |
| pixel, slice | `cells/top/` | the pixel and the simulated column, with estimated wire loads and the kit buffers on the lines |
| pixel_ctrl | `rtl/pixel_ctrl.sv` | timing controller with IDLE, LEVEL_CHK, INTEGRATION and READ |

## Frame

The controller runs at 4 MHz. A frame is 370 cycles (92.5 us).

| state | cycles | what happens |
|---|---|---|
| IDLE | 12 | RST resets the CTIA and the SFD, LRN resets the latch to the CTIA range, and DET is on the CTIA. |
| LEVEL_CHK | 64 + 1 | The CTIA integrates. SMP opens exactly 16.0 us after reset release and holds OUTC and VTH. |
| INTEGRATION | 1 + 4 + 192 | CMP strobes, the latch takes BRIGHT or FSFD, RST resets both integrators with the new selection, and the chosen one integrates for exactly 48.0 us. |
| READ | 8 x 12 | S0 holds DET at VREF. Each row slot precharges COL and the hold cap to VREF for one cycle, tracks for ten cycles and holds for one. |

SMP keeps the sampling caps on OUTC in every reset and takes them off while the CTIA integrates and is read.
FORCE_CTIA holds LRN low for the whole frame, and FORCE_SFD holds FSFD high for the whole frame.

## Results

RESULTS

## Departures from the plan

The blocks follow the plan's block table, except where a first simulation showed a fault. Each change is
explained in `doc/failures.md`.

| block or signal | plan | now | why |
|---|---|---|---|
| ctia input pair | at least 20 um2 | 3/2 (6 um2) | a smaller INN capacitance raises the feedback factor while the pixel is read |
| colsh | 100 fF hold cap, no VREF port | 50 fF hold cap, VREF as its last port | the read settles within its slot, and PRE precharges to VREF |
| sfd select switch | not given | PMOS in its own n-well tied to COL | the select switch stays on at ss_cold, where COL is near 0.95 V |
| thdac | 0.7x to 1.4x of the tt level | 0.67x to 1.33x of 83 mV, with the tt level near mid code | the effective Cint is 9.2 fF, not 11.2 fF |
| IDLE | 4 cycles | 12 cycles | a CTIA that railed needs up to 1.6 us to reset at ss_cold |
| RST in INTEGRATION | cycles 0 to 3 | cycles 1 to 4, after the strobe | the CTIA in reset needs the sampling caps for its phase margin |
| SMP | high except around the strobe | high only in IDLE, the level check and the resets | the CTIA's loop settles fast while it integrates and is read |
| FSFD | high for the strobe | high for the whole forced frame | FSFD never moves near the strobe, whatever the line skew |

## Using it

You need the tools of this machine kind on the path: ngspice 45 with its d_cosim and Icarus shim, Icarus
Verilog, Yosys with `read_slang`, Tcl 8.6, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command that this project is judged by. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off;
`SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`.

| command | what it does |
|---|---|
| `.ci/install` | installs the Debian packages that the project uses |
| `make build` | builds the controller for d_cosim |
| `make slice` | runs the slice through its trim search and eight frames at the typical corner, and prints its figures |
| `make test` | passes the tests: the measurement tests, the controller's co-simulation test and its lint |
| `make corners` | runs `signoff run signoff/pixel.toml`, every bench at every corner, as CI does |

`.ci/run` does all of this from a clean clone and prints its wall time.
