Design review
=============

The channel plan was reviewed twice before and during the first transistor
cut. Reviewers had only the specification and the plan, and each finding below
came with a worked failing case. The first review worked its cases by hand and
in closed form; the second by reading the plan and the specification, without
simulation. The table keeps each finding, how the design answers it and the
bench or run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With Rf Cf of 12 ns instead of 12 us the preamplifier output is itself a
       short pulse, the shaper's CR differentiates it again, and the chain
       gives about 44 mV/fC with 10 ns peaking and a third of undershoot.
     - breaks gain and peaking
     - The preamplifier is a fast transimpedance stage (Rf about 100 kOhm, Cf
       about 65 fF). The booster (R2 C2) and the shaper (Ri Ci) integrate with
       rppd and cap_cmim, and the shaper's CR is only a DC block of at least
       0.5 us.
     - pulse bench, gain and peaking rows at every corner
   * - R2
     - At ss_cold and 1.14 V a short-channel M1 and a strongly inverted
       follower push the cascode output to about 1.02 V, leaving too little
       for a stacked PMOS load, which enters triode.
     - breaks the function at ss_cold
     - One degenerated PMOS load, M1 of moderate length and a long-channel
       follower in weak inversion, budgeted node by node at ss_cold.
     - oppoint bench (least saturation margin of every front-end transistor)
       run at ss_cold with 100 nA: 62.4 mV in the booster's load source,
       53.1 to 70.1 mV at the other corners; hit row at ss_cold
   * - R3
     - A one-sided trim DAC at mid code moves the trip point by about 0.38 fC,
       so with the threshold set from the baseline a 1.25 fC pulse never fires
       or the walk is measured at the wrong charge.
     - breaks the walk measurement
     - The trim DAC is differential: code current to one load of the pair,
       complement to the other. Every bench that needs the threshold at 1 fC
       takes it from the channel's own pedestal plus its 1 fC peak, measured in
       the same run.
     - walk bench at every corner; trim bench prints the mid-code spread
   * - R4
     - A 10 fC hit saturates a DC-coupled booster behind a slow preamplifier
       and blinds it for microseconds, so a 2 fC hit shortly after is lost.
     - breaks the function
     - The fast preamplifier returns within tens of ns and the booster keeps
       its rest level above 0.35 V after the leakage shift at ss_cold.
     - pulse bench: 10 fC followed by 2 fC at 100 ns and at 1 us
   * - R5
     - Loaded by a 20 to 100 kOhm shaper input, the booster's loop gain drops
       to 2.6 to 8 and the channel gain to 56 to 69 mV/fC at ss_hot.
     - breaks gain at ss_hot
     - The booster drives the shaper's DC block into a high-impedance node, so
       only R1 and R2 load it.
     - loop bench prints the booster's loop gain beside its phase margin. It is
       9.3 at ss_hot, short of the 10 budgeted, and 10.5 to 13.0 elsewhere;
       the gain row still holds at ss_hot (about 74 mV/fC), so this stays a
       margin item for the next front-end pass
   * - R6
     - HIT sampled at one clock edge misses pulses that start after or end
       before it, which biases the 50% point and can lose a short 2 fC pulse
       at ff_cold.
     - degrades margin, can break hit
     - An asynchronous capture latch is set on the leading edge of HIT, passed
       through a two-stage synchroniser and cleared once sampled.
     - burst bench with codes near and above threshold at every corner; a
       sequencer bench with a hit shorter than a clock period is not built yet
   * - R7
     - For this pulse shape the walk is 0.43 of the peaking time, 12.5 ns at
       the slowest corner, and with 3.5 ns from the discriminator the total
       is 16.0 ns against 16 ns.
     - no margin on walk
     - Peaking is centred near 23 ns and the discriminator is held to 2.5 ns
       between 19 mV and 800 mV of overdrive.
     - walk bench at every corner (worst 12.0 ns at ss_hot); disc bench
       prints the discriminator's own walk (1.4 to 1.9 ns)
   * - R8
     - The trim LSB is the DAC's current step over the pair's gm, which is
       highest at ff_cold, so 31 codes can cover less than plus or minus
       3.5 sigma of the offset there.
     - degrades margin
     - LSB of at least 1.9 mV at ff_cold and about 2.3 mV at tt. The built DAC
       gives 2.32 mV at tt and 1.99 mV at ff_cold, but 1.85 mV at ss_cold,
       which now sets the range.
     - trim bench at every corner prints the trim range and the count of
       channels left untrimmable. The first cut left up to three of 16
       untrimmable, because the shaper baselines spread by about 21 mV rms
       against the 8 mV that the range was sized for. After the shaper
       rework (6 to 8 mV) none is left in the run named in the README
   * - R9
     - Releasing STROBE at full scale injects about 10 fC of the wrong
       polarity. A twice-differentiating chain turns it into a positive lobe
       above the 1 fC threshold, so the counter sees false hits.
     - breaks the scan above about 3 fC
     - Unipolar shaping with a DC block of at least 0.5 us leaves only a small
       lobe.
     - burst bench at full scale, followed by a code-0 burst, counts any extra
       hit as an error
   * - S1
     - With HIT counted in one bunch crossing only, a pulse just above
       threshold crosses near its peak (22 to 28 ns after the strobe at a slow
       corner) and lands in the next crossing, so scans lose hits near
       threshold, the fitted 50% point moves up by about 0.1 fC and the fitted
       noise comes out too small. A burst bench with only 0, 0.5, 1.25, 2 fC
       and full scale would not show it.
     - biases scans
     - The sequencer counts at most one hit per strobe over a programmable
       window of crossings, two by default for scans; a window of one keeps
       the single-crossing timing mode.
     - burst bench with a code of 1.16 fC, just above the 1 fC threshold, at
       every corner
