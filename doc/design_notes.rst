Design notes
============

Each note below is a failure we met while building the first transistor cut,
with what caused it and how it was fixed. Figures are from the schematic
netlists, run with ``signoff sim signoff/ketfe.toml BENCH --corner C`` unless a
note says otherwise.

Preamplifier
------------

- M1 sat in triode at first. The cascode gate was only 0.42 V, so M1's drain
  was at 0.076 V. The gate diode MB7 was made 0.3u/1u, which puts the cascode
  gate at 0.60 V and M1's drain at 0.23 V.
- The preamplifier was slow because the follower's gate capacitance and a
  15 kOhm booster input resistor loaded the high-impedance node. The follower
  became 10u/2u at 20 uA and R1 was raised to 20 kOhm.

- The first cut gave 1303 e ENC at tt against 900 e. A breakdown of the
  integrated noise spectra showed the preamplifier's bias at about 1150 e,
  ahead of M1 (446 e). M4 sources 136 uA into M1's drain as a 27 to 1 mirror
  of its 5 uA branch, and its gate had only a wire load, so the noise of MB1,
  MB4, MB5 and RB5 reached D1 multiplied by 27. The cascode gate VC had no
  decoupling either. Each of the gates of M2, M3 and M4 now has an RC filter
  (rhigh of about 0.5 MOhm and a 25 x 25 um cap_cmim, 0.3 MHz), and so do the
  booster's NBIAS and load gate. ENC is 598 e at tt and 674 e at ss_hot in the
  run named in the README. M1 (427 e) and Rf (225 e) now lead, as planned.
- Decoupling the bias gates lowered the gain from 87.8 to 77 mV/fC and the
  peaking from 23.5 to 21.5 ns at tt, because the first cut's response had
  leaned on signal coupled onto the bias gates through Cgd. The preamplifier
  also became overdamped (89 degrees at 5 pF). Cf was lowered from 64 to 31 fF
  (76 degrees at both input capacitances), C2 and the shaper's output capacitor
  were raised to re-centre peaking, and RS2 to re-centre the gain.
- ngspice's per-generator noise summary (the fourth argument of ``noise``) is
  wrong for some OSDI instances: the shaper's RI read 702 e where its spectrum
  integrates to 8 e. Breakdowns are taken by integrating the noise1 spectra,
  whose sum of squares equals the total.
