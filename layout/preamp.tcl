# Preamplifier: M1 with cascode and degenerated loads, follower in its own p-well, Rf and Cf
source [file join [file dirname [info script]] common.tcl]

load preamp -silent

# CHANNEL TRACKS
# IN is the gate line of M1 itself, with a grounded line above it. Its
# coupling to X and OUT would add to Cf.
track VSSA -1.8
track IN 10.9
track VSSA#1 12.5
track IBPRE 13.1
track PB 13.7
track PE 14.3
track VC 14.9
track VCF 15.5
track PBF 16.1
track PEF 16.7
track D1 17.3
track X 17.9
track OUT 18.5

set yp 21.0     ;# bottom of the PMOS diffusions
track VDDA 30.8
track SE 31.4
track SB5 32.0
track SL 32.6
track SB3 33.2
track SB6 33.8
set yr 35.0     ;# bottom of the load resistors

# FEEDBACK NETWORK
# Rf and Cf sit left of M1, so that IN stays a short line
lassign [resbank rf rhigh -13.0 11.0 1 18.25 4] a b
headvia $a 11.0
headvia $b 11.0
drop OUT $a 11.56
drop IN $b 11.56

lassign [mim cf -4.5 4.0 4.5 4.5] xt yt xb yb
drop OUT $xt $yt m4
drop IN $xb $yb m4

# INPUT DEVICE
# Twenty fingers in a ring of their own, sources on VSSA
set m1 [mos m1 sg13_lv_nmos 7.95 5.0 10 0.4 20]
set gates {}
for {set i 0} {$i < 20} {incr i} {lappend gates $i}
gatewire $m1 $gates 10.9
hwire m3 10.9 -8.06 [gx $m1 0]
set even {}
set odd {}
for {set k 0} {$k <= 20} {incr k 2} {lappend even $k}
for {set k 1} {$k < 20} {incr k 2} {lappend odd $k}
sdwire $m1 $even 1.0
sdwire $m1 $odd 8.5
drop VSSA [sdx $m1 10] 1.0
tapring -0.9 -0.9 16.8 11.0
stack13 3.0 -0.9
drop VSSA 3.4 -0.9

# CASCODE
set m2 [mos m2 sg13_lv_nmos 19.51 7.5 5 0.3 4]
gatewire $m2 {0 1 2 3} 10.9
sdwire $m2 {0 2 4} 8.5
sdwire $m2 {1 3} 6.0
hwire m3 8.5 [sdx $m1 19] [sdx $m2 0]
drop D1 17.4 8.5
drop X [sdx $m2 1] 6.0
drop VCF [gx $m2 3] 10.9

# IBPRE MIRRORS
# The follower sink M6 is split around its diode MB1 and the other branches
set m6a [mos m6a sg13_lv_nmos 24.53 8.0 4 1 2]
set mb1 [mos mb1 sg13_lv_nmos 28.40 8.0 4 1 1]
set mb2 [mos mb2 sg13_lv_nmos 31.58 8.0 4 1 1]
set mb4 [mos mb4 sg13_lv_nmos 34.76 8.0 4 1 1]
set m6b [mos m6b sg13_lv_nmos 38.63 8.0 4 1 2]
gatewire $m6a {0 1} 10.9
gatewire $mb1 {0} 10.9
gatewire $mb2 {0} 10.9
gatewire $mb4 {0} 10.9
gatewire $m6b {0 1} 10.9
hwire m3 10.9 [gx $m6a 0] [gx $m6b 1]
sdwire $m6a {0 2} 7.0
sdwire $mb1 {0} 7.0
sdwire $mb2 {0} 7.0
sdwire $mb4 {0} 7.0
sdwire $m6b {0 2} 7.0
hwire m3 7.0 [sdx $m6a 0] [sdx $m6b 2]
sdwire $m6a {1} 9.0
sdwire $mb1 {1} 9.0
sdwire $mb2 {1} 9.0
sdwire $mb4 {1} 9.0
sdwire $m6b {1} 9.0
drop VSSA [sdx $m6a 0] 7.0
drop OUT [sdx $m6a 1] 9.0
drop IBPRE [gx $mb1 0] 10.9
drop IBPRE [sdx $mb1 1] 9.0
drop PB [sdx $mb2 1] 9.0
drop PE [sdx $mb4 1] 9.0
drop OUT [sdx $m6b 1] 9.0

