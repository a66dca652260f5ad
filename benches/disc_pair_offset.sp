Ketfe disc_pair: input offset with the discriminator's loads
.param vcm=0.68

* SUPPLY AND BIAS
vdda VDDA 0 {vdd}
ibdisc VDDA IBDISC 4u

* INPUTS, shaper output and global DAC line
vth VTHS 0 {vcm}
rth VTHS VTH 10k
cth VTH 0 2p
vin INS 0 {vcm}
rsrc INS IN 5k
cin IN 0 5f

xdut IN VTH OUTN OUTP IBDISC 0 disc_pair

* LOADS, the load resistors of disc_stage at their nominal value
* Ideal, so that the row holds the pair's own mismatch.
rln VDDA OUTN 9.6k
rlp VDDA OUTP 9.6k

.control
set num_threads=1
save v(in) v(vth) v(outn) v(outp)
dc vin 0.58 0.78 0.1m
meas dc vbal find v(in) when v(outn)=v(outp)
let off = (vbal - v(vth)[0])*1000
echo "offset_mv = $&off"
.endc
.end