- The least saturation margin of the front end at ss_cold, 1.14 V and 100 nA
  is 62.4 mV, in the booster's PMOS load source (``signoff sim
  signoff/ketfe.toml oppoint --corner ss_cold --at ileak=100n``). The same
  bench gives 70.1 mV at tt, 53.6 mV at ss_hot (MB4 of the preamplifier) and
  53.1 mV at ff_cold (the booster's input device), so the 50 mV budget of the
  plan holds at every corner, narrowly.

Booster
-------

- With no current in R1 the output rests at the input device's own Vgs, about
  0.27 V, which leaves no room for the falling signal. A small sink (MK) pulls
  about 2 uA from the summing node through R2 and lifts the rest level to 0.6
  to 0.7 V.
- The PMOS cascode had only 48.8 mV of saturation margin at ss_cold with
  100 nA and went into triode at ss_hot without leakage. The cascode was made
  twice as wide and its gate diode wider, and MK was reduced to lower the rest
  level. This left the preamplifier's extra-source bias branch (MB4) at 0 mV
  margin at ss_hot, which a smaller degeneration (350 to 280 mV) cured.

Shaper
------

- A DC-blocked input that only drives a gate cannot feed an inverting
  resistor-feedback stage, and a feedback resistor returned to VBL makes VBL
  move with the signal. The gain stage is a differential-difference amplifier
  with two degenerated NMOS pairs instead (A against VBL, output against VBL),
  whose gain is the ratio of the degeneration resistors and which draws no
  signal current from VBL.
- The first output device (13.3u/1u) loaded the first-stage node, so the loop
  crossed at 26 MHz with 49 degrees and the output undershot. At 6.7u/0.5u it
  crosses at 48 MHz with 54 degrees.
- Peaking came out at 35.7 ns. C2 was reduced from 87 to about 45 fF and the
  output RC from 14 to 5 ns, which gives 23.4 ns at tt. The booster now carries
  more of the integration than the plan's two equal 14 ns poles.

- The shaper baselines spread by 21 to 30 mV rms over the corners under
  mismatch (16 to 128-channel operating points with the kit's mismatch
  models). With mismatch switched on one group at a time, the PMOS mirror
  MPL/MPR gave 14.6 mV once the tails were enlarged, and its current error
  appears across the feedback pair's degeneration (about 116 kOhm). Longer
  mirror devices put their pole inside the shaper loop and cut the margin at
  ff_cold to 30 to 43 degrees, so the mirror was degenerated instead (rppd
  RPL/RPR, 0.1 V). RS2 was halved with RS1 to match, the tails became stacks
  of the diode's own finger (16 times the area), the pairs were enlarged, the
  baseline divider moved from rhigh to rppd (VBL spread 3.4 to 0.5 mV), and CC
  was doubled to hold the loop near 50 MHz. The spread is now 6.0 mV at tt,
  5.9 mV at ss_hot and ff_cold and 7.8 mV at ss_cold (128 samples a corner).
  The margins this leaves are thin: 46.5 degrees in the shaper loop at
  ff_cold and 29.4 ns peaking at ss_hot.
- Halving RS2 raised the shaper loop's unity-gain frequency to about 80 MHz,
  and a smaller RS1 pushed the ss_cold gain to 112.7 mV/fC, because 1/gm is a
  larger share of the input degeneration when gm is highest. A larger CC and
  RS1 of 8.8 um with CI of 11.5 um brought both back.
- Four-high tail stacks left MT2B only 38.8 mV of saturation margin at
  ss_cold. A wider feedback pair (10u/0.8u) lowers its Vgs and gives 58.7 mV.

- The gain stage expanded above 3 fC (about +10% at 3 fC and +34% at 4 fC at
  tt in the first transistor cut). The feedback pair's drain sat on the
  mirror diode node, and from 3 fC at ss_cold its source rose above its
  drain, so the pair lost its feedback. The mirror is now cascoded (MCL and
  MCR, biased by MCB and RCB) and the feedback pair drains into the cascode
  sources FL and FR, so MF keeps conducting up to 4 fC at every corner. CC
  moved to FR to hold the loop margin. The gain was not lowered for it
  (102 mV/fC at ss_cold).
- Peaking spread 1.51 to 1 between ss_hot and ff_cold (29.38 and 19.47 ns on
  the schematic), because rppd and cap_cmim both move high at wcs. The output
  capacitor is now the gate of an NMOS (MCI, 4.4u/4u) instead of a cap_cmim,
  whose corner does not follow cap_cmim. The spread is now 1.41 to 1.
- On the schematics without the drawn blocks' wire loads, the clean-clone CI
  run of 2026-12-22 gave peaking from 19.56 ns at ff_cold to 27.73 ns, gain
  from 69.1 to 99.3 mV/fC and lin_dev from 1.37 to 1.87% over the four
  corners, and 50.2 degrees in the shaper loop at ff_cold.

Gain over the passives
~~~~~~~~~~~~~~~~~~~~~~

At ss, 85 C and 1.14 V with bcs passives (a crossing outside the locked
corners) the channel gave 57.85 mV/fC against at least 60, and the shaper loop
40.56 degrees against at least 45. The gain of the stage is
(RS2 + 2/gm2) / (RS1 + 2/gm1). Before the change, 2/gm1 was about 23 kOhm
against an RS1 of 18 to 30 kOhm, while 2/gm2 was only a fifth of RS2. The
denominator therefore followed gm while the numerator followed rhigh, and the
gain fell wherever rhigh is low and the transistors are slow and hot. We
made three attempts, each in hand runs of the pulse deck to 2.65 us with the
drawn blocks extracted, at all eight corners (locked and crossing), on
2026-12-23:

- Signal pair at twice the current and width (40u/2u). The gain spread from
  the highest to the lowest corner fell from 1.79 to 1.56. The PMOS mirror had
  -30 mV of saturation margin at ss_hot_bcs, and peaking at ss_hot rose to
  29.85 ns because of the larger gate capacitance.
- Feedback pair narrower and longer (down to 2u/2u), so 2/gm2 takes a larger
  share of RS2. The spread fell to 1.42, but the feedback pair's Vgs grew and
  its tail stacks left saturation (S2 at 0.14 to 0.17 V). Lowering RS2 to
  restore the gain broke linearity instead (lin_dev 12% at ff_cold), because
  the feedback pair then carries more signal current.
- Kept: signal pair short (30u/1u, the same Vgs at 1.5 times the current),
  its tails at 24 fingers, the feedback pair at 8u/1u, RS1 at 11.8 um for the
  nominal gain, and the mirror at 15u/1u with RPL and RPR at 30 um for the
  larger current. The spread is 1.41 (68.2 to 96.3 mV/fC in the hand runs).
  A signal pair at twice the current with RS1 raised to 13.5 um expanded by
  4.6% at 4 fC at ss_cold, so the current was held at 1.5 times.

The larger loop gain at bcs was met with CC at 5u x 5u (from 4.3u x 4.3u),
which moved peaking up by about 1.2 ns, and RI at 42 um (from 47 um) brought it
back. The shaper now draws 37 uA. The least tail margin is 59 mV (MT2A at
ss_hot) and the mirror keeps 24 mV at ss_hot_bcs, as before.

The figures below are from ``signoff sim signoff/ketfe.toml BENCH --corner C``
on 2026-12-23, with the preamplifier, booster and discriminator pair
extracted and the shaper from its schematic. All are at 5 pF. Gain, peaking
and lin_dev_pct come from the pulse bench, the phase margin from the loop
bench, and walk and ENC at 100 nA.

=======  ==============  ============  ===========  =========  ==========  =======
Corner   Gain (mV/fC)    Peaking (ns)  lin_dev (%)  Walk (ns)  pm_shaper   ENC (e)
=======  ==============  ============  ===========  =========  ==========  =======
tt       82.96, 83.22    24.62, 24.56  1.66, 1.66   10.13      58.4        588.7
ss_hot   72.26, 72.58    28.82, 28.74  1.48, 1.48   12.01      60.2        665.9
ss_cold  94.73, 94.61    28.31, 28.31  2.16, 1.88   11.66      67.3        469.6
ff_cold  92.27, 92.49    20.40, 20.36  1.87, 1.87   8.34       55.3        519.7
=======  ==============  ============  ===========  =========  ==========  =======

Where two values are given the pulse bench ran at 0 and 100 nA. The CI run
named in the README gives the figures of record.

Discriminator
-------------

- A mirror-load first stage feeding a Schmitt trigger was too slow. Its output
  node carried about 19 fF and integrated from the rail, so the
  discriminator's own walk was 2.45 ns at tt. It was replaced by a decision
  stage with NMOS diode loads and cross-coupled devices at 0.6 of the diode
  size (gain without latching), followed by a mirror output buffer, with
  lengths of 0.2 to 0.3 um and keep-alive currents so that the idle side does
  not fall to 0 V. The walk between 19 mV and 800 mV of overdrive is now
  1.4 to 1.9 ns over the corners (disc bench).
- Hysteresis from cross-coupling above the diode size (1.2 to 1.5 times)
  pushed the delay to 5 to 12 ns. The hysteresis was moved into a Schmitt
  trigger after the buffer that only lowers the release trip point.
- An rhigh resistor across the mirror, meant to linearise it, added so much
  capacitance that the stage slowed down, and was removed.
- The trim LSB is lowest at ss_cold (1.85 mV), not at ff_cold (1.99 mV) as
  the plan assumed, so ss_cold sets the trim range.
- In the first CI run on the extracted core (clean clone, 2026-12-22), the
  trim bench's scan failed at ff_cold in sample 3 with "timestep too small"
  at the Schmitt trigger's output Y of channel 11, while the 1 fC gain pulse
  crossed the threshold by a few millivolts. Y was the only inner node of the
  stage with no wire estimate, so its edge had gate capacitance alone. It now
  carries 1 fF like Z beside it, and the same scan deck then ran through
  (hand run of the failed deck).
- The trim bench first spent most of its time in operating points: nested
  sweeps and abrupt bit steps each cost a full operating point of the 16
  channels (10 to 30 s), and every HIT transition about 2 s. The bench now
  reads the decision stage's output through a 20 kOhm bench resistor, which
  turns the trip into a smooth crossing without flipping HIT, and visits the
  codes in one sweep in Gray order with ramped bits.
- At ss_cold the trim bench's confirmation deck first failed both gmin and
  source stepping, and ngspice fell back to a transient operating point
  without saying so, which left the slow bias nodes unsettled and every
  baseline about 42 mV low. The bench now solves one idle operating point for
  each trim state, hands its node voltages to the fire runs as nodesets, and
  fails the run whenever a log shows a transient operating point.
- At ss_hot the 50% points inferred from the static trip point were up to
  0.107 fC low, because the discriminator needs some signal beyond its DC trip
  before it fires on a 2 ns pulse. The 50% points are now found by bisection
  in charge, all 16 channels at once, with HIT as the judge (8 steps, to
  0.002 fC). The static inference only sets the starting bracket, whose ends
  must not fire and must fire.
- The pedestal scan's window of plus or minus 30 mV missed one channel whose
  offset is 18.6 mV once the trim step had grown to 2.7 mV, and is now plus or
  minus 50 mV.
- At tt the trim bench first gave 0.0597 fC rms after trim against 0.05 fC. The
  16 shaper baselines spread by about 21 mV rms, against the 8 mV of offset
  that the plan budgeted, so one channel stays 17 mV off even at the end
  code. Without it the trimmed spread is about 0.015 fC. The spread comes from
  the shaper's differential-difference amplifier: mismatch of its mirror,
  both tail pairs and the signal pair appears across the 200 kOhm
  degeneration resistor, each part giving 8 to 12 mV (16-channel operating
  point with the kit's mismatch models, one group enlarged at a time). The
  shaper was reworked for it (see Shaper above), after which the trimmed
  spread came to 0.018 to 0.027 fC over the four corners with no channel
  untrimmable, in a sign-off run of the bench before the bisection above.

Charge injector
---------------

- The reference amplifier's first version left REF 3.1 mV above VINJREF, so
  every code was 1.5% high. M6 and M8 sat at the gate-line voltage while their
  reference devices did not, and the weak-inversion mirrors have an Early
  voltage near 3 V. Longer mirrors did not help. Sizing M7 and M8 at the DAC
  unit's current density puts P7 near the gate line, and the offset is now
  0.5 mV at tt and 1.0 mV at ss_hot.
- A five-transistor OTA cannot reach the 0.6 to 0.8 V gate drive that a pass
  device needs at a 0.2 V common mode, so the reference loop uses a
  symmetrical OTA that drives the reference gate line directly.
- DAC units of 0.5/2 um gave a 0.076 fC step under mismatch and 0.5/8 um gave
  0.049 fC, but the 12 pF gate line of the longer units slewed at the
  amplifier's 2 uA and REF was still 29% low 1 us after wake-up. The units are
  0.5/4 um as a compromise. The step between codes 127 and 128 can still pass
  0.05 fC in single samples (0.040 to 0.058 fC over six samples at tt), which
  the step row, judged without mismatch, does not show.
- Integrating the ammeter current after the run gave -0.013 fC at code 0 and
  moved with the time step. The inject bench now copies the ammeter current
  onto a 100 fF bench capacitor with a current-controlled source, which gives
  the same charge at 5 ns and 1 ns steps.

- The step row is judged on three mismatch samples at every corner, and the
  inject bench now reads every carry: with STROBE low the codes count through
  all 256 values, 40 ns each, and the level of N at each code, scaled by the
  full-scale injection, gives every step in charge. A first try with a DC
  sweep of the code through behavioural bit sources took 164 s a run and did
  not converge at many codes. Slots of 20 ns left the levels up to 0.1 LSB
  short after the large carries (40 and 80 ns slots agree within 25 uV).
- With the 0.5/4 um units the largest step was 0.047 to 0.065 fC over the
  three tt samples, above the specification's 0.05 fC, mostly at the 32, 64
  and 128 carries. The units are now 0.5/16 um (four times the area, and more
  gate drive for their current), so the steps are 0.038 to 0.044 fC at tt,
  0.042 to 0.048 fC at ss_hot and ss_cold and 0.034 to 0.039 fC at ff_cold
  (``signoff sim signoff/ketfe.toml inject`` at each corner, 2026-12-22, with
  VINJREF at 0.184 V as below).
- The longer units put four times the gate capacitance on the gate line, and
  the reference amplifier took 4.6 us to wake instead of 0.64 us at tt, longer
  than the 1.1 us for which the sequencer holds STROBE low before the first
  injection. The amplifier's currents were raised four times (tail 8 uA), so
  the injector settles to 0.1% within 0.97 us of TEST_EN at tt and 0.93 us at
  ss_cold, at about 12 uA more in test mode only. The reference loop keeps 70 degrees
  at ss_cold.
- At the ss corners Cinj is 10% high, so with VINJREF at 0.2048 V the nominal
  step is already 0.044 fC and mismatch had about 0.006 fC left. VINJREF is
  now 0.184 V, which gives 0.0359 fC a code at 50 fF and 8.19 fC full scale
  at ff_cold. The 1 and 4 fC codes are 28 and 111, and the burst harness
  injects codes 14, 32, 35 and 56 (0.5, 1.15, 1.26 and 2.0 fC).

Benches and sequencer
---------------------

- The first calibration pulses held 0.9 fC, not 1 fC, because a 2 ns pulse
  with 0.2 ns edges is only 1.8 ns long at full height. Every bench now scales
  its pulses from i1fc, 1 fC over 1.8 ns.
- The threshold follower of the burst bench first followed every pulse larger
  than the 1 fC calibration one, so the threshold crept up during the scan and
  half of each burst was lost (4 errors at tt). It now stops following at
  800 ns, before the first injection.
- ngspice's d_cosim cannot start Icarus a second time in one deck: a second
  transient reports zero co-simulator ports. The burst bench therefore takes
  its threshold from a calibration pulse inside the one transient.
- d_cosim connects a vector port most significant bit first, so the node list
  of the sequencer instance is written from the top bit down.
- The loops of the preamplifier, the booster and the shaper close inside their
  cells, where a plain deck cannot place a series probe. The loop bench is a
  command that breaks each loop at the gate of the device that closes it in a
  copy of the cell netlist and runs both injections there.
- In signoff sim at ff_cold on 2026-12-22 the burst bench counted code 32
  once in its burst of two (1 error). Code 32 is 1.15 fC nominal, meant to
  sit just above the 1 fC threshold, but the threshold came from a 1 fC
  sensor pulse while the codes go through Cinj, which the kit's cap_bcs
  corner makes about 10% low at ff_cold (-10.6% at the 1 fC code in the
  inject bench). Code 32 then gave about 1.03 fC, on the discriminator's 50%
  point. The expectation was wrong, not the circuit. The threshold now comes
  from the injector, as on a wafer prober: the sequencer harness first runs a
  calibration burst at code 28 (1.0 fC nominal), logged as ``calibration code
  28 count N burst 2``. The follower holds its peak and stops at 3.8 us
  (thold), after the second calibration injection at clock edge 104 (3.59 us,
  edge 1 being the first after the reset release at 1.0 us) and before STROBE
  falls for the first scanned code at edge 122 (4.04 us). ketfe/burst.py
  requires the calibration line, does not judge its count, and expects hits
  at codes above the calibration code. The codes 0, 14, 32, 35, 56, 255 and 0
  are unchanged. The transient is now 26 us instead of 23 us, and the
  pedestal for threshold_mv is taken at 2.1 us, just before the first
  calibration injection, with the injector enabled.
  ``signoff sim signoff/ketfe.toml burst --corner ff_cold`` gave 0 errors and
  threshold_mv 77.95 (239 s of processor time), and ``--corner tt`` 0 errors
  and 79.68 mV (324 s, run beside a hand copy of the deck), both on
  2026-12-22. In the waveform at ff_cold code 32 peaks 88.0 mV above the
  pedestal against the 77.95 mV held, and the held peak moves by 0.02 mV
  from 3.8 us to the end. The first calibration injection is 1.5 mV
  (2%) larger than the second, because the injector has just been enabled,
  so the follower holds the larger one.
- In signoff sim at tt on 2026-12-22 the trim bench took 30.0 minutes for
  the three samples side by side
  (81 minutes of processor time), 9 of them in the pedestal scan and 13 in
  the two fire searches of sample 1. Each fire transient was held to 200 ps
  steps (397 time points, 30 s). At 500 ps it takes 178 points and 16 s, and
  the 1 fC peaks of all 16 channels rise by 0.06 to 0.10 mV alike (one
  transient of tt sample 1, run by hand both ways). In the scan, every bit
  change whose trim-DAC inverter swings within one ramp point falls back to
  gmin stepping; ramping over 8 of the 16 points of a code instead of 4 cut
  these from 18 to 14 and the scan-only run of tt sample 1 from 10.1 to 9.0
  minutes, moving the pedestals by 0.05 mV rms with the same picked codes.
  Halving the points of a code made it worse (27 fallbacks and still
  running after 10 minutes), and more iterations a point (itl2 of 200 or
  1000) made the scan slower too. The three tt samples now take 26.7 minutes
  (72 minutes of processor time) and give 0.0199 to 0.0252 fC after trim,
  against 0.0199 to 0.0253 fC before.
- That bench still made CI take 72 minutes on 8 cores, so it was rebuilt.
  Its scan is now one transient in which an integrating servo holds each
  channel's VTH on its trip point while the code steps 16, 17, 19, 23, 31, 15
  and back to 16, so each bit changes alone once. Codes are picked from the
  mid-code trip point plus the sum of the channel's measured bit steps. The
  fire search is one bisection at the picked codes, and each channel's
  pre-trim 50% point is its static estimate at mid code plus the overdrive
  that its search found. The first tries of the new bench failed in these
  ways, each mended as said:

  - A DC sweep through the same states with a proportional servo took about
    40 iterations a point for one channel (5089 for 121 points), mostly where
    a trim bit's inverter swings, so the scan became a transient.
  - The 16-channel fire deck fell back to source stepping for 4.5 minutes
    when its nodesets came from a one-channel operating point at code 16,
    because the trim bit nodes of channels at other codes sat at the other
    rail. Those nodes are now left out of the nodesets.
  - A fire step with a 1 ns largest step fired every channel at charges where
    0.5 ns fired half of them, and took more time points, so 0.5 ns stays.
  - ngspice echoes the bisection bounds to six digits, which failed the
    bracket-width check by 1e-5 fC. The check now allows 2e-5.
  - With a servo transconductance of 100 uS one tt channel rang for over
    70 ns after the 15 to 16 step and failed the 0.05 mV repeat check by
    0.14 mV. It is now 50 uS, with 40 ns a state and a 0.1 mV check.
  - At ff_cold two channels still failed the repeat check (0.152 and
    0.072 mV). The servo wandered by up to 10 mV, because the decision
    stage's cross-coupled loads leave it some hysteresis (0.4 to 1.0 mV in
    the disc bench), and HIT stayed low throughout. During the scan a 200 kOhm
    bench load across the stage's nodes A and B, which carries no current at
    balance, removes it. The failing sample then repeated to 0.1 uV (50 kOhm
    slowed the servo too much). The load lowers the stage's gain, so at
    ss_hot the servo at 50 uS then settled with a time constant of about
    8 ns and missed the check by up to 0.2 mV. At 150 uS every state of the
    ss_hot, ff_cold and three tt scans settles to 0.04 mV by 35 ns of its
    40 ns and the mid code repeats within 6 uV (hand reruns of the saved
    scan decks). The load also moves the trip points that the servo finds,
    so the overdrive beyond the static estimate rose to 0.08 to 0.15 fC at
    tt, and the bracket of the fire search is now 0 to 0.24 fC above it.
  - The one-channel operating point of one ss_cold sample then failed gmin
    and source stepping, because the servo's integrator has no DC path. A
    100 MOhm leak across it lets dynamic gmin stepping finish, and moves VTH
    by a few microvolts.
  - Each fire transient took 60 to 110 s and a sample over 500 s of processor
    time, against the 300 s that the CI budget allows. The idle injector is a
    third of a channel's transistors and carries no signal, so the bench's
    channel keeps only its closed switch and Cinj on IN, taken from the
    injector's netlist. A sample then took about 170 s with three fire steps.

  With four fire steps (0.015 fC), ``signoff sim signoff/ketfe.toml trim``
  gave these figures on 2026-12-22, three samples side by side at each
  corner. The tt, ss_hot and ff_cold runs ran together (12 runs on 8 cores)
  and before the servo's leak was added, the ss_cold run alone and after it.

  =======  ================  ===============  ==========  ===============
  Corner   thr_disp (fC)     thr_pre (fC)     Overdrive   Processor time
  =======  ================  ===============  ==========  ===============
  tt       0.0259 to 0.0332  0.092 to 0.126   0.11, 0.12  970 s
  ss_hot   0.0350 to 0.0375  0.111 to 0.152   0.14, 0.16  896 s
  ss_cold  0.0230 to 0.0309  0.076 to 0.109   0.07        927 s
  ff_cold  0.0239 to 0.0275  0.076 to 0.107   0.09, 0.10  979 s
  =======  ================  ===============  ==========  ===============

  The overdrive column gives the range of the samples' mean overdrive. One
  ss_cold sample leaves one channel untrimmable, at an end code and more
  than half a step from the target.

- The extracted core is 1.3 to 1.4 times slower per iteration, so the trim
  bench must cost about a third less to keep its share of CI. Hand reruns
  of tt sample 1's fire deck with ngspice's ``rusage`` showed each of its
  four operating points at 15 iterations and 14 s, almost all of it matrix
  load, where a transient iteration takes about 20 ms. The nodesets left
  out every channel's trim bit nodes. These nodes and the trim inverters'
  outputs now get nodesets from each channel's own code (a rail, or the
  other rail where the bit differs from the one-channel deck's), and the
  operating point takes 8 iterations and 3 s. The scan deck gets them too.
  These tries did not pay:

  - Nodesets from one 16-channel operating point for the later steps would
    need a deck a step, and loading the 16-channel deck alone takes about
    7 s. With exact nodesets for every node the operating point still took
    4 iterations and 2.2 s.
  - The KLU solver cannot take nodesets in this ngspice (it refuses to
    create their matrix entries), and the bench needs them.
  - Without nodesets the scan deck's operating point took dynamic gmin
    stepping, 1683 iterations and 37 s. In the fire deck, nodesets on only
    the channels' top nodes, or on those and one level of subcircuit nodes,
    also fell back to gmin stepping, and those runs were stopped.
  - The fire transients are now most of the time. Step 0 of tt sample 1 had
    393 accepted and 130 rejected timepoints and 2121 iterations (42 s), and
    263 of the accepted points lie between 34 and 43 ns, where HIT of 13
    channels rose and fell. Every HIT had settled by 42.2 ns. Ending that
    step at 48 ns instead of 60 ns saved 74 iterations (3.5%) with the same
    records, and ``itl4=30`` or ``maxord`` of 3 or 4 left the timepoints
    unchanged. STOP stays at 60 ns, because we have HIT timings at tt only.

  ``signoff sim signoff/ketfe.toml trim --corner tt`` on 2026-12-22 gave the
  same codes, search bounds and figures in every sample before and after the
  change. Baselines and peaks of every step agree to the six digits echoed,
  and every fire decision is the same. The one value that moved is the
  highest HIT level of a channel that did not fire (sample 1, step 0,
  channel 12), 0.415 V before and 0.437 V after. No channel is untrimmable.

  ======  ========  =========  ==========  ==========  ========  ========
  Sample  thr_disp  thr_pre    Range       Overdrive   Before    After
          (fC)      (fC)       (mV)        (fC)        (s)       (s)
  ======  ========  =========  ==========  ==========  ========  ========
  1       0.02874   0.1258     72.47       0.1088      238       190
  2       0.02596   0.09176    72.12       0.1238      241       185
  3       0.03319   0.09265    71.88       0.1134      208       179
  Total                                                689       558
  ======  ========  =========  ==========  ==========  ========  ========

- A later pass on 2026-12-23 found the rest of a sample's time in fixed
  costs and in the fire transients. Loading a 16-channel deck takes about
  8 s and the bench loads two. An operating-point iteration costs about
  0.2 s, because every nodeset zeroes its matrix row with a search through
  all 10,951 nodes. Of the four fire transients (about 140 s), 86% lies
  between 33 and 45 ns after the pulse, where the comparators regenerate and
  HIT switches. The fire pulse now comes at 2 ns with its baseline from
  t = 0, the runs end 46 ns after the pulse (HIT last moved at 40.1 ns, at
  ss_hot), and the resistors' thermal nodes (624 of 2,627 nodesets, all at
  0 V) get no nodeset. tt sample 1 took 189 and 198 s of user time against
  190 to 202 s before, about 3% and less than the run-to-run spread of this
  machine. Every figure, code, pedestal and search bound stayed the same at
  tt and ss_hot, samples 1 to 3 (``signoff sim signoff/ketfe.toml trim
  --corner C -j 1`` with both versions).
