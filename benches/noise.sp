* Front-end noise: ENC from .noise at the shaper output over the 1 fC peak

.include $ROOT/benches/fixture.spice
.include $ROOT/spice/disc.spice
.include $ROOT/spice/ketfe.spice
.param cdet=5p ileak=0

.param rshot={2*1.380649e-23*300.15/(1.602177e-19*max(ileak, 1e-15))}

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
xload hit_load hit vddd 0 sg13g2_buf_1

* SIGNAL AND SHOT NOISE
* A DC source is noiseless, so the leakage's shot noise 2qI comes from a
* resistor of 2kT/(qI) whose noise current is copied into IN. tc1 keeps it at
* 2kT/(qI) at every run temperature.
isig in 0 dc 0 ac 1 pwl(100n 0 100.2n {i1fc} 101.8n {i1fc} 102n 0)
rshot shot 0 {rshot} tc1={1/300.15}
vshot shot 0 0
fshot in 0 vshot 1
vvth vth 0 0.95

.control
set num_threads=1
save v(xdut.sha)
* The 1 fC peak sets the volts per electron. A 0.5 ns largest step reads it
* within 0.2% of a 0.05 ns step (ENC 588.7 against 589.5 e at tt) in half
* the time.
tran 0.05n 300n 0 0.5n
meas tran base avg v(xdut.sha) from=80n to=100n
meas tran peak max v(xdut.sha) from=100n to=200n
let volt_per_e = (peak - base)/6241.5

save all
noise v(xdut.sha) isig dec 40 1k 1g
setplot noise2
let enc = onoise_total/tran1.volt_per_e
echo "enc_e = $&enc"
.endc
.end
