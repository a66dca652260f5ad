Ketfe channel datasheet
=======================

Ketfe is one channel of a binary readout chip for silicon strips, on IHP
SG13G2. The strip's electron charge is converted by a transimpedance
preamplifier, integrated by a booster and an active shaper into a unipolar
pulse of about 24 ns peaking time, and compared with a trimmed threshold by a
leading-edge discriminator, so that hits from 1.25 to 10 fC at a 1 fC
threshold fall within one 25 ns bunch crossing. A charge injector sets its
charge by a resistor ratio and a cap_cmim capacitor, and a test-mode sequencer
with a hit counter lets a wafer prober scan the channel through a serial
register port. The chain follows the ABCStar front end (Development of the
front end amplifier circuit for the ATLAS ITk silicon strip detector, sections
3.1 to 3.4). Every transistor is an sg13_lv device, and every passive is the
kit's rhigh, rppd, rsil or cap_cmim.

Block diagram
-------------

::

   VINJREF INJ0..7 STROBE TEST_EN
       |        |     |      |
     +-----------------------------+
     | injector: reference loop,   |
     | 8-bit DAC, R1 R2 (rsil),    |
     | switch, Cinj (cap_cmim)     |
     +--------------+--------------+
                    | IN
   strip -- IN --> preamp --> booster --> shaper --> disc_pair --> disc_stage --> HIT --> ketfe_test
   2-7 pF          TIA        CS, x-8     DC block,     ^               limiters,            SPI port,
   0-100 nA        Rf, Cf     R2 || C2    DDA, RC       VTH             followers,           sequencer,
                                            ^           trimdac <- TRIM0..4   CMOS out (VDDD)      hit counter
                                            RANGE0..1

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Function
   * - IN
     - analog
     - strip input, DC-coupled, electron signal
   * - HIT
     - digital out, VDDD
     - high while the shaped pulse is above threshold
   * - VTH
     - analog in
     - threshold from the chip's global DAC, drives gates only. It is
       compared with the shaper output, which rests at VDDA/2, so the DAC
       must follow VDDA/2 or the threshold moves with VDDA
   * - VINJREF
     - analog in
     - injector reference, 0.184 V for 0.0359 fC a code
   * - INJ0 to INJ7
     - digital in
     - injector code
   * - STROBE
     - digital in
     - high shorts R2, and the rising edge injects
   * - TEST_EN
     - static
     - low powers the injector down and holds its switch on
   * - TRIM0 to TRIM4
     - static
     - threshold trim, code 16 gives no offset
   * - RANGE0, RANGE1
     - static
     - input range setting for the strip capacitance, both low for 5 pF
   * - IBPRE, IBAMP, IBDISC, IBTRIM, IBINJ
     - bias in
     - sunk into NMOS diodes, 5, 5, 4, 2 and 2 uA
   * - VDDA, VSSA
     - supply
     - analog
   * - VDDD, VSSD
     - supply
     - discriminator output stage and logic

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - VDDA, VDDD
     - 1.14
     - 1.2
     - 1.26
     - V
   * - Temperature
     - -30
     - 27
     - 85
     - C
   * - Strip capacitance
     - 2
     - 5
     - 7
     - pF
   * - Strip leakage
     - 0
     -
     - 100
     - nA
   * - Bunch-crossing clock
     -
     - 40
     -
     - MHz
   * - VINJREF
     -
     - 0.184
     -
     - V

The corners of every result are tt (1.2 V, 27 C), ss_hot (1.14 V, 85 C, high
passives), ss_cold (1.14 V, -30 C, high passives) and ff_cold (1.26 V, -30 C,
low passives).

Input range
-----------

The strip capacitance is served from 2 to 7 pF by a static setting on RANGE0
and RANGE1, tied to VDDD or VSSD by the strip length. The setting switches
part of the shaper's output capacitor and, with RANGE1 high, part of the
shaper loop's compensation. A band runs from its lower edge up to the next
edge. Every result at a strip capacitance is taken with the code of its band.

.. list-table::
   :header-rows: 1

   * - RANGE1
     - RANGE0
     - Code
     - Strip capacitance
   * - 0
     - 1
     - 1
     - 2.0 to 3.0 pF
   * - 0
     - 0
     - 0
     - 3.0 to 5.2 pF
   * - 1
     - 1
     - 3
     - 5.2 to 6.0 pF
   * - 1
     - 0
     - 2
     - 6.0 to 7.0 pF

Results
-------

