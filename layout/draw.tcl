# ------------------------------------------------------------------------------
# draw.tcl  Drawing procedures shared by the layout scripts
# ------------------------------------------------------------------------------

set tap_width 0.47

# ---- Primitives --------------------------------------------------------------
# snap to the 5 nm grid
proc q {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x0 y0 x1 y1} {
    box values [q $x0]um [q $y0]um [q $x1]um [q $y1]um
    paint $layer
}

set shapes    {}  ;# metal2 pieces: net x0 y0 x1 y1
set edges     {}  ;# horizontal tap-ring edges: net x0 x1 y
set verticals {}  ;# metal3 lines: net x y0 y1
set rows      {}  ;# track and strap heights of each row

proc shape {net x0 y0 x1 y1} {
    global shapes
    rect metal2 $x0 $y0 $x1 $y1
    lappend shapes [list $net $x0 $y0 $x1 $y1]
}

# tap ring on its centre line
proc ring {net kind x0 y0 x1 y1} {
    global edges tap_width
    set d [expr {$tap_width / 2}]
    if {$kind eq "p"} { set tap psd; set cont psc } else { set tap nsd; set cont nsc }
    foreach {layer h} [list $tap $d $cont 0.085 li 0.165 mcon 0.085 metal1 0.165] {
        rect $layer [expr {$x0-$h}] [expr {$y0-$h}] [expr {$x1+$h}] [expr {$y0+$h}]
        rect $layer [expr {$x0-$h}] [expr {$y1-$h}] [expr {$x1+$h}] [expr {$y1+$h}]
        rect $layer [expr {$x0-$h}] [expr {$y0-$h}] [expr {$x0+$h}] [expr {$y1+$h}]
        rect $layer [expr {$x1-$h}] [expr {$y0-$h}] [expr {$x1+$h}] [expr {$y1+$h}]
    }
    lappend edges [list $net $x0 $x1 $y0] [list $net $x0 $x1 $y1]
}

# Metal3 line with a via2 onto every metal2 piece of its own net that it
# crosses; it refuses to pass near a line of another net. Returns the vias.
proc metal3 {net x y0 y1} {
    global shapes verticals
    foreach v $verticals {
        lassign $v n2 x2 a2 b2
        if {$n2 ne $net && abs($x2 - $x) < 0.799 && $a2 < $y1 && $y0 < $b2} {
            error "metal3 $net at $x meets $n2 at $x2"
        }
    }
    lappend verticals [list $net $x $y0 $y1]
    rect metal3 [expr {$x-0.25}] $y0 [expr {$x+0.25}] $y1
    set hits 0
    foreach s $shapes {
        lassign $s n sx0 sy0 sx1 sy1
        set yc [expr {($sy0 + $sy1) / 2}]
        if {$n eq $net && $sx0 <= $x-0.3 && $x+0.3 <= $sx1 && $y0 < $yc && $yc < $y1} {
            set h [expr {max(0.28, $sy1 - $sy0 - 0.1) / 2}]
            rect via2 [expr {$x-0.2}] [expr {$yc-$h}] [expr {$x+0.2}] [expr {$yc+$h}]
            incr hits
        }
    }
    return $hits
}

# Metal3 line that also drops a via stack onto every tap-ring edge of its net
proc vertical {net x y0 y1} {
    global edges
    set hits [metal3 $net $x $y0 $y1]
    foreach e $edges {
        lassign $e n ex0 ex1 ey
        if {$n eq $net && $ex0 < $x && $x < $ex1 && $y0 < $ey && $ey < $y1} {
            rect metal2 [expr {$x-0.25}] [expr {$ey-0.2}] [expr {$x+0.25}] [expr {$ey+0.2}]
            rect via1 [expr {$x-0.16}] [expr {$ey-0.16}] [expr {$x+0.16}] [expr {$ey+0.16}]
            rect via2 [expr {$x-0.2}] [expr {$ey-0.2}] [expr {$x+0.2}] [expr {$ey+0.2}]
            incr hits
        }
    }
    if {$hits < 2} { error "metal3 $net at $x joins $hits pieces" }
}