- A looser trtol in the fire decks would pay (28 cut the iterations from
  6,851 to 4,417 and the run to 136 s), but at ss_hot sample 3 one channel's
  highest HIT level in the last step fell from 0.585 to 0.551 V, across the
  0.57 V judge, and thr_disp moved from 0.03771 to 0.03546 fC. At 14 the
  same channel would sit on the judge. The partial HIT levels of channels
  near their 50% point move by up to 0.05 V between trtol of 3.5 and 7, so
  such a channel is judged with a numerical uncertainty of that size
  whatever the tolerance. The bench keeps the default.

  The samples ran side by side on one core each, so a sample's time is its
  wall time from its first deck to its result, and the totals are the
  processor time from ``/usr/bin/time``. Both runs were made on a machine
  shared with other runs. An earlier pair under more load took 743 s before
  and 653 s after, and a later run after the change took 577 s beside three
  runs of another bench. The bench is 12 to 19% cheaper, not the third that
  the extracted core needs. At ss_hot the changed bench took 567 s and gave
  0.0350 to 0.0375 fC after trim, 0.111 to 0.152 fC before and mean
  overdrives of 0.14 to 0.16 fC, as in the table of the four corners.

- In the second CI run on the extracted core (clean clone, 2026-12-22), the
  50% point of channel 11 of the second ss_hot sample lay above its start
  bracket of 0 to 0.24 fC over the static estimate, where the schematic's
  samples had needed at most 0.218 fC. The bracket is now 0 to 0.32 fC, and
  four steps resolve 0.02 fC, which adds about 0.006 fC rms of rounding to
  the measured spread.

- Other benches were trimmed to what their rows judge. The loop bench
  measures the preamplifier's loop only in the runs at each detector
  capacitance and the other three loops only in the run without one, which
  halves its cost (39 s at tt). The walk bench fires its 10 fC pulse 1 us
  after the 1.25 fC one instead of 2 us, so its transient ends at 3.2 us
  (59 s at tt for both leakage runs, walk 9.57 ns). The lin_dev row is judged
  on the pulse runs of the gain rows rather than a third run of its own. The
  burst bench steps at up to 1 ns, which held the calibration peak at
  78.5 mV against 78.0 mV at 0.5 ns at ff_cold, with no error, in 185 s
  instead of 239 s (signoff sim at tt and ff_cold, 2026-12-22).
- The inject bench is the largest transistor bench after trim (16 runs,
  about 20 processor-minutes in CI), and most of its 14.92 us transient is
  the code sweep. We tried again to take the 256 levels of N from a DC sweep
  (a swept source decoded into the eight bits by behavioural sources, STROBE
  low, TEST_EN high) and to keep only the three injections in a 4.6 us
  transient. The short transient is not the problem. Alone it took 10 s of
  processor time at tt and gave the same charges at codes 28, 111 and 255
  (1.00294, 3.9757 and 9.13295 fC) as the whole run, which took 58 to 68 s
  for each of the four tt runs in ``signoff sim signoff/ketfe.toml inject
  --corner tt`` (2026-12-22).