The table holds every locked row of the specification and the project's own
lin_dev row, as judged by ``signoff run signoff/ketfe.toml`` in the CI run
of record (``.ci/run`` on a clean clone of commit 09d4f33, 2026-12-23). The
worst value is taken over the corners, the leakage values, the strip
capacitances and the mismatch samples of each row. The channel benches simulate the preamplifier,
booster and discriminator pair from their extracted layouts and the other
cells from their schematics with estimated wire loads. The model rows
compare the Verilog-A model with that transistor channel, and the logic rows
are RTL in Icarus and the routed netlist in OpenSTA. The range rows at 2 and
7 pF are taken with the code of each strip's band (Input range), and every
row is met.

.. results: generated by scripts/results_table.py; do not edit by hand

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Status
     - Netlist
     - Run
   * - enc
     - at most 900 e
     - 665.746
     - ss_hot
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - enc_typ
     - at most 700 e
     - 588.672
     - tt
     - stretch, met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - peaking
     - at least 18, at most 30 ns
     - 28.8054
     - ss_hot
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - gain
     - at least 60, at most 110 mV/fC
     - 72.1908
     - ss_hot
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - walk
     - at most 16 ns
     - 12.067
     - ss_hot
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - peaking_range
     - at least 18, at most 30 ns
     - 18.8135
     - ff_cold
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - gain_range
     - at least 60, at most 110 mV/fC
     - 71.0456
     - ss_hot
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - walk_range
     - at most 16 ns
     - 11.859
     - ss_hot
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - thr_disp
     - at most 0.05 fC
     - 0.03858
     - ss_hot
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - thr_pre
     - none, printed fC
     - 0.08926 to 0.1471
     - 12 runs
     - stretch, printed
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - inj_1fc
     - at most 15 %
     - 10.6376
     - ff_cold
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - inj_4fc
     - at most 15 %
     - 10.646
     - ff_cold
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - inj_step
     - at most 0.05 fC
     - 0.0424639
     - ss_hot
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - inj_full_scale
     - at least 8 fC
     - 8.18803
     - ff_cold
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - power
     - at most 0.65 mW
     - 0.414413
     - tt
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - hit_typ
     - at most 0 hits
     - 0
     - tt
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - hit
     - at most 0 hits
     - 0
     - tt
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - pm_preamp
     - at least 45 deg
     - 69.88
     - ff_cold
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - pm_booster
     - at least 45 deg
     - 97.37
     - ss_cold
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - pm_shaper
     - at least 45 deg
     - 55.1
     - ff_cold
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - pm_injref
     - at least 45 deg
     - 69.98
     - ss_hot
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - pm_preamp_range
     - at least 45 deg
     - 68.65
     - ff_cold
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - pm_booster_range
     - at least 45 deg
     - 97.15
     - ss_cold
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - pm_shaper_range
     - at least 45 deg
     - 55.79
     - ff_cold
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23
   * - model_peak
     - at most 5 %
     - 1.448
     - ss_cold
     - met
     - model against the transistors (extracted preamp, booster, disc_pair)
     - CI, clean clone of 09d4f33, 2026-12-23
   * - model_lin
     - at most 5 %
     - 0.8803
     - ff_cold
     - stretch, met
     - model against the transistors (extracted preamp, booster, disc_pair)
     - CI, clean clone of 09d4f33, 2026-12-23
   * - seq_bench
     - at most 0 checks
     - 0
     - no corner
     - met
     - RTL, Icarus
     - CI, clean clone of 09d4f33, 2026-12-23
   * - seq_reset
     - at most 0 outputs
     - 0
     - no corner
     - met
     - RTL, Icarus
     - CI, clean clone of 09d4f33, 2026-12-23
   * - flow_route
     - at most 0 violations
     - 0
     - no corner
     - met
     - routed netlist, OpenSTA
     - CI, clean clone of 09d4f33, 2026-12-23
   * - flow_setup_slow
     - at least 0 ns
     - 4.7443
     - no corner
     - met
     - routed netlist, OpenSTA
     - CI, clean clone of 09d4f33, 2026-12-23
   * - flow_hold_slow
     - at least 0 ns
     - 0.5775
     - no corner
     - met
     - routed netlist, OpenSTA
     - CI, clean clone of 09d4f33, 2026-12-23
   * - flow_setup_fast
     - at least 0 ns
     - 4.8075
     - no corner
     - met
     - routed netlist, OpenSTA
     - CI, clean clone of 09d4f33, 2026-12-23
   * - flow_hold_fast
     - at least 0 ns
     - 0.1239
     - no corner
     - met
     - routed netlist, OpenSTA
     - CI, clean clone of 09d4f33, 2026-12-23
   * - lin_dev
     - at most 5 %
     - 2.15066
     - ss_cold
     - met
     - extracted preamp, booster, disc_pair
     - CI, clean clone of 09d4f33, 2026-12-23

