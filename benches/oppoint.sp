* Front-end operating point: least saturation margin over every transistor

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
xidle inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 strobe test_en 0 bench_idle
xsensor in 0 bench_sensor
xload hit_load hit vddd 0 sg13g2_buf_1

* The threshold sits well above the pulse range, so the discriminator rests.
vvth vth 0 0.95

.control
set num_threads=1
op

* The kit device is a subcircuit, so vsat (vds minus vdsat) is read from its inner PSP instance.
set nmos = ( xdut.xpre.xm1 xdut.xpre.xm2 xdut.xpre.xm5 xdut.xpre.xm6 xdut.xpre.xmb1 xdut.xpre.xmb2 xdut.xpre.xmb4 xdut.xpre.xmb7 xdut.xboo.xmi xdut.xboo.xmc xdut.xboo.xmk xdut.xboo.xmd xdut.xboo.xmn1 xdut.xboo.xmn2 xdut.xboo.xmnv xdut.xsha.xma xdut.xsha.xmr1 xdut.xsha.xmt1a xdut.xsha.xmt1b xdut.xsha.xmf xdut.xsha.xmr2 xdut.xsha.xmt2a xdut.xsha.xmt2b xdut.xsha.xmt3 )
set pmos = ( xdut.xpre.xm3 xdut.xpre.xm4 xdut.xpre.xmb3 xdut.xpre.xmb5 xdut.xpre.xmb6 xdut.xboo.xmpc xdut.xboo.xmps xdut.xboo.xmpd xdut.xboo.xmpv xdut.xboo.xmpb xdut.xsha.xmpl xdut.xsha.xmpr xdut.xsha.xmo )
let least = 10
set worst = none
let count = 0
foreach device $nmos
  let margin = @n.{$device}.nsg13_lv_nmos[vsat]
  let count = count + 1
  if margin < least
    let least = margin
    set worst = $device
  end
end
foreach device $pmos
  let margin = @n.{$device}.nsg13_lv_pmos[vsat]
  let count = count + 1
  if margin < least
    let least = margin
    set worst = $device
  end
end
if count = 37
  let margin_mv = least*1e3
  echo "margin_min_mv = $&margin_mv"
  echo "* least margin in $worst"
end
.endc
.end
