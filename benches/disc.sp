Ketfe discriminator: delay against overdrive, hysteresis and threshold trim step
.include $ROOT/spice/disc.spice

.param base=0.6 peaking=23.5n amp=0.1 b0=0 b1=0 b2=0 b3=0 b4=1
.csparam vdddc={vddd}

* SUPPLIES AND BIAS
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
ibdisc VDDA IBDISC 4u
ibtrim VDDA IBTRIM 2u

* THRESHOLD, global DAC line
vth VTHS 0 0.68
rth VTHS VTH 10k
cth VTH 0 2p

* TRIM CODE, static pins
vt0 TRIM0 0 {b0*vddd}
vt1 TRIM1 0 {b1*vddd}
vt2 TRIM2 0 {b2*vddd}
vt3 TRIM3 0 {b3*vddd}
vt4 TRIM4 0 {b4*vddd}

* SHAPED PULSE
* CR-RC shape from the baseline, clipped 0.1 V below the rail as the shaper output would be
vbase SRC0 0 {base}
bpulse SRC SRC0 V = min({amp}*((time > 10n) ? ((time-10n)/{peaking})*exp(1-(time-10n)/{peaking}) : 0), {vdd-0.1-base})
rsrc SRC IN 5k
cin IN 0 5f

xdisc IN VTH HIT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBDISC IBTRIM VDDA 0 VDDD 0 disc

* LOAD, counter capture input
xload LOADX HIT VDDD 0 sg13g2_buf_1
chit HIT 0 5f

.control
set num_threads=1
save v(in) v(hit)
let half = $&vdddc/2
set half = "$&half"

* TRIP POINT AT MID CODE, BOTH DIRECTIONS
dc vbase 0.62 0.76 20u
meas dc vup find v(in) when v(hit)=$half rise=1 > /dev/null
set vup = "$&vup"
dc vbase 0.76 0.62 -20u
meas dc vdown find v(in) when v(hit)=$half fall=1 > /dev/null
let hyst = ($vup - vdown)*1000
set hyst = "$&hyst"

* TRIP POINT AT BOTH ENDS OF THE TRIM RANGE
alterparam b4=0
reset
dc vbase 0.5 0.9 0.1m
meas dc vcode0 find v(in) when v(hit)=$half rise=1 > /dev/null
set vcode0 = "$&vcode0"
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
dc vbase 0.5 0.9 0.1m
meas dc vcode31 find v(in) when v(hit)=$half rise=1 > /dev/null
let range = (vcode31 - $vcode0)*1000
let lsb = range/31
set range = "$&range"
set lsb = "$&lsb"
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0

* DELAY AT 19 MV AND 800 MV OF OVERDRIVE ABOVE THE TRIP POINT
let peak = $vup - 0.6 + 0.019
set peak = "$&peak"
alterparam amp=$peak
reset
tran 20p 50n
meas tran tin when v(in)=$vup rise=1 > /dev/null
meas tran thit when v(hit)=$half rise=1 > /dev/null
let d19 = (thit - tin)*1e9
set d19 = "$&d19"

let peak = $vup - 0.6 + 0.8
set peak = "$&peak"
alterparam amp=$peak
reset
tran 20p 50n
meas tran tin when v(in)=$vup rise=1 > /dev/null
meas tran thit when v(hit)=$half rise=1 > /dev/null
let d800 = (thit - tin)*1e9
let walk = $d19 - d800

echo "delay_19mv_ns = $d19"
echo "delay_800mv_ns = $&d800"
echo "walk_disc_ns = $&walk"
echo "hysteresis_mv = $hyst"
echo "trim_lsb_mv = $lsb"
echo "trim_range_mv = $range"
.endc
.end
