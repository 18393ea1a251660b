# ------------------------------------------------------------------------------
# gmneg.tcl  Drawn negative transconductor with its trim, SKY130
# ------------------------------------------------------------------------------

# ---- Sizes (xschem/gmneg.sch) ------------------------------------------------
# W over all fingers; pairs, MRD/MRM, MD1-3 and PMOS switches need even nf
#              W (um)    L (um) nf   model
set M0a        {140      1      20   pfet_01v8_lvt}
set M0b        {140      1      20   pfet_01v8_lvt}
set M1a        {70       1      10   pfet_01v8_lvt}
set M1b        {70       1      10   pfet_01v8_lvt}
set M2a        {140      1      20   pfet_01v8_lvt}
set M2b        {140      1      20   pfet_01v8_lvt}
set M3a        {280      1      40   pfet_01v8_lvt}
set M3b        {280      1      40   pfet_01v8_lvt}
set MT0        {210      2      28   pfet_01v8_lvt}
set MT1        {105      2      14   pfet_01v8_lvt}
set MT2        {210      2      28   pfet_01v8_lvt}
set MT3        {420      2      56   pfet_01v8_lvt}
set MRT        {210      2      28   pfet_01v8_lvt}
set MWT        {75       2      10   pfet_01v8_lvt}
set ML0a       {12.0     6      2    nfet_01v8_lvt}
set ML0b       {12.0     6      2    nfet_01v8_lvt}
set ML1a       {6.0      6      1    nfet_01v8_lvt}
set ML1b       {6.0      6      1    nfet_01v8_lvt}
set ML2a       {12.0     6      2    nfet_01v8_lvt}
set ML2b       {12.0     6      2    nfet_01v8_lvt}
set ML3a       {24.0     6      4    nfet_01v8_lvt}
set ML3b       {24.0     6      4    nfet_01v8_lvt}
set MRL        {24.0     6      4    nfet_01v8_lvt}
set MN         {6.0      6      1    nfet_01v8_lvt}
set MS0t       {48       1      8    pfet_01v8_lvt}
set MS1t       {24       1      4    pfet_01v8_lvt}
set MS2t       {48       1      8    pfet_01v8_lvt}
set MS3t       {96       1      16   pfet_01v8_lvt}
set MSrt       {48       1      8    pfet_01v8_lvt}
set MSwt       {12       1      2    pfet_01v8_lvt}
set MS0l       {32       0.35   32   nfet_01v8_lvt}
set MS1l       {16       0.35   16   nfet_01v8_lvt}
set MS2l       {32       0.35   32   nfet_01v8_lvt}
set MS3l       {64       0.35   64   nfet_01v8_lvt}
set MSrl       {32       0.35   32   nfet_01v8_lvt}
set MSnl       {8        0.35   8    nfet_01v8_lvt}
set MR         {280      1      40   pfet_01v8_lvt}
set MRD        {110      1      16   nfet_01v8_lvt}
set MRM        {110      1      16   nfet_01v8_lvt}
set MRP        {64       2      4    pfet_01v8_lvt}
set MRQ        {64       2      4    pfet_01v8_lvt}
set MWD        {20       4      10   nfet_01v8_lvt}
set MWS        {42       4      21   nfet_01v8_lvt}
set MWM        {68.56    2      4    pfet_01v8_lvt}
set MWC        {134.4    1      80   pfet_01v8_lvt}
set MB         {122      8      122  pfet_01v8_lvt}
set MD         {44       8      44   pfet_01v8_lvt}
set MD0        {1        8      1    pfet_01v8_lvt}
set MD1        {2        8      2    pfet_01v8_lvt}
set MD2        {4        8      4    pfet_01v8_lvt}
set MD3        {8        8      8    pfet_01v8_lvt}
set MI1p       {1        0.35   1    pfet_01v8_lvt}
set MI1n       {0.5      0.35   1    nfet_01v8_lvt}
set MI2p       {1        0.35   1    pfet_01v8_lvt}
set MI2n       {0.5      0.35   1    nfet_01v8_lvt}
set MI3p       {1        0.35   1    pfet_01v8_lvt}
set MI3n       {0.5      0.35   1    nfet_01v8_lvt}
set MD0s       {1        0.35   1    pfet_01v8_lvt}
set MD0d       {1        0.35   1    pfet_01v8_lvt}
set MI0tp      {1        0.35   1    pfet_01v8_lvt}
set MI0tn      {0.5      0.35   1    nfet_01v8_lvt}
set MD1s       {1        0.35   1    pfet_01v8_lvt}
set MD1d       {1        0.35   1    pfet_01v8_lvt}
set MI1tp      {1        0.35   1    pfet_01v8_lvt}
set MI1tn      {0.5      0.35   1    nfet_01v8_lvt}
set MD2s       {1        0.35   1    pfet_01v8_lvt}
set MD2d       {1        0.35   1    pfet_01v8_lvt}
set MI2tp      {1        0.35   1    pfet_01v8_lvt}
set MI2tn      {0.5      0.35   1    nfet_01v8_lvt}
set MD3s       {1        0.35   1    pfet_01v8_lvt}
set MD3d       {1        0.35   1    pfet_01v8_lvt}
set MI3tp      {1        0.35   1    pfet_01v8_lvt}
set MI3tn      {0.5      0.35   1    nfet_01v8_lvt}
set MKI        {4        1      1    nfet_01v8_lvt}
set MKM        {2        1      1    nfet_01v8_lvt}
set MKS        {2.84     6      1    nfet_01v8_lvt}
set MKP        {8        1      1    pfet_01v8_lvt}
set MKN        {1        1      1    nfet_01v8_lvt}
set MKV        {24       1      3    nfet_01v8_lvt}
# MIM capacitors  W (um)  L (um)
set CKICK      {9.0      9.0}
set dummies     1     ;# dummy fingers at each end of a matched row
set row_width   100.0 ;# widest row of a matched group (um)

