Design review
=============

The plan of the pixel was worked through case by case before any circuit was drawn, by readers who had only
the specification and the plan. Each finding below was shown with a failing case and is fixed in the plan.
The last column names the run in this project that shows the fix, or says that the run does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 1
     - high
     - A 62.5 pA CTIA row read after a dark or SFD row. A 0.2 pF hold cap keeps the previous level, the OTA
       slews at 100 nA, and the sample is 0.12 to 0.23 V off after 0.5 us.
     - PRE precharges COL and the hold cap to VREF in each slot, SEL and SH track for ten cycles, and the hold
       cap is 100 fF.
     - ``frame.read_error_mv`` in every frame, with a CTIA frame read right after an SFD frame, held by the
       row ``read_settling`` of ``signoff/pixel.toml``.
   * - 2
     - high
     - Full well at ss_cold. A 2/0.5 PMOS follower with VRS at 0.1 V leaves the node 0.2 V of swing, 0.8 to
       1.4 Me- against 1.5 Me-.
     - VRS is 0 V, the follower is 8/0.5 in its own n-well tied to its source at 0.3 uA, COL may rise to
       VDD - 0.15 V, and the node cap is 660 fF.
     - Row ``full_well`` (``fullwell.charge_me``) at ss_cold, and the 3 nA frames of ``unsaturated_tt`` and
       ``unsaturated``.
   * - 3
     - high
     - Level check at 37.5 pA. The comparator gates draw 10 to 20 fC at the strobe, so OUTC and the shared VTH
       line move by 40 to 170 mV and dim pixels pick the SFD.
     - OUTC and VTH are sampled on matched 150 fF MIMs whose switches open one cycle before CMP, so the kick
       is common mode.
     - Rows ``mismatch_ctia_37p5`` and ``mismatch_sfd_62p5``, with eight comparators strobing together on one
       VTH line and each pixel's sampled OUTC printed.
   * - 4
     - high
     - A 5 fF Cint is below the kit's smallest MIM, and with the real 11.2 fF the decision window at ss_cold is
       only 15 mV, which the planned 25 mV of errors does not fit.
     - Cint is one 2 x 2 um MIM, the OTA pair is at least 20 um2, the comparator pair is 8 um2, and the thdac
       step is 1.4 mV at ss_cold.
     - Rows ``mismatch_ctia_37p5`` and ``mismatch_sfd_62p5`` at ss_cold.
   * - 5
     - medium
     - Noise at ff_hot. The OTA's reset noise frozen on the input node is about 95 e-, where the plan booked
       only kT Cint, so the estimate would read low.
     - The kT terms come from a ``.noise`` run in reset, scaled by the input-node capacitance, plus kT Cint.
     - Row ``noise`` at every corner, with each term printed by ``bench/noise.sp``.
   * - 6
     - medium
     - Trim at ss_cold. A binary search leaves up to one step, the MIM spread is wider than assumed, and noise
       at the strobe was left out, so the decision budget overflows.
     - The thdac runs the biasgen's weak-inversion unit current into the same resistor type, so VTH tracks
       n Ut ln K. The span is 0.7x to 1.4x with a 1.4 mV step at ss_cold.
     - The ``frame`` and ``mismatch`` benches print the trim code at every corner and fail on code 0 or 31.
   * - 7
     - medium
     - A bright level check at ss_cold. A PMOS anti-bloom clamp either sits above VDD or leaks about 8 pA at
       ff_hot, which is 2400 e- of dark drift.
     - No clamp. The PMOS drain junctions on DET hold it near VDD + 0.5 V, and the mid-frame reset restores it.
     - The 3 nA frames of the ``frame`` bench, and the forced-CTIA 3 nA frame that ``make crossings`` runs at ten
       crossings (``doc/crossings.md``). That frame puts up to 2.39 V across a device on INN or DET at six
       crossings, against a rating of 1.98 V, and at six crossings DET is not back within 20 mV of VREF when
       the 1 us mid-frame reset ends. Neither is mended, and both stand in ``signoff/pending``.
   * - 8
     - medium
     - CI time. Planted faults rerun their rows at every corner, and the drawn leaves add runs, so the CPU
       budget grows past CI's time.
     - Each mismatch sample is one ngspice session, the model bench runs four frames, and every rerun is
       counted.
     - The CI wall time on eight cores, printed by ``.ci/run`` and recorded in the README.

