# ------------------------------------------------------------------------------
# ota.tcl  Drawn OTA with its CMFB, SKY130
# ------------------------------------------------------------------------------

# ---- Sizes (xschem/ota.sch) --------------------------------------------------
# W over all fingers; pairs equal
#                    W (um)   L (um)   nf
set MP1              {2300     2.00     92}
set MP2              {2300     2.00     92}
set MN1              {3000     1.00     150}
set MN2              {3000     1.00     150}
set MH               {600      0.50     30}
set MF               {200      0.35     20}
set MB0              {16       1.00     1}
set MB1              {48       1.00     3}
set MB2              {16       1.00     1}
set MCN              {160      1.00     8}
set MND              {10       2.00     1}
set MNS              {21.6     2.00     4}
set MNP              {30       2.00     3}
set MHR              {37.5     0.50     1}
set MPR              {288      2.00     12}
set MCP              {100      0.50     10}
set MTE              {12.8     1.00     2}
set ME1A             {30.8     2.00     2}
set ME1B             {30.8     2.00     2}
set ME2A             {30.8     2.00     2}
set ME2B             {30.8     2.00     2}
set MEN1             {6        2.00     1}
set MEN2             {6        2.00     1}
set CC               {16       16}            ;# MIM W x L (um), vf to each output
set CS               {14.5     20.3}          ;# MIM W x L (um), across each sense resistor
set RC               {0.35     2000}          ;# res_high_po W x L (um), each output to cms
set res_nx           22                         ;# segments of each serpentine
set rows_n           4                          ;# rows of the NMOS inverters
set rows_p           4                          ;# rows of the PMOS inverters
set dummies_inverter 1                          ;# dummy fingers at each row end
set dummies_cmfb     1

# ---- Spacings (um) -----------------------------------------------------------
set clear       1.2     ;# tap ring centre line to a row
set well_gap    5.0     ;# n-wells to the MIM capacitors
set tap_gap     2.5     ;# substrate tap ring to an n-well
set bus_pitch   0.8     ;# channel buses, metal2
set bus_height  0.5
set cap_gap     4.0     ;# between the two MIM capacitors (capm.11)
set res_gap     4.0     ;# deep n-well ring to the resistors; clears the outn stub
set res_mid     2.0     ;# between the two resistors
set capw        17.86   ;# MIM cell boxes, checked against the generator
set caph        16.4
set sensew      16.36
set senseh      20.7
set out         build/layout/ota

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ---- Procedures --------------------------------------------------------------
proc at {name key} { global rows; return [dict get $rows $name $key] }

# a row with its tap ring; the box is kept for the well outlines
proc unit {name kind size cols gates sides x y ring {order {}} {opts {}}} {
    global rows clear
    lassign $size w l
    lassign [row_size $kind $w $l [llength $gates]] rw rh
    # narrow rows: tracks and straps reach out towards the ring, for more lines
    if {[dict exists $opts wide]} {
        dict set opts span [list [expr {$x - 0.9}] [expr {$x + $rw + 0.9}]]
        dict unset opts wide
    }
    row $name $kind $w $l $cols $gates $sides $x $y $order $opts
    dict set rows $name box [list $x $y [expr {$x + $rw}] [expr {$y + $rh}]]
    # x extent of the tracks and straps, as row draws them
    set p  [expr {$l + 0.29}]
    set nf [llength $gates]
    set x0 [expr {$x + [lindex [row_offsets $kind] 0]}]
    set xm [expr {$x0 + $nf*$p/2}]
    set span [list [expr {min($x0 - 0.3, $xm - 1.3)}] [expr {max($x0 + $nf*$p + 0.3, $xm + 1.3)}]]
    if {[dict exists $opts span]} { set span [dict get $opts span] }
    dict set rows $name span $span
    ring $ring [expr {$kind eq "n" ? "p" : "n"}] [expr {$x - $clear}] [expr {$y - $clear}] \
        [expr {$x + $rw + $clear}] [expr {$y + $rh + $clear}]
    return [list $rw $rh]
}

# outline of some rows' boxes, grown by g
proc outline {names g} {
    global rows
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach n $names {
        lassign [at $n box] a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list [expr {$x0-$g}] [expr {$y0-$g}] [expr {$x1+$g}] [expr {$y1+$g}]]
}