# ---- Spacings (um) -----------------------------------------------------------
set clear       0.8     ;# tap ring centre line to a strip's wiring
set region_gap  3.0     ;# ring to ring between wells of other nets
set device_gap  0.6     ;# devices side by side in a strip
set band        40.0    ;# width kept clear for the metal3 lines
set out         build/layout/gmneg

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ---- Plan --------------------------------------------------------------------
# Each group adds strips: {region key mode kind instances order}. An instance
# is one generator device: {name model w l cols gates sides}.
set plan {}

proc plan {region key mode kind instances {order {}}} {
    global plan
    lappend plan [list $region $key $mode $kind $instances $order]
}

proc size {device} { global $device; return [set $device] }
proc model {device} { return [lindex [size $device] 3] }

proc even {device} {
    lassign [finger [size $device]] w l nf
    if {$nf % 2} { error "$device: nf $nf must be even" }
    return [expr {$nf / 2}]
}

# one device alone: every finger on its source and drain
proc alone {device drain gate source {dummies 0} {side b}} {
    lassign [finger [size $device]] w l nf
    set list {}
    for {set f 0} {$f < $nf} {incr f} { lappend list [list $drain $gate $side] }
    lassign [fingers $source $list $source $dummies] c g s
    return [list X$device [model $device] $w $l $c $g $s]
}

# labels spread evenly along a line, each centred: {label count ...}
proc spread {counts} {
    set marks {}
    set i 0
    foreach {label count} $counts {
        for {set k 0} {$k < $count} {incr k} {
            lappend marks [list [expr {($k + 0.5) / $count}] $i $label]
        }
        incr i
    }
    set order {}
    foreach m [lsort -real -index 0 [lsort -integer -index 1 $marks]] { lappend order [lindex $m 2] }
    return $order
}

# row r's share of {label count ...} over rows; the remainders go round
# the rows in turn from row start
proc share {counts r rows {start 0}} {
    set out {}
    set next $start
    foreach {label count} $counts {
        set extra [expr {$count % $rows}]
        set n [expr {$count / $rows + (($r - $next) % $rows < $extra)}]
        if {$n > 0} { lappend out $label $n }
        set next [expr {($next + $extra) % $rows}]
    }
    return $out
}

# two-finger units sharing a drain column, on a common source
proc units {sequence table} {
    set list {}
    foreach u $sequence {
        lassign [dict get $table $u] drain gate side
        lappend list [list $drain $gate $side] [list $drain $gate $side]
    }
    return $list
}