# Deep n-well beyond a tap ring, with its n-well frame tied to vdd; returns its box
set deep_margin [expr {$tap_width/2 + 0.6 + 1.3}]
proc deep_well {x0 y0 x1 y1} {
    global deep_margin
    set dx0 [expr {$x0 - $deep_margin}]; set dy0 [expr {$y0 - $deep_margin}]
    set dx1 [expr {$x1 + $deep_margin}]; set dy1 [expr {$y1 + $deep_margin}]
    rect dnwell $dx0 $dy0 $dx1 $dy1
    rect nwell [expr {$dx0-0.7}] [expr {$dy0-0.7}] [expr {$dx1+0.7}] [expr {$dy0+1.3}]
    rect nwell [expr {$dx0-0.7}] [expr {$dy1-1.3}] [expr {$dx1+0.7}] [expr {$dy1+0.7}]
    rect nwell [expr {$dx0-0.7}] [expr {$dy0-0.7}] [expr {$dx0+1.3}] [expr {$dy1+0.7}]
    rect nwell [expr {$dx1-1.3}] [expr {$dy0-0.7}] [expr {$dx1+0.7}] [expr {$dy1+0.7}]
    ring vdd n [expr {$dx0+0.3}] [expr {$dy0+0.3}] [expr {$dx1-0.3}] [expr {$dy1-0.3}]
    return [list $dx0 $dy0 $dx1 $dy1]
}

# ---- Rows of fingers ---------------------------------------------------------
# One generator device a row, wired by column and by gate; a dummy ("tie")
# takes the net of the end column beside it. Options: model (default the lvt
# device), outer (gates below only, columns up to tracks above the row), span
# (x extent of tracks and straps), tracks and straps (heights of shared ones,
# drawn by the caller).

proc row_size {kind w l nf {outer 0}} {
    set p [expr {$l + 0.29}]
    if {$kind eq "n"} {
        return [list [expr {$nf*$p + 0.29}] [expr {$w + ($outer ? 0.57 : 0.88)}]]
    }
    return [list [expr {$nf*$p + 0.65}] [expr {$w + ($outer ? 0.81 : 1.0)}]]
}

# diffusion and gate pad offsets from the generator box
proc row_offsets {kind} {
    if {$kind eq "n"} { return {0.145 0.44 0.275} }
    return {0.325 0.5 0.32}
}

set strap_pitch 0.7
set track_pitch 0.8

