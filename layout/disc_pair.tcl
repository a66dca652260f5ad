# Discriminator input pair, common-centroid
source [file join [file dirname [info script]] common.tcl]

load disc_pair -silent

# TAIL AND MIRROR
# Diffusions run T M3 V M3 T M3 V M4 I M4 V M3 T M3 V M3 T with a dummy at
# each end, so the tail and its mirror share one centroid.
set tail [mos tail sg13_lv_nmos 0 0 1 2 10]
sdwire $tail {0 1 3 7 9 10} -0.3
sdwire $tail {2 4 6 8} 0.3
sdwire $tail {5} -1.2
hwire m3 -1.2 [expr {[sdx $tail 5] - 0.2}] [expr {[sdx $tail 5] + 0.2}]
gatewire $tail {1 2 3 4 5 6 7 8} 1.3
gatewire $tail {0 9} 1.9
via3 [sdx $tail 5] -1.2
vwire m4 [sdx $tail 5] -1.2 1.3
via3 [sdx $tail 5] 1.3

# INPUT PAIR
# M1 and M2 in two-finger units as A B B A, dummies at both ends
set pair [mos pair sg13_lv_nmos 0 4 2 0.5 10]
sdwire $pair {0 1 3 5 7 9 10} 3.3
sdwire $pair {2 8} 4.0
sdwire $pair {4 6} 4.7
gatewire $pair {1 2 7 8} 5.8
gatewire $pair {3 4 5 6} 6.4
gatewire $pair {0 9} 7.0

# Every dummy has its gate, source and drain on the tail node, so it stays off
foreach x {-3 3} {
    foreach y {-0.3 1.9 3.3 7.0} {
        via3 $x $y
    }
    vwire m4 $x -0.3 7.0
}

# GROUND
hwire m3 0.3 -13.6 [sdx $tail 2]
tapring -13.6 -2.0 13.6 7.8
stack13 -13.6 0.3

# PORTS
pin IN m3 [expr {[gx $pair 1] - 0.15}] 5.65 [expr {[gx $pair 1] + 0.15}] 5.95
pin VTH m3 [expr {[gx $pair 3] - 0.15}] 6.25 [expr {[gx $pair 3] + 0.15}] 6.55
pin OUTN m3 [expr {[sdx $pair 2] - 0.15}] 3.85 [expr {[sdx $pair 2] + 0.15}] 4.15
pin OUTP m3 [expr {[sdx $pair 4] - 0.15}] 4.55 [expr {[sdx $pair 4] + 0.15}] 4.85
pin IBDISC m3 [expr {[gx $tail 1] - 0.15}] 1.15 [expr {[gx $tail 1] + 0.15}] 1.45
pin VSSA m3 -12.9 0.15 -12.6 0.45

finish disc_pair $env(GDS)
quit -noprompt
