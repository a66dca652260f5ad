* Ketfe time walk from 1.25 to 10 fC with the threshold at 1 fC

.include $ROOT/benches/fixture.spice
.include $ROOT/spice/disc.spice
.include $ROOT/spice/ketfe.spice
.param cdet=5p ileak=0

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* CHANNEL
xdut in hit vth vinjref inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 strobe test_en
+ trim0 trim1 trim2 trim3 trim4 range0 range1 ibpre ibamp ibdisc ibtrim ibinj vdda 0 vddd 0 ketfe
xbias ibpre ibamp ibdisc ibtrim ibinj vinjref vdda 0 bench_bias
xstatic trim0 trim1 trim2 trim3 trim4 vddd 0 bench_static
xrange range0 range1 vddd 0 bench_range
xidle inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 strobe test_en 0 bench_idle
xsensor in 0 bench_sensor
xvth xdut.sha vth 0 bench_threshold
xload hit_load hit vddd 0 sg13g2_buf_1

* SENSOR PULSES
* 1 fC to set the threshold, then 1.25 fC at 2 us and 10 fC at 3 us, each 2 ns long.
isig in 0 pwl(0 0 300n 0 300.2n {i1fc} 301.8n {i1fc} 302n 0
+ 2u 0 2.0002u {1.25*i1fc} 2.0018u {1.25*i1fc} 2.002u 0
+ 3u 0 3.0002u {10*i1fc} 3.0018u {10*i1fc} 3.002u 0)

* STEP PACING
* The step is held near 0.48 ns for 54 ns from each pulse, and the rest of
* the run steps at up to 50 ns. The held threshold falls as the step shrinks
* (0.09% lower at 0.39 ns than at a fixed 0.5 ns step), so the pace stays
* close to 0.5 ns.
xpace1 bench_pacer freq=112Meg start=300n cycles=6
xpace2 bench_pacer freq=112Meg start=2u cycles=6
xpace3 bench_pacer freq=112Meg start=3u cycles=6

.control
set num_threads=1
save v(xdut.sha) v(vth) v(hit)
tran 0.1n 3.2u 0 50n
meas tran pedestal find v(xdut.sha) at=290n
meas tran threshold find v(vth) at=1.9u
meas tran t_small when v(hit)=0.57 rise=1 from=2u to=2.2u
meas tran t_large when v(hit)=0.57 rise=1 from=3u to=3.2u
let delay_small_ns = (t_small - 2u) * 1e9
let delay_large_ns = (t_large - 3u) * 1e9
let walk = delay_small_ns - delay_large_ns
let amp_1fc_mv = (threshold - pedestal) * 1000
echo "threshold_mv = $&amp_1fc_mv"
echo "delay_1p25fc_ns = $&delay_small_ns"
echo "delay_10fc_ns = $&delay_large_ns"
echo "walk_ns = $&walk"
.endc
.end