A second reading of the plan found the three cases below. Each was checked with the shortest run that shows
it, and the table says what that run found.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - 9
     - high
     - An auto frame after a forced-CTIA frame at 300 pA. OUTC has railed near 0.1 V, and the 1 us IDLE reset
       does not bring it back. The ctia bench needs 1.2 us at tt and up to 1.6 us at ss_cold, so the level
       check starts from a wrong level and can pick the CTIA again.
     - IDLE is 12 cycles (3 us). The frame bench runs a forced-CTIA 300 pA frame and then an auto 300 pA frame.
     - Row ``saturation_recovery`` (``frame.recovery_errors``) of ``signoff/pixel.toml`` at every corner.
   * - 10
     - medium
     - Only single leaves would be extracted. A 0.2 fF coupling from RST onto INN in the assembled pixel moves
       OUTC by about 32 mV, beyond the trim's reach, while every leaf passes on its own.
     - The assembled pixel is to be drawn, checked and extracted as one block, and its extracted netlist is to
       replace the estimated wire loads in the frame, dark, noise, linearity and fullwell benches.
     - ``signoff run signoff/core.toml`` checks DRC and LVS on the drawn pixel (``layout/pixel.tcl``), and
       ``signoff/pixel.toml`` gives the pixel its layout, so the frame, mismatch, dark, noise, linearity,
       fullwell and residue benches simulate its extraction. The README lists the largest couplings from
       switching lines onto INN and X. The extraction's wiring on CX and Cint makes three rows miss, which stand
       in ``signoff/pending``.
   * - 11
     - medium
     - A forced-SFD frame at 10 pA. If FSFD falls a nanosecond before CMP at a pixel, D returns to 0 while the
       latch is still open, and the pixel takes the CTIA.
     - The controller holds FSFD high for the whole frame when FORCE_SFD is set, so it never moves near the
       strobe.
     - The forced-SFD frame of the ``frame`` bench, and the controller's co-simulation test.

A third reading covered the reset-level subtraction and the drawn pixel. It found the five cases below, and
each is fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 30 20

   * - No.
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - a
     - high
     - Start sample at tt one cycle after the reset opens. With 160 fF on OUT the loop's time constant is about
       380 ns, so X holds only half of the frozen charge, and 124 e- of 240 e- stays in the read.
     - CDS falls 10 cycles (2.5 us) after RST, and both 48.0 us windows start there. The SFD reset takes CDS.
     - Row ``reset_residue`` (``residue.residue_pct``) of ``signoff/pixel.toml`` at every corner, on the
       extracted pixel. The controller's co-simulation test checks that CDS falls 10 cycles after each RST. On
       the extraction the row misses at tt and ff_hot (5.66% and 9.37%), for the reason given under case e.
   * - b
     - high
     - INT falling at tt with about 20 fF on OUT. The OTA noise on INN is frozen on the detector's 40 fF when
       S1 opens (136 e-), and S1's partition noise adds about 49 e-. Neither .noise run of the first cut saw it.
     - SMP keeps the sampling caps on OUT through the window and across INT falling. The noise bench adds S1
       opening as an instant of its own, with OUT's load at that instant, and the S1 partition term.
     - Row ``noise`` at every corner, with ``noise.opening_ota_e`` and ``noise.partition_e`` printed. The
       controller's co-simulation test checks that SMP falls one cycle after INT.
   * - c
     - medium
     - Level check at ss_cold, 37.5 pA. The frozen reset noise is 2.3 to 2.7 mV rms on OUTC, so a pixel 3 sigma
       off picks the SFD in 1 to 2% of frames, which a noiseless transient never shows.
     - The level check subtracts its reset sample too. XFER rises 8 cycles before SMP opens.
     - Rows ``mismatch_ctia_37p5`` and ``mismatch_sfd_62p5`` at every corner, with each pixel's sampled OUTC
       printed. The co-simulation test checks that XFER rises 8 cycles before SMP falls.
   * - d
     - medium
     - An SFD window at tt. S1 is open and CX is off, so OUT sees 10 to 20 fF and the phase margin falls to
       41 to 54 degrees. READ with XFER closed gives 41 to 60 degrees.
     - The sampling caps stay on OUT through both windows, and a 3 x 3 um MIM loads OUT inside the ctia for
       the read, when the sampling caps must be off.
     - ``bench/stability.sp`` runs the SFD window, READ with XFER closed and open, READ while other rows are
       read, and the level check with XFER closed. Row ``pm_integrate`` takes the worst of them.
   * - e
     - medium
     - ff_hot. Cint_eff is Cint plus about 2 fF of feedback parasitics while X gets 0.5 to 1 fF, so 11 to 16% of
       the reset terms stays in the read.
     - CX is sized against the feedback capacitance, so that the two match at every corner.
     - Row ``reset_residue`` at every corner, and ``noise.cx_ratio`` printed by the noise bench, both on the
       extracted pixel. The extraction puts 3.9 fF of wiring on X and 1.8 fF across Cint, so CX_eff is 1.08 to
       1.13 times Cint_eff, and CX is already the kit's smallest MIM. The fix is not done: X has to lose about
       1.7 fF of wiring. The row stands in ``signoff/pending``, and ``doc/failures.md`` records what was tried.
