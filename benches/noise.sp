* Front-end noise: ENC from .noise at the shaper output over the 1 fC peak

.param cdet=5p ileak=0
.param qunit=1e-15 tedge=0.2n twidth=2n
.param iunit={qunit/(twidth-tedge)}

* Leakage shot noise 2qI from a resistor of 2kT/(qI), copied into IN. tc1 keeps it at 2kT/(qI) at every run temperature.
.param rshot={2*1.380649e-23*300.15/(1.602177e-19*max(ileak, 1e-15))}

* SUPPLY AND BIAS
vdda VDDA 0 {vdd}
ibpre VDDA IBPRE 5u
ibamp VDDA IBAMP 5u

* SENSOR
cdet IN 0 {cdet}
ileak IN 0 {ileak}
isig IN 0 dc 0 ac 1 pwl(100n 0 {100n+tedge} {iunit} {100n+twidth-tedge} {iunit} {100n+twidth} 0)
rshot SHOT 0 {rshot} tc1={1/300.15}
vshot SHOT 0 0
fshot IN 0 vshot 1

* FRONT END
xpre IN PRE IBPRE VDDA 0 preamp
xboo PRE BOO IBAMP NBIAS VDDA 0 booster
xsha BOO SHA NBIAS VDDA 0 shaper

* DISCRIMINATOR INPUT STAND-IN
vdsrc DSRC 0 0.25
xdin VDDA SHA DSRC 0 sg13_lv_nmos w=4u l=1u ng=1
xcsha SHA 0 cparasitic C=10f

.control
set num_threads=1
save v(SHA)
tran 0.05n 300n
meas tran base avg v(SHA) from=80n to=100n
meas tran peak max v(SHA) from=100n to=200n
let volt_per_e = (peak - base)/6241.5

save all
noise v(SHA) isig dec 40 1k 1g
setplot noise2
let enc = onoise_total/tran1.volt_per_e
echo "enc_e = $&enc"
.endc
.end