# Metal3 line from pieces of its net to a wire of its own layer, such as a
# MIM bottom plate: one piece is enough.
proc stub {net x y0 y1} {
    set hits [metal3 $net $x $y0 $y1]
    if {$hits < 1} { error "metal3 stub $net at $x joins no piece" }
}

# metal1 round the unused gate pads of a short-gate row (met1.6)
proc pads {kind l nf x y} {
    set p [expr {$l + 0.29}]
    set x0 [expr {$x + [lindex [row_offsets $kind] 0]}]
    for {set f 0} {$f < $nf} {incr f} {
        set gx [expr {$x0 + ($f+0.5)*$p}]
        rect metal1 [expr {$gx-0.16}] [expr {$y-0.13}] [expr {$gx+0.16}] [expr {$y+0.13}]
    }
}

# MIM capacitor of size {W L} at x y, its generator box checked; flipped turns it
# over left to right, so that the bottom plate's via strip faces the other way
proc mim {name size x y boxw boxh flipped} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w [lindex $size 0] l [lindex $size 1]
    select cell $name
    lassign [box values] b0 b1 b2 b3
    if {abs(($b2 - $b0)*0.005 - $boxw) > 0.006 || abs(($b3 - $b1)*0.005 - $boxh) > 0.006} {
        error "$name: generator box differs from $boxw x $boxh"
    }
    if {$flipped} { sideways }
    select clear
}

# units of each inverter half in row r of n; the larger rows sit at both ends
proc share {units r n} {
    set k [expr {$r < ($n + 1) / 2 ? 2*$r : 2*($n - 1 - $r) + 1}]
    return [expr {$units / $n + ($k < $units % $n)}]
}

# ---- Cell --------------------------------------------------------------------
file mkdir [file dirname $out]
load ota
foreach pair {{MP1 MP2} {MN1 MN2} {ME1A ME1B} {ME2A ME2B} {ME1A ME2A} {MEN1 MEN2}
              {MB0 MB2}} {
    same {*}$pair
}
if {[lindex $MN1 2] % 2 || [lindex $MP1 2] % 2} { error "inverter nf must be even" }

# ---- Deep n-well: NMOS inverters in ABBA rows (bulk vbn) ---------------------
lassign [finger $MN1] wn ln nfn
set units_n [expr {$nfn / 2}]
set most_n  [share $units_n 0 $rows_n]
set flip    0
set names_n {}
set y 0
for {set r 0} {$r < $rows_n} {incr r} {
    set u [share $units_n $r $rows_n]
    set a {outn xp t}
    set b {outp xn b}
    if {$u % 2} {
        if {$flip} { lassign [list $b $a] a b }
        set flip [expr {!$flip}]
    }
    # shorter rows take more dummies, so that every row is alike in width
    set d [expr {$dummies_inverter + 2*($most_n - $u)}]
    lassign [interdigitate vsn $a $b $u $d] c g s
    # source track between the drains, each drain beside one input's strap
    lassign [unit XN$r n [list $wn $ln] $c $g $s 0 $y vbn {outn vsn outp}] wN hN
    lappend names_n XN$r
    set y [expr {$y + $hN + 2*$clear}]
}
set cx [expr {$wN / 2}]

# side column: footer, clamp diode and CMFB mirror, centred on xs
lassign [finger $MF] wf lf nff
set list {}
for {set f 0} {$f < $nff} {incr f} { lappend list {vsn vf t} }
lassign [fingers vss $list vss 0] cF gF sF
lassign [row_size n $wf $lf [llength $gF]] wF hF

lassign [finger $MCN] wc lc nfc
set list {}
for {set f 0} {$f < $nfc} {incr f} { lappend list {vbn vbn b} }
lassign [fingers vss $list vss 0] cC gC sC
lassign [row_size n $wc $lc [llength $gC]] wC hC

lassign [finger $MEN1] we le nfe
lassign [chain [list [list vss eb eb b $nfe] [list vss vf eb b $nfe]] $dummies_cmfb] cM gM sM
lassign [row_size n $we $le [llength $gM]] wM hM

set xs [expr {$wN + 2*$clear + max($wF, $wC, $wM)/2}]
unit XMCN n [list $wc $lc] $cC $gC $sC [expr {$xs - $wC/2}] 0 vbn {vss vbn}
set y [expr {$hC + 2*$clear}]
unit XMEN n [list $we $le] $cM $gM $sM [expr {$xs - $wM/2}] $y vbn {eb vss vf}
set y [expr {$y + $hM + 2*$clear}]
unit XMF n [list $wf $lf] $cF $gF $sF [expr {$xs - $wF/2}] $y vbn {vss vsn}
pads n $lf $nff [expr {$xs - $wF/2}] [expr {$y + 0.44 - 0.275}]