- The DC sweep is the problem. With a step of one code it took 150 s, and
  at 20 codes from 147 upwards Newton, gmin stepping and source stepping all
  failed and the transient fallback left N near 0 V. Every code still had a
  point, so the bench printed a step of 8.95 fC. With itl2 at 500 the sweep
  took 377 s and still failed at 10 codes. Steps of 1/8 code, with the bits
  ramped linearly between codes, converged at every code and gave a largest
  step of 0.03582 fC against 0.03587 fC from the 40 ns slots, but the sweep
  alone took 106 s. Each sweep point needs about 12 iterations even where no
  bit changes, and a bit change far more.
- Two other sweeps were no cheaper. Slots of 500 ns with the same ramps from
  behavioural sources took 114 s (13268 time points at 8.4 iterations each),
  because the ramps set no breakpoints. Today's 40 ns slots in a second
  transient with a 20 ns largest step made a 72 s run, since the points sit
  at the bit edges (10245 points against 11763 at 5 ns). All of these were
  hand runs of the signoff deck of the nominal tt run with ngspice-45 on
  2026-12-22.
- The bench keeps the 40 ns transient sweep, but only the mismatch samples
  run it, because the step row is judged on them alone and the charge rows
  on the nominal runs. The three injections now come first, and the sweep
  follows from 4.7 us. Two equal probe devices at the end of the deck mark a
  mismatch sample by drawing different currents, and the nominal run stops
  after the injections. At tt on the extracted core the nominal run took 11 s
  instead of about 65 s, the samples 80 to 89 s, and every figure agreed with
  the former deck within 0.001 fC (signoff sim at tt with both decks,
  2026-12-22).
- Most of a mismatch sample's time went to the code edges of the sweep
  (58,314 transient iterations at tt sample 1, about 4,400 of them before
  4.6 us). A 1 ns edge gave two runs of short steps, one as the buffers
  switched inside the ramp and one after the breakpoint at its end. The sweep
  edges now take 20 ps, which leaves one run of short steps an edge. Sample 1
  at tt took 39,991 iterations, every level of N agreed with the 1 ns sweep
  within 0.0014 LSB and every step within 0.0018 LSB, and the charge figures
  were unchanged to every printed digit. The samples took 38 to 45 s of user
  time at tt and ff_cold against 52 to 60 s (hand runs of the signoff run
  folders at both corners, 2026-12-23, on a shared machine). The worst code
  moved in three of six samples, because the largest steps at codes 16+32k
  lie within 1e-4 LSB of each other.
- Gray order, one bit switching a slot, saved only 1% more and read the
  steps 0.2 to 0.4% larger, because neighbouring codes are then read far
  apart in time and a slow tail after a flip of bit 5, 6 or 7 (0.014 LSB at
  codes 160 to 163) goes straight into a step. Slots of 25 and 30 ns moved
  the step by up to 0.9%. Behavioural bit sources with smooth edges set no
  breakpoints but took as many iterations.
- The burst bench stepped at up to 1 ns over 26 us (30,500 points, 180 s at
  tt). A larger step alone fails in two ways. The follower's held peak
  depends on the step across the calibration pulse (82.41 mV at 1 ns, 81.91
  at 0.53 ns, 82.90 at 10 ns at tt). And d_cosim runs Icarus only once a step
  is accepted, so an output change found well inside a long step forces a
  step back, and a failed retry leaves Icarus ahead of the analog time
  ("time reversal", which signoff counts as a failed run). With a 20 ns
  largest step the run failed so at the STROBE edge at 9.99 us, with 10 ns at
  the done edge at 24.79 us.
- The burst bench now steps at up to 50 ns and stops at 25 us (done rises at
  24.79 us). Four 10 fF capacitors driven by 28 MHz sines an eighth of a
  period apart hold the step at 1 ns through their own truncation error for
  71 ns from each calibration injection. A PWL source puts a breakpoint
  0.5 ns after each of the 50 clock edges where the harness changes an
  output, so these times must follow any change of the harness schedule.
  All four corners gave 0 errors, thresholds within 0.08 mV of the 1 ns deck
  (82.42 mV at tt) and 66 to 70 s of user time against 169 to 202 s
  (``signoff sim signoff/ketfe.toml burst --corner C``, one at a time,
  2026-12-23). Driving the code lines straight from the bridge would save
  another 14%, but the buffers stay for a realistic drive of the injector.
- The pulse bench stepped at a fixed 0.5 ns through 6.3 us (13059 points at
  tt) and the walk bench through 3.2 us (6561 points), though most of each
  run is baseline and slow tails. Both now step at up to 50 ns, with the step
  paced across each measured sensor pulse as in the burst bench. The pulse
  deck paces at 140 MHz (a step near 0.39 ns) for 57 ns from each pulse and
  for 157 ns from the 10 fC pulse at 3 us, which covers the 2 fC hit at
  3.1 us. The 10 fC pulse at 5 us is not paced, because only its tail reaches
  the hit at 6 us. The walk deck paces at 112 MHz (0.48 ns) for 54 ns from
  each of its three pulses.
- A 56 MHz pace (0.96 ns) read every gain 0.23 to 0.37% high and peaking
  0.15 ns late, as a fixed 1 ns step had done. At 112 MHz every pulse figure
  agreed with the fixed 0.5 ns deck except the 2 fC gain (0.10% high). A
  fixed 0.25 ns step showed that the 0.5 ns deck itself read the 2 fC gain
  about 0.1% low against the others, and 140 MHz splits that difference.
  One pace serves every pulse, because lin_dev compares gains read at one
  step. In the walk deck a 140 MHz pace moved the follower's held peak by
  0.09%, so it keeps 112 MHz.
- Against the fixed-step decks, every figure moved by at most 0.081% in gain,
  0.033 points in lin_dev, 0.045 ns in peaking and hit times, 0.046% in the
  walk threshold and 0.013 ns in walk, and every hit flag stayed the same,
  at all four corners and both leakage currents. A pulse run took 13.6 to
  16.4 s of user time against 44.5 to 56.1 s, and a walk run 6.7 to 9.8 s
  against 23.3 to 29.6 s (``signoff sim signoff/ketfe.toml pulse|walk
  --corner C -j 1`` under /usr/bin/time, before and after, 2026-12-23, on a
  shared machine).


Test-mode logic
---------------

The prober reaches the sequencer through ``ketfe_test``, which joins the
serial register port ``ketfe_spi`` to ``ketfe_seq``. The README gives the
ports, the frame and the register table.

- The port samples chip select, SCLK and MOSI through two-stage synchronisers
  in the 40 MHz domain, so the logic has one clock besides the HIT latch. MOSI
  passes as many stages as SCLK and is taken as it stood at the sampled edge.
- A write takes effect when chip select rises after exactly 16 bits, so a
  frame cut short or run long by the prober changes nothing.
- Start and acknowledge are bits of CONTROL that act for one clock. The
  sequencer sees start on its rising edge and the acknowledge as a level
  that must fall again, which a one-clock pulse gives.
- The sequencer reads its configuration throughout a scan, so the port
  ignores configuration writes while busy is set.
- MISO is driven low while the port is not selected, so no output of the top
  is ever Z.

The sequencer bench (``tests/seqbench/``) runs the top in Icarus with a
behavioural channel. The channel takes the tt figures of the transistor
channel from one include (``channel_tt.svh``): 83.0 mV/fC, 24.6 ns peaking,
0.0943 fC ENC, 0.0359 fC a code and 10.1 ns of walk. A hit fires when the
code's charge plus a Gaussian noise draw (fixed seed) exceeds the threshold
charge. Its leading edge follows a CR-RC edge stretched so that the walk from
1.25 to 10 fC at 1 fC is the measured one, plus a discriminator delay of
2.5 ns, and it lasts while the CR-RC pulse stays above threshold. The disc
bench gives no delay at tt, so 2.5 ns is taken from its 800 mV delays at the
crossings. A bench setting delays the STROBE line, which places an 8 fC hit
within 0.5 ns of any clock edge.

The scoreboard reads every HIT pulse that the channel produced and predicts
each count from the pulse times, the strobe edges and the programmed latency
and window. A leading edge is assigned to the first clock edge after it, the
sequencer sees it two edges later, and the latch is blind until the third
edge. Edges during reset are lost. It also checks each strobe's code, its low
time and period, the burst length, the code list, the handshake and that the
injector code and TEST_EN change only while STROBE is high. Cases that expect
all hits or none also hold the prediction to that number. The run fails if no
counted hit was shorter than a clock period or fell between two clock edges.

- The bench found STROBE's period one cycle longer than STROBE_PERIOD, because
  STROBE falls on the first edge of the low phase, one edge after the high
  phase ends. The high phase is now one cycle shorter. The burst harness
  passes 57 in place of 56 to keep its schedule, and its outputs in Icarus
  were the same at every edge with both versions for a hit pattern of our
  own. ``signoff sim signoff/ketfe.toml burst --corner tt -j 1`` then gave
  errors = 0 and threshold_mv 83.6 (40 s of processor time, 2026-12-23).
- A STROBE_PERIOD below the low time plus the window wrapped in 8 bits:
  4 cycles with STROBE_LOW 8 gave a period of 261 cycles, 10 with 44 gave 267.
  The high time is now computed with a sign bit and falls back to its floor.
- With STROBE_LOW at 0 the sequencer cleared and set STROBE on the same edge.
  Icarus showed a zero-width pulse that the channel took as an injection, so
  the counts looked right, while the flip-flop of a real chip stays high and
  nothing is injected. The bench caught it from the low time, and 0 now acts
  as 1.
- The channel first rounded its hit times with ``$rtoi`` in picoseconds, which
  overflows after 2.1 ms of simulated time, and it stopped firing. It rounds
  with ``$floor`` now.

Every pulse of the run was taken (1930 of 1930), so no case exercises the
scoreboard's blind-time rule. The latch is blind for 75 to 100 ns after a
leading edge, strobes are at least 100 ns apart, and the model's hit delays
span 3.5 to 25.8 ns. A hit can therefore be lost only at the shortest period
of 4 cycles (STROBE_LOW 1, LATENCY 0, WINDOW 1), and only when it comes
earlier after its strobe than the hit before it. The run has 102 bursts and 2298 strobes, and 370 of the counted hits were shorter
than a clock period, 19 of them between two clock edges.
``signoff sim signoff/ketfe.toml seqbench -j 1`` gave failures = 0 in 5 s of
processor time (2026-12-23).

The reset test (``tests/seqreset/``) holds chip select high, SCLK, MOSI and
HIT low and reset unknown until it is driven low at 1 ns. It samples the
outputs of ``ketfe_test``, of ``ketfe_seq`` alone and of the port three times
(in reset, one cycle after and 20 cycles after its release) and counts every
bit that was X or Z at any of them. MISO counts twice, at the top and at the
port. By hand in a scratch copy, with count_code left out of reset the test
gave unknown_outputs = 8, and with MISO left out of reset 2. A latch that
misses its reset clear is not seen, because the synchroniser behind it is
reset and the latch drives no output.

