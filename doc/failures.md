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
start-up branch was then made to sense the supply through a MIM capacitor, and drew nothing once the core ran.

## SFD gain fell to 0.75 at ss_cold

At ss_cold COL sits near 0.95 V, where the body effect left the SFD select switch nearly off. The select PMOS
now sits in its own n-well tied to COL, and the start gain is 0.98.

## Cascode bias lines settled slowly

VBP and VBPC carried 1 pF of decoupling plus the pixel gate loads at 200 nA, and settled slowly after power-up.
The decoupling is now 0.5 pF.

## Phase margin read high through a VREF probe

The first stability bench injected its test signal on VREF and read the phase margin 5 degrees high in reset
and 18 degrees high while integrating, because the tail node couples into INN. The bench now takes the
return ratio from the INN and OUT pin impedance matrix, which matched a Tian probe on the input gate within
0.1 degree.

## Loop gain of -1 dB in reset

Breaking the loop at the INN and OUT voltages gave a loop gain of -1 dB in reset, because the closed reset
switch ties the two pins together. The impedance-matrix method fixed this too.

## Cint read 4.6 fF in the noise bench

Every copy of the front end in the noise bench had a detector source with an AC value of 1. The AC source now
sits on the pixel under test alone.

## Pedestal changed with the time step

The reset pedestal read -4.5 mV at a 10 ns step and -3.1 mV when converged. The dark and linearity decks set
`trtol=0.05`.

## Dark drift of 605 e- from gmin

At ngspice's default gmin, the conductance across every junction leaked 0.42 pA into INN and gave 605 e- of
dark drift at ff_hot. The dark deck sets gmin to 1e-15 S, so the leakage it shows is the kit's diode model.

## PMOS cascode without headroom at ss_cold

A W=2 L=0.5 PMOS cascode left about 50 mV across itself at ss_cold with OUT at 1.2 V. A W=1 L=2 cascode at four
times the unit density fixed it.

## Tail node capacitance cost 4 degrees

A W=5 L=4 input pair near threshold put about 70 fF on the tail node. A W=10 L=2 pair in weak inversion
fixed it.

## Reset without the sampling caps had 36 degrees of margin

The controller first opened the sampling switches for the strobe cycle while RST was already high, so the
CTIA sat in unity feedback with only its wire load, at 36 degrees of phase margin. The mid-frame reset now
starts one cycle after the strobe, with the sampling caps back on OUTC, at 72 degrees.

## Early slope of dim CTIA frames read high

The sampling caps loaded OUTC while the CTIA integrated, so its loop settled the reset pedestal with a time
constant of about 0.6 us. The first 4 us window after reset release then held part of that step, and a 10 pA
frame showed an end slope ratio of 0.45. SMP now takes the sampling caps off OUTC while the CTIA integrates and
is read, and keeps them on through every reset.

## A saturated CTIA needed more than the 1 us IDLE

After a frame in which the CTIA railed, it needs 1.2 us at tt and up to 1.6 us at ss_cold to reset, and DET
needs 1.4 us at ss_cold to return. With a 1 us IDLE the next level check starts from a wrong level. IDLE is
now 12 cycles (3 us), and the frame bench runs an auto 300 pA frame after a forced-CTIA 300 pA frame.

## CTIA read left 2 to 6 mV unsettled

While the pixel is read, S1 is open and the CTIA's feedback factor is Cint over Cint plus the INN capacitance,
about 0.13 with a 20 um2 input pair rather than the 0.5 that the plan assumed. With the sampling caps and a
100 fF hold cap on COL, a 62.5 pA frame read 6.6 mV away from its level after the 2.5 us slot. SMP now takes
the sampling caps off OUTC during the read, the hold cap is 50 fF, and the input pair is 3/2, which raises
the feedback factor to about 0.25 and the read loop's crossover from 230 kHz to 620 kHz.

## Threshold code near the top of its range

With 9.2 fF of effective Cint the CTIA level at 50 pA after 16 us is about 86 mV at tt, not 71 mV, and the
trim search landed on code 23 to 27 at tt, which left too little range for ff_hot and mismatch. The thdac
resistor legs are now 62 um, which puts the tt level near mid code.

## Column leakage shifted the CTIA's read

