* Ketfe pulse response: gain, linearity, peaking time and hits after a large charge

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
* 1 fC at 300 ns sets the gain and the threshold, 2 fC at 1.5 us the peaking
* time. 0.5, 3 and 4 fC complete the linearity set and come before the large
* charges, whose tails last microseconds. Then 10 fC followed by 2 fC 100 ns
* and 1 us later.
isig in 0 pwl(0 0 300n 0 300.2n {i1fc} 301.8n {i1fc} 302n 0
+ 0.9u 0 0.9002u {0.5*i1fc} 0.9018u {0.5*i1fc} 0.902u 0
+ 1.5u 0 1.5002u {2*i1fc} 1.5018u {2*i1fc} 1.502u 0
+ 2.0u 0 2.0002u {3*i1fc} 2.0018u {3*i1fc} 2.002u 0
+ 2.5u 0 2.5002u {4*i1fc} 2.5018u {4*i1fc} 2.502u 0
+ 3u 0 3.0002u {10*i1fc} 3.0018u {10*i1fc} 3.002u 0
+ 3.1u 0 3.1002u {2*i1fc} 3.1018u {2*i1fc} 3.102u 0
+ 5u 0 5.0002u {10*i1fc} 5.0018u {10*i1fc} 5.002u 0
+ 6u 0 6.0002u {2*i1fc} 6.0018u {2*i1fc} 6.002u 0)

* STEP PACING
* The step is held near 0.39 ns for 57 ns from each measured pulse, and for
* 157 ns from the 10 fC pulse at 3 us so that the 2 fC hit at 3.1 us is
* covered. The rest of the run steps at up to 50 ns. Only the tail of the
* 10 fC pulse at 5 us matters, so it is not paced.
xpace1 bench_pacer freq=140Meg start=300n cycles=8
xpace2 bench_pacer freq=140Meg start=0.9u cycles=8
xpace3 bench_pacer freq=140Meg start=1.5u cycles=8
xpace4 bench_pacer freq=140Meg start=2.0u cycles=8
xpace5 bench_pacer freq=140Meg start=2.5u cycles=8
xpace6 bench_pacer freq=140Meg start=3u cycles=22
xpace7 bench_pacer freq=140Meg start=6u cycles=8

* A missing edge leaves its time at zero, so its flag reads 0.
.control
set num_threads=1
save v(xdut.sha) v(vth) v(hit)

* Each peak is the vertex of a parabola through the largest sample and its
* two neighbours. At a 1 ns step the waveform itself peaked 0.2 ns late. A
* fixed 0.5 ns step reads the 2 fC gain about 0.1% low against the other
* gains, as against a fixed 0.25 ns step or a paced one. The pace is 0.39 ns
* to keep every gain within 0.08% of the fixed 0.5 ns values, because at
* 0.48 ns the 2 fC gain read 0.10% high.
tran 0.3n 6.3u 0 50n

* PEAKS
* Pulses at 0.3, 0.9, 1.5, 2.0 and 2.5 us carry 1, 0.5, 2, 3 and 4 fC.
compose starts values 300n 0.9u 1.5u 2.0u 2.5u
let sha = v(xdut.sha)
let index = vector(length(time))
let peaks = starts * 0
let peak_times = starts * 0
let k = 0
while k < length(starts)
  let inside = (time ge starts[k]) * (time le starts[k] + 100n)
  let top = vecmax(sha * inside - (1 - inside) * 10)
  let i1 = vecmax((sha ge top) * inside * index)
  let x0 = time[i1 - 1] - time[i1]
  let x2 = time[i1 + 1] - time[i1]
  let d0 = (sha[i1 - 1] - sha[i1]) / x0
  let d2 = (sha[i1 + 1] - sha[i1]) / x2
  let a = (d2 - d0) / (x2 - x0)
  let b = d0 - a * x0
  let peaks[k] = sha[i1] - b * b / (4 * a)
  let peak_times[k] = time[i1] - b / (2 * a)
  let k = k + 1
end

* GAIN AND PEAKING
meas tran pedestal avg v(xdut.sha) from=250n to=300n
let peak_1fc = peaks[0]
let gain = (peak_1fc - pedestal) * 1000
let peak_2fc = peaks[2]
let t_peak = peak_times[2]
let peaking = (t_peak - 1.5u) * 1e9
let t_2fc = 0
meas tran t_2fc when v(hit)=0.57 rise=1 from=1.5u to=1.6u
let hit_2 = t_2fc gt 0
echo "gain_mv_fc = $&gain"
echo "peaking_ns = $&peaking"
echo "hit_2fc = $&hit_2"

* LINEARITY FROM 0.5 TO 4 FC
* Each amplitude is taken from the baseline just before its own pulse.
meas tran base_0p5 avg v(xdut.sha) from=0.85u to=0.9u
meas tran base_2 avg v(xdut.sha) from=1.45u to=1.5u
meas tran base_3 avg v(xdut.sha) from=1.95u to=2u
meas tran base_4 avg v(xdut.sha) from=2.45u to=2.5u
let gain_0p5 = (peaks[1] - base_0p5) * 1000 / 0.5
let gain_2 = (peak_2fc - base_2) * 1000 / 2
let gain_3 = (peaks[3] - base_3) * 1000 / 3
let gain_4 = (peaks[4] - base_4) * 1000 / 4
let deviation = vector(4)
let deviation[0] = abs(gain_0p5 / gain - 1)
let deviation[1] = abs(gain_2 / gain - 1)
let deviation[2] = abs(gain_3 / gain - 1)
let deviation[3] = abs(gain_4 / gain - 1)
let lin_dev = vecmax(deviation) * 100
echo "gain_0p5fc_mv_fc = $&gain_0p5"
echo "gain_2fc_mv_fc = $&gain_2"
echo "gain_3fc_mv_fc = $&gain_3"
echo "gain_4fc_mv_fc = $&gain_4"
echo "lin_dev_pct = $&lin_dev"

* HITS AFTER 10 FC
let t_second = 0
let t_late = 0
meas tran t_second when v(hit)=0.57 rise=2 from=2.95u to=3.3u
meas tran t_late when v(hit)=0.57 rise=1 from=5.95u to=6.2u
meas tran t_large_on when v(hit)=0.57 rise=1 from=2.95u to=3.1u
meas tran t_large_off when v(hit)=0.57 fall=1 from=3u to=5u
let over_10fc = (t_large_off - t_large_on) * 1e9
let fired_100 = t_second gt 0
let fired_1u = t_late gt 0
echo "over_threshold_10fc_ns = $&over_10fc"
echo "fired_100ns = $&fired_100"
echo "fired_1us = $&fired_1u"

* WAVEFORM FOR THE DATASHEET
wrdata pulse_wave.txt v(xdut.sha)
.endc
.end