The logic fault (``window_open_early``) opens the counting window at the
latency itself, without the crossing that the synchroniser adds. In a patched
copy of the worktree ``signoff sim signoff/ketfe.toml seqbench`` gave
failures = 1. Only the case with an 8 fC hit 0.5 ns before the window opens
catches it, because no other case puts hits in the crossing before the
window.


Extracted core
--------------

- preamp, booster and disc_pair are drawn and pass DRC, LVS and their own
  rows in signoff/preamp.toml, signoff/booster.toml and signoff/disc_pair.toml.
  The channel configuration simulates them from the netlist that
  scripts/reduce_extracted.py writes from Magic's extraction, which the
  blocks' own configurations match against the schematic and weigh against
  Magic's capacitance (pex check).
- First attempt, Magic's netlist as it is. The pulse bench at tt with a 0.3 ns
  largest step took 98 s against 36 s on the schematics (hand runs of the
  signoff deck, 2026-12-22). Magic writes 68 preamp transistors for the
  schematic's 13, 48 resistor segments for 9 and 470 capacitors.
- Second attempt, parallel fingers joined into one multi-finger device
  (ng). The run took 106 s, and gain and peaking moved from 86.1 to
  89.2 mV/fC and from 24.71 to 23.92 ns. The cause was found in the third
  attempt: the kit's PSP model gives a device of 20 fingers (ng = 20) 61 fF of
  gate-source overlap capacitance, and 20 single-finger devices 99 fF in all,
  so joining into ng changes the circuit.
- Third attempt, the reduced netlist (hand runs of the pulse deck at tt,
  2026-12-22, with ngspice's rusage). Magic's netlist spent 44 s of its
  150 s factoring the matrix, against 2.5 s for the schematics. Most of that
  fill-in came from the resistor bodies, which Magic writes as floating nets
  tied to ground through 1e15 ohm with capacitors to their neighbours. The
  script removes them by star-mesh reduction, which is exact for a node with
  capacitors only, and joins parallel fingers as one kit device with m = the
  count, which keeps each finger's model. The pulse deck then gave
  81.6394 mV/fC, 24.542 ns and 1.8209% against 81.6397 mV/fC, 24.542 ns and
  1.8214% for Magic's netlist. Run side by side, the reduced netlist took
  100 s of processor time, Magic's 228 s and the schematics 82 s (79.49 mV/fC
  and 23.68 ns).
- Joining every chain of resistor segments into one resistor lowered the
  gain by 5%, because the kit's resistor model puts its body capacitance at
  the two ends of each segment, so the joined resistor lost its spread RC.
  Only the bias chains that end on a filter capacitor or a bias source are
  joined (PEF, PBF, VCF, SB3, SB5 and SB6 in the preamplifier, NBIAS and PBF
  in the booster), with the contact length of each lost joint added, which
  leaves 28 of the 76 segments. This gave 81.68 mV/fC and 24.535 ns against
  81.64 mV/fC and 24.542 ns, and 8% less time (hand runs side by side,
  2026-12-22).
- Moving coupling capacitors under 1 fF to ground saved 6% of the time and
  moved the gain by 0.8%, so it was left out.
- The pulse bench now takes a 0.5 ns largest step and reads each peak as the
  vertex of a parabola through the largest sample and its neighbours. At tt
  on the reduced netlist this gave 81.73 mV/fC and 24.58 ns against 81.64 and
  24.54 at 0.3 ns, in 50 s a run against 106 s (signoff sim, 2026-12-22).
  A 1 ns step read 82.06 mV/fC and 24.74 ns in 29 s, and the parabola did
  not bring the peaking back, so the waveform itself was late.

- The clean-clone CI run of 2026-12-22 on the reduced extraction (commit
  a19692f) met every built row at the four corners. Its figures, at 0 and
  100 nA where two are given, and over the three samples for thr_disp:

  =======  ============  ============  ===========  =========  =========  =======  ===============
  Corner   Gain (mV/fC)  Peaking (ns)  lin_dev (%)  Walk (ns)  pm_shaper  ENC (e)  thr_disp (fC)
  =======  ============  ============  ===========  =========  =========  =======  ===============
  tt       81.8, 82.0    24.57, 24.51  1.93, 1.96   9.89       53.4       588.6    0.0274 to 0.0342
  ss_hot   70.6, 71.0    28.76, 28.69  1.68, 1.75   11.73      55.0       666.4    0.0377 to 0.0470
  ss_cold  102.1, 101.9  28.25, 28.25  1.71, 1.79   11.26      63.6       469.2    0.0213 to 0.0272
  ff_cold  90.3, 90.6    20.37, 20.33  2.16, 2.18   8.10       50.3       518.8    0.0223 to 0.0272
  =======  ============  ============  ===========  =========  =========  =======  ===============

- thr_disp came to 0.047 fC in the second ss_hot sample, against 0.035 to
  0.038 fC over the schematic's samples. Its 50% points after trim spread by
  0.047 fC rms while the static trip points, which the trim equalises, spread
  by about 0.02 fC. The rest is the overdrive that each channel needs beyond
  its static trip to fire on the pulse, 0.09 to 0.23 fC in that sample, which
  the trim does not see. The extracted core draws its mismatch in another
  order, so its samples are other channels than the schematic's.
- The trim bench took 51.8 processor-minutes in that run, 4.3 a sample,
  against 84.4 in the first CI run on the extracted core. That run's netlist
  still had every bias resistor segment (48 more a channel, 768 more in the
  16-channel deck), and one of its samples failed early. We have not measured
  how much of the difference each of the two made. The clean-clone run of
  commit 9b56b41, with the same benches and netlists, gave the same figures
  and took 63.6 processor-minutes in the trim bench, so the bench's time
  varies by about a fifth between runs on this machine.
- The clean-clone CI run of 2026-12-23 (commit cde49af), after the shaper
  change of Gain over the passives and the bench cost changes of Benches and
  sequencer, met every built row at the four corners in 9.1 minutes of wall
  time and 66.8 processor-minutes, with 45.9 in the trim bench. A second
  clean-clone run, of 874cf90 with the step pacer moved into the bench
  fixture, gave the same figures in 10.2 minutes and 75.2 processor-minutes,
  with 50.8 in the trim bench:

  =======  ============  ============  ===========  =========  =========  =======  ===============
  Corner   Gain (mV/fC)  Peaking (ns)  lin_dev (%)  Walk (ns)  pm_shaper  ENC (e)  thr_disp (fC)
  =======  ============  ============  ===========  =========  =========  =======  ===============
  tt       82.9, 83.2    24.59, 24.53  1.69, 1.67   10.16      58.4       588.7    0.0265 to 0.0333
  ss_hot   72.2, 72.6    28.80, 28.72  1.51, 1.48   12.06      60.2       665.9    0.0357 to 0.0385
  ss_cold  94.7, 94.6    28.30, 28.29  2.15, 1.87   11.68      67.3       469.6    0.0241 to 0.0293
  ff_cold  92.2, 92.4    20.37, 20.33  1.88, 1.89   8.36       55.3       519.7    0.0212 to 0.0274
  =======  ============  ============  ===========  =========  =========  =======  ===============

  thr_disp at ss_hot is down from 0.047 to 0.0385 fC. The shaper change
  moves every sample's pedestals, so the samples are other channels again,
  and we have not broken the change down further.

Crossings
---------

``make crossings`` runs the benches pulse, walk, noise, disc, inject, loop,
oppoint and power one after the other at the four crossing corners of
benches/crossings.toml, on the extracted core (oppoint on the schematics,
because it reads devices by their schematic names). The crossings are
slow_cold_typ (ss, -30 C, 1.14 V, typical passives), fast_hot_low (ff, 85 C,
1.14 V, typical passives), ss_hot_bcs (ss, 85 C, 1.14 V, bcs passives) and
ff_cold_wcs (ff, -30 C, 1.26 V, wcs passives), all at 5 pF.

The run of record started on 2026-12-23 at 02:40 UTC, after the shaper change
(see Gain over the passives), and took 13.6 minutes of wall time on 8 cores;
its processor time was not measured. Every bench finished at every crossing
and every locked row is met there. Where two values are given below they are
at 0 and 100 nA (pulse and walk), or at 0.5 and 5 pF (pm_preamp). lin_dev is
the larger of the two. The injector step is the range over the three mismatch
samples that the row judges. The disc delays are at 19 mV and 800 mV of
overdrive. The margin is the least saturation margin of the oppoint bench.

=================  =============  =============  ==============  ==============
Figure             slow_cold_typ  fast_hot_low   ss_hot_bcs      ff_cold_wcs
=================  =============  =============  ==============  ==============
Gain (mV/fC)       94.95, 94.90   68.96, 69.46   67.72, 67.95    95.70, 95.93
Peaking (ns)       24.39, 24.36   25.49, 25.39   21.96, 21.91    28.13, 28.06
lin_dev (%)        1.79           1.60           1.96            1.64
Walk (ns)          9.94, 9.91     10.63, 10.57   9.18, 9.16      11.77, 11.73
ENC (e)            502.0          691.4          802.6           446.1
inj_1fc (%)        1.14           0.07           10.27           9.48
inj_4fc (%)        1.14           0.06           10.30           9.46
Step (fC)          0.0373-0.0381  0.0377-0.0384  0.0337-0.0344   0.0414-0.0422
Full scale (fC)    9.06           9.17           8.22            10.03
pm_preamp (deg)    73.64, 77.61   76.64, 75.62   61.17, 62.69    78.90, 88.12
pm_booster (deg)   98.27          100.72         101.45          96.62
pm_shaper (deg)    61.93          54.59          47.54           66.76
pm_injref (deg)    72.37          70.00          74.55           66.43
Power (mW)         0.363          0.406          0.379           0.454
Margin (mV)        58.5           7.2            23.5            53.7
Delay 19 mV (ns)   4.34           4.36           4.79            3.81
Delay 800 mV (ns)  2.78           2.40           2.75            2.33
Disc walk (ns)     1.56           1.96           2.04            1.48
Hysteresis (mV)    0.74           0.58           1.04            0.42
Trim LSB (mV)      1.85           2.72           2.64            2.00
Trim range (mV)    57.3           84.3           81.8            61.9
=================  =============  =============  ==============  ==============

The ENC at ss_hot_bcs (802.6 e) is over the stretch figure of 700 e, which the
lock states at tt only. It is printed because the crossing configuration
judges every row.

Two margins stay below the plan's 50 mV saturation budget. At fast_hot_low
the booster's sink MK has 7.2 mV, because its drain is the summing node F,
which rests at the input device's Vgs (189 mV at ff and 85 C) while MK needs
182 mV. At ss_hot_bcs the shaper's mirror (MPL and MPR) has 23.5 mV. Neither
moves a row at any crossing.

Earlier runs, kept for their failures:

- 2026-12-22, on the schematics and then on the extracted core, before the
  shaper change. The gain at ss_hot_bcs was 57.85 mV/fC against at least 60,
  and the shaper loop had 40.56 degrees against at least 45. Both are mended
  by the change above.