# ---- Groups ------------------------------------------------------------------
# cross-coupled pair of cell k, ABBA on its tail node
proc pair {k} {
    global dummies row_width
    same M${k}a M${k}b
    lassign [finger [size M${k}a]] w l nf
    set units [even M${k}a]
    set per_row [expr {(int(($row_width - 0.65) / ($l + 0.29)) - 2*$dummies) / 4}]
    set rows [expr {int(ceil(double($units) / $per_row))}]
    for {set r 0} {$r < $rows} {incr r} {
        set n [expr {($units * ($r + 1)) / $rows - ($units * $r) / $rows}]
        lassign [interdigitate cs$k {xp xn t} {xn xp b} $n $dummies] c g s
        plan vwell pair$k.$r inner p [list [list XM$k.$r [model M${k}a] $w $l $c $g $s]] \
            [list xp cs$k xn]
    }
}

# one diffusion a source net: {source start fingers} with fingers
# {drain gate side} each
proc group {name model w l piece dummies} {
    lassign $piece source start list
    lassign [fingers $source $list $start $dummies] c g s
    return [list $name $model $w $l $c $g $s]
}

# row width of diffusions of {count ...} fingers side by side, dummies at
# both ends of each
proc row_span {l counts dummies {edge 0.65}} {
    global device_gap
    set width $device_gap
    foreach nf $counts {
        set width [expr {$width + ($nf + 2*$dummies)*($l + 0.29) + $edge + $device_gap}]
    }
    return $width
}

# tails of the four cells and the replica and well-loop copies: each tail
# a diffusion of its own on its source switch, in rows that mirror as ABBA
# so that every tail centres on the array; their n-well is vwell
proc tails {} {
    global dummies row_width
    set table {T0 {MT0 cs0 ts0} T1 {MT1 cs1 ts1} T2 {MT2 cs2 ts2} T3 {MT3 cs3 ts3}
               RT {MRT csr tsr} WT {MWT satsense tsw}}
    set sequence {WT T1 T0 T3 T2 RT}
    lassign [finger $::MT0] w l nf
    set counts {}
    foreach u $sequence {
        set d [lindex [dict get $table $u] 0]
        lassign [finger [size $d]] wd ld nd
        if {abs($wd - $w) > 1e-6 || $ld != $l} { error "$d: tail fingers differ from MT0" }
        lappend counts $u $nd
    }
    for {set rows 2} {$rows < 16} {incr rows 2} {
        if {[row_span $l [dict values [share $counts 0 $rows]] $dummies] <= $row_width} break
    }
    for {set r 0} {$r < $rows} {incr r} {
        set order [expr {$r % 4 == 1 || $r % 4 == 2 ? [lreverse $sequence] : $sequence}]
        set mine [share $counts $r $rows]
        set instances {}
        foreach u $order {
            if {![dict exists $mine $u]} continue
            lassign [dict get $table $u] d drain source
            set piece [list $source $source [lrepeat [dict get $mine $u] [list $drain vtail b]]]
            lappend instances [group XT$r.$u [model MT0] $w $l $piece $dummies]
        }
        plan vwell tail$r outer p $instances {cs0 cs1 cs2 cs3 csr satsense ts0 ts1 ts2 ts3 tsr tsw}
    }
}

