* Front-end operating point: least saturation margin over every transistor

.param cdet=5p ileak=0

* SUPPLY AND BIAS
vdda VDDA 0 {vdd}
ibpre VDDA IBPRE 5u
ibamp VDDA IBAMP 5u

* SENSOR
cdet IN 0 {cdet}
ileak IN 0 {ileak}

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
op

* The kit device is a subcircuit, so vsat (vds minus vdsat) is read from its inner PSP instance.
set nmos = ( xpre.xm1 xpre.xm2 xpre.xm5 xpre.xm6 xpre.xmb1 xpre.xmb2 xpre.xmb4 xpre.xmb7 xboo.xmi xboo.xmc xboo.xmk xboo.xmd xboo.xmn1 xboo.xmn2 xboo.xmnv xsha.xma xsha.xmr1 xsha.xmt1a xsha.xmt1b xsha.xmf xsha.xmr2 xsha.xmt2a xsha.xmt2b xsha.xmt3 )
set pmos = ( xpre.xm3 xpre.xm4 xpre.xmb3 xpre.xmb5 xpre.xmb6 xboo.xmpc xboo.xmps xboo.xmpd xboo.xmpv xboo.xmpb xsha.xmpl xsha.xmpr xsha.xmo )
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