- The oppoint bench stopped at every crossing on the extracted netlists,
  because the extraction renames devices. It now runs on the schematics.
- The pulse run at ss_hot_bcs and 100 nA on the extracted core stopped at
  2.54 us with "timestep too small" at the preamplifier's node X, 40 ns after
  the 4 fC pulse. The same deck ran through with Magic's netlist and with the
  reduced netlist without joined bias chains. After the shaper change it runs
  through with the joined chains as well. We have not found the cause, so a
  return of this failure at another corner would not surprise us.

The crossing configuration keeps both mended cases as rows of its own,
gain_hot_bcs (gain at 0 and 100 nA) and pm_shaper_hot_bcs, both at
ss_hot_bcs. They met 67.72 mV/fC and 47.54 degrees in single-bench runs of
2026-12-23 after the full run above.

Input range
-----------

The RANGE pins switch part of the shaper's output capacitor Ci, the gate of
an NMOS behind RI (42 um rppd, about 22 kOhm). At the output's rest of 0.57 to
0.63 V a 4.4u/4u gate is 196 to 219 fF over the corners, so RI Ci is about
4.5 ns. The output rises with the signal, so the gate stays in inversion.

Choice of the switched element
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before any setting existed we swept Ci, the booster's C2 and the
preamplifier's Cf in hand runs of the pulse deck on the extracted core (2 fC,
no leakage, 2026-12-23):

=====================  ===============  ===============  ===============  ===============
Change                 ss_hot 7 pF      ss_hot 7 pF      ff_cold 2 pF     ff_cold 2 pF
                       peaking (ns)     gain (mV/fC)     peaking (ns)     gain (mV/fC)
=====================  ===============  ===============  ===============  ===============
none                   30.41            67.2             18.29            97.6
Ci halved              27.74            73.0             16.71            115.9
Ci x1.5                32.47            61.5             19.42            84.0
C2 x0.5                27.69            84.8             17.04            128.6
C2 x1.34               31.70            59.2             18.90            84.5
Cf x0.64               30.17            71.7             17.83            106.6
Cf x1.44               30.71            62.5             18.85            89.0
=====================  ===============  ===============  ===============  ===============

Per nanosecond of peaking, Ci moves the gain least (12% per ns at ff_cold
with 2 pF and 3% per ns at ss_hot with 7 pF, against 16% and 28% for Cf and
22% and 10% for C2). It also leaves the preamplifier's damping, and with it the
unbonded input on the prober, alone. Ci sits at a node whose other plate is
VSSA, so its sections are switched at that grounded plate.

Sections and switches
~~~~~~~~~~~~~~~~~~~~~

Ci is now a fixed gate of 1.16u/4u and two sections of the same kind, A
(1.2u/4u) and B (3.05u/4u). The source and drain of each section form a plate
node that an NMOS switch ties to VSSA. RANGE0 drives A's switch (1u/0.13u)
directly, and RANGE1 drives B's switch (4u/0.13u) through an inverter on VDDD,
so both pins low is the 5 pF setting. Single-device runs of the kit's models
(ss 85 C 1.14 V, tt, ff -30 C 1.26 V, ff 85 C 1.14 V, ss -30 C 1.14 V) gave:

- on-resistance at 10 mV across: 0.59 to 0.91 kOhm for A's switch and 0.14 to
  0.21 kOhm for B's, so the series time constant is at most 0.055 ns with A
  (53 to 60 fF) and 0.032 ns with B (135 to 151 fF), against RI Ci of 4.5 ns;
- an open section leaves 13 to 16% of its capacitance on the output, its gate
  in series with the floating plate's channel depletion and junction. The
  sizes are chosen for the effective values;
- an open switch leaks 0.08 pA (ss, -30 C) to 4.4 nA (ff, 85 C, B's switch)
  at 0.5 V across. The current runs from the floating plate to VSSA, not from
  the signal node, and the open plate rests at 0.01 to 0.32 V.

The first cut kept B's switch at 1u. In the 5 pF setting its on-resistance
lowered the gain by 0.23% at equal peaking, so the gain at tt read 0.47% below
the channel before the change. At 4u the loss is under 0.1%.

Shaper loop compensation
~~~~~~~~~~~~~~~~~~~~~~~~

With both sections out, the shaper loop at the ss_hot_bcs crossing and 7 pF
fell to 41.97 degrees (loop bench, 2026-12-23), against 47.6 in the 5 pF
setting. The loop closes at OD and drives RI into Ci, whose series RC damps it
near the unity-gain frequency (about 40 MHz there). A larger fixed gate for
the fastest code could not help, because 45 degrees needs an effective Ci of
about 3.4 um, while peaking at ss_hot with 7 pF needs at most 3.25 um.

The fix is a compensation section beside CC, switched by B's inverter: CCX
(cap_cmim 2.5u x 2.5u) from OD to a node Y, a PMOS (0.5u/0.13u) from Y to the
mirror's cascode source FR, on when B is out, and an NMOS (0.3u/0.13u) from Y
to OD, on when B is in, so that in the 5 pF setting both plates of CCX sit at
OD. The first cut had no NMOS. Y then had no DC path in the 5 pF setting, and
the operating point at ss_cold failed into a transient one, which the pulse
bench caught as missing hits. At ss_hot_bcs with 7 pF the loop now keeps 47.4,
49.5, 47.4 and 49.3 degrees in codes 0 to 3. The junctions at Y cost the 5 pF
setting 0.2 degrees there (47.4 against 47.6).

CCX slows codes 2 and 3, so the first sizes (A 1.69u, B 2.53u) left code 3
within 0.23 ns of code 0 at ss_hot with 5 pF. B was enlarged and A reduced,
with the fixed gate cut so that code 0 keeps its effective Ci.

Bands
~~~~~

The band table is ``bench_range`` in benches/fixture.spice; the README and the
datasheet print it, and ``tests/test_ranges.py`` holds them to it. Hand runs
of the pulse deck with a given code (2 fC, no leakage, final sizes,
2026-12-23) gave at the edges:

=============  =====================  =====================  ===================
Code, band     ss_hot peaking (ns)    ff_cold peaking (ns)   gain, bcs / ff_cold
=============  =====================  =====================  ===================
1, 2.0-3.0     26.53, 27.70           18.85, 19.62           68.9 / 90.7
0, 3.0-5.2     26.83, 28.98           19.03, 19.83           66.2 / 96.7
3, 5.2-6.0     28.20, 28.85           19.83, 20.26           68.4 / 98.8
2, 6.0-7.0     27.49, 28.21           19.20, 19.67           68.5 / 102.0
=============  =====================  =====================  ===================

Each peaking pair is at the lower and the upper edge of the band. The gain
column gives the lowest gain at the ss_hot_bcs crossing and the highest at
ff_cold over the band's two edges. The least margin at an edge is 3.4% (code
0 at 5.2 pF, ss_hot). At the range's ends it is 4.7% for peaking (ff_cold,
2 pF) and 14% for gain (ss_hot_bcs, 7 pF, 68.5 mV/fC). The crossing ff_cold_wcs
at 6.0 pF in code 2 gives 99.9 mV/fC, below ff_cold's 102.0.

The crossings at the range's ends, from ``signoff sim benches/crossings.toml``
runs of the pulse and loop benches with the final circuit (2026-12-23, no
leakage), each strip with its band's code:

=====================  =============  =============  ==============  ==============
Figure                 slow_cold_typ  fast_hot_low   ss_hot_bcs      ff_cold_wcs
=====================  =============  =============  ==============  ==============
Gain, 2 / 7 pF         95.70, 96.03   71.56, 69.72   70.95, 68.45    95.71, 97.43
Peaking, 2 / 7 pF      22.69, 23.61   23.37, 24.75   19.83, 21.49    26.96, 26.80
pm_preamp, 0.5 pF      73.64          76.64          61.17           78.90
pm_preamp, 2 / 7 pF    75.09, 78.96   73.88, 77.25   58.82, 65.53    83.83, 88.93
pm_shaper, 2 / 7 pF    63.09, 64.65   56.33, 55.06   49.59, 47.40    67.65, 69.62
=====================  =============  =============  ==============  ==============

pm_preamp at 0.5 pF is the worst of the four codes. The loop runs at the
crossings other than ss_hot_bcs measured the shaper in the band's code only;
at ss_hot_bcs all four codes were run (see above).

Figures of the CI run
~~~~~~~~~~~~~~~~~~~~~

In the CI run of 09d4f33 (clean clone, 2026-12-23) every locked row is met,
the range rows with these worst values: peaking_range 18.81 ns (ff_cold,
2 pF, 100 nA) to 28.21 ns (ss_hot, 7 pF), 4.5% and 6.0% from the limits;
gain_range 71.05 (ss_hot, 7 pF) to 98.90 mV/fC (ff_cold, 7 pF); walk_range
11.86 ns (ss_hot, 7 pF); pm_preamp_range 68.65, pm_booster_range 97.15 and
pm_shaper_range 55.79 degrees. lin_dev_pct, which only the 5 pF row judges,
reads at most 2.67% at 2 and 7 pF (ss_cold, 7 pF).

Against the CI run of 4753162, the figures of the 5 pF setting moved by at
most 0.024 ns of peaking, 0.15 mV/fC of gain (72.19 against 72.23 at
ss_hot), 0.013 ns of walk and 0.22 e of ENC, and power is unchanged at
0.414 mW. The shaper loop in code 0 lost 0.12 to 0.22 degrees at the CI corners
(55.10 against 55.32 at ff_cold), from the junctions that Y adds at OD; this
is a small real change, not run-to-run noise. The trim bench's dispersions
moved by up to 0.007 fC, because the new devices shift the kit's mismatch
draws that follow netlist order (0.039 fC at most, against 0.05).

The burst bench at tt with 100 nA ran once at each end of the range, with its
band's code, on 2026-12-23 (``signoff sim signoff/ketfe.toml burst --corner
tt --at cdet=2p,7p``, outside CI): 0 errors at 2 pF (code 1) and at 7 pF
(code 2), 43 s a run.

Project plumbing
----------------

- The first CI run of the channel ended in SIGNOFF OPEN, yet .ci/run failed
  it: its check accepted only a bare ``SIGNOFF OPEN`` line, while signoff
  writes the configuration and its reasons after the verdict. The check now
  reads the verdict word at the head of the line and wants one verdict for
  each configuration.
- ngspice in batch mode drops a garbled element line (``r1 a``) with only a
  warning ("is not a valid resistor instance line, ignored") and exits 0,
  and it prints an unknown vector with only "is not available or has zero
  length". A deck with a typo could then run on a circuit that lacks a
  device. ``ketfe/ngspice.py`` runs the model bench's decks and the model
  records, and fails a run on either warning as on an error line, a failed
  measure or a lost operating point. The model bench at tt and ``make
  response`` and ``make scurves`` at tt gave the same figures with it
  (2026-12-23).
