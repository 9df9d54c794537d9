# qpll_qdiv layout

# Set the pitches and row positions (um)
set pitch 1.82
set half [expr {$pitch / 2}]
set ytail {2.1 5.3 8.5 11.7}
set ytrunk_jog 14.3
set yck 16.0
set yth 21.8
set yres 30.2
set ychannel {3.6 4.4 5.2 6.0}
set xring 17.05
set yring_bot 0.25
set yring_top 33.2
set xbig 7.3
set xend 14.6

# The tail trunks sit on a source strip of a tail cell, clear of the drain straps
set xtail_trunk 8.18

# Paint boxes and cuts in microns

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc cut {n x y} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc place {cell x y} {
    box position [um $x] [um $y]
    getcell $cell child 0 0
}

# Collect the taps of each Metal3 bus, and paint the bus over them at the end

set buses [dict create]

proc bus {name y} {
    global buses
    dict set buses $name [list $y {}]
}

proc hook {name x {n 2}} {
    global buses
    lassign [dict get $buses $name] y xs
    lappend xs $x
    dict set buses $name [list $y $xs]
    cut $n $x $y
}

proc busy {name} {
    global buses
    return [lindex [dict get $buses $name] 0]
}

proc draw_buses {} {
    global buses
    dict for {name entry} $buses {
        lassign $entry y xs
        if {[llength $xs] == 0} {continue}
        set xs [lsort -real $xs]
        rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] \
            [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
    }
}

# Run a Metal4 trunk with a Via3 onto each bus it names

