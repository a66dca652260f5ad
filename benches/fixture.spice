* Bench bias and reference sources of the channel

* SETTINGS
* Mid trim code 16 gives no offset.
.param ib_pre=5u ib_amp=5u ib_disc=4u ib_trim=2u ib_inj=2u vinjref=0.184

* Sensor pulses are 2 ns long with 0.2 ns edges, so 1 fC is 1.8 ns at i1fc.
.param i1fc={1e-15/1.8e-9}
.param trim0=0 trim1=0 trim2=0 trim3=0 trim4=1

* BIAS CURRENTS
* Drawn from VDDA, so the power bench counts them as analog current.
.subckt bench_bias IBPRE IBAMP IBDISC IBTRIM IBINJ VINJREF VDDA VSSA
ipre VDDA IBPRE {ib_pre}
iamp VDDA IBAMP {ib_amp}
idisc VDDA IBDISC {ib_disc}
itrim VDDA IBTRIM {ib_trim}
iinj VDDA IBINJ {ib_inj}
vref ref VSSA {vinjref}
rref ref VINJREF 1k
.ends bench_bias

* STATIC PINS
* Trim code and test enable through the source impedance of a tie cell.
.subckt bench_static TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDDD VSSD
v0 t0 VSSD {vddd*trim0}
v1 t1 VSSD {vddd*trim1}
v2 t2 VSSD {vddd*trim2}
v3 t3 VSSD {vddd*trim3}
v4 t4 VSSD {vddd*trim4}
r0 t0 TRIM0 1k
r1 t1 TRIM1 1k
r2 t2 TRIM2 1k
r3 t3 TRIM3 1k
r4 t4 TRIM4 1k
.ends bench_static

* RANGE TABLE
* The one table of strip capacitance bands; the README and datasheet print
* it. A band runs from its lower edge up to the next one. Code 0, both pins
* low, is the 5 pF setting. A bench may give a code of its own.
.subckt bench_range RANGE0 RANGE1 VDDD VSSD code={cdet < 3.0p ? 1 : cdet < 5.2p ? 0 : cdet < 6.0p ? 3 : 2}
v0 r0 VSSD {vddd * (code - 2 * floor(code / 2))}
v1 r1 VSSD {vddd * floor(code / 2)}
r0 r0 RANGE0 1k
r1 r1 RANGE1 1k
.ends bench_range

* SENSOR
* 5 pF strip with leakage; the signal is electron charge, so both currents leave IN.
.subckt bench_sensor IN VSS
cstrip IN VSS {cdet}
ileak IN VSS {ileak}
.ends bench_sensor

* THRESHOLD
* Peak follower on the shaper output: it sits at the pedestal until the 1 fC
* calibration pulse and then holds its peak, which is the pedestal plus the
* 1 fC amplitude. It stops following at thold, so later pulses leave it alone.
* It stands for the chip's global threshold DAC.
.subckt bench_threshold SHA VTH VSS thold=800n
bfollow VSS peak I = 1m * max(v(SHA, VSS) - v(peak, VSS), 0) * u({thold} - time)
chold peak VSS 1p
rhold peak VSS 1T
evth drive VSS peak VSS 1
rvth drive VTH 1k
.ends bench_threshold

* IDLE INJECTOR
* Code, strobe and test enable held low: the injector is powered down with its switch on.
.subckt bench_idle INJ0 INJ1 INJ2 INJ3 INJ4 INJ5 INJ6 INJ7 STROBE TEST_EN VSSD
r0 INJ0 VSSD 1k
r1 INJ1 VSSD 1k
r2 INJ2 VSSD 1k
r3 INJ3 VSSD 1k
r4 INJ4 VSSD 1k
r5 INJ5 VSSD 1k
r6 INJ6 VSSD 1k
r7 INJ7 VSSD 1k
rs STROBE VSSD 1k
rt TEST_EN VSSD 1k
.ends bench_idle

* STEP PACER
* Four 10 fF capacitors, driven by sines an eighth of a period apart, hold
* the time step near a fixed fraction of the sine period through their own
* truncation error, for the given cycles from start. A PWL comb cannot do
* this, because ngspice cuts the step to a tenth of the gap after every
* breakpoint.
.subckt bench_pacer freq=100Meg start=0 cycles=8
von0 drive0 0 sin(0 0.5 {freq} {start} 0 0)
voff0 drive0 pace0 sin(0 0.5 {freq} {start + cycles / freq} 0 0)
cpace0 pace0 0 10f
von1 drive1 0 sin(0 0.5 {freq} {start} 0 45)
voff1 drive1 pace1 sin(0 0.5 {freq} {start + cycles / freq} 0 45)
cpace1 pace1 0 10f
von2 drive2 0 sin(0 0.5 {freq} {start} 0 90)
voff2 drive2 pace2 sin(0 0.5 {freq} {start + cycles / freq} 0 90)
cpace2 pace2 0 10f
von3 drive3 0 sin(0 0.5 {freq} {start} 0 135)
voff3 drive3 pace3 sin(0 0.5 {freq} {start + cycles / freq} 0 135)
cpace3 pace3 0 10f
.ends bench_pacer