- Once the RANGE pins were tied, the trim bench stopped at tt with "node
  range0 belongs to no channel". Its nodesets are copied per channel, and one
  bench_range ties the pins of every channel of a sample. The range nodes are
  now shared like the supplies, and the bench at tt gave 0.026 to 0.031 fC
  after trim (single-bench run, 2026-12-23).

Trim procedure
--------------

The wafer-level trim lives in ``ketfe/scurve.py`` and works on s-curves that
a prober takes with the sequencer's hit counter. It has two steps.

- ``fit_scurve`` fits an erf to the hit counts at each injected charge and
  returns the 50% point, the noise (the erf's sigma, in the unit of the
  charge), their standard errors and whether the curve rises or falls with
  charge. A threshold scan gives a falling curve and is fitted the same way.
  The fit minimises the binomial deviance with scipy's ``least_squares``,
  which is the maximum-likelihood fit. Each point is weighted by its own
  binomial spread, and points at zero and at full count still count. The
  start is the 50% crossing of the curve's monotone envelope and half its 16
  to 84% width.
- ``pick_trim_codes`` takes each channel's 50% point at several trim codes,
  interpolates linearly between them over codes 0 to 31 (the end segments
  are extended to the ends of the range), and picks the code nearest the
  target. The target defaults to the channels' mean 50% point at code 16.
  The threshold may rise or fall with the code. A channel whose picked
  threshold stays more than half its own step from the target is reported as
  unreachable, which for a monotone trim happens only at code 0 or 31.

Every malformed input raises ``ScanError``: arrays of the wrong shape,
values that are not finite, hits below zero or above the trials, fewer than
three points, repeated charges, a scan that never crosses 50% or has no point
on its edge, codes that are not distinct whole numbers from 0 to 31, and a
fit that does not converge or leaves the width unresolved (its error larger
than the width itself).

``tests/test_scurve.py`` fits curves of known answer (50% point 1.234 fC,
sigma 0.0943 fC) from exact binomial expectations, which must come back to
1e-5 fC and 1e-4 of sigma, and from fixed-seed binomial draws of 200 trials,
which must land within four of their own standard errors. Over 40 draws the
spread of both results matches the reported errors within a factor of 1.5,
and a curve of twice the noise reads twice the sigma. The code picks are
checked with channels in both orders, with thresholds rising and falling
with the code, and with channels beyond either end of the range.

Sequencer flow
--------------

``flow/run.sh`` (``make flow``, and the command bench ``flow`` of
signoff/ketfe.toml) runs the stock OpenROAD-flow-scripts of the kit on
ketfe_seq for ihp-sg13g2 at 40 MHz, with all its output under build/flow. It
then times the routed netlist with OpenSTA and its OpenRCX parasitics, one
corner's Liberty at a time, with a 5% derate (early 0.95, late 1.05). The top
module and its Verilog files are the two variables at the head of
``flow/config.mk``, and the port names ``clk`` and ``hit`` are the two at the
head of ``flow/constraint.sdc``.

These settings mattered:

- CORNERS of slow (1.08 V, 125 C) and fast (1.32 V, -40 C) with their Liberty,
  so that the repair sees both. The post-route hold slack at the fast corner
  is 0.139 ns with a HOLD_SLACK_MARGIN of 0.15 ns, and 97 hold buffers go in
  after the clock tree.
- The repair after the clock tree is the project's own POST_CTS_TCL
  (SKIP_CTS_REPAIR_TIMING), which sources the SDC again with the tree marked
  as built, so the repair sees propagated latencies.
- CTS_CLUSTER_SIZE of 8 for the Liberty fanout limit, and CTS_BUF_DISTANCE of
  100 um.
- Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and a global
  routing layer adjustment of 0.3. FILL_CELLS holds no decap cell.
- Inputs and outputs take 20% of the period against clk, inputs are driven by
  sg13g2_buf_1 and outputs load 20 fF.

HIT sets the asynchronous capture register, which has no clock in the SDC.
The set from HIT and the recovery and removal of the register's clear
against HIT are therefore not timed, and the synchroniser takes any
metastability. In their place the clear, from sync2 or rst_n, must reach the
register within half a period, and the register's output must reach sync1
within a fifth of a period. The timing script counts the endpoints whose
setup and hold checks are timed. It fails if any endpoint is left without a
check except the capture register's own pins and the hold of sync1.

We met these traps:

- The platform reads the synthesis clock period from a line ``set
  clk_period`` or from a literal ``-period``. With ``-period $period`` it
  wrote 0, and ABC mapped against a 0 ps target without a warning. The SDC
  now keeps the ``set clk_period`` line, and run.sh fails unless the period
  that synthesis used is positive.
- The tie cell of the capture register's constant D input is named after the
  register (``capture$_DFF_PP0__1``), so a name pattern found two cells. The
  SDC finds the register and sync1 through their CLK pins and stops unless
  it finds exactly one of each.
- OpenSTA's ``check_setup`` still lists sync1's D as unconstrained after the
  max-delay from the capture register's clock pin, though ``report_checks``
  times that path in the clk group. The script therefore counts timed
  endpoints from each endpoint's own setup and hold slack.
- The tree builder's three dummy loads are drivers with no load, so they are
  endpoints without a check. They are counted apart as unloaded drivers.

``signoff sim signoff/ketfe.toml flow -j 2`` at commit 1ae1baa on
2026-12-23 gave the figures below. The run took 2 min 16 s and
195 processor-seconds (user plus system, ``/usr/bin/time -v``) with
NUM_CORES of 2. The die is 201.7 um square, with 12,381 um2 of cells (46% of
the core). Detailed routing took 68 s of it. Two earlier runs of the same
configuration gave the same figures.

================  ============  ================================================
Figure            Value         Worst path
================  ============  ================================================
route_violations  0
setup_slow_ns     4.763         capture register to sync1, against its 5 ns bound
hold_slow_ns      0.603         age[3] to age[4]
setup_fast_ns     4.811         capture register to sync1
hold_fast_ns      0.139         age[3] to age[4]
================  ============  ================================================

Of the 151 endpoints at each corner, all 151 have a timed setup check and 149
a timed hold check. The worst path without an exception, from the input
strobe_low to count_code[6], has 14.75 ns of setup slack at the slow corner.

The top then moved from ketfe_seq to the prober-facing ketfe_test, which adds
the serial register port, so the configuration inputs of the sequencer now
come from registers. ``signoff sim signoff/ketfe.toml flow -j 2`` on that top
(the commit that made it the flow's top, 2026-12-23) took 3 min 41 s and
334 processor-seconds:

================  ============
Figure            Value
================  ============
route_violations  0
setup_slow_ns     4.744
hold_slow_ns      0.578
setup_fast_ns     4.808
hold_fast_ns      0.124
================  ============

All 328 endpoints have a timed setup check at each corner and 326 a timed
hold check. The core is 52,364 um2, with 18,480 um2 of cells after global
placement.

Channel model
-------------

``model/ketfe.va`` is a behavioural model of the channel in Verilog-A, built
from ddt on internal nodes with no event, Laplace, cross, timer, transition,
idtmod or absdelay operator. ``make build`` compiles it with OpenVAF into
``build/model/ketfe.osdi``, which the ``osdi`` key of ``[spice]`` in
``signoff/ketfe.toml`` loads. Its ports are IN, SHA, VTH and HIT, so a bench
drives it with the fixture's sensor (a current out of IN beside the strip
capacitance) and reads the shaper output and the hit bit.

The model holds IN at its rest level ``vin0`` and takes the whole sensor
current i out of it, so the strip capacitance carries no signal. With s the
Laplace variable, each block reads as follows (pedestals subtracted):

- preamplifier: (1 + s/(q w0) + s^2/w0^2) v_pre = Rf i, with w0 = 2 pi f0;
- booster: (1 + s tau_b) v_boo = G_b v_pre;
- shaper DC block: v_a = s tau_dc/(1 + s tau_dc) v_boo;
- baseline: VBL follows the share k of v_a below its corner,
  v_bl = k/(1 + s tau_bl) v_a;
- gain stage: its closed loop is a pole pair, v_g = (v_a - v_bl)/(1 + s/(q_s w_s)
  + s^2/w_s^2), and its swing x = G_s v_g is clipped by the feedback pair as
  x/(1 + (x/V_clip)^n)^(1/n) for x > 0 (the undershoot stays linear);
- integration: (1 + s tau_s) v_sha = the clipped swing;
- discriminator: (1 + s tau_d) d = (1 + tanh(A (V_SHA - V_TH - V_off - V_ch
  - (code - 16) LSB)))/2 and HIT = VDDD d;
- noise: a parallel current of density par^2 + 2 q I_leak at IN (I_leak is
  the model's own DC input current, so the leakage's shot noise comes with
  it), and a series voltage (density en^2 + kf/f) in the hold of IN, which
  drives the strip capacitance as it does at a real input.

Each parameter comes from a block simulation of the transistor channel at
the same corner in the model bench (``benches/model.py``), never from the
channel's pulse:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Parameters
     - Source
   * - rf, preamp_f0, preamp_q
     - V(PRE)/I(IN) in an AC run of the channel, so the booster is the
       preamplifier's load
   * - booster_gain, booster_tau
     - V(BOO)/V(PRE) in the same run, the shaper as load
   * - shaper_gain, shaper_dc_tau, baseline_share, baseline_tau,
       shaper_loop_f0, shaper_loop_q, shaper_tau
     - V(SHA)/V(BOO) in the same run, the discriminator as load
   * - vin0, preamp_ped, booster_ped, shaper_ped
     - operating point of the same run
   * - shaper_clip, shaper_knee
     - transient of the booster, shaper and discriminator, driven with the
       preamplifier's pulse for 0.5 to 10 fC; the gain stage's swing at OD
       against that at A
   * - disc_offset, trim_lsb
     - DC sweeps of the discriminator at codes 16, 0 and 31
   * - disc_tau
     - the discriminator's delay at 800 mV of overdrive, over ln 2
   * - noise_par, noise_en, noise_kf
     - .noise of the channel at 100 nA with its shot noise, as the noise
       bench; the input-referred spectrum is fitted, each point weighed by
       its share of the output noise

Each transfer is fitted over the band where it stays above a tenth (the
shaper a twentieth) of its gain, on the logarithm of the complex ratio. VTH
sits one nominal 1 fC step (85 mV) above the shaper pedestal in the AC run,
because the discriminator pair loads the shaper by its state. disc_gain
(2000 per volt) and channel_offset are set, not extracted. The bench then
runs the model and the whole transistor channel (as the pulse bench, 1 fC to
set VTH and 2 fC 1.2 us later) and prints peak_err_pct and lin_err_pct with
every parameter above, so that a slip in a block moves its own parameter
beside the model's figure. ``ketfe/model.py`` holds the fits and the pulse
measurements, with tests in ``tests/test_model.py``.