proc trunk {x names {ylo {}} {yhi {}}} {
    set ys {}
    foreach name $names {
        hook $name $x 3
        lappend ys [busy $name]
    }
    if {$ylo ne {}} {lappend ys $ylo}
    if {$yhi ne {}} {lappend ys $yhi}
    set ys [lsort -real $ys]
    rect m4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] \
        [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# Bring a gate pad out to a bar beyond the pad row on a Metal2 stub. Fill the pad out to its
# full width first, or the stub leaves a notch against the generator's pad corners (M2.b).

proc stub {name x ypad} {
    set y [busy $name]
    set out [expr {$y > $ypad ? 1 : -1}]
    set lo [expr {$out > 0 ? $ypad - 0.14 : $ypad - 0.15}]
    rect m2 [expr {$x - 0.51}] $lo [expr {$x + 0.51}] [expr {$lo + 0.29}]
    set lo [expr {$out > 0 ? $ypad : $y - 0.15}]
    set hi [expr {$out > 0 ? $y + 0.15 : $ypad}]
    rect m2 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
    hook $name $x
}

# Strap a Metal1 source or drain strip up to its bus

proc strap {name x} {
    set y [busy $name]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    cut 1 $x $y
    hook $name $x
}

# Tie a bus to the guard ring

proc ring_tie {name side} {
    global xring
    set x [expr {$side * $xring}]
    set y [busy $name]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut 1 $x $y
    hook $name $x
}

# Short a dummy's drain, source and gate in Metal1

proc jumper {x y xhalf ylo yhi} {
    rect m1 [expr {$x - $xhalf}] [expr {$y + $ylo}] [expr {$x + $xhalf}] [expr {$y + $yhi}]
}

# Widen the gate pads of a one-finger tail cell to the Metal2 minimum area

proc unit_pads {x y} {
    rect m2 [expr {$x - 0.3}] [expr {$y + 1.075}] [expr {$x + 0.3}] [expr {$y + 1.365}]
    rect m2 [expr {$x - 0.3}] [expr {$y - 1.365}] [expr {$x + 0.3}] [expr {$y - 1.075}]
}

# Label a port

proc pin {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# Generate the device cells

load qpll_qdiv
set clock [magic::gencell_makecell sg13g2::sg13_lv_nmos w 4 l 0.18 nf 2 conn_gates 1 m 1 guard 0 doports 0]
set pair [magic::gencell_makecell sg13g2::sg13_lv_nmos w 4 l 0.13 nf 2 conn_gates 1 m 1 guard 0 doports 0]
# The tail cells get no source and drain vias from the generator: its Metal2 strips at w = 2u
# come within 0.15 um of the gate pads (M2.b), so each strip is strapped up at its own bus only.
set tail [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.5 nf 14 conn_gates 1 m 1 guard 0 \
    viasrc 0 viadrn 0 doports 0]
set unit [magic::gencell_makecell sg13g2::sg13_lv_nmos w 2 l 0.5 nf 1 m 1 guard 0 \
    viasrc 0 viadrn 0 doports 0]
set resistor [magic::gencell_makecell sg13g2::rppd w 2 l 3 m 1 nx 1 bar 0 guard 0 doports 0]
load qpll_qdiv
select top cell

# Place the tail block: MA1 and MB1 cross-coupled over four rows, M0 split over the middle two

foreach r {0 1 2 3} y $ytail {
    bus t$r.a [expr {$y - 0.6}]
    bus t$r.vss $y
    bus t$r.b [expr {$y + 0.6}]
    bus t$r.bias [expr {$y + 1.22}]
    bus t$r.bias2 [expr {$y - 1.22}]
    foreach side {-1 1} {
        set x [expr {$side * $xbig}]
        set owner [expr {($side < 0) == ($r % 2 == 0) ? "a" : "b"}]
        place $tail $x $y
        for {set i 0} {$i <= 14} {incr i} {
            set xs [expr {$x - 6.16 + 0.88 * $i}]
            if {$i % 2 == 0} {strap t$r.vss $xs} else {strap t$r.$owner $xs}
        }
        hook t$r.bias $x
        hook t$r.bias2 $x
        set x [expr {$side * $xend}]
        place $unit $x $y
        unit_pads $x $y
        jumper $x $y 0.59 0.85 1.2
        strap t$r.vss [expr {$x - 0.44}]
        strap t$r.vss [expr {$x + 0.44}]
        ring_tie t$r.vss $side
    }
    place $unit 0 $y
    unit_pads 0 $y
    if {$r == 1 || $r == 2} {
        jumper -0.345 $y 0.245 0.85 1.325
        strap t$r.vss 0.44
        hook t$r.bias 0
        hook t$r.bias2 0
    } else {
        jumper 0 $y 0.59 0.85 1.2
        strap t$r.vss -0.44
        strap t$r.vss 0.44
    }
}

# Connect the tails and the bias

foreach side {-1 1} name {a b} {
    set x [expr {$side * $xtail_trunk}]
    trunk $x [list t0.$name t1.$name t2.$name t3.$name] {} $ytrunk_jog
    set x1 [expr {min($x, $side * 5 * $pitch) - 0.15}]
    set x2 [expr {max($x, $side * 5 * $pitch) + 0.15}]
    rect m4 $x1 [expr {$ytrunk_jog - 0.15}] $x2 [expr {$ytrunk_jog + 0.15}]
}
trunk 0 {t0.bias2 t0.bias t1.bias2 t1.bias t2.bias2 t2.bias t3.bias2 t3.bias}

# Place the clock pairs, track (T) and hold (H) as T H H T T H H T from the middle out

bus clk_p [expr {$yck + 2.22}]
bus clk_n [expr {$yck - 2.22}]
foreach side {-1 1} name {A B} {
    bus ck.track.$name [expr {$yck - 0.6}]
    bus ck.tail.$name $yck
    bus ck.hold.$name [expr {$yck + 0.6}]
    bus ck.vss.$name [expr {$yck - 1.2}]
    foreach k {0 1 2 3 4 5 6 7} role {T H H T T H H T} {
        set x [expr {$side * ($half + $k * $pitch)}]
        place $clock $x $yck
        hook ck.tail.$name [expr {$x - 0.56}]
        hook ck.tail.$name [expr {$x + 0.56}]
        if {$role eq "T"} {hook ck.track.$name $x} else {hook ck.hold.$name $x}
        # MA2 and MB3 take clk_p, MA3 and MB2 take clk_n
        if {($role eq "T") == ($side < 0)} {hook clk_p $x} else {hook clk_n $x}
    }
    set x [expr {$side * ($half + 8 * $pitch)}]
    place $clock $x $yck
    jumper $x $yck 0.69 1.8 2.2
    foreach dx {-0.56 0 0.56} {hook ck.vss.$name [expr {$x + $dx}]}
    ring_tie ck.vss.$name $side
}

# Place the track and hold pairs, two fingers a cell around a shared source, common centroid

foreach side {-1 1} name {A B} {
    bus th.n.$name [expr {$yth - 0.9}]
    bus th.track.$name [expr {$yth - 0.3}]
    bus th.hold.$name [expr {$yth + 0.3}]
    bus th.p.$name [expr {$yth + 0.9}]
    bus th.vss.$name [expr {$yth - 0.9}]
    bus th.top1.$name [expr {$yth + 2.22}]
    bus th.top2.$name [expr {$yth + 2.82}]
    bus th.bot1.$name [expr {$yth - 2.22}]
    bus th.bot2.$name [expr {$yth - 2.82}]
    foreach k {0 1 2 3 4 5 6 7} role {4 5 5 4 7 6 6 7} {
        set x [expr {$side * ($half + $k * $pitch)}]
        place $pair $x $yth
        set drain [expr {$role == 4 || $role == 6 ? "n" : "p"}]
        hook th.$drain.$name [expr {$x - 0.51}]
        hook th.$drain.$name [expr {$x + 0.51}]
        if {$role <= 5} {hook th.track.$name $x} else {hook th.hold.$name $x}
        # Latch B swaps its track gates between the top bars, so every output net drives one
        # bar at the pads and one on stubs.
        switch $role$name {
            4A - 5B {hook th.top1.$name $x}
            5A - 4B {stub th.top2.$name $x [expr {$yth + 2.22}]}
            6A - 6B {hook th.bot1.$name $x}
            7A - 7B {stub th.bot2.$name $x [expr {$yth - 2.22}]}
        }
    }
    set x [expr {$side * ($half + 8 * $pitch)}]
    place $pair $x $yth
    jumper $x $yth 0.64 1.8 2.2
    foreach dx {-0.51 0 0.51} {hook th.vss.$name [expr {$x + $dx}]}
    ring_tie th.vss.$name $side
}

# Place the loads, RA2 and RB2 in the middle, RA1 and RB1 outside, a dummy at each end

bus vdd [expr {$yres + 1.74}]
foreach side {-1 1} name {A B} {
    foreach k {1 3} load {2 1} {
        set x [expr {$side * $k * $pitch}]
        place $resistor $x $yres
        bus r$load.$name [expr {$yres - 1.74}]
        foreach dx {-0.6 0.6} {hook r$load.$name [expr {$x + $dx}]}
        foreach dx {-0.6 0 0.6} {hook vdd [expr {$x + $dx}]}
    }
    set x [expr {$side * 5 * $pitch}]
    place $resistor $x $yres
    rect m2 [expr {$x - 0.15}] [expr {$yres - 1.8}] [expr {$x + 0.15}] [expr {$yres + 1.8}]
    bus r.vss.$name [expr {$yres - 1.74}]
    foreach dx {-0.6 0 0.6} {hook r.vss.$name [expr {$x + $dx}]}
    ring_tie r.vss.$name $side
}

# Cross the outputs over to the other latch between the pairs and the loads

foreach net {i_p i_n q_p q_n} dy $ychannel {
    bus $net [expr {$yth + $dy}]
}

# Connect latch A

trunk [expr {-5 * $pitch}] {ck.tail.A} $ytrunk_jog
trunk [expr {-2 * $pitch}] {ck.track.A th.track.A}
trunk [expr {-4 * $pitch}] {ck.hold.A th.hold.A}
trunk [expr {-1 * $pitch}] {th.bot2.A th.n.A i_n r2.A}
trunk [expr {-3 * $pitch}] {th.bot1.A th.p.A i_p r1.A}
trunk [expr {-4 * $pitch}] {th.top1.A q_n}
trunk [expr {-2 * $pitch}] {th.top2.A q_p}

# Connect latch B

trunk [expr {5 * $pitch}] {ck.tail.B} $ytrunk_jog
trunk [expr {2 * $pitch}] {ck.track.B th.track.B}
trunk [expr {4 * $pitch}] {ck.hold.B th.hold.B}
trunk [expr {1 * $pitch}] {th.bot2.B th.n.B q_n r2.B}
trunk [expr {3 * $pitch}] {th.bot1.B th.p.B q_p r1.B}
trunk [expr {2 * $pitch}] {th.top2.B i_p}
trunk [expr {4 * $pitch}] {th.top1.B i_n}

draw_buses

# Draw the guard ring

foreach {x1 y1 x2 y2} [list \
        [expr {-$xring - 0.25}] [expr {$yring_bot - 0.25}] [expr {$xring + 0.25}] [expr {$yring_bot + 0.25}] \
        [expr {-$xring - 0.25}] [expr {$yring_top - 0.25}] [expr {$xring + 0.25}] [expr {$yring_top + 0.25}] \
        [expr {-$xring - 0.25}] [expr {$yring_bot - 0.25}] [expr {-$xring + 0.25}] [expr {$yring_top + 0.25}] \
        [expr {$xring - 0.25}] [expr {$yring_bot - 0.25}] [expr {$xring + 0.25}] [expr {$yring_top + 0.25}]] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m1 $x1 $y1 $x2 $y2
}

# Label the ports in the schematic's order

proc bar_pin {bus name index} {
    global buses
    lassign [dict get $buses $bus] y xs
    set xs [lsort -real $xs]
    pin $name $index m3 [lindex $xs 0] [expr {$y - 0.15}] [lindex $xs end] [expr {$y + 0.15}]
}

bar_pin vdd vdd 1
pin vss 2 m1 [expr {-$xring - 0.25}] [expr {$yring_bot - 0.25}] [expr {$xring + 0.25}] [expr {$yring_bot + 0.25}]
bar_pin clk_p clk_p 3
bar_pin clk_n clk_n 4
bar_pin t3.bias ibias_cml 5
foreach net {i_p i_n q_p q_n} index {6 7 8 9} {bar_pin $net $net $index}

# Write the GDS

file mkdir build/layout
gds write build/layout/qpll_qdiv.gds
puts "qpll_qdiv: wrote build/layout/qpll_qdiv.gds"
quit -noprompt