# loads of the four cells with the replica load and the bias diode: a
# diffusion a source switch, the halves of a pair side by side in it.
# Dummies stand at the row ends only: a 6 um dummy finger costs more
# area than the edge effect it removes from a 6 um finger.
proc loads {} {
    global dummies row_width
    lassign [finger $::ML0a] w l nf
    foreach d {ML0b ML1a ML1b ML2a ML2b ML3a ML3b MRL MN} {
        lassign [finger [size $d]] wd ld
        if {abs($wd - $w) > 1e-6 || $ld != $l} { error "$d: load fingers differ from ML0a" }
    }
    set per_row [expr {int(($row_width - 0.29) / ($l + 0.29)) - 2*$dummies}]
    # pieces: {source start fingers}, a pair split where it outgrows a row
    set pieces {}
    foreach k {0 1 2 3} {
        set na [lindex [finger [size ML${k}a]] 2]
        same ML${k}a ML${k}b
        set parts [expr {int(ceil(2.0 * $na / $per_row))}]
        for {set p 0} {$p < $parts} {incr p} {
            set n [expr {($na * ($p + 1)) / $parts - ($na * $p) / $parts}]
            if {$n % 2} {
                set list [concat [lrepeat $n [list xp vbl b]] [lrepeat $n [list xn vbl b]]]
                lappend pieces [list ls$k xp $list]
            } else {
                set list {}
                for {set u 0} {$u < $n/2} {incr u} { lappend list {xp vbl b} {xp vbl b} }
                for {set u 0} {$u < $n/2} {incr u} { lappend list {xn vbl b} {xn vbl b} }
                lappend pieces [list ls$k ls$k $list]
            }
        }
    }
    lappend pieces [list lsr vtail [lrepeat [lindex [finger $::MRL] 2] {vtail vbl b}]]
    lappend pieces [list lsn vbl [lrepeat [lindex [finger $::MN] 2] {vbl vbl b}]]
    # first fit, longest piece first
    set rows {}
    foreach piece [lsort -decreasing -command {apply {{a b} {
            expr {[llength [lindex $a 2]] - [llength [lindex $b 2]]}}}} $pieces] {
        set placed 0
        for {set r 0} {$r < [llength $rows]} {incr r} {
            set row [linsert [lindex $rows $r] end $piece]
            set counts [lmap q $row { llength [lindex $q 2] }]
            if {[row_span $l $counts 0 0.29] + 2*$dummies*($l + 0.29) <= $row_width} {
                lset rows $r $row
                set placed 1
                break
            }
        }
        if {!$placed} { lappend rows [list $piece] }
    }
    set r 0
    foreach row $rows {
        set instances {}
        set last [expr {[llength $row] - 1}]
        set i 0
        foreach piece $row {
            lassign $piece source start list
            lassign [fingers $source $list $start 0] c g s
            for {set k 0} {$k < $dummies} {incr k} {
                if {$i == 0} {
                    set c [linsert $c 0 [lindex $c 0]]; set g [linsert $g 0 tie]; set s [linsert $s 0 -]
                }
                if {$i == $last} { lappend c [lindex $c end]; lappend g tie; lappend s - }
            }
            lappend instances [list XL$r.$i [model ML0a] $w $l $c $g $s]
            incr i
        }
        plan nmos load$r outer n $instances {xp xn vtail vbl ls0 ls1 ls2 ls3 lsr lsn}
        incr r
    }
}

# replica pair, its diode mirror and the push mirrors
proc replica {} {
    global dummies
    plan vwell replica inner p [list [alone MR rd vcm csr $dummies t]] {csr rd}
    same MRD MRM
    lassign [finger [size MRD]] w l nf
    lassign [interdigitate vss {rd rd t} {rpush rd t} [even MRD] $dummies] c g s
    plan nmos mirror inner n [list [list XRD [model MRD] $w $l $c $g $s]] {rd vss rpush}
    plan vdd push outer p [list [alone MRQ vtail rpush vdd $dummies] \
        [alone MRP rpush rpush vdd $dummies] [alone MWM vwell rpush vdd $dummies]]
}

# n-well loop: sense mirror and clamp (its tail copy sits with the tails)
proc well_loop {} {
    global dummies row_width
    lassign [finger [size MWD]] w l nf
    lassign [finger [size MWS]] ws ls
    if {abs($ws - $w) > 1e-6 || $ls != $l} { error "MWS: fingers differ from MWD" }
    set table {D {satsense satsense b} S {vwell satsense b}}
    set counts {}
    set singles {}
    set total 0
    foreach {u d} {D MWD S MWS} {
        set nd [lindex [finger [size $d]] 2]
        lappend counts $u [expr {$nd / 2}]
        if {$nd % 2} { lappend singles $u }
        incr total $nd
    }
    set per_row [expr {int(($row_width - 0.29) / ($l + 0.29)) - 2*$dummies}]
    set rows [expr {int(ceil(double($total) / $per_row))}]
    # odd devices take the ends of the first row
    for {set r 0} {$r < $rows} {incr r} {
        set list [units [spread [share $counts $r $rows]] $table]
        set start vss
        if {$r == 0 && [llength $singles] > 0} {
            set first [dict get $table [lindex $singles 0]]
            set list [linsert $list 0 $first]
            set start [lindex $first 0]
        }
        if {$r == 0 && [llength $singles] > 1} { lappend list [dict get $table [lindex $singles 1]] }
        lassign [fingers vss $list $start $dummies] c g s
        plan nmos sense$r outer n [list [list XW$r [model MWD] $w $l $c $g $s]]
    }
    plan vwell clamp outer p [list [alone MWC vwell vwell vdd]]
}