The figures below come from ``signoff sim signoff/ketfe.toml model --corner
C -j 1``, one corner at a time, on 2026-12-23, with the preamplifier,
booster and discriminator pair extracted. The 2 fC peaks and peaking times
are transistors, then model. The time is user plus system time of
``/usr/bin/time`` around each command.

==================  ==============  ==============  ==============  ==============
Figure              tt              ss_hot          ss_cold         ff_cold
==================  ==============  ==============  ==============  ==============
peak_err_pct        0.072           0.189           1.426           0.511
lin_err_pct         0.68            0.31            0.14            0.85
2 fC peak (mV)      163.38, 163.49  142.58, 142.85  186.99, 189.65  181.53, 180.60
Peaking (ns)        24.59, 23.81    28.80, 27.90    28.30, 27.43    20.37, 19.68
Rf (kOhm)           107.7           117.3           153.3           92.2
f0 (MHz), q         30.8, 0.70      25.6, 0.66      28.9, 0.57      38.5, 0.78
Booster, tau (ns)   -7.28, 12.0     -7.19, 14.6     -7.39, 13.7     -7.37, 9.8
Shaper, tau (ns)    -2.88, 6.24     -2.88, 7.08     -2.89, 6.56     -2.87, 5.50
Loop f0 (MHz), q    52.0, 0.85      46.1, 0.85      49.1, 0.65      60.4, 0.89
Baseline share      0.21            0.22            0.17            0.22
DC block (us)       1.44            1.73            2.17            1.12
Clip (mV), knee     564, 7.2        531, 7.5        578, 12.8       585, 8.2
disc_offset (mV)    -1.05           -0.85           -0.35           -1.05
Trim LSB (mV)       2.32            2.66            1.87            1.98
Disc delay (ns)     2.54            2.88            2.86            2.24
ENC (e)             588.7, 581.5    665.9, 658.4    469.6, 465.0    519.7, 512.7
Processor time (s)  31.1            28.1            32.2            29.8
==================  ==============  ==============  ==============  ==============

model_peak holds at every corner with the largest error at ss_cold, where
the transistors' amplitude curve already expands by 0.5% at 2 fC. The ENC
is the transistors' (as the noise bench) and then the model's from its own
.noise, at 100 nA. The model peaks 0.7 to 0.9 ns before the transistors at
every corner; the booster's one-pole fit leaves the largest residual of the
transfers (10 to 12% rms), and we have not tried a second booster pole.

A slip in one block moves that block's parameter and the model with the
transistors. In a scratch copy of the project (not committed) with the
shaper's RI lengthened from 42 to 63 um, the bench at tt gave shaper_tau
9.22 ns against 6.24 ns, the preamplifier's and booster's parameters
unchanged, and 2 fC peaks of 143.87 mV (transistors) and 144.64 mV (model),
0.54% apart, against 163.38 and 163.49 mV before.

The circuit fault ``shaper_rs2`` (tests/faults/shaper_rs2.patch) enters the
shaper's feedback degeneration RS2 as 73 um instead of 37 um, two digits
swapped. The gain row catches it: ``signoff sim signoff/ketfe.toml pulse
--corner tt --at cdet=5p`` on a patched copy gave 123.8 and 124.1 mV/fC at 0
and 100 nA against the limit of 110, with peaking at 27.9 ns and lin_dev at
6.2%. The model bench on the same copy (``signoff sim signoff/ketfe.toml
model --corner tt``, 2026-12-23) moved with it:

==================  ==========  ==========
Figure              Design      RS2 73 um
==================  ==========  ==========
shaper_gain         -2.875      -5.029
shaper_tau_ns       6.239       7.788
booster_gain        -7.282      -7.246
preamp_rf_kohm      107.72      107.72
gain_mv_fc          82.92       123.8
gain_model_mv_fc    81.75       122.9
peak_err_pct        0.072       0.266
==================  ==========  ==========

The shaper's own parameters carry the slip, the preamplifier's and booster's
stay, and the model keeps within 0.3% of the transistors' 2 fC peak, so the
model follows a slip instead of hiding it.

Some things the model does not reproduce:

- f0 and q belong to the strip capacitance of the run that extracted them,
  and the series noise is referred to the strip alone (en is scaled by the
  total input capacitance over the strip's), so the model holds at 5 pF. The
  bench takes cdet from its row and would extract at another strip.
- The clip only compresses. The transistors' gain stage expands before it
  clips, by 2.6% at 4 fC at ss_cold (the bench prints both swings), so the
  model's lin_err_pct reads below the pulse bench's lin_dev_pct.
- The discriminator has no hysteresis, and its delay at 19 mV of overdrive
  is not fitted (the transistors' is printed as disc_delay_19mv_ns).
- The fitted flicker term is zero at every corner.

Failures we met while building it:

- First structure, the shaper as a DC block, one pole and a gain, as the
  plan describes it. The AC ratio V(SHA)/V(BOO) at tt rises from 2.18 at
  0.4 MHz to 2.66 at 6 MHz and lags 81 degrees at 25 MHz where its magnitude
  has fallen by only 18%, which no DC block with one pole can do, and the fit
  stopped. Two parts of the shaper cause it. The bias resistor RB ties node
  A to VBL, whose divider and CV let VBL follow part of the input below a
  few megahertz, and the gain stage amplifies A against VBL; a share of 0.21
  with 56 ns fits, near the 0.16 and 56 ns that RB, the divider and CV give
  at typical sheet resistance.
  The gain stage's own loop, with 58 degrees of margin, adds a pole pair
  near 52 MHz. A fit of the DC block, the baseline share and one pole still
  left 49% rms error; with the pole pair it is 2%, and the 2 fC peak agrees
  within 0.07% at tt.
- The model's ENC read 303 e against 588.7 e at tt. ngspice's .noise lost
  every noise source on an internal node of the model that reached the
  circuit through ddt whenever the model had a second noise source (a
  two-source test module showed it). The series noise is now a noise voltage
  in the hold of IN, which reaches the circuit only through the strip
  capacitance outside the model, and the ENC is 581.5 e.
- At ss_hot the operating point of the AC run warns of a singular matrix on
  internal booster nets before gmin stepping converges. The bench failed on
  the warning at first; it now fails on errors, failed measures and a
  transient operating point only.

Records
~~~~~~~

``make response`` runs the model bench at each corner of ``MODEL_CORNERS``
(default all four) for its model card, then ``scripts/model_response.py``
sweeps the model from 0.25 to 10 fC in 0.25 fC steps at 5 pF. It writes
``build/response/response_CORNER.txt`` and ``doc/model_response.png``
(matplotlib). The run of 2026-12-23 took
2.4 minutes (2 min 21 s user time), nearly all of it the four model bench
runs:

=======  ============  ==========  ==============  ===================
Corner   1 fC (mV/fC)  10 fC (mV)  Peaking (ns)    Linear within 5% to
=======  ============  ==========  ==============  ===================
tt       81.75         526.4       23.81 to 27.35  5.25 fC
ss_hot   71.43         495.0       27.90 to 31.70  6 fC
ss_cold  94.83         563.2       27.43 to 34.37  5.5 fC
ff_cold  90.30         544.3       19.68 to 22.80  5 fC
=======  ============  ==========  ==============  ===================

.. image:: model_response.png

Peaking grows from about 4 fC, where the clip begins to flatten the top.

``make scurves`` runs the model bench at each corner of ``MODEL_CORNERS`` and
then ``scripts/model_scurves.py``, which scans one model channel at trim
codes 0, 16 and 31 with 13 charges a code over plus or minus 3.5 times the
model's ENC, 100 pulses each at 1 us spacing, with 5 pF, 100 nA and a
channel offset of 10 mV. VTH puts the mid-code trip of a channel without
offset at 1 fC. The noise is seeded (``SCURVE_SEED``, default 11): a
trrandom current at IN of density par^2 + 2 q I_leak and a trrandom series
voltage behind the strip capacitance, both from the model card's .noise fit
and held for 1 ns. A bench latch counts hits, and ``ketfe.scurve`` fits each
curve and picks the code for 1 fC. The pulse train lowers the baseline
through the DC block, so each charge is restated as the single pulse of the
same height (about 4% less), from a run of the same train without noise.

The run of 2026-12-23 at the four corners took 19.6 minutes of wall time and
30.3 processor-minutes, two ngspice runs at a time, and gave the table below
(data in ``build/scurves``, the tt curves in ``doc/model_scurves.png``). A
second run at tt repeated every count. ENC is the model's from .noise, the
transient baseline is the rms of a noise-only channel over the same run in
electrons, and each s-curve noise is given with its standard error and its
difference from the ENC.

=======  =======  ============  =================  ==================  =================
Corner   ENC (e)  Baseline (e)  Code 0 (e)         Code 16 (e)         Code 31 (e)
=======  =======  ============  =================  ==================  =================
tt       581.5    574.5         586 +- 31 (+0.8%)  616 +- 32 (+5.9%)   592 +- 32 (+1.8%)
ss_hot   658.4    650.5         667 +- 35 (+1.3%)  668 +- 36 (+1.5%)   638 +- 36 (-3.0%)
ss_cold  465.0    459.8         459 +- 24 (-1.3%)  461 +- 25 (-0.9%)   471 +- 25 (+1.3%)
ff_cold  512.7    506.3         495 +- 27 (-3.5%)  573 +- 28 (+11.7%)  540 +- 29 (+5.3%)
=======  =======  ============  =================  ==================  =================

Eleven of the twelve curves read within 1.1 standard errors of the ENC. The
code 16 curve at ff_cold reads 11.7% high, 2.1 standard errors, and we have
not found a cause beyond chance. The baseline rms sits 1.1 to 1.25% under
the ENC at every corner. That is inside the sampling spread of one 100 us
run (about 1.6%), and the noise-only channel draws the same sequence at
every corner, so its deviation repeats. The held noise itself loses only
about 0.3% of its density at 30 MHz. The 50% points and the codes that
``pick_trim_codes`` chose for 1 fC were:

=======  =================================  =============
Corner   50% point at code 0, 16, 31 (fC)   Code for 1 fC
=======  =================================  =============
tt       0.674, 1.137, 1.553                11
ss_hot   0.544, 1.150, 1.704                12
ss_cold  0.798, 1.116, 1.407                10
ff_cold  0.776, 1.130, 1.454                10
=======  =================================  =============

The mid-code points sit 0.02 to 0.03 fC above the 1.12 fC that the channel
offset alone gives, as the discriminator needs some overdrive on a pulse.

Two traps of the s-curve bench:

- A trrandom voltage source for the series noise made ngspice take 577,000
  time steps over 20 us of one channel, against 109,000 without it and
  202,000 with the same noise as a trrandom current into 1 ohm copied by a
  VCVS, which the bench now uses.
- The first full run at tt stopped on a count of 75.95: a HIT that only
  grazed VDDD/2 left the latch half set. The latch now regenerates to 0 or 1
  within a few nanoseconds.

.. image:: model_scurves.png