# CASCODE GATE DIODE
gate_diode mb7 42.5 VC

# FOLLOWER
# Isolated p-well over the buried n-layer, its tap ring tied to OUT and its
# n-well ring to VDDA
set m5 [mos m5 sg13_lv_nmos 62.0 5.0 10 2 1]
gatewire $m5 {0} 10.9
sdwire $m5 {0} 2.0
sdwire $m5 {1} 8.0
drop X [gx $m5 0] 10.9
drop VDDA [sdx $m5 0] 2.0
drop OUT [sdx $m5 1] 8.0
tapring 59.3 -0.7 64.7 11.0
stack13 64.7 8.0
hwire m3 8.0 [sdx $m5 1] 65.1
# The buried layer must reach 1.24 beyond the well's diffusion, and the n-well
# ring must overlap it by 0.62
box values 57.52um -2.48um 66.48um 12.78um
sg13g2::deep_nwell_draw
foreach {x1 y1 x2 y2} {57.52 -2.48 58.22 12.78  65.78 -2.48 66.48 12.78  57.52 -2.48 66.48 -1.78  57.52 12.08 66.48 12.78} {
    rect nwell $x1 $y1 $x2 $y2
}
stack13 66.51 3.0
drop VDDA 66.91 3.0

# PMOS ROW
# Diffusions start at yp with the gates contacted below. M4 is split around
# its diode MB5, and M3 around MB3 and MB6.
set m4a [mos m4a sg13_lv_pmos 9.81 [expr {$yp + 1}] 2 1 14 bottom]
set mb5 [mos mb5 sg13_lv_pmos 21.96 [expr {$yp + 1}] 2 1 1 bottom]
set m4b [mos m4b sg13_lv_pmos 34.11 [expr {$yp + 1}] 2 1 14 bottom]
set g14 {}
set s14 {}
set d14 {}
for {set i 0} {$i < 14} {incr i} {lappend g14 $i}
for {set k 0} {$k <= 14} {incr k 2} {lappend s14 $k}
for {set k 1} {$k < 14} {incr k 2} {lappend d14 $k}
foreach dev [list $m4a $m4b] {
    gatewire $dev $g14 [expr {$yp - 0.9}]
    sdwire $dev $d14 [expr {$yp + 0.5}]
    sdwire $dev $s14 [expr {$yp + 1.5}]
    drop PEF [gx $dev 0] [expr {$yp - 0.9}]
    drop D1 [sdx $dev 1] [expr {$yp + 0.5}]
    drop SE [sdx $dev 2] [expr {$yp + 1.5}]
}
gatewire $mb5 {0} [expr {$yp - 0.9}]
sdwire $mb5 {1} [expr {$yp + 0.5}]
sdwire $mb5 {0} [expr {$yp + 1.5}]
drop PE [gx $mb5 0] [expr {$yp - 0.9}]
drop PE [sdx $mb5 1] [expr {$yp + 0.5}]
drop SB5 [sdx $mb5 0] [expr {$yp + 1.5}]

