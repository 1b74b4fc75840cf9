load gm_dd -silent
drc off

set buses {vss vdd inp inn nbias ncas out d1 d2 x1 x2 s1 s2 t1 t2 z d3}
set ports {inp inn out nbias ncas vdd vss}
set xdev [expr {0.6 * [llength $buses] + 1.0}]
set tracks {}
set step 0.6                    ;# track pitch
set count 0

# HELPERS
proc grid {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc via {layer x y} { rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] }

# A row is a tap strip, its source and drain tracks, one line of single-finger devices and
# its gate tracks. Every finger is {gate left right}, and left is the drain terminal.
proc row {type w l y fingers below above} {
    global xdev tracks buses step count
    set pitch [expr {$l + 1.08}]
    set half [expr {$l / 2.0}]
    set xend [expr {$xdev + [llength $fingers] * $pitch - 0.4}]
    set tracky {}
    set k 0
    foreach net $below {
        dict set tracky [list diff $net] [expr {$y + 1.2 + $step * $k}]
        incr k
    }
    set ydiff [expr {$y + 1.2 + $step * ($k - 1) + 0.5}]
    set ytop [expr {$ydiff + $w + 0.37}]
    set k 0
    foreach net $above {
        dict set tracky [list gate $net] [expr {$ytop + 0.5 + $step * $k}]
        incr k
    }

    # tap strip, tied to the last track below
    set tie [lindex $below end]
    if {$type eq "sg13_lv_pmos"} {
        rect nwell [expr {$xdev - 1.0}] [expr {$y - 0.5}] [expr {$xend + 1.3}] [expr {$ytop + 0.3}]
        set tap nsd; set cont nsc
    } else {
        set tap psd; set cont psc
    }
    rect $tap [expr {$xdev - 0.5}] $y [expr {$xend + 0.8}] [expr {$y + 0.6}]
    rect $cont [expr {$xdev - 0.35}] [expr {$y + 0.15}] [expr {$xend + 0.65}] [expr {$y + 0.45}]
    rect metal1 [expr {$xdev - 0.4}] [expr {$y + 0.1}] [expr {$xend + 0.7}] [expr {$y + 0.5}]
    rect metal1 [expr {$xend + 0.4}] [expr {$y + 0.3}] [expr {$xend + 0.7}] [dict get $tracky [list diff $tie]]
    set vias [list [list diff $tie] [expr {$xend + 0.55}]]

    set x [expr {$xdev + $half + 0.34}]
    foreach finger $fingers {
        lassign $finger gate left right
        set y0 [expr {$type eq "sg13_lv_pmos" ? $ydiff - 0.31 : $ydiff - 0.18}]
        set x0 [expr {$type eq "sg13_lv_pmos" ? $x - $half - 0.65 : $x - $half - 0.34}]
        box [grid $x0] [grid $y0] [grid $x0] [grid $y0]
        magic::gencell sg13g2::$type F[incr count] w $w l $l nf 1 guard 0 botc 0 \
            viasrc 0 viadrn 0 viagate 0
        foreach net [list $left $right] side {-1 1} {
            set xs [expr {$x + $side * ($half + 0.19)}]
            set yt [dict get $tracky [list diff $net]]
            rect metal1 [expr {$xs - 0.15}] [expr {$yt - 0.15}] [expr {$xs + 0.15}] [expr {$ydiff + 0.3}]
            lappend vias [list diff $net] $xs
        }
        set yt [dict get $tracky [list gate $gate]]
        rect metal1 [expr {$x - 0.15}] [expr {$ytop - 0.2}] [expr {$x + 0.15}] [expr {$yt + 0.15}]
        lappend vias [list gate $gate] $x
        set x [expr {$x + $pitch}]
    }

    # tracks run from the bus, or the first via, to the last via
    dict for {key yt} $tracky {
        set net [lindex $key end]
        set xs {}
        foreach {k x} $vias { if {$k eq $key} { lappend xs $x } }
        set xs [lsort -real $xs]
        set x0 [expr {$net in $buses ? 0 : [lindex $xs 0] - 0.15}]
        rect metal2 $x0 [expr {$yt - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$yt + 0.15}]
        lappend tracks [list $net $yt]
    }
    foreach {key x} $vias { via via1 $x [dict get $tracky $key] }
    return [expr {$ytop + 0.5 + $step * ([llength $above] - 1) + 1.0}]
}