# DAC: mirror units in one array, every gate on ib; the LSB opens the middle
# row on its own drain
proc dac {} {
    global dummies row_width
    set table {B {ib ib b} D {vbl ib b} D1 {du1 ib b} D2 {du2 ib b} D3 {du3 ib b}}
    lassign [finger [size MB]] w l nf
    foreach d {MD MD0 MD1 MD2 MD3} {
        lassign [finger [size $d]] wd ld
        if {abs($wd - $w) > 1e-6 || $ld != $l} { error "$d: DAC fingers differ from MB" }
    }
    if {[lindex [finger [size MD0]] 2] != 1} { error "MD0 must be one unit" }
    set nb [lindex [finger [size MB]] 2]
    set nd [lindex [finger [size MD]] 2]
    if {$nb % 2 || $nd % 2} { error "MB and MD need even unit counts" }
    set sequence [spread [list B [expr {$nb/2}] D [expr {$nd/2}] \
        D1 [even MD1] D2 [even MD2] D3 [even MD3]]]
    set total [llength $sequence]
    set per_row [expr {int(($row_width - 0.65) / ($l + 0.29)) - 2*$dummies - 1}]
    set array_rows [expr {max(1, int(ceil(2.0 * $total / $per_row)))}]
    # an odd count of rows keeps the LSB unit in the middle row
    if {$array_rows % 2 == 0} { incr array_rows }
    set done 0
    for {set r 0} {$r < $array_rows} {incr r} {
        set n [expr {($total * ($r + 1)) / $array_rows - $done}]
        set list {}
        foreach u [lrange $sequence $done [expr {$done + $n - 1}]] {
            lassign [dict get $table $u] drain gate side
            lappend list [list $drain $gate $side] [list $drain $gate $side]
        }
        set start vdd
        if {$r == $array_rows / 2} { set list [linsert $list 0 {du0 ib b}]; set start du0 }
        incr done $n
        lassign [fingers vdd $list $start $dummies] c g s
        plan vdd dac$r outer p [list [list XA$r [model MB] $w $l $c $g $s]]
    }
}

# gain inverters and trim switches with their inverters
proc switches {} {
    set p {}; set n {}
    foreach k {1 2 3} {
        set g g[expr {$k-1}]
        lappend p [alone MI${k}p ${g}b $g vdd]
        lappend n [alone MI${k}n ${g}b $g vss]
    }
    plan vdd gain_p outer p $p
    plan nmos gain_n outer n $n
    set p {}; set n {}
    foreach k {0 1 2 3} {
        lappend p [alone MD${k}s  vbl   t${k}b du$k]
        lappend p [alone MD${k}d  vss   t$k   du$k]
        lappend p [alone MI${k}tp t${k}b t$k  vdd]
        lappend n [alone MI${k}tn t${k}b t$k  vss]
    }
    plan vdd trim_p outer p $p
    plan nmos trim_n outer n $n
}