# deep n-well with n-well ring (vdd)
lassign [deep_well {*}[outline [concat $names_n XMCN XMEN XMF] $clear]] dx0 dy0 dx1 dy1

# ---- Channel: metal2 buses ---------------------------------------------------
# deep n-well nets lowest and the PMOS source highest, so that lines from below
# and from above share places; each input lies between the other input and the
# output in phase with it, with a free track either side of the four
set buses {vbn vsn vss - outp xp xn outn - vdd vbp vh ve eb vf ib nd - vsp vcm vhr}
set ybus [expr {$dy1 + 0.7 + 0.8 + $bus_height/2}]
foreach n $buses {
    if {$n ne "-"} { dict set bus $n $ybus }
    set ybus [expr {$ybus + $bus_pitch}]
}
set ytw [expr {$ybus - $bus_pitch + $bus_height/2 + 0.8}]

# ---- vbp n-well: PMOS inverters in ABBA rows, header and CMFB input ----------
lassign [finger $MP1] wp lp nfp
set units_p [expr {$nfp / 2}]
set most_p  [share $units_p 0 $rows_p]
set flip 0
set names_p {}
set yP [expr {$ytw + 0.5 + $clear}]
set y $yP
for {set r 0} {$r < $rows_p} {incr r} {
    set u [share $units_p $r $rows_p]
    set a {outn xp b}
    set b {outp xn t}
    if {$u % 2} {
        if {$flip} { lassign [list $b $a] a b }
        set flip [expr {!$flip}]
    }
    set d [expr {$dummies_inverter + 2*($most_p - $u)}]
    lassign [interdigitate vsp $a $b $u $d] c g s
    lassign [row_size p $wp $lp [llength $g]] wP hP
    unit XP$r p [list $wp $lp] $c $g $s [expr {$cx - $wP/2}] $y vbp {outn vsp outp}
    lappend names_p XP$r
    set y [expr {$y + $hP + 2*$clear}]
}
set x [expr {$cx + $wP/2 + 2*$clear}]

# header and bulk clamp, then the replica loop and the CMFB input quad
set xA $x
lassign [finger $MH] wh lh nfh
set list {}
for {set f 0} {$f < $nfh} {incr f} { lappend list {vsp vh b} }
lassign [fingers vdd $list vdd 0] c g s
lassign [unit XMH p [list $wh $lh] $c $g $s $x $yP vbp {vdd vsp}] w h
set x [expr {$x + $w + 2*$clear}]
set yA [expr {$yP + $h + 2*$clear}]

lassign [finger $MCP] wm lm nfm
set list {}
for {set f 0} {$f < $nfm} {incr f} { lappend list {vbp vbp b} }
lassign [fingers vdd $list vdd 0] c g s
lassign [unit XMCP p [list $wm $lm] $c $g $s $x $yP vbp {vdd vbp} {wide 1}] w h

# the replica slice left of MPR: MPR's twelve fingers would push it under the
# outn capacitor stub, where its three lines find no place
set x $xA
lassign [finger $MHR] wr lr nfr
lassign [chain [list [list vdd vhr vh b $nfr]] 0] c g s
lassign [unit XMHR p [list $wr $lr] $c $g $s $x $yA vbp {vdd vhr} {wide 1}] w h
set x [expr {$x + $w + 2*$clear}]

lassign [finger $MPR] wr2 lr2 nfr2
lassign [chain [list [list vhr vh vcm b $nfr2]] 0] c g s
lassign [unit XMPR p [list $wr2 $lr2] $c $g $s $x $yA vbp {vhr vh}] w h
set x [expr {$x + $w + 2*$clear}]

# 1A 2A 2B 1B on a common source: both pairs share one centre
lassign [finger $ME1A] wi li nfi
set list {}
foreach {drain gate side} {eb cms t vf vcm b vf vcm b eb cms t} {
    for {set f 0} {$f < $nfi} {incr f} { lappend list [list $drain $gate $side] }
}
lassign [fingers ve $list [expr {$nfi % 2 ? "eb" : "ve"}] $dummies_cmfb] c g s
lassign [unit XME p [list $wi $li] $c $g $s $x $yA vbp {eb ve vf}] w h

