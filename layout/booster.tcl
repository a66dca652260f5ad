# Booster: cascoded common-source stage with R1, R2 and C2, and its bias
source [file join [file dirname [info script]] common.tcl]

load booster -silent

# CHANNEL TRACKS
# F and OUT have a grounded line on each side, to keep their coupling to each
# other (which adds to C2) and to the bias filter node PBF small.
track VSSA -1.8
track NBIAS 12.5
track IBAMP 13.1
track PB 13.7
track VCP 14.3
track VCB 14.9
track VSSA#1 15.5
track F 16.1
track VSSA#2 16.7
track OUT 17.3
track VSSA#3 17.9
track PBF 18.5
track IN 19.1
set yp 21.8     ;# bottom of the PMOS diffusions
track VDDA [expr {$yp + 11.5}]

# NMOS ROW
# Diffusions end at y = 10 with the gates contacted above, towards the channel
set mi [mos mi sg13_lv_nmos 1.71 5.0 10 0.4 4]
gatewire $mi {0 1 2 3} 10.9
sdwire $mi {0 2 4} 1.0
sdwire $mi {1 3} 8.5
drop F [gx $mi 0] 10.9
drop VSSA [sdx $mi 2] 1.0

set mc [mos mc sg13_lv_nmos 5.83 7.5 5 0.3 2]
gatewire $mc {0 1} 10.9
hwire m3 10.9 4.7 [gx $mc 0]
sdwire $mc {0 2} 8.5
hwire m3 8.5 [sdx $mi 3] [sdx $mc 0]
sdwire $mc {1} 6.0
drop VCB 4.7 10.9
drop OUT [sdx $mc 1] 6.0

set mk [mos mk sg13_lv_nmos 11.03 9.6 0.8 2 2]
gatewire $mk {0 1} 10.9
sdwire $mk {1} 8.0
sdwire $mk {0 2} 7.0
drop NBIAS [gx $mk 0] 10.9
drop F [sdx $mk 1] 8.0
drop VSSA [sdx $mk 2] 7.0

set md [mos md sg13_lv_nmos 20.41 9.5 1 2 4]
gatewire $md {0 1 2 3} 10.9
sdwire $md {1 3} 9.8
sdwire $md {0 2 4} 9.2
drop NBIAS [gx $md 0] 10.9
drop IBAMP [sdx $md 1] 9.8
drop VSSA [sdx $md 2] 9.2

set mn1 [mos mn1 sg13_lv_nmos 31.91 9.5 1 2 4]
gatewire $mn1 {0 1 2 3} 10.9
sdwire $mn1 {1 3} 9.8
sdwire $mn1 {0 2 4} 9.2
drop NBIAS [gx $mn1 0] 10.9
drop PB [sdx $mn1 1] 9.8
drop VSSA [sdx $mn1 2] 9.2

set mn2 [mos mn2 sg13_lv_nmos 41.03 9.5 1 2 2]
gatewire $mn2 {0 1} 10.9
sdwire $mn2 {1} 9.8
sdwire $mn2 {0 2} 9.2
drop NBIAS [gx $mn2 0] 10.9
drop VCP [sdx $mn2 1] 9.8
drop VSSA [sdx $mn2 2] 9.2

gate_diode mnv 46.34 VCB

# A 10/1 PMOS from VDDA, gate on PB, its drain strapped above the source
proc bias_pmos {inst cx drain} {
    global yp
    set dev [mos $inst sg13_lv_pmos $cx [expr {$yp + 5}] 10 1 1 bottom]
    gatewire $dev {0} [expr {$yp - 0.9}]
    sdwire $dev {0} [expr {$yp + 9}]
    sdwire $dev {1} [expr {$yp + 7}]
    drop PB [gx $dev 0] [expr {$yp - 0.9}]
    drop VDDA [sdx $dev 0] [expr {$yp + 9}]
    drop $drain [sdx $dev 1] [expr {$yp + 7}]
}

# PMOS ROW
# Diffusions start at y = 20 with the gates contacted below, towards the channel
set mps [mos mps sg13_lv_pmos 4.98 [expr {$yp + 5}] 10 1 7 bottom]
gatewire $mps {0 1 2 3 4 5 6} [expr {$yp - 0.9}]
sdwire $mps {0 2 4 6} [expr {$yp + 9}]
drop PBF [gx $mps 0] [expr {$yp - 0.9}]
drop VDDA [sdx $mps 2] [expr {$yp + 9}]