While the pixel is read, INN floats and the CTIA's closed-loop output resistance is about 1 MOhm, so any DC
current on COL shifts the level that it holds. The off column-load switch and precharge switches of colsh,
at L = 0.15 um, and the idle pixels' SFD select switches, modelled with a fixed voltage behind them, leaked
enough into COL to shift a 62.5 pA read by 1 mV at tt and 50 mV at ff_hot. The colsh switches on COL are now
L = 0.5 um, and each idle pixel holds a real sfd, whose follower floats as it does in the array. The
ff_hot shift fell to under 2 mV.

## SFD slope read through the end-of-integration edge

The frame bench first took the late slope up to the INT edge, where S1 and S2 already start to open. Their
charge injection on NODE made the slope of a 10 pA SFD frame read negative at ff_hot. The late window now ends
20 ns before INT falls.

## One mismatch sample integrated at half rate

In one mismatch sample at tt, every pixel's CTIA integrated 50 pA at about half its rate, so the die-median trim
search ran to code 0. At ngspice's default gmin of 1e-12 S across every junction, about 24 pA left INN and DET
in that sample. With gmin at 1e-15 S the same sample integrates at the full rate, so every run now uses 1e-15 S
and the leakage that remains is the kit's own.

## Noise operating point at ss_cold

At a gmin of 1e-15 S the noise bench's operating point did not converge at ss_cold. Junction leakage does not
enter a noise estimate, so that deck alone returns to ngspice's default gmin.

## Command benches timed out in CI

The first command benches drove the controller's clock as an analog pulse. Its four corners a cycle were
breakpoints, so the transient took about 70 time points every 250 ns, and a frame run needed 15 minutes of one
core at tt. Where CI's runs shared fewer cores, the frame and mismatch benches passed their time-outs before
they finished. The 4 MHz clock now runs inside the co-simulation, so the transient steps only at the
controller's output edges and at the RST_N and force pins. A frame run at tt takes under 4 minutes.

## Read error changed with the time step

With the clock out of the transient, the read error of the CTIA frames at tt rose from 0.13 mV to 0.31 mV at
the same 50 ns maximum step. OUTC is still settling from S1 opening when the read starts, and a run at a 4 ns
step put it 0.25 mV higher at that instant. The frame bench now forces a time point every 20 ns through the
first read slot of each frame, and the read error of the 10 pA frame is 0.006 mV, against 0.014 mV at the 4 ns
step.

## Reset noise could not be sized away

The first cut's noise estimate was 218 to 256 e- against 150 e-. Opening the CTIA reset froze 0.51 mV rms of
OTA noise on the 64 fF input node at tt, which alone gave 186 to 226 e-, and no OTA sizing moves that term
enough, since it is set by the input node and the loop's bandwidth in reset. The CTIA now samples its
reset level on CX and moves it onto Cint before each read, as described in the architecture under Reset-level
subtraction, and the estimate is 124 to 128 e- on the schematic.

## Matched CX and Cint removed too much

With CX_eff equal to Cint_eff within 1.2%, the residue deck still left -2 to -5% of a charge step on INN in
the read. The sample switch on X injects a channel charge that grows with the level on X, which adds about
half its gate capacitance over CX to the sampled step. Cint is now 2.15 x 2.15 um, so CX_eff is 0.97 to 0.98
of Cint_eff, and the residue is 0.4% at tt, 2.6% at ss_cold and 2.4% at ff_hot.

## Start-sample pedestal moved the trim code to 28

In the slice, the kit buffers open the CDS switch in about 100 ps, and the pedestal it leaves on X is about
20 mV, against 2 mV with the 3 ns edges of a plain deck. After the transfer, the level at 50 pA was 107 mV
instead of 78 mV at tt, and the trim search landed on code 28. The pedestal is the same in every frame, so
the thdac resistor legs were lengthened from 62 to 79 um. The four mismatch dies then needed codes 6 to 17 at ss_cold,
11 to 23 at tt and 15 to 29 at ff_hot, two to three times the spread of the first cut, and 29 left one code
of range. The legs are now 83 um, which shifts every code down by about two and a half.

## Sampling caps kicked INN before S1 opened

