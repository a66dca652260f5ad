Ketfe injector charge per code into the preamplifier input
.param cdet=5p ileak=0
.param vinjref=0.2048 ibinj=2u ibpre=5u ibamp=5u

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iinj vdda ibinj {ibinj}
ipre vdda ibpre {ibpre}
iamp vdda ibamp {ibamp}

* REFERENCE FROM THE GLOBAL DAC
vref vinjref_src 0 {vinjref}
rref vinjref_src vinjref 1k

* CHANNEL INPUT
xpre in pre ibpre vdda 0 preamp
xboo pre boo ibamp nbias vdda 0 booster

* SHAPER INPUT STAND-IN
cshaper boo 0 100f

* SENSOR AND AMMETER
csensor in 0 {cdet}
ileakage in 0 {ileak}
vamm in inj 0

* CHARGE METER
* The ammeter current is copied onto a bench capacitor rather than integrated after the run,
* because a trapezoidal sum of gear-integrated current samples is off by up to 0.08 fC per edge.
fmeter 0 meter vamm 1
cmeter meter 0 100f
rmeter meter 0 1e12

* INJECTOR
xinj inj vinjref inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 strobe test_en ibinj vdda 0 injector

* DRIVERS
xbuf_test test_en test_en_src vddd 0 sg13g2_buf_1
xbuf_strobe strobe strobe_src vddd 0 sg13g2_buf_1
xbuf0 inj0 code0 vddd 0 sg13g2_buf_1
xbuf1 inj1 code1 vddd 0 sg13g2_buf_1
xbuf2 inj2 code2 vddd 0 sg13g2_buf_1
xbuf3 inj3 code3 vddd 0 sg13g2_buf_1
xbuf4 inj4 code4 vddd 0 sg13g2_buf_1
xbuf5 inj5 code5 vddd 0 sg13g2_buf_1
xbuf6 inj6 code6 vddd 0 sg13g2_buf_1
xbuf7 inj7 code7 vddd 0 sg13g2_buf_1

* SEQUENCE
* Codes 0 1 24 25 99 100 127 128 254 255, each set 0.3 us after a STROBE rise.
* STROBE is low for 1.1 us in every 1.5 us and rises at 3.2 us + k 1.5 us.
vtest test_en_src 0 {vddd}
vstrobe strobe_src 0 pulse({vddd} 0 2.1u 1n 1n 1.1u 1.5u)
vc0 code0 0 pwl(0 0 3.5u 0 3.501u {vddd} 5u {vddd} 5.001u 0 6.5u 0 6.501u {vddd} 9.5u {vddd} 9.501u 0
+ 11u 0 11.001u {vddd} 12.5u {vddd} 12.501u 0 15.5u 0 15.501u {vddd})
vc1 code1 0 pwl(0 0 8u 0 8.001u {vddd} 9.5u {vddd} 9.501u 0 11u 0 11.001u {vddd} 12.5u {vddd} 12.501u 0
+ 14u 0 14.001u {vddd})
vc2 code2 0 pwl(0 0 9.5u 0 9.501u {vddd} 12.5u {vddd} 12.501u 0 14u 0 14.001u {vddd})
vc3 code3 0 pwl(0 0 5u 0 5.001u {vddd} 8u {vddd} 8.001u 0 11u 0 11.001u {vddd} 12.5u {vddd} 12.501u 0
+ 14u 0 14.001u {vddd})
vc4 code4 0 pwl(0 0 5u 0 5.001u {vddd} 8u {vddd} 8.001u 0 11u 0 11.001u {vddd} 12.5u {vddd} 12.501u 0
+ 14u 0 14.001u {vddd})
vc5 code5 0 pwl(0 0 8u 0 8.001u {vddd} 12.5u {vddd} 12.501u 0 14u 0 14.001u {vddd})
vc6 code6 0 pwl(0 0 8u 0 8.001u {vddd} 12.5u {vddd} 12.501u 0 14u 0 14.001u {vddd})
vc7 code7 0 pwl(0 0 12.5u 0 12.501u {vddd})

.control
set num_threads=1
save meter
tran 0.2n 17u 0 5n

* CHARGE ON EACH STROBE RISE
* The window opens 20 ns before the edge and closes 250 ns after it, once the input has settled.
compose codes values 0 1 24 25 99 100 127 128 254 255
let charge = codes * 0
let total = v(meter) * 100f
let k = 0
while k < length(codes)
  let rise = 3.2u + k * 1.5u
  let first = mean(time le (rise - 20n)) * length(time) - 1
  let last = mean(time le (rise + 250n)) * length(time) - 1
  let charge[k] = (total[last] - total[first]) * 1e15
  let k = k + 1
end

* FIGURES
let nominal = codes * 0.04
let err_1fc = 100 * abs(charge[3] - nominal[3]) / nominal[3]
let err_4fc = 100 * abs(charge[5] - nominal[5]) / nominal[5]
let steps = vector(5)
let pair = 0
while pair < 5
  let steps[pair] = abs(charge[2 * pair + 1] - charge[2 * pair])
  let pair = pair + 1
end
let step = vecmax(steps)
let full_scale = charge[9]
echo "charge by code (fC): $&charge"
let stop = time[length(time) - 1]
if stop > 16.99u
  echo "err_1fc_pct = $&err_1fc"
  echo "err_4fc_pct = $&err_4fc"
  echo "step_fc = $&step"
  echo "full_scale_fc = $&full_scale"
else
  echo "transient stopped early at $&stop s, no figures"
end
.endc

.end