# source switches of the tails and the loads, one unit array of each kind;
# odd NMOS devices take the row ends
proc source_switches {} {
    global dummies
    set table {S0 {MS0t ts0 vss b} S1 {MS1t ts1 g0b b} S2 {MS2t ts2 g1b b}
               S3 {MS3t ts3 g2b b} SR {MSrt tsr vss b} SW {MSwt tsw vss b}}
    lassign [finger $::MS0t] w l nf
    set counts {}
    foreach {u entry} $table {
        lassign $entry d drain gate side
        lassign [finger [size $d]] wd ld
        if {abs($wd - $w) > 1e-6 || $ld != $l} { error "$d: switch fingers differ from MS0t" }
        dict set units $u [lrange $entry 1 end]
        lappend counts $u [even $d]
    }
    lassign [fingers vdd [units [spread $counts] $units] vdd $dummies] c g s
    plan vdd switch_p outer p [list [list XSP [model MS0t] $w $l $c $g $s]] {vdd}

    set table {S0 {MS0l ls0 vdd b} S1 {MS1l ls1 g0 b} S2 {MS2l ls2 g1 b}
               S3 {MS3l ls3 g2 b} SR {MSrl lsr vdd b} SN {MSnl lsn vdd b}}
    lassign [finger $::MS0l] w l nf
    set counts {}
    set singles {}
    set units {}
    foreach {u entry} $table {
        lassign $entry d drain gate side
        lassign [finger [size $d]] wd ld nd
        if {abs($wd - $w) > 1e-6 || $ld != $l} { error "$d: switch fingers differ from MS0l" }
        dict set units $u [lrange $entry 1 end]
        if {$nd / 2} { lappend counts $u [expr {$nd / 2}] }
        if {$nd % 2} { lappend singles $u }
    }
    if {[llength $singles] > 2} { error "switch_n: more than two odd switches" }
    set list [units [spread $counts] $units]
    set start vss
    if {[llength $singles] > 0} {
        set first [dict get $units [lindex $singles 0]]
        set list [linsert $list 0 $first]
        set start [lindex $first 0]
    }
    if {[llength $singles] > 1} { lappend list [dict get $units [lindex $singles 1]] }
    lassign [fingers vss $list $start $dummies] c g s
    plan nmos switch_n outer n [list [list XSN [model MS0l] $w $l $c $g $s]] {vss}
}

# start-up kicks; the tail kick has a strip of its own, since kn beside kick coupled into it
proc kick {} {
    plan nmos kick_n outer n [list [alone MKI ib kick vss] [alone MKS kick vbl vss]]
    plan nmos kick_tail outer n [list [alone MKM vtail kn vss] [alone MKN kn kn vss] \
        [alone MKV kn vbl vss]]
    plan vdd kick_p outer p [list [alone MKP kn ib vdd]]
    set caps {}
    foreach {c top bottom} {CKICK kick vdd} {
        lassign [size $c] w l
        lappend caps [list X$c $w $l $top $bottom]
    }
    plan nmos kick_c mim n $caps
}

# ---- Strips ------------------------------------------------------------------
# Devices sit left to right on one line from x0; tracks and straps run at
# least the band wide, so that any metal3 line in the band meets them.
proc strip {key mode kind instances order yb} {
    global x0 band device_gap strap_pitch track_pitch
    if {$mode eq "mim"} { return [capacitors $instances $yb] }
    set outer [expr {$mode eq "outer"}]
    set present {}
    foreach inst $instances { lappend present {*}[lindex $inst 4] }
    set kept {}
    foreach n $order { if {$n in $present} { lappend kept $n } }
    set order $kept
    set x [expr {$x0 + 0.6}]
    set places {}
    set track_nets $order; set strap_nets {}; set wmax 0; set rhmax 0
    foreach inst $instances {
        lassign $inst name model w l cols gates sides
        lassign [row_size $kind $w $l [llength $gates] $outer] rw rh
        lappend places $x
        set x [expr {$x + $rw + $device_gap}]
        foreach c $cols { if {$c ni $track_nets} { lappend track_nets $c } }
        foreach g $gates side $sides {
            if {$g ne "tie" && [list $side $g] ni $strap_nets} { lappend strap_nets [list $side $g] }
        }
        set wmax  [expr {max($wmax, $w)}]
        set rhmax [expr {max($rhmax, $rh)}]
    }
    set x1 [expr {max($x - $device_gap + 0.6, $x0 + $band)}]
    lassign [row_offsets $kind] dx dy pad
    set below 0; set above 0
    foreach s $strap_nets { if {[lindex $s 0] eq "b"} { incr below } else { incr above } }
    set y [expr {$below ? $yb + 0.2 + ($below-1)*$strap_pitch + $pad - $dy : $yb}]
    set yp [expr {$y + $dy - $pad}]

    if {$outer} {
        set straps {}
        set i 0
        foreach s $strap_nets {
            set g [lindex $s 1]
            dict set straps $g [expr {$yp - $i*$strap_pitch}]
            shape $g $x0 [expr {[dict get $straps $g]-0.2}] $x1 [expr {[dict get $straps $g]+0.2}]
            incr i
        }
        set tracks {}
        set yc [q [expr {$y + $dy + $wmax + 0.85}]]
        foreach n $track_nets {
            dict set tracks $n $yc
            shape $n $x0 [expr {$yc-0.25}] $x1 [expr {$yc+0.25}]
            set yc [expr {$yc + $track_pitch}]
        }
        set top [expr {$yc - $track_pitch + 0.25}]
        foreach inst $instances xi $places {
            lassign $inst name model w l cols gates sides
            row $name $kind $w $l $cols $gates $sides $xi $y {} \
                [list model $model outer 1 span [list $x0 $x1] tracks $tracks straps $straps]
        }
    } else {
        if {[llength $instances] != 1} { error "strip $key: one device an inner strip" }
        lassign [lindex $instances 0] name model w l cols gates sides
        row $name $kind $w $l $cols $gates $sides [lindex $places 0] $y $order \
            [list model $model span [list $x0 $x1]]
        set top [expr {$y + $rhmax}]
        if {$above} { set top [expr {max($top, $y + $dy + $w + $pad + ($above-1)*$strap_pitch + 0.2)}] }
    }
    return [list $x0 $yb $x1 $top]
}