.. end of results

Pulse response
--------------

.. image:: pulse_corners.png

The shaper output for 2 fC at 5 pF without leakage, at the four corners, from
the pulse bench of the CI run of record. Peaking runs from 20.4 ns at
ff_cold to 28.8 ns at ss_hot, and the gain at 1 fC from 72.2 mV/fC at ss_hot
to 94.7 mV/fC at ss_cold.

Amplitude against charge
------------------------

.. image:: model_response.png

The channel model's amplitude and peaking time from 0.25 to 10 fC at each
corner, from ``make response`` at commit 9da9359 on 2026-12-23. The model takes the
shaper's amplitude curve from its block simulation, and the pulse bench
holds the transistors' gain within 5% of the 1 fC gain from 0.5 to 4 fC at
every corner (lin_dev). In the model the response stays within 5% of the
1 fC gain up to 5 fC at ff_cold, 5.25 fC at tt, 5.5 fC at ss_cold and 6 fC
at ss_hot, and then clips cleanly near 500 to 560 mV, with the peak moving
later.

Threshold, noise and trim
-------------------------

.. image:: model_scurves.png

S-curves of the model at tt, with 100 pulses a charge, at trim codes 0, 16
and 31, with 100 nA of leakage and seeded noise whose density comes from the
model's .noise fit (``make scurves`` at the four corners with seed 11,
2026-12-23, commit 9119557; the plot is from a repeat at tt on the same day,
which gave the same counts). The noise fitted from the s-curves and the
ENC from .noise compare as follows (the channel's own ENC at 100 nA is the
enc row above):

.. list-table::
   :header-rows: 1

   * - Corner
     - ENC, .noise (e)
     - Code 0 (e)
     - Code 16 (e)
     - Code 31 (e)
     - Code for 1 fC
   * - tt
     - 581.5
     - 586 +- 31
     - 616 +- 32
     - 592 +- 32
     - 11
   * - ss_hot
     - 658.4
     - 667 +- 35
     - 668 +- 36
     - 638 +- 36
     - 12
   * - ss_cold
     - 465.0
     - 459 +- 24
     - 461 +- 25
     - 471 +- 25
     - 10
   * - ff_cold
     - 512.7
     - 495 +- 27
     - 573 +- 28
     - 540 +- 29
     - 10

Eleven of the twelve fitted noises lie within 1.1 standard errors of the
ENC. Code 16 at ff_cold reads 11.7% high (2.1 standard errors), and no cause
beyond chance was found. The channel carries a 10 mV offset in these runs,
and ``ketfe.scurve`` picks the trim code that brings its 50% point nearest
1 fC.

.. image:: trim_spread.png

The 50% point at a 1 fC threshold of each of the 16 channels of every
mismatch sample of the trim bench in the CI run of record, before trim
(grey, mid code) and after. The trimmed spread is at most 0.039 fC rms
(ss_hot) against the limit of 0.05 fC, and the spread before trim is 0.089
to 0.147 fC rms. The mean 50% point sits about 0.1 fC above the 1 fC
threshold, because the discriminator needs some overdrive on a pulse.

Charge injector
---------------

.. image:: injector_codes.png

The charge of each of the 256 codes and the step into each code, from the
mismatch samples of the inject bench in the CI run of record. The nominal
step is Cinj VINJREF/256, 0.0359 fC at VINJREF = 0.184 V, and the charge
follows the ratio of the two rsil resistors and Cinj, not the absolute
resistance. The largest step is 0.0425 fC (ss_hot) against 0.05 fC, and the
full scale runs from 8.19 fC (ff_cold) to 10.09 fC (ss_hot). Most of the
spread between corners is the cap_cmim corner of Cinj, which also sets the
10.6% error at the 1 and 4 fC codes at ff_cold.

Test mode
---------