lassign [outline $names_p [expr {$clear + 0.5}]] px0 py0 px1 py1
rect nwell $px0 $ytw $px1 $py1
lassign [outline {XMH XMCP XMHR XMPR XME} [expr {$clear + 0.5}]] a b qx1 qy1
rect nwell [expr {$px1 - 1.0}] $ytw $qx1 $qy1
set px1 [expr {max($px1, $qx1)}]

# substrate NMOS, then the vdd n-well with the mirror inputs and CMFB tail,
# standing on one line above the vbp n-well
set ybase [expr {$qy1 + $tap_gap + $clear}]

lassign [finger $MND] wd ld nfd
lassign [finger $MNP] wq lq nfq
if {$wd != $wq || $ld != $lq} { error "MND and MNP fingers differ" }
lassign [chain [list [list vss nd nd b $nfd] [list vss vbp nd b $nfq]] 0] c g s
lassign [row_size n $wd $ld [llength $g]] w h
# ring about 1.3 um clear of the vbp n-well beside it
set x [expr {$xA + 2.0}]
unit XMND n [list $wd $ld] $c $g $s $x $ybase vss {nd vss vbp} {wide 1}
set x [expr {$x + $w + 2*$clear}]

lassign [finger $MNS] ws ls nfs
lassign [chain [list [list vss vh nd b $nfs]] 0] c g s
lassign [row_size n $ws $ls [llength $g]] w h
unit XMNS n [list $ws $ls] $c $g $s $x $ybase vss {vss vh} {wide 1}
set x [expr {$x + $w + $clear + $tap_gap}]
# the mirror inputs clear of the outn capacitor stub, whose keep lines would
# leave XMB no place for its three lines
set xstub [expr {$xA + 2*$capw + $cap_gap - 4.0}]
if {$x < $xstub + 1.6} { set x [expr {$xstub + 1.6}] }

set vx0 $x
set x [expr {$x + 0.5 + $clear}]
lassign [finger $MB0] wb lb nfb
lassign [chain [list [list vdd nd ib b 1] [list vdd ib ib b 1]] 0] c g s
lassign [row_size p $wb $lb [llength $g]] w h
unit XMB p [list $wb $lb] $c $g $s $x $ybase vdd {nd vdd ib} {wide 1}
set x [expr {$x + $w + 2*$clear}]
lassign [finger $MB1] wb1 lb1 nfb1
lassign [chain [list [list vdd vbn ib b $nfb1]] 0] c g s
lassign [row_size p $wb1 $lb1 [llength $g]] w h
unit XMB1 p [list $wb1 $lb1] $c $g $s $x $ybase vdd {vdd vbn} {wide 1}
set x [expr {$x + $w + 2*$clear}]
lassign [finger $MTE] wt lt nft
lassign [chain [list [list vdd ve ib b $nft]] 0] c g s
lassign [row_size p $wt $lt [llength $g]] w h
unit XMTE p [list $wt $lt] $c $g $s $x $ybase vdd {vdd ve} {wide 1}
set x [expr {$x + $w + $clear + 0.5}]
lassign [outline {XMB XMB1 XMTE} [expr {$clear + 0.5}]] a vy0 b vy1
rect nwell $vx0 $vy0 $x $vy1

set xr1 $x
set qy1 [expr {max($qy1, $vy1)}]

# Miller capacitors: mirror images about the line between them, top plates
# facing it, so that outp and outn see the same surroundings.
set xc1 $xA
set xc2 [expr {$xc1 + $capw + $cap_gap}]
set yc  [expr {$qy1 + $well_gap}]
mim XCC1 $CC $xc1 $yc $capw $caph 1
mim XCC2 $CC $xc2 $yc $capw $caph 0
set xg [expr {$xc1 + $capw + $cap_gap/2}]
set ym [expr {$yc + $caph/2}]
rect metal4 [expr {$xc1 + [lindex $CC 0] + 0.5}] [expr {$ym-0.5}] [expr {$xc2 + 1.36}] [expr {$ym+0.5}]
rect metal3 [expr {$xg-0.4}] [expr {$ym-0.4}] [expr {$xg+0.4}] [expr {$ym+0.4}]
rect via3   [expr {$xg-0.2}] [expr {$ym-0.2}] [expr {$xg+0.2}] [expr {$ym+0.2}]
set xr1 [expr {max($xr1, $xc2 + $capw)}]
set py1 [expr {max($py1, $yc + $caph)}]