set mpc [mos mpc sg13_lv_pmos 15.17 [expr {$yp + 2.5}] 5 0.5 8 bottom]
gatewire $mpc {0 1 2 3 4 5 6 7} [expr {$yp - 0.9}]
sdwire $mpc {1 3 5 7} [expr {$yp + 3.5}]
drop VCP [gx $mpc 0] [expr {$yp - 0.9}]
drop OUT [sdx $mpc 3] [expr {$yp + 3.5}]

# SP joins the source of the cascode to the drain of MPS
set sp {}
foreach k {1 3 5 7} {lappend sp [sdx $mps $k]}
foreach k {0 2 4 6 8} {lappend sp [sdx $mpc $k]}
foreach x $sp {via2 $x [expr {$yp + 1.5}]}
hwire m3 [expr {$yp + 1.5}] [lindex $sp 0] [lindex $sp end]

bias_pmos mpd 21.34 PB

bias_pmos mpb 24.54 VCB

set mpv [mos mpv sg13_lv_pmos 29.34 [expr {$yp + 0.9}] 1.8 4 1 bottom]
gatewire $mpv {0} [expr {$yp - 0.9}]
sdwire $mpv {1} [expr {$yp + 0.4}]
sdwire $mpv {0} [expr {$yp + 1.4}]
drop VCP [gx $mpv 0] [expr {$yp - 0.9}]
drop VCP [sdx $mpv 1] [expr {$yp + 0.4}]
drop VDDA [sdx $mpv 0] [expr {$yp + 1.4}]

# N-well and its tap ring, tied to VDDA
rect nwell -1.4 [expr {$yp - 1.9}] 33.1 [expr {$yp + 11.1}]
tapring -0.9 [expr {$yp - 1.4}] 32.6 [expr {$yp + 10.6}] n
stack13 0.0 [expr {$yp + 10.6}]
drop VDDA 0.4 [expr {$yp + 10.6}]

# RESISTORS
# Series segments with their ends at the top, next to the channel
lassign [resbank r1 rppd 50.0 11.0 0.5 19.5 2] a b
headvia $a 11.0
headvia $b 11.0
drop IN $a 11.56
drop F $b 11.56

lassign [resbank r2 rppd 53.0 11.0 0.5 31.1 10] a b
headvia $a 11.0
headvia $b 11.0
drop OUT $a 11.56
drop F $b 11.56

lassign [resbank rn rhigh 64.5 11.0 0.5 25 8] a b
headvia $a 11.0
headvia $b 11.0
drop IBAMP $a 11.56
drop NBIAS $b 11.56

lassign [resbank rfpb rhigh 74.0 11.0 0.5 25 8] a b
headvia $a 11.0
headvia $b 11.0
drop PB $a 11.56
drop PBF $b 11.56

# CAPACITORS
# Top plate first: CFNB on NBIAS and CFPB on PBF beside the PMOS row, C2 on F
# next to R2
lassign [mim cfnb 51.0 38.0 25 25] xt yt xb yb
drop NBIAS $xt $yt m4
drop VSSA $xb $yb m4

lassign [mim cfpb 82.0 38.0 25 25] xt yt xb yb
drop PBF $xt $yt m4
drop VDDA $xb $yb m4

lassign [mim c2 90.0 5.0 6.4 6.4] xt yt xb yb
drop F $xt $yt m4
drop OUT $xb $yb m4

# SUBSTRATE RING, tied to VSSA
tapring -0.9 -22.5 97.5 11.6
stack13 -0.9 -1.8
hwire m3 -1.8 -0.5 2.0

shield VSSA#1 -0.3 94.0
shield VSSA#2 -0.3 94.0
shield VSSA#3 -0.3 94.0
tracks

# PORTS
pin IN m3 50.0 18.95 50.5 19.25
pin OUT m3 53.0 17.15 53.5 17.45
pin IBAMP m3 64.5 12.95 65.0 13.25
pin NBIAS m3 71.4 12.35 71.9 12.65
pin VDDA m3 10.0 [expr {$yp + 11.35}] 10.5 [expr {$yp + 11.65}]
pin VSSA m3 30.0 -1.95 30.5 -1.65

finish booster $env(GDS)
quit -noprompt