set m3a [mos m3a sg13_lv_pmos 46.53 [expr {$yp + 4}] 8 0.5 2 bottom]
set mb3 [mos mb3 sg13_lv_pmos 49.65 [expr {$yp + 4}] 8 0.5 1 bottom]
set mb6 [mos mb6 sg13_lv_pmos 52.33 [expr {$yp + 4}] 8 0.5 1 bottom]
set m3b [mos m3b sg13_lv_pmos 55.45 [expr {$yp + 4}] 8 0.5 2 bottom]
foreach dev [list $m3a $m3b] {
    gatewire $dev {0 1} [expr {$yp - 0.9}]
    sdwire $dev {1} [expr {$yp + 1}]
    sdwire $dev {0 2} [expr {$yp + 7}]
    drop X [sdx $dev 1] [expr {$yp + 1}]
    drop SL [sdx $dev 2] [expr {$yp + 7}]
}
hwire m3 [expr {$yp - 0.9}] 45.0 [gx $m3a 0]
hwire m3 [expr {$yp - 0.9}] [gx $m3b 1] 57.2
drop PBF 45.0 [expr {$yp - 0.9}]
drop PBF 57.2 [expr {$yp - 0.9}]
gatewire $mb3 {0} [expr {$yp - 0.9}]
gatewire $mb6 {0} [expr {$yp - 0.9}]
hwire m3 [expr {$yp - 0.9}] [gx $mb3 0] [gx $mb6 0]
sdwire $mb3 {1} [expr {$yp + 1}]
sdwire $mb3 {0} [expr {$yp + 7}]
sdwire $mb6 {1} [expr {$yp + 1}]
sdwire $mb6 {0} [expr {$yp + 7}]
drop PB 51.0 [expr {$yp - 0.9}]
drop PB [sdx $mb3 1] [expr {$yp + 1}]
drop SB3 [sdx $mb3 0] [expr {$yp + 7}]
drop VC [sdx $mb6 1] [expr {$yp + 1}]
drop SB6 [sdx $mb6 0] [expr {$yp + 7}]

rect nwell -1.4 [expr {$yp - 1.9}] 58.0 [expr {$yp + 9.1}]
tapring -0.9 [expr {$yp - 1.4}] 57.5 [expr {$yp + 8.6}] n
stack13 0.0 [expr {$yp + 8.6}]
drop VDDA 0.4 [expr {$yp + 8.6}]

# LOAD RESISTORS
# Above the PMOS row, with both ends at the bottom
foreach {name x0 l nseg net} {
    r4 0.0 3.6 2 SE
    r3 4.5 7.0 2 SL
    rb3 9.0 27.5 4 SB3
    rb6 16.0 27.5 4 SB6
    rb5 23.0 25.0 8 SB5
} {
    lassign [resbank $name rppd $x0 [expr {$yr + $l + 0.86}] 1 $l $nseg bottom] a b
    footvia $a $yr
    footvia $b $yr
    drop VDDA $a [expr {$yr - 0.56}]
    drop $net $b [expr {$yr - 0.56}]
}

# BIAS FILTERS
# The gate filters of M4, M3 and the cascode, 0.5 MOhm and 0.94 pF each
foreach {name x0 from to} {
    rfpe 70.0 PE PEF
    rfpb 78.5 PB PBF
    rfvc 87.0 VC VCF
} {
    lassign [resbank $name rhigh $x0 11.0 0.5 25 8] a b
    headvia $a 11.0
    headvia $b 11.0
    drop $from $a 11.56
    drop $to $b 11.56
}

lassign [mim cfvc 112.0 -1.8 25 25] xt yt xb yb
drop VCF $xt $yt m4
drop VSSA $xb $yb m4

# The load gate filters sit above the top tracks, beside the load resistors
lassign [mim cfpe 76.0 47.0 25 25] xt yt xb yb
drop PEF $xt $yt m4
drop VDDA $xb $yb m4
lassign [mim cfpb 107.0 47.0 25 25] xt yt xb yb
drop PBF $xt $yt m4
drop VDDA $xb $yb m4

# SUBSTRATE RING, tied to VSSA
tapring -14.0 -16.0 128.5 14.2
stack13 -14.0 -1.8

shield VSSA#1 -13.5 60.0
tracks

# PORTS
pin IN m3 -7.0 10.75 -6.5 11.05
pin OUT m3 10.0 18.35 10.5 18.65
pin IBPRE m3 28.0 12.95 28.5 13.25
pin VDDA m3 10.0 30.65 10.5 30.95
pin VSSA m3 30.0 -1.95 30.5 -1.65

finish preamp $env(GDS)
quit -noprompt
