* Front-end pulse response: gain, peaking time and recovery after a large hit

.param cdet=5p ileak=0
.param qunit=1e-15 tedge=0.2n twidth=2n
.param iunit={qunit/(twidth-tedge)}

* SUPPLY AND BIAS
vdda VDDA 0 {vdd}
ibpre VDDA IBPRE 5u
ibamp VDDA IBAMP 5u

* SENSOR
cdet IN 0 {cdet}
ileak IN 0 {ileak}
isig IN 0 pwl(
+ 100n 0 {100n+tedge} {1*iunit} {100n+twidth-tedge} {1*iunit} {100n+twidth} 0
+ 500n 0 {500n+tedge} {2*iunit} {500n+twidth-tedge} {2*iunit} {500n+twidth} 0
+ 1000n 0 {1000n+tedge} {10*iunit} {1000n+twidth-tedge} {10*iunit} {1000n+twidth} 0
+ 1100n 0 {1100n+tedge} {2*iunit} {1100n+twidth-tedge} {2*iunit} {1100n+twidth} 0
+ 3000n 0 {3000n+tedge} {10*iunit} {3000n+twidth-tedge} {10*iunit} {3000n+twidth} 0
+ 4000n 0 {4000n+tedge} {2*iunit} {4000n+twidth-tedge} {2*iunit} {4000n+twidth} 0 )

* FRONT END
xpre IN PRE IBPRE VDDA 0 preamp
xboo PRE BOO IBAMP NBIAS VDDA 0 booster
xsha BOO SHA NBIAS VDDA 0 shaper

* DISCRIMINATOR INPUT STAND-IN
vdsrc DSRC 0 0.25
xdin VDDA SHA DSRC 0 sg13_lv_nmos w=4u l=1u ng=1
xcsha SHA 0 cparasitic C=10f

.save v(SHA)

.control
set num_threads=1
tran 0.05n 4300n

* 1 fC gain
meas tran base1 avg v(SHA) from=80n to=100n
meas tran peak1 max v(SHA) from=100n to=200n
let gain = (peak1 - base1)*1e3
echo "gain_mv_fc = $&gain"

* 2 fC peaking time from the pulse start
meas tran base2 avg v(SHA) from=480n to=500n
meas tran peak2 max v(SHA) from=500n to=600n
let slope = deriv(v(SHA))
meas tran tpeak2 when slope=0 fall=1 from=505n to=600n
let peaking = (tpeak2 - 500n)*1e9
echo "peaking_ns = $&peaking"

* 2 fC after 10 fC, 100 ns and 1 us later
meas tran base3 find v(SHA) at=1100n
meas tran peak3 max v(SHA) from=1100n to=1200n
meas tran base4 avg v(SHA) from=3980n to=4000n
meas tran peak4 max v(SHA) from=4000n to=4100n
let recover_100 = (peak3 - base3)*1e3/gain
let recover_1u = (peak4 - base4)*1e3/gain
echo "recover_100ns_fc = $&recover_100"
echo "recover_1us_fc = $&recover_1u"
.endc
.end