The controller first put the sampling caps back on OUT one cycle before INT fell. They still held OUT's
level from the start of the window, so reconnecting them kicked INN, and S1 opened before the loop had
settled. The kick stayed on the detector's 40 fF, about 950 e- of a 10 pA frame at tt, and the end slope of
every CTIA frame read negative. SMP now keeps the sampling caps on OUT through the whole window, where the
loop has 83 degrees of margin.

## 54 degrees of margin while the other rows were read

In READ, XFER holds X on INN, S1 is open and the sampling caps are off, and while another row is read OUT
sees only its wire. The loop then crossed over at 3.7 MHz with 53 to 57 degrees of margin, close to the
sink mirror's pole. A 3 x 3 um MIM now loads OUT inside the ctia, which brings that state to 68 degrees at
every corner and narrows the noise band at each sample.

## Noise bench integrated junction noise from 1 Hz

The first noise bench held OUT at INN with a DC-only inductor. The junction shot noise on INN then
integrated on Cint down to 1 Hz, and the start sample alone read 369 e-. A pixel integrates that noise only
over a window, so a noiseless 10 GOhm across Cint, with a time constant of about twice the window, now
stands in for the DC hold.

## Hold cap read 175 fF at ff_hot

The noise bench first probed the capacitances at 10 kHz. At ff_hot the off SH switch conducts enough at that
frequency to add part of COL to the hold node. The probes now run at 1 MHz, where the hold cap reads 53 to
70 fF with its switches.

## Progress lines arrived only at the end

ngspice writes into a pipe through a block buffer, so the frame bench's progress lines came out only when
the run ended. The benches now start ngspice through `stdbuf -oL`.

## Start-up acted only while the supply rose

The MIM start-up coupled the supply into start_sense, so it injected only while the supply rose, about 3.6 nA
on a 100 us ramp and 36 pA on a 10 ms ramp. The 10 ms ramp still brought the core up near 1 V of supply, but a
cell held at zero current with the supply already up stayed below 10 pA through the 400 us of the start-up
bench at every corner. The start-up now senses the core. A long NMOS pull-down on a diode holds start_sense
low while mirror_gate stands near VDD and so turns on a PMOS injector into core_gate, and a quarter copy of the
core current lifts start_sense once the core runs. The held cell now comes within 2% of its current in 4.3 to
11.0 us, and the branch draws at most 9 nA with the core running.

## Core current followed the supply on the 10 ms ramp

The drains of the core device XM2 sat on mirror_gate, which rises with the supply, and the kit's nfet loses
about 3% of its weak-inversion current per 0.18 V of Vds at L = 2. IUNIT therefore moved about 2.5% per 10% of
supply, and on the 10 ms ramp it entered the 2% band only at 91 to 93% of VDD, 116 to 268 us after the 90%
point. Lengthening the core pair to L = 8 still left 1.5 to 1.7%, so an NMOS cascode (XM21) now holds the drains
of XM2 between 0.18 and 0.31 V, with its gate one wide diode (XM20) above core_gate. The resistor legs were
shortened from 57 to 52.5 um to bring IUNIT back to 205 nA at tt, and IUNIT now moves 0.27 to 0.48% per 10% of
supply, so the 10 ms ramp is inside the band at its 90% point at every corner.

## Read error counted the kicks after the sample

The first frame bench of the subtraction compared the hold cap with OUTC 1.25 us after the sample, once the
transfer had settled. At ff_hot that read 0.46 mV on a 10 pA frame. OUTC held its level until SH opened, but
the SH edge and then the SELC edge, which puts the load MIM back on OUT, kicked INN by a few millivolts, and at
70 C the off switches on INN leaked part of that charge away before the loop restored INN. The read itself
was already held by then. The bench now takes the remaining step of the hold from three samples 250 ns apart,
as it does for the SFD, and adds the difference between the hold and OUTC at the sample. The worst CTIA frame
is 0.26 mV at ss_cold, where the 62.5 pA frame's column still settles with a time constant of about 0.4 us.

## Stability operating point at ss_cold

With X and the sampling cap floating between open switches, the stability deck's operating point did not
converge at ss_cold at a gmin of 1e-15 S. Junction leakage does not enter a phase margin, so the deck returns
to ngspice's default gmin, which moved no margin by more than 0.03 degrees.

