Design review
=============

The channel plan was reviewed twice before and during the first transistor
cut. Reviewers had only the specification and the plan, and each finding below
came with a worked failing case. The first review worked its cases by hand and
in closed form, the second by reading the plan and the specification, without
simulation. Two more reviews followed the first transistor cut. One read its
netlists and ran single-corner simulations and a CI run of it (R10 to R14),
and one read the work planned after it (R15 to R19). Single-corner runs of the
extracted core at the ends of the input range gave R20 to R22, and a reviewer
of the plan's first input range section gave R23 to R27. The input range
setting then had two reviews of its own before it was built, each by a
reviewer with only the specification and the changed plan, who ran small
decks of the kit's devices but not the channel. The first (F1 to F5) read the
switched output capacitor; the second (G1 and G2) read the plan once the
shaper loop's switched compensation had been added. R22, R23 and R26 belong
to the work that holds the range at its band edges and are not in this table
yet. The table keeps each finding, how the design answers it and the bench or
run that shows it.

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
     - burst bench with codes near and above threshold at every corner;
       sequencer bench (seqbench), whose channel gives hits shorter than a
       clock period and hits between two clock edges, and fails unless some
       are counted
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
       window of crossings. A threshold scan sets WINDOW 2 (README and
       datasheet, scan steps), and the reset value of one is the
       single-crossing timing mode.
     - burst bench with a code of 1.16 fC, just above the 1 fC threshold, at
       every corner
   * - R10
     - At tt the first cut's gain was 83 to 84 mV/fC up to 2 fC, then +10% at
       3 fC and +34% at 4 fC, with a clip from about 6 fC. The response
       expanded before it clipped, so scans at 1 to 4 fC would calibrate the
       gain wrongly and no model could be linear within 5% to 4 fC.
     - degrades calibration, breaks the linearity stretch
     - The preamplifier and booster are linear to 8 fC, so the expansion was
       in the shaper's gain stage, whose feedback pair lost its drain
       headroom. The mirror is cascoded and the pair drains into the cascode
       sources, at unchanged gain.
     - pulse bench prints lin_dev_pct, the largest gain deviation over 0.5,
       2, 3 and 4 fC, held to 5% at every corner by a row of the project's
       own configuration; the model takes the shaper's measured amplitude
       curve as a soft clip (model bench, shaper_clip_mv)
   * - R11
     - CI took 72 minutes on 8 cores. Transients stepped at their print step
       (the pulse bench at 0.05 ns over 6.3 us, the burst bench at 0.2 ns over
       23 us) and each trim sample took 26 to 40 minutes. A 2-core CI machine
       would need about four hours against CI's 120 minutes.
     - blocks every landing on a 2-core machine
     - Every transient has a largest step chosen for its measurements, the
       trim bench was rebuilt (R15), and each run computes only what its rows
       judge. CI is held to 30 minutes on 8 cores and 150 processor-minutes.
     - processor and wall time of .ci/run on a clean clone, with the time of
       each bench, in the README
   * - R12
     - Peaking was 29.38 ns at ss_hot and 19.47 ns at ff_cold on the
       schematic, because rppd and cap_cmim move together. Extracted wiring
       adds capacitance on the nodes that set the rise time, so ss_hot would
       likely fail once extracted.
     - breaks peaking on the extracted core
     - The shaper's output capacitor is the gate of an NMOS instead of a
       cap_cmim, so one time constant no longer follows cap_cmim. The spread
       fell from 1.51 to 1.41.
     - peaking row at every corner on the extracted core (20.33 to
       28.80 ns in the clean-clone CI run of 2026-12-23, after the shaper
       change for the crossings)
   * - R13
     - The injector's step from code 127 to 128 was 0.040 to 0.058 fC over six
       mismatch samples at tt, while the step row was judged without
       mismatch.
     - breaks the step limit on silicon
     - DAC units of 0.5/16 um and VINJREF lowered to 0.184 V (0.0359 fC a
       code, 8.19 fC full scale at ff_cold). The step figure covers every
       carry of all 256 codes.
     - inj_step row on three mismatch samples at every corner
   * - R14
     - Every leaf schematic is a grid of devices joined by net labels, so the
       stacks, pairs and mirrors cannot be read from the sheet.
     - degrades review and reuse
     - Planned for later work: each leaf redrawn with the signal left to
       right, supplies at top and bottom, stacks upright and wires between
       devices.
     - reading each sheet, not done yet
   * - R15
     - The trim bench's fire search was most of its cost (about 15 of 24
       processor-minutes a tt sample). Removing the pedestal scan alone would
       leave about 180 processor-minutes for 12 samples.
     - blocks landing on 2-core machines
     - The pedestals come from one transient in which a servo holds each
       channel's threshold at its trip point while the trim bits step, and
       codes are picked from the sum of each channel's measured bit steps.
       The fire search is one four-step bisection at the picked codes from a
       bracket set by the static trip point, and the bench's channels carry
       the idle injector as its switch and Cinj only.
     - trim bench time in the README's table of bench times
   * - R16
     - A deck per trim channel draws the same mismatch in every run, because
       the kit's draws follow netlist order from the header's seed. Every
       pedestal would be equal and thr_disp would read 0.
     - lets a locked row pass on a wrong figure
     - A sample's 16 channels stay in one deck, and the run fails when the
       mid-code pedestals spread by less than 1 mV rms.
     - trim bench at every corner and sample
   * - R17
     - The loop bench broke each loop at a device found by name. In an
       extracted netlist the devices are renumbered and split into fingers,
       so all four phase-margin rows would fail.
     - breaks four locked rows once the core is drawn
     - Each loop is broken by net, moving every finger whose gate is on it,
       and the finger count is checked against the schematic.
     - loop bench at every corner, on the extracted netlists of the drawn
       blocks, whose joined fingers carry their count in m
   * - R18
     - A model fitted to the channel's own pulse matches the 2 fC peak by
       construction, and a planted slip moves transistors and model
       together, so the agreement row cannot fail.
     - lets the agreement row pass on nothing
     - The model takes its parameters from block simulations only and is
       compared with the whole transistor channel.
     - model bench at every corner (model_peak); the fault shaper_rs2,
       caught by the gain row, moves the model's shaper_gain from -2.88 to
       -5.03 at tt while the model stays within 0.3% of the transistors
   * - R19
     - A linear range to 6 fC cannot fit at ss_cold, where the pedestal is
       0.57 V and the gain 104 mV/fC on a 1.14 V supply.
     - makes the linearity target infeasible
     - The target is 5% from 0.5 to 4 fC at every corner, with a clean clip
       above.
     - as R10
   * - R20
     - With no range setting, peaking at 2 fC on the extracted core is 30.4 ns
       at ss_hot with 7 pF (limit 30) and 18.26 ns at ff_cold with 2 pF (1.4%
       margin), with gains of 67.2 and 97.6 mV/fC there.
     - breaks peaking over the input range
     - RANGE[1:0] switches sections of the shaper's output capacitor at their
       grounded plate, from one table of strip capacitance bands (design
       notes, Input range).
     - peaking_range, gain_range and walk_range at 2 and 7 pF, every corner,
       CI run named in the README
   * - R21
     - A prober tests unbonded channels (about 0.5 pF) in any setting, and a
       setting for long strips can leave a loop under-damped there.
     - can make the channel oscillate on the prober
     - The setting leaves the preamplifier alone. The loop bench measures the
       preamplifier at 0.5 pF in all four codes and prints the worst, the
       three signal-chain loops at 2 and 7 pF with their codes, and the shaper
       loop in all four codes at every corner.
     - pm_preamp at 0.5 pF, pm_shaper, and the pm_*_range rows, CI run named
       in the README; loop bench at the four crossings with 0.5, 2 and 7 pF
       (design notes, Input range)
   * - R24
     - A setting in M1's current moves the booster's rest by about 8 times the
       change of M1's Vgs, 90 to 120 mV for 1.4 to 1.7 times the current,
       against saturation margins of 53 and 62 mV.
     - puts the booster in triode in one setting
     - The setting acts on the shaper's output capacitor and changes no bias
       current, so the booster's operating point is the same in every code.
     - power bench at tt in the CI run (0.414 mW as before); the operating
       point in every setting is a check of later work
   * - R25
     - At ss_hot_bcs the gain at 5 pF is 67.7 mV/fC and 7 pF costs about 7%. A
       7 pF setting that cost 5% of gain would pass the CI corners and read
       about 59.9 at that crossing.
     - breaks gain at a crossing
     - The 7 pF setting takes Ci out, which raises the gain (68.5 mV/fC at
       ss_hot_bcs with 7 pF in code 2).
     - hand runs of the pulse bench at the four crossings with 2 and 7 pF,
       2026-12-23 (design notes, Input range)
   * - R27
     - The plan suggested a larger Cf for large strips, but this preamplifier
       is a transimpedance stage whose Cf sets the damping, so a larger Cf
       slows the channel by about 1 ns.
     - wastes an attempt on the wrong direction
     - Cf is left alone. Hand runs with Cf scaled by 0.64 and 1.44 moved
       peaking by only -0.24 and +0.56 ns for 7% to 9% of gain.
     - hand runs of the pulse deck, 2026-12-23 (design notes, Input range)
   * - F1
     - A MOS-gate Ci is strongly nonlinear for a falling output (37 against
       201 fF at ss, -30 C), and the plan left the shaper's polarity open.
     - could break linearity at ss_cold
     - The shaper output rises from its rest of 0.57 to 0.63 V, where the
       gate stays in inversion, as the single MOS gate did before.
     - lin_dev on the transistors at 5 pF, and the pulse bench's lin_dev_pct
       at 2 and 7 pF (at most 2.67% at ss_cold with 7 pF), CI run named in
       the README
   * - F2
     - The band edges are covered only by interpolated hand runs, and a strip
       on an edge may take either code.
     - lets a real strip in a band miss a row unseen
     - Each edge belongs to the band above it. Band-edge rows follow in the
       work that holds the range at its edges.
     - hand runs at every edge with its code (design notes, Input range);
       rows at the band edges are not built yet
   * - F3
     - RANGE at 00 selected the slowest setting, so a 5 pF strip with its
       pins tied low would peak at about 30.1 ns at ss_hot.
     - breaks peaking at the default tie
     - Both pins low is the 5 pF setting (code 0). A connects with RANGE0
       high, B disconnects with RANGE1 high.
     - every 5 pF row of the CI run uses code 0
   * - F4
     - The added loop, operating-point and power runs had no cost estimate.
     - can break the CI budget
     - The loop bench adds ten small AC runs a corner. Their cost is measured
       in the CI run and written in the README with each bench's time.
     - README, CI time
   * - F5
     - The plan gave Ci as about 115 fF, which is section B's value; the
       4.4u/4u gate is 196 to 219 fF at the output's rest.
     - misleads the sizing by 1.8 times
     - The design notes give Ci at its rest voltage, and RI Ci as about
       4.5 ns.
     - single-device runs, 2026-12-23 (design notes, Input range)
   * - G1
     - The gain at ff_cold in code 2 at 6.0 pF (102.0 mV/fC) was estimated to
       exceed 110 mV/fC at ff with wcs passives.
     - could break gain at a crossing
     - None needed. The wcs passives lower that gain: ff_cold_wcs gives
       99.9 mV/fC there.
     - hand run of the pulse bench at ff_cold_wcs with 3.0, 5.2 and 6.0 pF,
       2026-12-23
   * - G2
     - The shaper loop was measured in codes 1 and 2 only, so a fault in B's
       switch, CCX or the switches at Y could reach code 3 unseen.
     - lets a loop fault pass CI
     - The loop bench measures the shaper loop in all four codes at every
       corner, and pm_shaper judges the worst.
     - pm_shaper, CI run named in the README
