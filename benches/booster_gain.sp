Ketfe booster: closed-loop gain in band
.param rpre=2.2k

* SUPPLY AND BIAS
vdda VDDA 0 {vdd}
iamp VDDA IBAMP 5u

* SOURCE, the preamplifier's output at rest
* Its level is the input device's Vgs at 180 uA, taken from a replica of M1;
* rpre is the follower's output resistance.
irep VDDA VREP 180u
xrep VREP VREP 0 0 sg13_lv_nmos w=200u l=0.4u ng=20 m=1
erep SRC0 0 VREP 0 1
vsrc SRC SRC0 dc 0 ac 1
rsrc SRC IN {rpre}

xdut IN OUT IBAMP NBIAS VDDA 0 booster

* LOAD, the shaper's DC block and its bias resistor to the baseline
xcdc A OUT cap_cmim w=30u l=30u m=1
xrb A VBL 0 rhigh w=0.5u l=270u m=1 b=0
vbl VBL 0 0.6
cma A 0 0.2p

.control
set num_threads=1
save v(in) v(out)
op
print v(out)
ac lin 1 1meg 1meg
let gain = real(mag(v(out)/v(in)))
echo "gain = $&gain"
.endc
.end
