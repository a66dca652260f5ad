Ketfe injector charge per code into the preamplifier input
.param cdet=5p ileak=0
.param vinjref=0.184 ibinj=2u ibpre=5u ibamp=5u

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

* INJECTIONS
* Codes 28, 111 and 255 (1, 4 fC and full scale at 0.184 V) are set while
* STROBE is high, at 0.10, 1.60 and 3.10 us, and injected by the STROBE
* rises at 1.30, 2.80 and 4.30 us after 1.1 us low.
vtest test_en_src 0 {vddd}
vh0 hold0 0 pwl(0 0 1.6u 0 1.601u {vddd} 4.6u {vddd} 4.601u 0)
vh1 hold1 0 pwl(0 0 1.6u 0 1.601u {vddd} 4.6u {vddd} 4.601u 0)
vh2 hold2 0 pwl(0 0 0.1u 0 0.101u {vddd} 4.6u {vddd} 4.601u 0)
vh3 hold3 0 pwl(0 0 0.1u 0 0.101u {vddd} 4.6u {vddd} 4.601u 0)
vh4 hold4 0 pwl(0 0 0.1u 0 0.101u {vddd} 1.6u {vddd} 1.601u 0 3.1u 0 3.101u {vddd} 4.6u {vddd} 4.601u 0)
vh5 hold5 0 pwl(0 0 1.6u 0 1.601u {vddd} 4.6u {vddd} 4.601u 0)
vh6 hold6 0 pwl(0 0 1.6u 0 1.601u {vddd} 4.6u {vddd} 4.601u 0)
vh7 hold7 0 pwl(0 0 3.1u 0 3.101u {vddd} 4.6u {vddd} 4.601u 0)
vstrobe strobe_src 0 pwl(0 0 0.05u 0 0.051u {vddd} 0.2u {vddd} 0.201u 0
+ 1.3u 0 1.301u {vddd} 1.7u {vddd} 1.701u 0 2.8u 0 2.801u {vddd} 3.2u {vddd} 3.201u 0
+ 4.3u 0 4.301u {vddd} 4.65u {vddd} 4.651u 0)

* CODE SWEEP
* From 4.7 us, with STROBE low, the codes count from 0 to 255, one every
* 40 ns, so N takes the level of every code. Slots of 20 ns left the levels
* up to 0.1 LSB short of settled after the large carries.
* The code edges take 20 ps, so the buffers switch within the short steps
* that follow the first breakpoint of an edge. With 1 ns edges a second run of
* short steps followed the ramp, and the sweep took half again as many
* iterations. The buffers set the edges that reach the injector.
.param sweep=4.7u slot=40n edge=20p
vs0 code0 hold0 pulse(0 {vddd} {sweep + slot} {edge} {edge} {slot - edge} {2*slot} 128)
vs1 code1 hold1 pulse(0 {vddd} {sweep + 2*slot} {edge} {edge} {2*slot - edge} {4*slot} 64)
vs2 code2 hold2 pulse(0 {vddd} {sweep + 4*slot} {edge} {edge} {4*slot - edge} {8*slot} 32)
vs3 code3 hold3 pulse(0 {vddd} {sweep + 8*slot} {edge} {edge} {8*slot - edge} {16*slot} 16)
vs4 code4 hold4 pulse(0 {vddd} {sweep + 16*slot} {edge} {edge} {16*slot - edge} {32*slot} 8)
vs5 code5 hold5 pulse(0 {vddd} {sweep + 32*slot} {edge} {edge} {32*slot - edge} {64*slot} 4)
vs6 code6 hold6 pulse(0 {vddd} {sweep + 64*slot} {edge} {edge} {64*slot - edge} {128*slot} 2)
vs7 code7 hold7 pulse(0 {vddd} {sweep + 128*slot} {edge} {edge} {128*slot - edge} {256*slot} 1)

* MISMATCH PROBE
* Two equal devices that draw different currents mark a mismatch sample. The
* step row is judged on those samples alone, so only they run the sweep. The
* probe comes last, so the mismatch drawn for every device above is the same.
vprobe_gate probe_gate 0 0.6
vprobe_a probe_a 0 0.6
vprobe_b probe_b 0 0.6
xprobe_a probe_a probe_gate 0 0 sg13_lv_nmos w=1u l=1u
xprobe_b probe_b probe_gate 0 0 sg13_lv_nmos w=1u l=1u

.control
set num_threads=1
op
let probe_spread = abs(i(vprobe_a) / i(vprobe_b) - 1)
let sample = probe_spread gt 1e-6
set sample = "$&sample"
echo "mismatch probe spread $&probe_spread"

save meter v(xinj.n) v(vinjref_src)
if $sample
  tran 0.2n 14.96u 0 5n
else
  tran 0.2n 4.6u 0 5n
end
let stop = time[length(time) - 1]

* CHARGE ON EACH STROBE RISE
* The window opens 20 ns before the edge and closes 250 ns after it, once the input has settled.
compose codes values 28 111 255
let charge = codes * 0
let total = v(meter) * 100f
let k = 0
while k < length(codes)
  let rise = 1.3u + k * 1.5u
  let first = mean(time le (rise - 20n)) * length(time) - 1
  let last = mean(time le (rise + 250n)) * length(time) - 1
  let charge[k] = (total[last] - total[first]) * 1e15
  let k = k + 1
end
echo "charge at codes 28 111 255 (fC): $&charge"

* FIGURES
* Nominal charge a code is Cinj (50 fF) times VINJREF over 256.
let lsb = 50f * v(vinjref_src)[0] / 256 * 1e15
let nominal = codes * lsb
let err_1fc = 100 * abs(charge[0] - nominal[0]) / nominal[0]
let err_4fc = 100 * abs(charge[1] - nominal[1]) / nominal[1]
let full_scale = charge[2]
if stop > 4.58u
  echo "err_1fc_pct = $&err_1fc"
  echo "err_4fc_pct = $&err_4fc"
  echo "full_scale_fc = $&full_scale"
else
  echo "transient stopped early at $&stop s, no figures"
end

* LEVEL OF N AT EVERY CODE
* Read 2 ns before each slot ends, the first slot starting at 4.7 us.
if $sample
  let level = vector(256)
  let code = 0
  while code < 256
    let at = mean(time le (4.738u + code * 40n)) * length(time) - 1
    let level[code] = v(xinj.n)[at]
    let code = code + 1
  end

* STEPS
* A code's charge is Cinj times the drop of N when the switch closes. The
* full-scale injection calibrates that drop per volt of the open level, so
* every carry of the sweep becomes a step in charge.
  let per_volt = charge[2] / (level[255] - level[0])
  let code = 0
  while code < 256
    let code_charge = (level[code] - level[0]) * per_volt
    echo "code $&code charge $&code_charge fC"
    let code = code + 1
  end
  let step = 0
  let worst = 0
  let code = 1
  while code < 256
    let size = abs(level[code] - level[code - 1]) * per_volt
    if size > step
      let step = size
      let worst = code
    end
    let code = code + 1
  end
  echo "largest step into code $&worst"
  if stop > 14.94u
    echo "step_fc = $&step"
  else
    echo "transient stopped early at $&stop s, no step"
  end
end
.endc

.end
