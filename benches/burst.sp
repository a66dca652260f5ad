* Ketfe burst: injected charge counted by the sequencer through d_cosim

.include $ROOT/benches/fixture.spice
.include $ROOT/spice/disc.spice
.include $ROOT/spice/ketfe.spice
.param cdet=5p ileak=100n

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* CHANNEL
xdut in hit vth vinjref inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 strobe test_en
+ trim0 trim1 trim2 trim3 trim4 range0 range1 ibpre ibamp ibdisc ibtrim ibinj vdda 0 vddd 0 ketfe
xbias ibpre ibamp ibdisc ibtrim ibinj vinjref vdda 0 bench_bias
xstatic trim0 trim1 trim2 trim3 trim4 vddd 0 bench_static
xrange range0 range1 vddd 0 bench_range
xsensor in 0 bench_sensor

* THRESHOLD FROM THE INJECTOR
* The sequencer harness first runs a calibration burst at code 28 (1.0 fC
* nominal) and the threshold follower holds its peak, so the judged codes meet
* the calibration code through the same Cinj and VINJREF at every corner.
* Timing at 40 MHz, strobe_period 56 and strobe_low 44 (clock edge 1 is the
* first after the reset release at 1.0 us): STROBE falls at edge 3 and the
* calibration injections are its rising edges at edges 47 and 104 (2.16 and
* 3.59 us); STROBE falls again for the first scanned code at edge 122
* (4.04 us), its first injection is at edge 166 (5.14 us). The follower stops
* at 3.8 us, 210 ns after the last calibration injection.
xvth xdut.sha vth 0 bench_threshold thold=3.8u

* STEP PACING
* The held peak depends on the time step across the calibration pulse (at tt
* 0.5 mV lower at 0.5 ns than at 1 ns). The step is held near 1 ns for 71 ns
* from just before each calibration injection, and the rest of the run steps
* at up to 50 ns.
xpace0 bench_pacer freq=28Meg start=2.16u cycles=2
xpace1 bench_pacer freq=28Meg start=3.585u cycles=2

* OUTPUT EDGES
* d_cosim runs Icarus only once a step is accepted. An output more than 1 ns
* (its delay) before the end of that step forces a step back, and a failed
* retry leaves Icarus ahead of the analog time (time reversal error). A
* breakpoint 0.5 ns after every clock edge where the harness changes an output
* keeps those steps short. Each code takes 2975 ns from its start edge, with
* edges at 0, 25, 1125, 1450, 2550 and 2900 ns, and done rises at 24787.5 ns.
vedge edge 0 pwl(0 1 13n 0 1038n 1 1063n 0 2163n 1 2488n 0 3588n 1 3938n 0
+ 4013n 1 4038n 0 5138n 1 5463n 0 6563n 1 6913n 0 6988n 1 7013n 0 8113n 1
+ 8438n 0 9538n 1 9888n 0 9963n 1 9988n 0 11088n 1 11413n 0 12513n 1 12863n 0
+ 12938n 1 12963n 0 14063n 1 14388n 0 15488n 1 15838n 0 15913n 1 15938n 0
+ 17038n 1 17363n 0 18463n 1 18813n 0 18888n 1 18913n 0 20013n 1 20338n 0
+ 21438n 1 21788n 0 21863n 1 21888n 0 22988n 1 23313n 0 24413n 1 24763n 0
+ 24788n 1)

* SEQUENCER
aclock 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[40Meg 40Meg]
vreset reset_a 0 pwl(0 0 1u 0 1.001u {vddd})
areset [reset_a hit_a] [rst_n hit_d] to_logic
.model to_logic adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
adut [hit_d rst_n clk] [done test_en_d strobe_d c7 c6 c5 c4 c3 c2 c1 c0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ketfe_seq_cosim.vvp"]
aout [test_en_d strobe_d c7 c6 c5 c4 c3 c2 c1 c0] [test_en_l strobe_l code7 code6 code5 code4 code3 code2 code1 code0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=0.3n t_fall=0.3n

* LOGIC DRIVERS
xbt test_en test_en_l vddd 0 sg13g2_buf_1
xbs strobe strobe_l vddd 0 sg13g2_buf_1
xb0 inj0 code0 vddd 0 sg13g2_buf_1
xb1 inj1 code1 vddd 0 sg13g2_buf_1
xb2 inj2 code2 vddd 0 sg13g2_buf_1
xb3 inj3 code3 vddd 0 sg13g2_buf_1
xb4 inj4 code4 vddd 0 sg13g2_buf_1
xb5 inj5 code5 vddd 0 sg13g2_buf_1
xb6 inj6 code6 vddd 0 sg13g2_buf_1
xb7 inj7 code7 vddd 0 sg13g2_buf_1
xbh hit_a hit vddd 0 sg13g2_buf_1

.control
set num_threads=1
save v(xdut.sha) v(vth) v(hit) v(strobe)

tran 0.2n 25u 0 50n
meas tran pedestal find v(xdut.sha) at=2.1u
meas tran threshold find v(vth) at=3.9u
let amp_1fc_mv = (threshold - pedestal) * 1000
echo "threshold_mv = $&amp_1fc_mv"
.endc
.end