proc row {name kind w l cols gates sides x y {order {}} {opts {}}} {
    global rows strap_pitch
    set o [dict merge {model "" outer 0 span {} tracks {} straps {}} $opts]
    set model [dict get $o model]
    if {$model eq ""} { set model ${kind}fet_01v8_lvt }
    set outer [dict get $o outer]
    set nf [llength $gates]
    set p  [expr {$l + 0.29}]
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sky130::sky130_fd_pr__$model $name \
        w $w l $l nf $nf guard 0 full_metal 1 topc [expr {!$outer}] botc 1
    select cell $name
    lassign [row_size $kind $w $l $nf $outer] rw rh
    set b [box values]
    if {abs([lindex $b 2]*0.005 - [q $x] - $rw) > 0.006 ||
        abs([lindex $b 3]*0.005 - [q $y] - $rh) > 0.006} {
        error "row $name: generator box $b differs from $rw x $rh"
    }
    select clear
    lassign [row_offsets $kind] dx dy pad
    set x0  [expr {$x + $dx}]
    set yd0 [expr {$y + $dy}]
    set yd1 [expr {$yd0 + $w}]
    set xm  [expr {$x0 + $nf*$p/2}]
    set xl  [expr {min($x0 - 0.3, $xm - 1.3)}]
    set xr  [expr {max($x0 + $nf*$p + 0.3, $xm + 1.3)}]
    if {[dict get $o span] ne ""} { lassign [dict get $o span] xl xr }

    set nets $order
    foreach n $cols { if {$n ni $nets} { lappend nets $n } }
    if {$outer} {
        # columns rise on metal1 past the row to the shared tracks
        set tracks [dict get $o tracks]
        set c 0
        foreach n $cols {
            set cx [expr {$x0 + $c*$p}]
            set yc [dict get $tracks $n]
            rect metal1 [expr {$cx-0.13}] [expr {$yd1-0.3}] [expr {$cx+0.13}] [expr {$yc+0.2}]
            rect via1   [expr {$cx-0.13}] [expr {$yc-0.13}] [expr {$cx+0.13}] [expr {$yc+0.13}]
            incr c
        }
    } else {
        # source and drain tracks, metal2
        set k [llength $nets]
        # track heights on 10 nm and centres on the grid keep via enclosures exact
        set h [expr {floor(100 * min(1.0, ($w - 0.3 - ($k-1)*0.3) / $k)) / 100.0}]
        if {$h < 0.4} { error "row $name: no room for $k tracks" }
        set step [expr {$k > 1 ? ($w - 0.3 - $h) / ($k - 1) : 0}]
        set i 0
        foreach n $nets {
            set yc [q [expr {$k > 1 ? $yd0 + 0.15 + $h/2 + $i*$step : ($yd0 + $yd1)/2}]]
            shape $n $xl [expr {$yc-$h/2}] $xr [expr {$yc+$h/2}]
            dict set rows $name $n $yc
            set c 0
            foreach cn $cols {
                if {$cn eq $n} {
                    set cx [expr {$x0 + $c*$p}]
                    rect metal1 [expr {$cx-0.13}] [expr {$yc-$h/2+0.02}] [expr {$cx+0.13}] [expr {$yc+$h/2-0.02}]
                    rect via1 [expr {$cx-0.13}] [expr {$yc-$h/2+0.05}] [expr {$cx+0.13}] [expr {$yc+$h/2-0.05}]
                }
                incr c
            }
            incr i
        }
    }

    # gate straps: one a net, stacked outwards from the pads of each side
    set straps [dict get $o straps]
    foreach side {t b} yp [list [expr {$yd1 + $pad}] [expr {$yd0 - $pad}]] {
        set sn {}
        foreach g $gates s $sides { if {$s eq $side && $g ni $sn} { lappend sn $g } }
        if {$sn eq ""} continue
        if {$side eq "t" && $outer} { error "row $name: outer rows have gates below only" }
        set dir [expr {$side eq "t" ? 1 : -1}]
        set i 0
        foreach g $sn {
            if {[dict exists $straps $g]} {
                set ys [dict get $straps $g]
            } else {
                set ys [expr {$yp + $dir*$i*$strap_pitch}]
                shape $g $xl [expr {$ys-0.2}] $xr [expr {$ys+0.2}]
                if {$i == 0} { dict set rows $name $side $ys }
            }
            dict set rows $name gate:$g $ys
            set f 0
            foreach gf $gates s $sides {
                if {$s eq $side && $gf eq $g} {
                    set gx [expr {$x0 + ($f+0.5)*$p}]
                    if {abs($ys - $yp) > 0.001} {
                        rect metal1 [expr {$gx-0.13}] [expr {min($ys,$yp)-0.13}] [expr {$gx+0.13}] [expr {max($ys,$yp)+0.13}]
                    }
                    rect metal1 [expr {$gx-0.16}] [expr {$ys-0.13}] [expr {$gx+0.16}] [expr {$ys+0.13}]
                    rect via1 [expr {$gx-0.13}] [expr {$ys-0.13}] [expr {$gx+0.13}] [expr {$ys+0.13}]
                }
                incr f
            }
            incr i
        }
    }

    # dummy gates to end column
    set yp [expr {$yd0 - $pad}]
    set left 0
    while {$left < $nf && [lindex $gates $left] eq "tie"} { incr left }
    set right 0
    while {$right < $nf && [lindex $gates end-$right] eq "tie"} { incr right }
    set pw [expr {($l - 0.04) / 2}]
    if {$left > 0} {
        set gx [expr {$x0 + ($left-0.5)*$p}]
        rect metal1 [expr {$x0-0.115}] [expr {$yp-0.115}] [expr {$x0+0.115}] [expr {$yd0+0.1}]
        rect metal1 [expr {$x0-0.115}] [expr {$yp-0.115}] [expr {$gx+$pw}] [expr {$yp+0.115}]
    }
    if {$right > 0} {
        set cx [expr {$x0 + $nf*$p}]
        set gx [expr {$x0 + ($nf-$right+0.5)*$p}]
        rect metal1 [expr {$cx-0.115}] [expr {$yp-0.115}] [expr {$cx+0.115}] [expr {$yd0+0.1}]
        rect metal1 [expr {$gx-$pw}] [expr {$yp-0.115}] [expr {$cx+0.115}] [expr {$yp+0.115}]
    }
}