## Selection switches had no room beside the tail

The first placement of the load and column switches put their PMOS row under the tail's VBN li and their gate
contacts on it, and their NMOS row against the INN pad, so DRC found 115 met1 and 29 met2 errors there. The
VBN li now stops at x 27.15 and VBN crosses the switches on met2. The PMOS row sits below the tongue of the
well, the NMOS row above it, both reading load, OUTC and COL from left to right. Their gates cross between the
rows, SELC as a poly jog and SELCB in li, so each line needs one contact. The load PMOS grew from 0.42 to
1 um to match the column PMOS, whose diffusion it shares.

## SELC and SELCB were shorted to the fold's left track

The two lines rose from the latch on met2 straight across the fold's left track, after that track had been
extended to the upper PMOS cascode's source. LVS merged SELCB with fold_left and SELC with fold_right. Both
lines now pass under the track on met1, over the upper cascode's gate.

## Fold sources floated after SELCB rose through the VDD rail

Exporting SELCB from the range latch cut a third gap into the latch's met2 VDD rail, and the piece between
the SELS and SELCB gaps lost its tap tie, which had been at column 17. The fold's VDD drop lands on that piece,
so LVS found the fold sources on a net of their own. Each piece between gaps now takes a tie at its middle.

## Bias via4 drew no cut

The bias drops drew their via4 as a 0.8 um square. Magic's via4 is drawn with its met4 surround, so that square
wrote no cut to the GDS, and LVS found VBN, VBNC, VBPC and VBP on no device. The via4 is now 1.18 um.

## Implant past the pixel's bottom edge

The strongarm's substrate tap and the pixel's continuation of it started at y 0.005, so their p implant ran to
y -0.12 and the pixel's extent, 30 x 30.12 um, broke its area row. The tap now starts at y 0.125 and its
contacts take li down to the rail's mcons.

## The extraction added 4 fF to X and 2.4 fF across Cint

The first run on the extracted pixel (`signoff run signoff/pixel.toml`) gave Cint_eff 13.5 fF and CX_eff
14.3 fF at tt, against 10.6 and 10.3 fF on the schematic. X gains 3.9 fF of wiring, most of it from the met5
bias row over CX (0.5 fF, found by removing the row in a scratch copy), its li line across the T-switches
(about 1.3 fF to the middle nodes, INN and OUTC) and the VBP run below the switches. INN gains 2.4 fF to OUTC.
The conversion gain fell by a fifth, so at 37.5 pA five of the twelve mismatch dies had a pixel that picked the
SFD, noise at ff_hot rose from 128 to 152.7 e-, and the CTIA's 62.5 pA read settled 0.47 mV short.

Three changes were tried against these.

1. The four met5 rows were shifted by 1 um so that none lay over the top plates of CX or Cint. X lost 0.26 fF
   to VBP and gained 0.25 fF to VBPC, because the rows' fringe reaches the plates from 1 um away. Noise at
   ff_hot moved from 152.7 to 152.9 e-, and the rows were put back.
2. The input pair went from 3 to 2 um of width per half. INN lost 6 fF, and noise at ff_hot fell to 151.1 e-.
   The read loop's feedback factor rose with it, and the schematic's worst read at tt fell from 0.101 to
   0.074 mV. It was kept.
3. OUTC's line from the strongarm ran 0.46 um above INN's run to the pair for 13 um, and OUTC's stub to Cint's
   strip ran 0.37 um above INN's run to its drop. The line now runs at y 29.1 and OUTC leaves the T-switches at
   y 27.0. INN to OUTC fell from 2.42 to 1.81 fF and Cint_eff to 12.9 fF at tt, and the 37.5 pA mismatch dies
   at tt all passed again. Noise at ff_hot rose to 153.6 e-, because CX_eff now exceeds Cint_eff by 13% and the
   subtraction leaves 30 e- of the reset terms. It was kept for the level check.

Noise at ff_hot and read settling stay open in `signoff/pending`. What is left is X's own wiring. Closing
the ratio takes X down by about 1.7 fF, which needs the T-switches reordered so that X is one shared node
instead of a line across the block, and a path from there to CX's drop that the guards' gate drops do not
block.
