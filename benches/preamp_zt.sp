Ketfe preamp: closed-loop transimpedance and its peaking at 5 pF
.param cdet=5p ileak=100n

* SUPPLY AND BIAS
vdda VDDA 0 {vdd}
ipre VDDA IBPRE 5u

* SENSOR, its capacitance, leakage and a unit signal current
cdet IN 0 {cdet}
ileak IN 0 {ileak}
isig IN 0 dc 0 ac 1

xdut IN OUT IBPRE VDDA 0 preamp

* LOAD, the booster's R1 into its virtual ground
xr1 OUT LD 0 rppd w=0.5u l=39u m=1 b=0
cvg LD 0 1u

.control
set num_threads=1
save v(out)
ac dec 20 100k 1g
let zt = mag(v(out))
meas ac zlow find zt at=100k
meas ac zpeak max zt
let zcorner = zlow/sqrt(2)
meas ac f3db when zt=zcorner fall=1
let zt_kohm = zlow/1000
let peaking_db = 20*log10(zpeak/zlow)
let bw_mhz = f3db/1e6
echo "zt_kohm = $&zt_kohm"
echo "peaking_db = $&peaking_db"
echo "bw_mhz = $&bw_mhz"
.endc
.end