# ---- CMFB sense resistors (substrate, vss) -----------------------------------
# Two serpentines right of the deep n-well, the second a mirror image of the
# first: outp and outn ends face each other in the middle, the cms ends lie
# outside, joined by a strap above both
lassign $RC wrc lrc
set seg [q [expr {double($lrc) / $res_nx}]]
set rw  [expr {$res_nx * ($wrc + 0.48) - 0.48}]              ;# segments 0.48 apart
set ys  [expr {[dict get $bus vbn] - $bus_height/2 - 0.55}]  ;# cms strap
set yp  [expr {$ys - 0.9}]                                   ;# output pads
set ytr [expr {$yp - 1.1}]                                   ;# resistor tops
set ybr [expr {$ytr - $seg}]
if {$ybr < $dy0} { error "resistors reach the substrate ring" }
set xa [expr {$dx1 + 0.7 + $res_gap}]
set xb [expr {$xa + $rw + $res_mid}]
foreach name {XRCP XRCN} x [list $xa $xb] {
    box values [q $x]um [q $ybr]um [q $x]um [q $ybr]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name \
        w $wrc l $seg nx $res_nx snake 1 guard 0
    select cell $name
    # both ends below as drawn; turned over to face the strap
    upsidedown
    if {$name eq "XRCN"} { sideways }
    lassign [box values] b0 b1 b2 b3
    if {abs($b0*0.005 - [q $x]) > 0.006 || abs($b1*0.005 - [q $ybr]) > 0.006 ||
        abs(($b2 - $b0)*0.005 - $rw) > 0.006 || abs(($b3 - $b1)*0.005 - $seg) > 0.006} {
        error "$name: generator box $b0 $b1 $b2 $b3 differs"
    }
    select clear
}
set xrp [expr {$xa + $rw - $wrc/2}]
set xrn [expr {$xb + $wrc/2}]
set xcl [expr {$xa + $wrc/2}]
set xcr [expr {$xb + $rw - $wrc/2}]
foreach {x y} [list $xrp $yp $xrn $yp $xcl $ys $xcr $ys] {
    rect mcon   [expr {$x-0.085}] [expr {$ytr-0.5}]  [expr {$x+0.085}] [expr {$ytr-0.33}]
    rect metal1 [expr {$x-0.185}] [expr {$ytr-0.6}]  [expr {$x+0.185}] [expr {$y+0.215}]
    rect via1   [expr {$x-0.13}]  [expr {$y-0.13}]   [expr {$x+0.13}]  [expr {$y+0.13}]
}
shape outp [expr {$xrp-0.4}] [expr {$yp-0.25}] [expr {$xrp+0.4}] [expr {$yp+0.25}]
shape outn [expr {$xrn-0.4}] [expr {$yp-0.25}] [expr {$xrn+0.4}] [expr {$yp+0.25}]
shape cms  [expr {$xcl-0.3}] [expr {$ys-0.25}] [expr {$xcr+0.3}] [expr {$ys+0.25}]
set xr1 [expr {max($xr1, $xb + $rw + 0.5)}]

# Sense bypass capacitors over the resistors, mirror images as the resistors
# are: bottom plates on cms, top plates by metal4 to the output lines
set ycs [expr {$ytr - 1.5 - $senseh}]
set xs1 $xa
set xs2 [expr {$xb + $rw - $sensew}]
if {$xs2 - ($xs1 + $sensew) < $cap_gap} { error "sense capacitors closer than $cap_gap um" }
if {$ycs < $ybr} { error "sense capacitors reach below the resistors" }
mim XCS1 $CS $xs1 $ycs $sensew $senseh 1
mim XCS2 $CS $xs2 $ycs $sensew $senseh 0
set yv  [expr {$yp + 0.45}]
set yj  [expr {$ycs + $senseh - 2.5}]
foreach {x xin} [list $xrp [expr {$xs1 + $sensew - 3.0}] $xrn [expr {$xs2 + 3.0}]] {
    rect metal4 [expr {min($x, $xin) - 0.5}] [expr {$yj - 0.5}] [expr {max($x, $xin) + 0.5}] [expr {$yj + 0.5}]
    rect metal4 [expr {$x - 0.5}] [expr {$yj - 0.5}] [expr {$x + 0.5}] [expr {$yv + 0.5}]
    rect metal3 [expr {$x - 0.4}] [expr {$yv - 0.4}] [expr {$x + 0.4}] [expr {$yv + 0.4}]
    rect via3   [expr {$x - 0.2}] [expr {$yv - 0.2}] [expr {$x + 0.2}] [expr {$yv + 0.2}]
}

