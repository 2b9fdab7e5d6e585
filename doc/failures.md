# Design failures

Each entry is a failure met while the pixel was designed, with its cause and the fix that was kept.

## Comparator decided 5 to 10 mV toward BRIGHT

The first strongarm drove its NAND latch straight from the regeneration nodes XP and XM. The latch's state
loaded one side more than the other, so the comparator had a state-dependent offset of 5 to 10 mV, a third of
the decision window. Two equal inverters now buffer XP and XM into a NOR latch, and the offset measured with
1 mV and 0.6 mV steps in both orders is under 0.3 mV.

## Controller did not restart after an ngspice reset

The first trim search ran each level check as its own transient, with `reset` between them. The d_cosim
controller kept its Icarus state across the reset, so every level check after the first saw the controller
in the middle of a frame and sampled OUTC near the rail. The search now runs in one transient. RST_N pulses
low before each level check, and the control script pauses with `stop when time` to read the decision and
alter the trim pins before it resumes.

## Long narrow devices stopped the run at ss

An nfet or pfet of W = 0.42 um at L = 20 um failed the model's parameter check (a negative PCLM) at the slow
corner. Such devices in biasgen and thdac are now at least W = 0.55 um (nfet) and W = 1.4 um (pfet).

## Fingered DAC weights were not monotonic

The kit's threshold shift follows the total width, so thdac weights written with `nf` gave code 4 less
current than code 3. Each weight is now repeated unit instances.

## DAC gain came out 7% high

The thdac weights run at a higher Vds than their diode, so the full-scale drop was 7% above the plan. The
resistor legs were shortened from 57 to 53 um.

## Always-on start-up drew 135 nA

A resistive start-up pull-up, even four L = 20 um pfets in series, drew 135 nA against a 200 nA core. The
start-up branch now senses the supply through a MIM capacitor and draws nothing once the core runs.

## SFD gain fell to 0.75 at ss_cold

At ss_cold COL sits near 0.95 V, where the body effect left the SFD select switch nearly off. The select PMOS
now sits in its own n-well tied to COL, and the start gain is 0.98.

## Cascode bias lines settled slowly

VBP and VBPC carried 1 pF of decoupling plus the pixel gate loads at 200 nA, and settled slowly after power-up.
The decoupling is now 0.5 pF.