A wafer prober drives the test mode through the prober-facing top
``ketfe_test``, which holds a serial register port and the sequencer with
its hit counter, on the 40 MHz bunch-crossing clock.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 40 MHz bunch-crossing clock
   * - rst_n
     - in
     - asynchronous reset, active low
   * - spi_cs_n
     - in
     - chip select, active low
   * - spi_sclk
     - in
     - serial clock, at most 2 MHz
   * - spi_mosi
     - in
     - serial data to the chip
   * - spi_miso
     - out
     - serial data from the chip, low while not selected
   * - hit
     - in
     - HIT of the channel, asynchronous
   * - inj_code[7:0]
     - out
     - INJ0 to INJ7 of the channel
   * - strobe
     - out
     - STROBE of the channel, high at reset and between bursts
   * - test_en
     - out
     - TEST_EN of the channel, high during a scan

The injection switch is on while the injector is idle, so the injection node
rests at ground. The sequencer changes the code and TEST_EN only while
STROBE is high. Releasing STROBE lets the node rise by the code's step,
which injects charge of the wrong polarity and gives no hit. Raising STROBE
drops the node to ground and injects the calibration charge. STROBE is held
low for 1.1 us (44 cycles) before each injection, so that the node and the
shaper's DC block settle.

HIT sets an asynchronous capture latch on its leading edge, so a pulse
shorter than a clock period is counted. The latch passes a two-stage
synchroniser and is cleared once sampled. A hit counts when its leading
edge falls in a crossing from LATENCY to LATENCY + WINDOW - 1 after the
rising STROBE edge, and a strobe counts at most one hit.

Each register access is one 16-bit SPI frame (mode 0, MSB first): a read
flag, a 7-bit address and 8 data bits. A write takes effect when spi_cs_n
rises after exactly 16 bits. Each SCLK phase must last at least 150 ns.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Width
     - Reset
     - Access
     - Function
   * - 0x00
     - CONTROL
     - 2
     - 0
     - write
     - bit 0 starts a scan, bit 1 acknowledges the held count; each acts once and reads as 0
   * - 0x01
     - CODE_START
     - 8
     - 0
     - read, write
     - first injector code of a scan
   * - 0x02
     - CODE_STOP
     - 8
     - 255
     - read, write
     - the scan ends at the last code that the step reaches without passing CODE_STOP
   * - 0x03
     - CODE_STEP
     - 8
     - 1
     - read, write
     - code step, 0 scans CODE_START alone
   * - 0x04
     - BURST_LEN
     - 8
     - 100
     - read, write
     - strobes per code, 0 acts as 1
   * - 0x05
     - STROBE_PERIOD
     - 8
     - 56
     - read, write
     - cycles from one rising STROBE edge to the next in a burst, at least STROBE_LOW + LATENCY + WINDOW + 2
   * - 0x06
     - STROBE_LOW
     - 8
     - 44
     - read, write
     - cycles STROBE is low before each injection, 0 acts as 1
   * - 0x07
     - LATENCY
     - 4
     - 1
     - read, write
     - first counted crossing, 1 being the crossing that begins at the STROBE edge
   * - 0x08
     - WINDOW
     - 4
     - 1
     - read, write
     - counted crossings, 1 is the timing mode, 0 acts as 1
   * - 0x09
     - STATUS
     - 3
     - 0
     - read
     - bit 0 busy, bit 1 count_valid, bit 2 TEST_EN
   * - 0x0A
     - COUNT
     - 8
     - 0
     - read
     - strobes of the last burst with a hit in the window
   * - 0x0B
     - COUNT_CODE
     - 8
     - 0
     - read
     - code of the held count
   * - 0x0C
     - INJ_CODE
     - 8
     - 0
     - read
     - code on the injector

A scan writes CODE_START to WINDOW, writes 0x01 to CONTROL, and for each
code polls STATUS until count_valid, reads COUNT and COUNT_CODE and writes
0x02 to CONTROL, until busy reads 0. A threshold scan sets LATENCY 1 and
WINDOW 2, because near threshold HIT can come more than one crossing after
the STROBE edge. The reset values count the first crossing alone (timing
mode).

Channel model
-------------

The Verilog-A model (``model/ketfe.va``) is built from ddt on internal nodes.
It holds the preamplifier as a second-order transimpedance stage, the
booster's gain and pole, the shaper's DC block, baseline, gain-stage pole
pair, soft clip and integration pole, the input-referred noise and a
continuous-time discriminator with the trim offset. Each parameter comes
from a block simulation at the same corner in the model bench, never from
the channel's pulse, and the bench then compares the model's 2 fC peak with
the transistor channel (model_peak above).

Layout
------

The preamplifier, the booster and the discriminator pair are drawn in Magic
and pass DRC and LVS in their own configurations. The pair is
common-centroid with dummies.

.. image:: layout_preamp.png

.. image:: layout_booster.png

.. image:: layout_disc_pair.png