# ---- Substrate ring (vss) ----------------------------------------------------
set sg [expr {0.7 + 0.6 + $tap_width/2}]
set sx0 [expr {min($dx0 - 0.7, $px0) - 0.6 - $tap_width/2}]
set sx1 [expr {max($px1, $xr1 + 1.0) + 0.6 + $tap_width/2}]
set sy0 [expr {$dy0 - $sg}]
set sy1 [expr {$py1 + 0.6 + $tap_width/2}]
ring vss p $sx0 $sy0 $sx1 $sy1

# buses are drawn once the lines are known, only as far as these reach
foreach n $buses {
    if {$n eq "-"} continue
    set y [dict get $bus $n]
    lappend shapes [list $n [expr {$sx0+0.6}] [expr {$y-$bus_height/2}] \
        [expr {$sx1-0.6}] [expr {$y+$bus_height/2}]]
}
# vss bus onto the ring's sides
set y [dict get $bus vss]
foreach x [list $sx0 $sx1] {
    rect metal2 [expr {$x-0.25}] [expr {$y-$bus_height/2}] [expr {$x+0.6}] [expr {$y+$bus_height/2}]
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# ---- Metal3 lines ------------------------------------------------------------
proc busy {n} { global bus; return [dict get $bus $n] }
set ylo [expr {[at XN0 b] - 0.4}]
set yhi [expr {[at XP[expr {$rows_p-1}] t] + 0.4}]
set ringlo [expr {[lindex [at XN0 box] 1] - $clear - 0.4}]
set ringhi [expr {[lindex [at XP[expr {$rows_p-1}] box] 3] + $clear + 0.4}]
# two like groups; within each, left and right swap the halves
foreach gx [list [expr {$cx - $wN/4}] [expr {$cx + $wN/4}]] {
    foreach {left right d} {outn outp 1.2 outp outn 2.0 xn xp 3.6 xp xn 4.4} {
        vertical $left  [expr {$gx - $d}] $ylo $yhi
        vertical $right [expr {$gx + $d}] $ylo $yhi
    }
    vertical vsn $gx [expr {[at XN0 vsn] - 0.6}] [expr {[busy vsn] + 0.4}]
    vertical vsp $gx [expr {[busy vsp] - 0.4}] [expr {[at XP[expr {$rows_p-1}] vsp] + 0.6}]
    foreach x [list [expr {$gx - 5.2}] [expr {$gx + 5.2}]] {
        vertical vbn $x $ringlo [expr {[busy vbn] + 0.4}]
        vertical vbp $x [expr {[busy vbp] - 0.4}] $ringhi
    }
    foreach x [list [expr {$gx - 6.0}] [expr {$gx + 6.0}]] {
        vertical vdd $x [expr {$dy1 - 0.7}] [expr {[busy vdd] + 0.4}]
    }
}

# first free place for a line over a row's tracks, stepping out from the middle
proc slot {net y0 y1 name} {
    global verticals
    lassign [at $name span] lo hi
    set lo [expr {$lo + 0.3}]
    set hi [expr {$hi - 0.3}]
    set xm [expr {($lo + $hi) / 2}]
    for {set k 0} {$k < 200} {incr k} {
        set x [expr {$xm + ($k % 2 ? 1 : -1) * (($k + 1) / 2) * 0.4}]
        if {$x < $lo || $x > $hi} continue
        set ok 1
        foreach v $verticals {
            lassign $v n2 x2 a2 b2
            if {$n2 ne $net && abs($x2 - $x) < 0.799 && $a2 < $y1 + 0.4 && $y0 - 0.4 < $b2} {
                set ok 0; break
            }
        }
        if {$ok} { return $x }
    }
    error "no place for $net over $name"
}

# from the buses up to a row
proc down {name nets} {
    global rows
    lassign [at $name box] x0 b x1 t
    foreach n $nets {
        set y $b
        if {[dict exists $rows $name $n]} { set y [expr {max($y, [at $name $n] + 0.6)}] }
        if {[dict exists $rows $name gate:$n]} { set y [expr {max($y, [at $name gate:$n] + 0.4)}] }
        set y0 [expr {[busy $n] - 0.4}]
        vertical $n [slot $n $y0 $y $name] $y0 $y
    }
}

# capacitors: bottom plates straight down to their buses, top plates by metal4;
# no other line comes within 1.6 um of these, so both outputs see alike
set yb [expr {$yc + 0.5}]
set stubs [list outp [expr {$xc1 + 4.0}]         [expr {[busy outp] - 0.4}] $yb \
                outn [expr {$xc2 + $capw - 4.0}] [expr {[busy outn] - 0.4}] $yb \
                vf   $xg                         [expr {[busy vf] - 0.4}]   [expr {$ym + 0.3}]]
foreach {n x y0 y1} $stubs {
    stub $n $x $y0 $y1
    foreach d {-0.8 0.8} { lappend verticals [list keep [expr {$x + $d}] [busy outp] $y1] }
}

# sense capacitors' bottom plates up to the cms strap
foreach x [list [expr {$xs1 + 3.0}] [expr {$xs2 + $sensew - 3.0}]] {
    stub cms $x [expr {$ycs + $senseh - 1.0}] [expr {$ys + 0.4}]
}

# side column of the deep n-well: one set of lines through all three rows
set ybot [expr {[lindex [at XMCN box] 1] - $clear - 0.4}]
vertical vss [expr {$xs - 1.6}] [expr {[at XMCN vss] - 0.6}] [expr {[busy vss] + 0.4}]
vertical vbn [expr {$xs - 0.8}] $ybot [expr {[busy vbn] + 0.4}]
vertical eb  [expr {$xs}]       [expr {[at XMEN gate:eb] - 0.4}] [expr {[busy eb] + 0.4}]
vertical vf  [expr {$xs + 0.8}] [expr {[at XMEN vf] - 0.6}] [expr {[busy vf] + 0.4}]
vertical vsn [expr {$xs + 1.6}] [expr {[at XMF vsn] - 0.6}] [expr {[busy vsn] + 0.4}]

# the narrowest rows and those furthest up choose first
down XMNS {vss vh nd}
down XMTE {vdd ve ib}
down XMB  {nd vdd ib}
down XMB1 {vdd vbn ib}
down XMND {nd vss vbp}
down XMHR {vdd vhr vh}
down XMCP {vdd vbp}
down XMPR {vhr vh vcm}
# cms from the resistors' strap, across the channel, to the sense gates
set y1 [expr {[at XME gate:cms] + 0.4}]
vertical cms [slot cms [expr {$ys - 0.4}] $y1 XME] [expr {$ys - 0.4}] $y1
down XME  {eb ve vf vcm}
down XMH  {vdd vsp vh}
vertical outp $xrp [expr {$yp - 0.3}] [expr {[busy outp] + 0.4}]
vertical outn $xrn [expr {$yp - 0.3}] [expr {[busy outn] + 0.4}]

set ports {vdd vss xp xn outp outn vcm ib}
foreach n $buses {
    if {$n eq "-"} continue
    set y [busy $n]
    set x0 1e9; set x1 -1e9
    if {$n in $ports} { set x0 [expr {$sx0 + 0.6}] }
    if {$n eq "vss"}  { set x1 [expr {$sx1 - 0.6}] }
    foreach v $verticals {
        lassign $v n2 x a b
        if {$n2 eq $n && $a < $y && $y < $b} {
            set x0 [expr {min($x0, $x - 0.3)}]
            set x1 [expr {max($x1, $x + 0.3)}]
        }
    }
    rect metal2 $x0 [expr {$y-$bus_height/2}] $x1 [expr {$y+$bus_height/2}]
}

# ---- Ports -------------------------------------------------------------------
set i 1
foreach n $ports {
    set y [busy $n]
    box values [q [expr {$sx0+0.6}]]um [q [expr {$y-0.25}]]um \
        [q [expr {$sx0+1.6}]]um [q [expr {$y+0.25}]]um
    label $n c metal2
    port make $i
    incr i
}

# inner net: label only
box values [q [expr {($xcl + $xcr)/2 - 0.5}]]um [q [expr {$ys-0.25}]]um \
    [q [expr {($xcl + $xcr)/2 + 0.5}]]um [q [expr {$ys+0.25}]]um
label cms c metal2

select top cell
puts "ota: [q [expr {$sx1 - $sx0 + 0.47}]] x [q [expr {$sy1 - $sy0 + 0.47}]] um"

gds write $out.gds
quit -noprompt