# chained devices: {source drain gate side nf}
proc chain {devices dummies} {
    set cols {}; set gates {}; set sides {}
    set n 0
    foreach d $devices {
        lassign $d s dr g side nf
        if {$n == 0} {
            set next [lrange [lindex $devices 1] 0 1]
            set first $s
            set end [expr {$nf % 2 ? $dr : $s}]
            if {[llength $devices] > 1 && $end ni $next} { set first $dr }
            lappend cols $first
        }
        set a [lindex $cols end]
        if {$a ne $s && $a ne $dr} { error "chain: $d does not share $a" }
        set b [expr {$a eq $s ? $dr : $s}]
        for {set f 0} {$f < $nf} {incr f} {
            lappend cols [expr {$f % 2 ? $a : $b}]
            lappend gates $g
            lappend sides $side
        }
        incr n
    }
    return [pad_ends $cols $gates $sides $dummies]
}

# dummy fingers at both ends, tied to the end columns
proc pad_ends {cols gates sides dummies} {
    for {set i 0} {$i < $dummies} {incr i} {
        set cols  [linsert $cols 0 [lindex $cols 0]]
        lappend cols [lindex $cols end]
        set gates [linsert $gates 0 tie]; lappend gates tie
        set sides [linsert $sides 0 -];   lappend sides -
    }
    return [list $cols $gates $sides]
}

# fingers on a common source: {drain gate side} each, from column start
proc fingers {source list start dummies} {
    set cols [list $start]; set gates {}; set sides {}
    foreach f $list {
        lassign $f drain gate side
        set a [lindex $cols end]
        if {$a ne $source && $a ne $drain} { error "fingers: $f does not share $a" }
        lappend cols [expr {$a eq $source ? $drain : $source}]
        lappend gates $gate
        lappend sides $side
    }
    return [pad_ends $cols $gates $sides $dummies]
}

# inverter halves, ABBA in two-finger units
proc interdigitate {source a b units dummies} {
    set cols [list $source]; set gates {}; set sides {}
    for {set u 0} {$u < 2*$units} {incr u} {
        set d [expr {[string index ABBA [expr {$u % 4}]] eq "A" ? $a : $b}]
        lassign $d drain gate side
        lappend cols $drain $source
        lappend gates $gate $gate
        lappend sides $side $side
    }
    for {set i 0} {$i < $dummies} {incr i} {
        set cols  [linsert $cols 0 $source]; lappend cols $source
        set gates [linsert $gates 0 tie];    lappend gates tie
        set sides [linsert $sides 0 -];      lappend sides -
    }
    return [list $cols $gates $sides]
}

proc finger {device} {
    lassign $device w l nf
    return [list [expr {double($w) / $nf}] $l $nf]
}

proc same {a b} {
    global $a $b
    if {[set $a] ne [set $b]} { error "$a and $b must match: [set $a] / [set $b]" }
}