# MIM capacitors {name w l top bottom} right of the band, over tracks of
# their nets: the bottom plate drops on metal3, the top plate on metal4
proc capacitors {instances yb} {
    global x0 band track_pitch
    set nets {}
    foreach inst $instances {
        foreach n [lrange $inst 3 4] { if {$n ni $nets} { lappend nets $n } }
    }
    set yc [expr {$yb + 0.25}]
    foreach n $nets {
        dict set tracks $n $yc
        set yc [expr {$yc + $track_pitch}]
    }
    set ym [q [expr {$yc - $track_pitch + 1.25}]]
    set x [expr {$x0 + $band + 1.0}]
    set top $ym
    foreach inst $instances {
        lassign $inst name w l up down
        box values [q $x]um [q $ym]um [q $x]um [q $ym]um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
        set bw [expr {$w + 1.86}]
        set yt [dict get $tracks $down]
        rect metal3 [expr {$x+$bw-0.7}] [expr {$yt-0.3}] [expr {$x+$bw}] [expr {$ym+0.5}]
        rect via2 [expr {$x+$bw-0.55}] [expr {$yt-0.2}] [expr {$x+$bw-0.15}] [expr {$yt+0.2}]
        set yt [dict get $tracks $up]
        rect metal4 [expr {$x+0.6}] [expr {$yt-0.3}] [expr {$x+1.8}] [expr {$ym+1.0}]
        rect metal3 [expr {$x+0.4}] [expr {$yt-0.3}] [expr {$x+2.0}] [expr {$yt+0.3}]
        rect via3 [expr {$x+1.3}] [expr {$yt-0.2}] [expr {$x+1.7}] [expr {$yt+0.2}]
        rect via2 [expr {$x+0.5}] [expr {$yt-0.2}] [expr {$x+0.9}] [expr {$yt+0.2}]
        set top [expr {max($top, $ym + $l + 0.4)}]
        set x [expr {$x + $bw + 2.0}]
    }
    set x1 [expr {$x - 1.4}]
    foreach n $nets {
        set yc [dict get $tracks $n]
        shape $n $x0 [expr {$yc-0.25}] $x1 [expr {$yc+0.25}]
    }
    return [list $x0 $yb $x1 $top]
}

# ---- Cell --------------------------------------------------------------------
file mkdir [file dirname $out]
load gmneg
set x0 0.0

foreach k {0 1 2 3} { pair $k }
tails
loads
replica
well_loop
dac
switches
source_switches
kick

# regions bottom to top: well {tap kind, ring net, deep n-well} and strips
# (patterns in key order). A region of NMOS whose bulk is not vss takes a
# deep n-well: {p BULK 1}.
set order {
    nmos  {p vss   0}  {trim_n gain_n kick_c kick_n kick_tail sense* mirror switch_n load*}
    vwell {n vwell 0}  {pair3.* pair2.* pair0.* pair1.* replica clamp tail*}
    vdd   {n vdd   0}  {switch_p push kick_p dac* gain_p trim_p}
}
foreach entry $plan { dict set strips [lindex $entry 1] $entry }
if {[dict size $strips] != [llength $plan]} { error "strip keys repeat" }


