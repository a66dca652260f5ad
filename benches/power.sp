* Ketfe analog power with the injector idle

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

* The 1 fC calibration pulse puts the threshold above the pedestal, so the
* discriminator rests in a defined state.
isig in 0 pwl(0 0 300n 0 300.2n {i1fc} 301.8n {i1fc} 302n 0)

* Idle current comes from a transient, because a failed operating point would
* silently start one from an unsettled state.
.control
set num_threads=1
save i(vdda) i(vddd) v(vdda) v(vddd)
tran 1n 3u 0 5n
let supply = -(i(vdda) * v(vdda) + i(vddd) * v(vddd))
meas tran pavg avg supply from=1u to=3u
let power = pavg * 1000
echo "power_mw = $&power"
.endc
.end