proc swap {pattern} { return [string map {A B B A a b b a p n n p} $pattern] }

proc fingers {pattern map} {
    set out {}
    foreach letter $pattern { lappend out [dict get $map $letter] }
    return $out
}

# TAIL SINKS, both stacks on one centroid
set y 0
set tail {D {vss vss vss} 6a {nbias t1 t1m} 6b {nbias t1m vss} 8a {nbias t2 t2m} 8b {nbias t2m vss}}
set y [row sg13_lv_nmos 1 8 $y [fingers {D 6a 8a 6b 8b 8b 6b 8a 6a D} $tail] {t1 t1m t2 t2m vss} {nbias vss}]

# CASCODES
set cascode {D {vss vss vss} 5 {ncas s1 t1} 7 {ncas s2 t2}}
set y [row sg13_lv_nmos 2 1 $y [fingers {D 5 7 D} $cascode] {s1 t1 s2 t2 vss} {ncas vss}]

# INPUT CORE
# 120 fingers of 1u/4u in four rows. Rows two and three are the first and last with the sides
# exchanged and mirrored, so every device has its centroid at the centre of the array.
set core {
    D {vss vss vss} A {inp d1 x1} a {inp x1 s1} B {inn d2 x2} b {inn x2 s2} p {inp s1 s2} n {inn s2 s1}
}
set pattern {A B a A B b A B p A B a B A a b A B a B A n B A b A B p b a}
set order [list $pattern [swap $pattern] [lreverse [swap $pattern]] [lreverse $pattern]]
foreach line $order {
    set y [row sg13_lv_nmos 1 4 $y [fingers [list D {*}$line D] $core] \
        {d1 x1 s1 s2 x2 d2 vss} {inp inn vss}]
}

# NMOS MIRROR, diode and copy interleaved in each stack
set mirror {
    D {vss vss vss} 13a {d3 d3 n13} 13b {d3 n13 vss} 14a {d3 y4 n14} 14b {d3 n14 vss}
    15a {z z n15} 15b {z n15 d3} 16a {z out n16} 16b {z n16 y4}
}
set y [row sg13_lv_nmos 0.5 10 $y [fingers {D 14a 13a 13b 14b 16a 15a 15b 16b D} $mirror] \
    {d3 n13 n14 y4 n15 n16 z out vss} {d3 z vss}]

# PMOS MIRRORS
set pmos {D {vdd vdd vdd} 9 {d1 d1 vdd} 10 {d1 out vdd} 11 {d2 d2 vdd} 12 {d2 z vdd}}
set y [expr {$y + 0.6}]          ;# room for the n-well edge
set y [row sg13_lv_pmos 4 8 $y [fingers {D 10 9 11 12 D} $pmos] {d1 out d2 z vdd} {d1 d2 vdd}]

# BUSES
set i 0
foreach net $buses {
    set x [expr {0.6 * $i + 0.15}]
    set ys {}
    foreach track $tracks {
        if {[lindex $track 0] eq $net} { lappend ys [lindex $track 1] }
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.4}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.4}]
    foreach yt $ys { via via2 $x $yt }
    if {$net in $ports} {
        box [grid $x] [grid [lindex $ys 0]] [grid $x] [grid [lindex $ys 0]]
        label $net c metal3
        port make
    }
    incr i
}

# OUTPUT
select top cell
puts "gm_dd: [box values]"
file mkdir build/layout
gds write build/layout/gm_dd.gds
quit -noprompt