set yr 0.0
set placed 0
foreach {region well keys} $order {
    lassign $well kind net deep
    set expanded {}
    foreach pattern $keys {
        lappend expanded {*}[lsort -dictionary [lsearch -all -inline -glob [dict keys $strips] $pattern]]
    }
    if {$expanded eq ""} continue
    # other wells keep 4.5 um from a deep n-well
    if {$deep && $placed} { set yr [expr {$yr + $deep_margin + 5.0}] }
    set r0 $yr
    set r1 [expr {$x0 - $clear}]
    foreach key $expanded {
        lassign [dict get $strips $key] reg k mode dk instances o
        if {$reg ne $region} { error "strip $key belongs to $reg" }
        lassign [strip $key $mode $dk $instances $o [expr {$yr + $clear}]] bx0 by0 bx1 by1
        ring $net $kind [expr {$bx0-$clear}] $yr [expr {$bx1+$clear}] [expr {$by1+$clear}]
        if {$kind eq "n"} {
            rect nwell [expr {$bx0-$clear-0.5}] [expr {$yr-0.5}] [expr {$bx1+$clear+0.5}] [expr {$by1+$clear+0.5}]
        }
        set yr [expr {$by1 + $clear}]
        set r1 [expr {max($r1, $bx1 + $clear)}]
        incr placed
    }
    if {$deep} {
        deep_well [expr {$x0 - $clear}] $r0 $r1 $yr
        set yr [expr {$yr + $deep_margin + 5.0 - $region_gap}]
    }
    set yr [expr {$yr + $region_gap}]
}
if {$placed != [llength $plan]} { error "placed $placed of [llength $plan] strips" }

# ---- Metal3 lines ------------------------------------------------------------
# One line a net over all its pieces and its tap rings, in the band.
set span {}
foreach s $shapes {
    lassign $s n sx0 sy0 sx1 sy1
    set yc [expr {($sy0 + $sy1) / 2}]
    if {[dict exists $span $n]} {
        lassign [dict get $span $n] a b c
        dict set span $n [list [expr {min($a,$yc)}] [expr {max($b,$yc)}] [incr c]]
    } else {
        dict set span $n [list $yc $yc 1]
    }
}
foreach e $edges {
    lassign $e n ex0 ex1 ey
    if {![dict exists $span $n]} continue
    lassign [dict get $span $n] a b c
    dict set span $n [list [expr {min($a,$ey)}] [expr {max($b,$ey)}] [incr c]]
}
set lines {}
set apart {{xp xn}}   ;# lines kept three pitches apart
foreach n [lsort [dict keys $span]] {
    lassign [dict get $span $n] a b c
    if {$c < 2} continue
    set y0 [expr {$a - 0.45}]
    set y1 [expr {$b + 0.45}]
    set blocked {}
    foreach line $lines {
        lassign $line ln lx la lb
        set gap [expr {[list $ln $n] in $apart || [list $n $ln] in $apart ? 3.2 : 0.8}]
        if {$ln ne $n && $la < $y1 + 0.5 && $y0 - 0.5 < $lb} {
            lappend blocked [list [expr {$lx - $gap}] [expr {$lx + $gap}]]
        }
    }
    set found ""
    for {set x [expr {$x0 + 1.0}]} {$x <= $x0 + $band - 1.0} {set x [expr {$x + 0.05}]} {
        set free 1
        foreach range $blocked {
            if {[lindex $range 0] < $x && $x < [lindex $range 1]} { set free 0; break }
        }
        if {$free} { set found [q $x]; break }
    }
    if {$found eq ""} { error "no room in the band for the metal3 line of $n" }
    vertical $n $found $y0 $y1
    lappend lines [list $n $found $y0 $y1]
}

# ---- Ports -------------------------------------------------------------------
set i 1
foreach n {vdd vss xp xn vcm ib g0 g1 g2 t0 t1 t2 t3} {
    set piece {}
    foreach s $shapes { if {[lindex $s 0] eq $n} { set piece $s; break } }
    if {$piece eq ""} { error "port $n has no metal2" }
    lassign $piece n sx0 sy0 sx1 sy1
    box values [q $sx0]um [q $sy0]um [q [expr {$sx0+1.0}]]um [q $sy1]um
    label $n c metal2
    port make $i
    incr i
}

select top cell
lassign [box values] bx0 by0 bx1 by1
puts "gmneg: [q [expr {($bx1 - $bx0) * 0.005}]] x [q [expr {($by1 - $by0) * 0.005}]] um"

gds write $out.gds
quit -noprompt
