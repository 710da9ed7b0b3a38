# ==============================================================================
# kalsa_column.tcl  Magic layout of the KALSA column and word-line load
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# w is the total width over all fingers, as in the schematics. Matched pairs
# share one line so that they cannot drift apart, and both restore buffers
# (XRB and XRBB) are drawn from the XRB lines.

set sizes {
    XC.XMPGL                  nfet  0.42  0.30  1
    XC.XMPGR                  nfet  0.42  0.30  1
    XC.XMPDL                  nfet  1.00  0.20  1
    XC.XMPDR                  nfet  1.00  0.20  1
    XC.XMPUL                  pfet  0.42  0.20  1
    XC.XMPUR                  pfet  0.42  0.20  1
    XWD.XMP                   pfet  7.00  0.20  2
    XWD.XMN                   nfet  2.00  0.15  2
    XPRE.XMPBL                pfet  1.26  0.15  1
    XPRE.XMPBLB               pfet  1.26  0.15  1
    XPRE.XMEQ                 pfet  0.42  0.15  1
    XWR.XMPI                  pfet  2.00  0.25  1
    XWR.XMNI                  nfet  0.42  0.15  1
    XWR.XMPW1                 pfet  2.00  0.15  2
    XWR.XMNW1                 nfet  2.00  0.18  2
    XWR.XMPW2                 pfet  4.00  0.25  2
    XWR.XMNW2                 nfet  0.84  0.15  1
    XWR.XMNWL                 nfet  2.00  0.15  2
    XWR.XMNDL                 nfet  2.00  0.15  2
    XWR.XMNWB                 nfet  2.00  0.15  2
    XWR.XMNDB                 nfet  2.00  0.15  2
    XLS.XMNI                  nfet  0.42  0.15  1
    XLS.XMPI                  pfet  0.42  0.15  1
    XLS.XMN1                  nfet  0.84  0.15  1
    XLS.XMN2                  nfet  0.84  0.15  1
    XLS.XMP1                  pfet  0.42  0.30  1
    XLS.XMP2                  pfet  0.42  0.30  1
    XLS.XMH                   pfet  0.42  2.00  1
    XLS.XMNO                  nfet  0.42  0.15  1
    XLS.XMPO                  pfet  0.84  0.18  1
    XSA.XMT                   nfet  0.84  0.15  1
    XSA.XMI1,XSA.XMI2         nfet  2.50  0.30  1
    XSA.XMN1,XSA.XMN2         nfet  1.50  0.30  1
    XSA.XMP1,XSA.XMP2         pfet  0.42  0.15  1
    XSA.XMR1,XSA.XMR2         pfet  0.42  0.15  1
    XRB.XMP1                  pfet  1.50  0.15  1
    XRB.XMN1                  nfet  0.42  0.15  1
    XRB.XMP2                  pfet  0.42  0.15  1
    XRB.XMN2                  nfet  1.50  0.15  1
}

foreach {names kind w l nf} $sizes {
    foreach name [split $names ,] {
        dict set size $name [list $kind $w $l $nf]
    }
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

set out [file join [pwd] build layout]
file mkdir $out

proc snapped {value} {
    expr {round($value / 0.005) * 0.005}
}

proc um {value} {
    format %.3fum [snapped $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc patch {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Poly contact with its pad long along x (h) or y (v), and its li pad
# long along the other axis.
proc polycontact {x y {pad h}} {
    patch pc $x $y 0.17 0.17
    if {$pad eq "h"} {
        patch poly $x $y 0.33 0.27
        patch li $x $y 0.17 0.33
    } else {
        patch poly $x $y 0.27 0.33
        patch li $x $y 0.33 0.17
    }
}

proc mcon {x y {pad h}} {
    patch mcon $x $y 0.17 0.17
    if {$pad eq "h"} {
        patch m1 $x $y 0.29 0.23
    } else {
        patch m1 $x $y 0.23 0.29
    }
}

proc via1 {x y {pad h}} {
    patch v1 $x $y 0.26 0.26
    if {$pad eq "h"} {
        patch m1 $x $y 0.32 0.26
        patch m2 $x $y 0.32 0.26
    } else {
        patch m1 $x $y 0.26 0.32
        patch m2 $x $y 0.26 0.32
    }
}

proc tap {kind x y} {
    if {$kind eq "p"} {
        patch psd $x $y 0.41 0.29
        patch psc $x $y 0.17 0.17
    } else {
        patch nsd $x $y 0.41 0.29
        patch nsc $x $y 0.17 0.17
    }
    patch li $x $y 0.17 0.33
}

# One cell per device size, drawn by the kit's generator with its centre at
# the cell origin. Guard rings are off, and taps are drawn apart and shared.
proc devcell {kind wf l nf {options {}}} {
    set name [string map {. p} [format "kalsa_%s_w%.3f_l%.3f_nf%d" $kind $wf $l $nf]]
    foreach {key value} $options {
        append name _$key$value
    }
    if {[cellname list exists $name] eq 0} {
        load $name -silent
        box values 0 0 0 0
        set parameters [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] \
            {guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0} \
            [list w $wf l $l nf $nf] $options]
        sky130::sky130_fd_pr__${kind}_01v8_draw $parameters
        load $::editing -silent
    }
    return $name
}

proc device {instance {options {}}} {
    lassign [dict get $::size $instance] kind w l nf
    devcell $kind [expr {$w / $nf}] $l $nf $options
}

proc begin {cell} {
    set ::editing $cell
    load $cell -silent
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

proc lparam {instance key} {
    lindex [dict get $::size $instance] [lsearch {kind w l nf} $key]
}

# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------
# Devices are turned so that their gates run along x, and the NMOS of both
# halves form one diffusion along the bitline that the mirrored neighbours
# share at the BL and BLB contacts. Each pass gate keeps its own storage-node
# contact apart from the pull-down's, because the wide pull-down diffusion
# must not start within 0.075 um of the pass-gate poly end.

begin kalsa_cell

set pgL [lparam XC.XMPGL l]
set pdL [lparam XC.XMPDL l]
set pgHalf [expr {[lparam XC.XMPGL w] / 2 + 0.13}]
set pdHalf [expr {[lparam XC.XMPDL w] / 2 + 0.13}]
set puHalf [expr {[lparam XC.XMPUL w] / 2 + 0.13}]

set yPG      [expr {$pgL / 2 + 0.145}]
set yNodePG  [expr {2 * $yPG}]
set yNodePD  [expr {$yNodePG + 0.34}]
set yPD      [expr {$yNodePD + $pdL / 2 + 0.145}]
set yRail    [expr {$yPD + $pdL / 2 + 0.145}]
set pitch    [expr {2 * $yRail}]
set yWL      [expr {$pitch - 0.84}]

set xN       2.04
set xL       [expr {$xN - 0.8}]
set xW       [expr {$xN - 1.14}]
set xPtap    [expr {$xW - 0.5}]
set xP       [expr {$xN + 1.36}]
set xR       [expr {$xP + 0.53}]
set xNtap    [expr {$xR + 0.5}]
set xBL      [expr {$xN - 0.42}]
set xBLB     [expr {$xN + 0.42}]
set cellWidth [expr {$xNtap + 0.205 + 0.18 + 0.185}]

# devices
place [device XC.XMPGR] $xN $yPG 90
place [device XC.XMPDR] $xN $yPD 90
place [device XC.XMPDL] $xN [expr {$pitch - $yPD}] 90
place [device XC.XMPGL] $xN [expr {$pitch - $yPG}] 90
place [device XC.XMPUR] $xP $yPD 90
place [device XC.XMPUL] $xP [expr {$pitch - $yPD}] 90
foreach y [list [expr {$yNodePG + 0.1}] [expr {$pitch - $yNodePG - 0.1}]] {
    patch ndiff $xN $y [lparam XC.XMPGL w] 0.2
}

# gate poly
foreach y [list $yPG [expr {$pitch - $yPG}]] {
    rect poly $xW [expr {$y - $pgL / 2}] [expr {$xN - $pgHalf + 0.02}] [expr {$y + $pgL / 2}]
    polycontact $xW $y h
}
foreach y [list $yPD [expr {$pitch - $yPD}]] {
    rect poly [expr {$xN + $pdHalf - 0.02}] [expr {$y - $pdL / 2}] [expr {$xP - $puHalf + 0.02}] [expr {$y + $pdL / 2}]
}
set yInvL [expr {$pitch - $yPD}]
rect poly $xL [expr {$yInvL - $pdL / 2}] [expr {$xN - $pdHalf + 0.02}] [expr {$yInvL + $pdL / 2}]
polycontact $xL $yInvL h
rect poly [expr {$xP + $puHalf - 0.02}] [expr {$yPD - $pdL / 2}] $xR [expr {$yPD + $pdL / 2}]
polycontact $xR $yPD h

# word line
rect li [expr {$xW - 0.085}] [expr {$yPG - 0.165}] [expr {$xW + 0.085}] [expr {$pitch - $yPG + 0.165}]
mcon $xW $yWL h
rect m1 0 [expr {$yWL - 0.115}] $cellWidth [expr {$yWL + 0.115}]

# storage nodes
set yQB $yNodePD
set yQ  [expr {$pitch - $yNodePD}]
rect li [expr {$xN - 0.2}] $yNodePG [expr {$xN + 0.2}] $yQB
rect li [expr {$xN - 0.2}] [expr {$pitch - $yNodePG}] [expr {$xN + 0.2}] $yQ
rect li [expr {$xL - 0.085}] [expr {$yQB - 0.085}] [expr {$xP + 0.085}] [expr {$yQB + 0.085}]
rect li [expr {$xL - 0.085}] [expr {$yQB - 0.085}] [expr {$xL + 0.085}] [expr {$yInvL + 0.165}]
rect li $xN [expr {$yQ - 0.085}] [expr {$xR + 0.085}] [expr {$yQ + 0.085}]
rect li [expr {$xR - 0.085}] [expr {$yPD - 0.165}] [expr {$xR + 0.085}] [expr {$yQ + 0.085}]

# rails and taps
mcon $xN $yRail h
mcon $xP $yRail h
tap p $xPtap $yRail
tap n $xNtap $yRail
mcon $xPtap $yRail h
mcon $xNtap $yRail h
rect m1 $xPtap [expr {$yRail - 0.115}] $xN [expr {$yRail + 0.115}]
rect m1 $xP [expr {$yRail - 0.115}] $xNtap [expr {$yRail + 0.115}]
via1 $xPtap $yRail v
via1 $xNtap $yRail v
rect nwell [expr {$xP - 0.52}] 0 [expr {$xNtap + 0.385}] $pitch

# bitline contacts
mcon $xN $pitch h
mcon $xN 0 h
rect m1 [expr {$xBL - 0.16}] [expr {$pitch - 0.13}] [expr {$xN + 0.145}] [expr {$pitch + 0.13}]
rect m1 [expr {$xN - 0.145}] -0.13 [expr {$xBLB + 0.16}] 0.13
via1 $xBL $pitch h
via1 $xBLB 0 h

# met2 columns
foreach x [list $xBL $xBLB $xPtap $xNtap] {
    rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $pitch
}

# ------------------------------------------------------------------------------
# Word-line driver
# ------------------------------------------------------------------------------
# Turned like the cell devices. The kit's generator puts the gate contacts of
# a short two-finger device at opposite ends, so a poly bar at one end joins
# the fingers, and a poly bridge between the devices joins the PMOS gate to
# the NMOS gate.

begin kalsa_wldrv

proc finger_pitch {instance} {
    lassign [dict get $::size $instance] kind w l nf
    set half [expr {$nf > 1 ? max($l, 0.185) / 2 : $l / 2}]
    expr {2 * ([snapped $half] + 0.145)}
}

set mpW   [expr {[lparam XWD.XMP w] / [lparam XWD.XMP nf]}]
set mnW   [expr {[lparam XWD.XMN w] / [lparam XWD.XMN nf]}]
set mpL   [lparam XWD.XMP l]
set mnL   [lparam XWD.XMN l]
set mpDx  [finger_pitch XWD.XMP]
set mnDx  [finger_pitch XWD.XMN]
set mpPc  [expr {$mpW / 2 + 0.32}]
set mnPc  [expr {$mnW / 2 + 0.275}]

set yD    $yWL
set xIn   0.35
set xMP   [expr {$xIn + 0.4 + $mpPc}]
set mpWell [expr {$mpPc + 0.165 + 0.18}]
set xMN   [expr {$xMP + $mpWell + 0.34 + $mnW / 2}]
set xVddw [expr {$xMP - $mpW / 4}]
set xVss  $xMN
set driverWidth [expr {$xMN + $mnPc + 0.165 + 0.3}]

place [device XWD.XMP] $xMP $yD 90
place [device XWD.XMN] $xMN $yD 90

# gates
foreach {x w dx l} [list $xMP $mpW $mpDx $mpL $xMN $mnW $mnDx $mnL] {
    rect poly [expr {$x - $w / 2 - 0.23}] [expr {$yD - $dx / 2 - $l / 2}] \
        [expr {$x - $w / 2 - 0.075}] [expr {$yD + $dx / 2 + $l / 2}]
}
set xJoin [expr {$xMP + $mpPc}]
rect poly [expr {$xJoin - 0.165}] [expr {$yD - $mpDx / 2 - 0.165}] \
    [expr {$xMN - $mnPc + 0.165}] [expr {$yD - $mpDx / 2 + 0.165}]
rect poly [expr {$xMN - $mnPc - 0.165}] [expr {$yD - $mpDx / 2 - 0.165}] \
    [expr {$xMN - $mnPc + 0.165}] [expr {$yD + $mnDx / 2 + 0.165}]
set yIn [expr {$yD + $mpDx / 2}]
rect li $xIn [expr {$yIn - 0.085}] [expr {$xMP - $mpPc}] [expr {$yIn + 0.085}]
mcon $xIn $yIn v
patch m1 $xIn $yIn 0.29 0.35

# output
rect m1 [expr {$xMP - $mpW / 2}] [expr {$yD - 0.115}] $driverWidth [expr {$yD + 0.115}]
foreach x [list [expr {$xMP - $mpW / 4}] [expr {$xMP + $mpW / 4}] $xMN] {
    mcon $x $yD h
}

# supplies
foreach sign {-1 1} {
    set y [expr {$yD + $sign * $mpDx}]
    foreach x [list $xVddw [expr {$xMP + $mpW / 4}]] {
        mcon $x $y h
        via1 $x $y v
    }
    set y [expr {$yD + $sign * $mnDx}]
    mcon $xVss $y h
    via1 $xVss $y v
}
set yTap [expr {$yD - $mpDx - 0.6}]
foreach {kind x} [list n $xVddw n [expr {$xMP + $mpW / 4}] p $xVss] {
    tap $kind $x $yTap
    mcon $x $yTap v
    via1 $x $yTap v
}
foreach x [list $xVddw [expr {$xMP + $mpW / 4}] $xVss] {
    rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $pitch
}
rect nwell [expr {$xMP - $mpWell}] 0 [expr {$xMP + $mpWell}] $pitch

# ------------------------------------------------------------------------------
# Periphery helpers
# ------------------------------------------------------------------------------
# Periphery devices stand upright (gates along y) in rows. A device's near
# side holds its gate contact and faces its row's channel, and its far side
# faces the row's rail. Signals run as met2 stubs from a terminal to met3
# tracks in the channels, and as met4 risers between channels.

proc geometry {wf l nf} {
    set half [expr {$nf > 1 ? [snapped [expr {max($l, 0.185) / 2}]] : $l / 2}]
    set dx [expr {2 * ($half + 0.145)}]
    list $dx [expr {0.29 + $nf * $dx}]
}

proc width_of {instance} {
    lassign [dict get $::size $instance] kind w l nf
    lindex [geometry [expr {$w / $nf}] $l $nf] 1
}

# Places a device with its near diffusion edge at y = edge and its left
# diffusion edge at x = left. In bar mode a poly bar on the near side joins
# all fingers to one gate contact left of the device.
proc put {key kind wf l nf left edge near {mode bar} {orient 0}} {
    lassign [geometry $wf $l $nf] dx width
    # Finger mode keeps the generator's own gate contacts, which alternate
    # between the ends only below l = 0.26 um. Contacts on one end alone would
    # move the device off the origin, since the generator centres its
    # bounding box.
    if {$mode ne "bar" && ($nf < 2 || $l >= 0.26)} {
        error "$key: finger mode needs two or more fingers under 0.26 um"
    }
    place [devcell $kind $wf $l $nf] [expr {$left + $width / 2}] \
        [expr {$edge - $near * $wf / 2}] $orient
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {$left + 0.145 + $k * $dx}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates [expr {$left + 0.145 + ($i + 0.5) * $dx}]
    }
    dict set ::dev $key [dict create left $left width $width edge $edge near $near \
        wf $wf contacts $contacts gates $gates kind $kind]
    if {$mode eq "bar"} {
        set x [expr {$left - 0.3}]
        rect poly [expr {$x - 0.165}] [expr {$edge + $near * 0.085}] \
            [expr {[lindex $gates end] + $l / 2}] [expr {$edge + $near * 0.24}]
        polycontact $x [expr {$edge + $near * 0.22}] h
        dict set ::dev $key gate [list $x [expr {$edge + $near * 0.22}]]
    }
    return [expr {$left + $width}]
}

proc dv {key field} {
    dict get $::dev $key $field
}

proc cx {key k} {
    lindex [dv $key contacts] $k
}

# Contact k of a device, at its near or far end.
proc cend {key k side} {
    set near [dv $key near]
    set edge [dv $key edge]
    if {$side eq "near"} {
        set y [expr {$edge - $near * 0.145}]
    } else {
        set y [expr {$edge - $near * ([dv $key wf] - 0.145)}]
    }
    list [cx $key $k] $y
}

proc gatepin {key} {
    dv $key gate
}

proc via2 {x y} {
    patch v2 $x $y 0.28 0.28
    patch m2 $x $y 0.28 0.37
    patch m3 $x $y 0.33 0.33
}

proc via3 {x y} {
    patch v3 $x $y 0.32 0.32
    patch m3 $x $y 0.4 0.4
    patch m4 $x $y 0.4 0.4
}

# A short stub is as wide as its via pads, to leave no notch between them.
proc stub {x y track} {
    set half [expr {abs($track - $y) < 0.6 ? 0.13 : 0.07}]
    rect m2 [expr {$x - $half}] $y [expr {$x + $half}] $track
}

# A terminal on li (contact end or gate contact) up to a met3 track. Tracks
# named by a net are drawn at the end over all the points they collect.
proc term {point track {net {}}} {
    lassign $point x y
    mcon $x $y v
    via1 $x $y v
    stub $x $y $track
    if {$net eq ""} {
        via2 $x $track
    }
    collect $net $track $x stub
}

# A point on a met1 strip up to a met3 track.
proc mterm {x y track {net {}}} {
    via1 $x $y v
    stub $x $y $track
    if {$net eq ""} {
        via2 $x $track
    }
    collect $net $track $x stub
}

proc collect {net track x kind} {
    if {$net ne ""} {
        dict lappend ::tracks [list $net $track] [list $x $kind]
    }
}

# Stubs of one net closer than a via2 pitch share one via2 and a met2 bar.
proc finish_tracks {} {
    dict for {key points} $::tracks {
        set y [lindex $key 1]
        set xs {}
        set stubs {}
        foreach point $points {
            lassign $point x kind
            lappend xs $x
            if {$kind eq "stub"} {
                lappend stubs $x
            }
        }
        track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        set last -100
        foreach x [lsort -real -unique $stubs] {
            if {$x - $last < 0.45} {
                rect m2 [expr {$last - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
            } else {
                via2 $x $y
                set last $x
            }
        }
    }
}
set tracks {}

# A track is at least 0.72 um long, for the met3 minimum area.
proc track {y x1 x2} {
    set extra [expr {max(0.2, (0.72 - abs($x2 - $x1)) / 2)}]
    rect m3 [expr {min($x1, $x2) - $extra}] [expr {$y - 0.17}] [expr {max($x1, $x2) + $extra}] [expr {$y + 0.17}]
}

# Riser in met4 between channels, landing on the net's track in each.
proc riser {net x ys} {
    rect m4 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
    foreach y $ys {
        via3 $x $y
        collect $net $y $x riser
    }
}

proc rail {y x1 x2} {
    rect m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

proc torail {key k rail} {
    lassign [cend $key $k far] x y
    mcon $x $y v
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $rail
}

# Dummy with gate, source and drain on the rail.
proc dummy {key rail} {
    lassign [gatepin $key] x y
    set near [dv $key near]
    set edge [dv $key edge]
    rect li [expr {$x - 0.085}] [expr {$edge - $near * 0.15}] [expr {[cx $key 0] + 0.085}] [expr {$edge + $near * 0.375}]
    torail $key 0 $rail
    torail $key 1 $rail
}

# Inverter from a PMOS and an NMOS of equal left edge: gate link in li
# across the channel, output strip in met1 from drain to drain.
proc inverter {pkey nkey} {
    lassign [gatepin $pkey] x yp
    lassign [gatepin $nkey] x yn
    rect li [expr {$x - 0.085}] $yn [expr {$x + 0.085}] $yp
    outstrip $pkey $nkey
}

proc outstrip {pkey nkey {k 1}} {
    lassign [cend $pkey $k near] xp yp
    lassign [cend $nkey $k near] xn yn
    mcon $xp $yp v
    mcon $xn $yn v
    rect m1 [expr {$xn - 0.115}] $yn [expr {$xn + 0.115}] $::yGap
    rect m1 [expr {min($xn, $xp) - 0.115}] [expr {$::yGap - 0.115}] [expr {max($xn, $xp) + 0.115}] [expr {$::yGap + 0.115}]
    rect m1 [expr {$xp - 0.115}] $::yGap [expr {$xp + 0.115}] $yp
    list $xn $xp
}

# Tap on a rail: its contact, its li and the mcon under the rail.
proc railtap {kind x y} {
    tap $kind $x $y
    mcon $x $y h
}

# Row pair: supply rail on top, PMOS, channel, NMOS, ground rail below.
proc pair {top wp wn gap} {
    set ::railP [expr {$top - 0.24}]
    set ::pEdge [expr {$top - 0.48 - 0.75 - $wp}]
    set ::yGap  [expr {$::pEdge - $gap / 2}]
    set ::nEdge [expr {$::pEdge - $gap}]
    set ::railN [expr {$::nEdge - $wn - 0.75 - 0.24}]
    expr {$::railN - 0.24}
}

proc maxw {args} {
    set m 0
    foreach instance $args {
        lassign [dict get $::size $instance] kind w l nf
        set m [expr {max($m, $w / $nf)}]
    }
    return $m
}

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

begin kalsa_row
place kalsa_wldrv 0 0
place kalsa_cell $driverWidth 0

begin kalsa_column
for {set row 0} {$row < 16} {incr row} {
    if {$row % 2 == 0} {
        place kalsa_row 0 [expr {$row * $pitch}] 0
    } else {
        place kalsa_row 0 [expr {($row + 1) * $pitch}] v
    }
}
set arrayTop   [expr {16 * $pitch}]
set right      [expr {$driverWidth + $cellWidth}]
set xColBL     [expr {$driverWidth + $xBL}]
set xColBLB    [expr {$driverWidth + $xBLB}]
set xArrayVss  [expr {$driverWidth + $xPtap}]
set xArrayVdda [expr {$driverWidth + $xNtap}]
set xDrvVss    $xVss
set xSpineVdda 0.3
set xSpineVss  0.7
set xSpineVdds 1.1
set xStart     0.1
set xEnd       [expr {$right - 0.2}]

# ------------------------------------------------------------------------------
# Precharge and equaliser
# ------------------------------------------------------------------------------

set yVssTop -0.25
rect m1 $xStart [expr {$yVssTop - 0.15}] [expr {$xArrayVss + 0.2}] [expr {$yVssTop + 0.15}]
foreach x [list $xSpineVss $xDrvVss $xArrayVss] {
    via1 $x $yVssTop v
}
foreach x [list $xDrvVss $xArrayVss] {
    rect m2 [expr {$x - 0.13}] $yVssTop [expr {$x + 0.13}] 0
}

set preEdge [expr {-0.68 - [maxw XPRE.XMPBL XPRE.XMPBLB]}]
set eqWidth [width_of XPRE.XMEQ]
set eqLeft  [expr {($xColBL + $xColBLB) / 2 - $eqWidth / 2}]
lassign [dict get $size XPRE.XMEQ] kind w l nf
put XMEQ $kind $w $l $nf $eqLeft $preEdge -1
lassign [dict get $size XPRE.XMPBL] kind w l nf
put XMPBL $kind $w $l $nf [expr {$eqLeft - 0.67 - [width_of XPRE.XMPBL]}] $preEdge -1
lassign [dict get $size XPRE.XMPBLB] kind w l nf
put XMPBLB $kind $w $l $nf [expr {$eqLeft + $eqWidth + 0.67}] $preEdge -1

# PCHB
set yPchb [expr {$preEdge - 0.21}]
foreach key {XMPBL XMEQ XMPBLB} {
    mcon [lindex [gatepin $key] 0] $yPchb h
}
rect m1 $xStart [expr {$yPchb - 0.115}] [lindex [gatepin XMPBLB] 0] [expr {$yPchb + 0.115}]

# bitlines
set yBit [expr {$preEdge + [lparam XPRE.XMEQ w] / 2}]
foreach point [list [list [cx XMPBL 1] $yBit] [list [cx XMEQ 0] $yBit] [list [cx XMEQ 1] $yBit] [list [cx XMPBLB 0] $yBit]] {
    mcon {*}$point v
}
rect m1 [expr {[cx XMPBL 1] - 0.115}] [expr {$yBit - 0.115}] [expr {max([cx XMEQ 0] + 0.115, $xColBL + 0.16)}] [expr {$yBit + 0.115}]
rect m1 [expr {min([cx XMEQ 1] - 0.115, $xColBLB - 0.16)}] [expr {$yBit - 0.115}] [expr {[cx XMPBLB 0] + 0.115}] [expr {$yBit + 0.115}]
via1 $xColBL $yBit h
via1 $xColBLB $yBit h

# supply
set yPreVdda [expr {$preEdge + [maxw XPRE.XMPBL XPRE.XMPBLB] - 0.145}]
mcon [cx XMPBL 0] $yPreVdda h
mcon [cx XMPBLB 1] $yPreVdda h
rect m1 $xStart [expr {$yPreVdda - 0.15}] [expr {$xArrayVdda + 0.2}] [expr {$yPreVdda + 0.15}]
via1 $xSpineVdda $yPreVdda v
via1 $xArrayVdda $yPreVdda v
rect m2 [expr {$xArrayVdda - 0.13}] $yPreVdda [expr {$xArrayVdda + 0.13}] 0
set nwTop [expr {$preEdge + [maxw XPRE.XMPBL XPRE.XMPBLB] + 0.18}]
rect nwell [expr {[dv XMPBL left] - 0.6}] [expr {$preEdge - 0.75}] [expr {$xArrayVdda + 0.385}] $nwTop
rect nwell [expr {$xArrayVdda - 1.55}] $nwTop [expr {$xArrayVdda + 0.385}] 0

# ------------------------------------------------------------------------------
# Write driver stacks
# ------------------------------------------------------------------------------
# Both stacks sit left of the bitlines, WE device next to its bitline, so
# that only its drain loads the bitline in a read.

set stackEdge [expr {$preEdge - 1.3}]
set stackW [maxw XWR.XMNWL XWR.XMNDL XWR.XMNWB XWR.XMNDB]
set x 2.2
foreach {key name} {WL XWR.XMNWL DL XWR.XMNDL WB XWR.XMNWB DB XWR.XMNDB} {
    lassign [dict get $size $name] kind w l nf
    set x [expr {[put $key $kind [expr {$w / $nf}] $l $nf $x $stackEdge 1] + 0.65}]
}
set yStackRail [expr {$stackEdge - $stackW - 0.75 - 0.24}]
rail $yStackRail $xStart $xEnd
via1 $xSpineVss $yStackRail v
railtap p 1.6 $yStackRail
foreach key {DL DB} {
    torail $key 0 $yStackRail
    torail $key 2 $yStackRail
}

set tNbl [expr {$stackEdge + 0.6}]
set tBL  [expr {$stackEdge + 1.3}]
set tBLB [expr {$stackEdge + 2.0}]
foreach {w d} {WL DL WB DB} {
    foreach point [list [cend $w 0 near] [cend $w 2 near] [cend $d 1 near]] {
        term $point $tNbl
    }
    track $tNbl [cx $w 0] [cx $d 1]
}
term [cend WL 1 near] $tBL
track $tBL [cx WL 1] $xColBL
via2 $xColBL $tBL
term [cend WB 1 near] $tBLB
track $tBLB [cx WB 1] $xColBLB
via2 $xColBLB $tBLB

# ------------------------------------------------------------------------------
# Write driver logic
# ------------------------------------------------------------------------------

set top [expr {$yStackRail - 0.24 - 0.3}]
set bottom [pair $top [maxw XWR.XMPW1 XWR.XMPW2 XWR.XMPI] [maxw XWR.XMNW1 XWR.XMNW2 XWR.XMNI] 2.1]
set x 2.3
foreach {stage pname nname} {W1 XWR.XMPW1 XWR.XMNW1 W2 XWR.XMPW2 XWR.XMNW2 I XWR.XMPI XWR.XMNI} {
    lassign [dict get $size $pname] kind w l nf
    set xp [put P$stage $kind [expr {$w / $nf}] $l $nf $x $pEdge -1]
    lassign [dict get $size $nname] kind w l nf
    set xn [put N$stage $kind [expr {$w / $nf}] $l $nf $x $nEdge 1]
    inverter P$stage N$stage
    set nfP [lindex [dict get $size $pname] 3]
    set nfN [lindex [dict get $size $nname] 3]
    for {set k 0} {$k <= $nfP} {incr k 2} { torail P$stage $k $railP }
    for {set k 0} {$k <= $nfN} {incr k 2} { torail N$stage $k $railN }
    set x [expr {max($xp, $xn) + 0.7}]
}
rail $railP $xStart $xEnd
rail $railN $xStart $xEnd
via1 $xSpineVdda $railP v
via1 $xSpineVss $railN v
railtap n 1.6 $railP
railtap p 1.6 $railN
rect nwell 1.2 [expr {$pEdge - 0.75}] [expr {$x + 0.2}] [expr {$top + 0.1}]

# WE and wen on met1 in the channel
set gW1 [lindex [gatepin PW1] 0]
set gW2 [lindex [gatepin PW2] 0]
rect m1 $xStart [expr {$yGap - 0.115}] $gW1 [expr {$yGap + 0.115}]
mcon $gW1 $yGap h
rect m1 [cx NW1 1] [expr {$yGap - 0.115}] $gW2 [expr {$yGap + 0.115}]
mcon $gW2 $yGap h
set yWE $yGap

set tWei  [expr {$yGap + 0.7}]
set tDin  $yGap
set tDinb [expr {$yGap - 0.7}]
mterm [cx PW2 1] $tWei $tWei
track $tWei [lindex [gatepin WL] 0] [lindex [gatepin WB] 0]
foreach key {WL WB} {
    term [gatepin $key] $tWei
}
mterm [cx NI 1] $tDinb $tDinb
track $tDinb [lindex [gatepin DL] 0] [cx NI 1]
term [gatepin DL] $tDinb
set gI [lindex [gatepin PI] 0]
term [list $gI $tDin] $tDin
term [gatepin DB] $tDin
track $tDin $xStart [lindex [gatepin DB] 0]
set wdBottom $bottom

# ------------------------------------------------------------------------------
# Sense latch
# ------------------------------------------------------------------------------
# Three rows. The input pair and the cross-coupled NMOS and PMOS are each laid
# out A B B A between dummies, and split into single units where a half
# width would fall under the kit's 0.42 um.

set xLatch [expr {$xEnd - 0.1}]
set l1Edge [expr {$wdBottom - 2.9}]

# input pair, tail and dummies
lassign [dict get $size XSA.XMI1] kind w l nf
set units [expr {$w / $nf / 2 >= 0.42 ? 2 : 1}]
set iw [expr {$w / $nf / $units}]
set unitWidth [expr {$l + 0.58}]
set x [expr {$xLatch - $unitWidth}]
put IDR $kind $iw $l 1 $x $l1Edge 1
if {$units == 2} {
    set inputs {A2 {tail ibl} B2 {iblb tail} B1 {tail iblb} A1 {ibl tail}}
} else {
    set inputs {B1 {tail iblb} A1 {ibl tail}}
}
foreach {key nodes} $inputs {
    set x [expr {$x - 0.65 - $unitWidth}]
    put $key $kind $iw $l 1 $x $l1Edge 1
}
set x [expr {$x - 0.65 - $unitWidth}]
put IDL $kind $iw $l 1 $x $l1Edge 1
lassign [dict get $size XSA.XMT] kind w l nf
put XMT $kind [expr {$w / $nf}] $l $nf [expr {$x - 0.65 - [width_of XSA.XMT]}] $l1Edge 1
set railL1 [expr {$l1Edge - max($iw, [maxw XSA.XMT]) - 0.75 - 0.24}]
rail $railL1 $xStart $xEnd
via1 $xSpineVss $railL1 v
railtap p 1.6 $railL1
dummy IDL $railL1
dummy IDR $railL1
torail XMT 0 $railL1

# input gates, BL on the A units and BLB on the B units
set yGateBL  [expr {$l1Edge + 1.0}]
set yGateBLB [expr {$l1Edge + 0.5}]
set gatesBL {}
set gatesBLB {}
foreach {key nodes} $inputs {
    set x [lindex [gatepin $key] 0]
    if {[string index $key 0] eq "A"} {
        rect li [expr {$x - 0.085}] [expr {$l1Edge + 0.21}] [expr {$x + 0.085}] [expr {$yGateBL + 0.085}]
        mcon $x $yGateBL h
        lappend gatesBL $x
    } else {
        rect li [expr {$x - 0.085}] [expr {$l1Edge + 0.21}] [expr {$x + 0.085}] [expr {$yGateBLB + 0.085}]
        lappend gatesBLB $x
    }
}
set gatesBL [lsort -real $gatesBL]
set gatesBLB [lsort -real $gatesBLB]
rect m1 [expr {[lindex $gatesBL 0] - 0.145}] [expr {$yGateBL - 0.115}] [expr {[lindex $gatesBL end] + 0.145}] [expr {$yGateBL + 0.115}]
rect li [expr {[lindex $gatesBLB 0] - 0.085}] [expr {$yGateBLB - 0.085}] [expr {[lindex $gatesBLB end] + 0.085}] [expr {$yGateBLB + 0.085}]
set xGateBL [lindex $gatesBL 0]
via1 $xGateBL $yGateBL h
set xGateBLB [expr {([lindex $gatesBLB 0] + [lindex $gatesBLB end]) / 2}]

proc stack {x y} {
    mcon $x $y v
    via1 $x $y v
}

# BLB to latch input gate
stack $xGateBLB $yGateBLB

# bitlines down from the array
set yJogBLB [expr {$yGateBL + 0.6}]
set yJogBL  [expr {$yGateBL + 1.2}]
rect m2 [expr {$xColBL - 0.13}] $yJogBL [expr {$xColBL + 0.13}] 0
rect m2 [expr {$xColBLB - 0.13}] $yJogBLB [expr {$xColBLB + 0.13}] 0
rect m2 [expr {$xGateBL - 0.13}] [expr {$yJogBL - 0.13}] [expr {$xColBL + 0.13}] [expr {$yJogBL + 0.13}]
rect m2 [expr {$xGateBL - 0.13}] $yGateBL [expr {$xGateBL + 0.13}] $yJogBL
rect m2 [expr {$xGateBLB - 0.13}] [expr {$yJogBLB - 0.13}] [expr {$xColBLB + 0.13}] [expr {$yJogBLB + 0.13}]
rect m2 [expr {$xGateBLB - 0.13}] $yGateBLB [expr {$xGateBLB + 0.13}] $yJogBLB

# channel below the first row
set tTail  [expr {$railL1 - 0.24 - 0.5}]
set tIbl   [expr {$tTail - 0.7}]
set tIblb  [expr {$tTail - 1.4}]
set tSaeh0 [expr {$yGateBL + 0.9}]
term [gatepin XMT] $tSaeh0 saeh
term [cend XMT 1 far] $tTail tail
foreach {key nodes} $inputs {
    set k 0
    foreach node $nodes {
        term [cend $key $k far] [set t[string totitle $node]] $node
        incr k
    }
}

# cross-coupled pairs, resets and dummies
# The NMOS row above and the PMOS row below face each other across one
# channel that holds OUT and OUTB, so the regenerating nodes stay short.
set railL2 [expr {$tIblb - 0.5 - 0.24}]
lassign [dict get $size XSA.XMN1] kind w l nf
set nUnits [expr {$w / $nf / 2 >= 0.42 ? 2 : 1}]
set nw [expr {$w / $nf / $nUnits}]
set nEdgeX [expr {$railL2 - 0.24 - 0.75 - $nw}]
set x [expr {$xLatch - ($l + 0.58)}]
put NDR $kind $nw $l 1 $x $nEdgeX -1
if {$nUnits == 2} {
    set x [expr {$x - 0.65 - ($l + 0.58)}]
    put N1B $kind $nw $l 1 $x $nEdgeX -1
    set x [expr {$x - 0.65 - [lindex [geometry $nw $l 2] 1]}]
    put N2 $kind $nw $l 2 $x $nEdgeX -1
    set x [expr {$x - 0.65 - ($l + 0.58)}]
    put N1A $kind $nw $l 1 $x $nEdgeX -1
    set cross {N1A {outb ibl} N2 {iblb out iblb} N1B {ibl outb}}
    set crossGates {N1A out N2 outb N1B out}
} else {
    set x [expr {$x - 0.65 - ($l + 0.58)}]
    put N2 $kind $nw $l 1 $x $nEdgeX -1
    set x [expr {$x - 0.65 - ($l + 0.58)}]
    put N1A $kind $nw $l 1 $x $nEdgeX -1
    set cross {N1A {outb ibl} N2 {iblb out}}
    set crossGates {N1A out N2 outb}
}
set x [expr {$x - 0.65 - ($l + 0.58)}]
put NDL $kind $nw $l 1 $x $nEdgeX -1
set crossAxis [expr {($x + $xLatch) / 2}]
rail $railL2 $xStart $xEnd
via1 $xSpineVss $railL2 v
railtap p 1.6 $railL2
dummy NDL $railL2
dummy NDR $railL2

# NMOS terminals land on the upper tracks and PMOS terminals on the lower
# ones, joined by the risers, so that no stub from above meets one from below.
set tOutN  [expr {$nEdgeX - 0.9}]
set tOutbN [expr {$nEdgeX - 1.6}]
set tSaehX [expr {$nEdgeX - 2.3}]
set tOutX  [expr {$nEdgeX - 3.0}]
set tOutbX [expr {$nEdgeX - 3.7}]
set pEdgeX [expr {$nEdgeX - 4.6}]
foreach {key list} $cross {
    set k 0
    foreach node $list {
        if {$node in {out outb}} {
            term [cend $key $k near] [set t[string totitle $node]N] $node
        } else {
            term [cend $key $k far] [set t[string totitle $node]] $node
        }
        incr k
    }
}
foreach {key node} $crossGates {
    term [gatepin $key] [set t[string totitle $node]N] $node
}

# PMOS row, cross-coupled arrays centred under the NMOS
lassign [dict get $size XSA.XMP1] kind w l nf
set pUnits [expr {$w / $nf / 2 >= 0.42 ? 2 : 1}]
set pw [expr {$w / $nf / $pUnits}]
lassign [dict get $size XSA.XMR1] kindR wR lR nfR
set wL3 [expr {max($pw, $wR)}]
set railX [expr {$pEdgeX - $wL3 - 0.75 - 0.24}]
set arrayWidth [lindex [geometry $pw $l 2] 1]
set arrays [expr {$pUnits == 2 ? 3 : 2}]
set x [expr {$crossAxis - ($arrays * $arrayWidth + ($arrays - 1) * 0.65) / 2}]
set xPairLeft $x
set x [expr {[put PL $kind $pw $l 2 $x $pEdgeX 1 fingers] + 0.65}]
if {$pUnits == 2} {
    set x [expr {[put PM $kind $pw $l 2 $x $pEdgeX 1] + 0.65}]
}
put PR $kind $pw $l 2 $x $pEdgeX 1 fingers h
set x [expr {$xPairLeft - 0.65 - [lindex [geometry $wR $lR 2] 1]}]
put R12 $kindR $wR $lR 2 $x $pEdgeX 1
rail $railX $xStart $xEnd
via1 $xSpineVdds $railX v
railtap n 1.6 $railX
rect nwell 1.2 [expr {$railX - 0.5}] $xEnd [expr {$pEdgeX + 0.75}]
foreach {key k} {R12 1 PL 0 PL 1 PR 1 PR 2} {
    torail $key $k $railX
}
if {$pUnits == 2} {
    torail PM 1 $railX
}
foreach {key finger} {PL 0 PR 1} {
    set x [lindex [dv $key gates] $finger]
    set y [expr {$pEdgeX - $pw - 0.32}]
    mcon $x $y h
    rect m1 [expr {$x - 0.145}] $y [expr {$x + 0.145}] $railX
}
set pcTop [expr {$pEdgeX + 0.32}]
term [list [lindex [dv PL gates] 1] $pcTop] $tOutX out
if {$pUnits == 2} {
    term [gatepin PM] $tOutbX outb
    term [list [lindex [dv PR gates] 0] $pcTop] $tOutX out
    set drains {R12 {outb - out} PM {out - out}}
    set lowDrains {PL 2 outb PR 0 outb}
} else {
    term [list [lindex [dv PR gates] 0] $pcTop] $tOutbX outb
    set drains {R12 {outb - out}}
    set lowDrains {PL 2 outb PR 0 out}
}
term [gatepin R12] $tSaehX saeh
foreach {key list} $drains {
    set k 0
    foreach node $list {
        if {$node ne "-"} {
            term [cend $key $k near] [set t[string totitle $node]X] $node
        }
        incr k
    }
}

# The generator puts the pair's gate contacts 0.24 um from the drains, so
# these drains leave from their far end, past the rail.
set tOutbB [expr {$railX - 0.75}]
set tOutB  [expr {$railX - 1.45}]
foreach {key k node} $lowDrains {
    term [cend $key $k far] [set t[string totitle $node]B] $node
}

set latchBottom [expr {$railX - 1.5}]

# ------------------------------------------------------------------------------
# Restore buffers
# ------------------------------------------------------------------------------

set top [expr {$latchBottom - 0.4}]
set bottom [pair $top [maxw XRB.XMP1 XRB.XMP2] [maxw XRB.XMN1 XRB.XMN2] 2.1]
set tRbOut  [expr {$yGap + 0.7}]
set tRbOutb [expr {$yGap - 0.7}]
set x 2.3
foreach buffer {B A} {
    foreach {stage pname nname} {1 XRB.XMP1 XRB.XMN1 2 XRB.XMP2 XRB.XMN2} {
        lassign [dict get $size $pname] kind w l nf
        set xp [put RP$buffer$stage $kind [expr {$w / $nf}] $l $nf $x $pEdge -1]
        lassign [dict get $size $nname] kind w l nf
        set xn [put RN$buffer$stage $kind [expr {$w / $nf}] $l $nf $x $nEdge 1]
        inverter RP$buffer$stage RN$buffer$stage
        set nfP [lindex [dict get $size $pname] 3]
        set nfN [lindex [dict get $size $nname] 3]
        for {set k 0} {$k <= $nfP} {incr k 2} { torail RP$buffer$stage $k $railP }
        for {set k 0} {$k <= $nfN} {incr k 2} { torail RN$buffer$stage $k $railN }
        set x [expr {max($xp, $xn) + 0.7}]
    }
    set g2 [lindex [gatepin RP${buffer}2] 0]
    rect m1 [cx RN${buffer}1 1] [expr {$yGap - 0.115}] $g2 [expr {$yGap + 0.115}]
    mcon $g2 $yGap h
}
term [list [lindex [gatepin RPA1] 0] $tRbOut] $tRbOut out
term [list [lindex [gatepin RPB1] 0] $tRbOutb] $tRbOutb outb

# level-shifter input inverter, on VDDA
set x [expr {$x + 0.7}]
lassign [dict get $size XLS.XMPI] kind w l nf
set xp [put LPI $kind [expr {$w / $nf}] $l $nf $x $pEdge -1]
lassign [dict get $size XLS.XMNI] kind w l nf
set xn [put LNI $kind [expr {$w / $nf}] $l $nf $x $nEdge 1]
set x [expr {max($xp, $xn) + 0.7}]
inverter LPI LNI
torail LPI 0 $railP
torail LNI 0 $railN
set tSaeR $tRbOut
set tInbR $tRbOutb
term [list [lindex [gatepin LPI] 0] $tSaeR] $tSaeR sae
mterm [cx LNI 1] $tInbR $tInbR inb

rail $railP $xStart $xEnd
rail $railN $xStart $xEnd
via1 $xSpineVdda $railP v
via1 $xArrayVdda $railP v
via1 $xSpineVss $railN v
railtap n 1.6 $railP
railtap p 1.6 $railN
rect nwell 1.2 [expr {$pEdge - 0.75}] [expr {$x + 0.2}] [expr {$top + 0.1}]
set yDout  [list [cx RPA2 1] [expr {$pEdge + 0.145}]]
set yDoutb [list [cx RPB2 1] [expr {$pEdge + 0.145}]]
set rbBottom $bottom
set yRbVdda $railP

# ------------------------------------------------------------------------------
# Level shifter
# ------------------------------------------------------------------------------
# The input inverter sits on its own VDDA well at the right, 1.27 um or more
# from the VDDS well of the rest.

set top [expr {$rbBottom - 0.3}]
set bottom [pair $top [maxw XLS.XMP1 XLS.XMP2 XLS.XMPO XLS.XMPI XLS.XMH] [maxw XLS.XMN1 XLS.XMN2 XLS.XMNO XLS.XMNI] 4.7]
set tSae  [expr {$nEdge + 0.7}]
set tInb  [expr {$nEdge + 1.4}]
set tUp   [expr {$nEdge + 2.1}]
set tUpb  [expr {$nEdge + 2.8}]
set tSaeh [expr {$nEdge + 3.5}]
set tHold [expr {$nEdge + 4.2}]
set x 2.3
foreach {stage pname nname} {1 XLS.XMP1 XLS.XMN1 2 XLS.XMP2 XLS.XMN2 O XLS.XMPO XLS.XMNO} {
    lassign [dict get $size $pname] kind w l nf
    set xp [put LP$stage $kind [expr {$w / $nf}] $l $nf $x $pEdge -1]
    lassign [dict get $size $nname] kind w l nf
    set xn [put LN$stage $kind [expr {$w / $nf}] $l $nf $x $nEdge 1]
    set x [expr {max($xp, $xn) + 0.7}]
}
lassign [dict get $size XLS.XMH] kind w l nf
set x [expr {[put LH $kind [expr {$w / $nf}] $l $nf $x $pEdge -1] + 0.7}]

lassign [outstrip LP1 LN1] xn1 xp1
lassign [outstrip LP2 LN2] xn2 xp2
inverter LPO LNO
term [gatepin LN1] $tSae sae
term [gatepin LP1] $tUp up
term [gatepin LN2] $tInb inb
term [gatepin LP2] $tUpb upb
mterm $xp1 $tUpb $tUpb upb
mterm $xp2 $tUp $tUp up
term [list [lindex [gatepin LPO] 0] $tUpb] $tUpb upb
mterm [cx LPO 1] $tSaeh $tSaeh saeh
collect sae $tSae $xStart end
set ySae $tSae

foreach {key nf} [list LP1 1 LP2 1 LPO 1] {
    torail $key 0 $railP
}
torail LH 0 $railP
term [cend LH 1 near] $tUpb upb
term [gatepin LH] $tHold vdda
collect vdda $tHold $xArrayVdda stub
foreach key {LN1 LN2 LNO} {
    torail $key 0 $railN
}
rail $railP $xStart $xEnd
rail $railN $xStart $xEnd
via1 $xSpineVdds $railP v
via1 $xSpineVss $railN v
railtap n 1.6 $railP
railtap p 1.6 $railN
rect nwell 1.2 [expr {$pEdge - 0.75}] [expr {$x + 0.2}] [expr {$top + 0.1}]
set yLsVdds $railP
set yLowVss $railN

# ------------------------------------------------------------------------------
# Risers and supply spines
# ------------------------------------------------------------------------------

riser saeh 2.9 [list $tSaeh0 $tSaehX $tSaeh]
riser sae 10.6 [list $tSaeR $tSae]
riser inb 11.3 [list $tInbR $tInb]
foreach {net x levels} [list outb 3.6 [list $tOutbN $tOutbX $tOutbB $tRbOutb] out 5.0 [list $tOutN $tOutX $tOutB $tRbOut]] {
    set used {}
    foreach y $levels {
        if {$y in [list $tOutbB $tOutB] && ![dict exists $tracks [list $net $y]]} {
            continue
        }
        lappend used $y
    }
    riser $net $x $used
}
finish_tracks

rect m2 [expr {$xSpineVdda - 0.13}] $yRbVdda [expr {$xSpineVdda + 0.13}] $yPreVdda
rect m2 [expr {$xSpineVss - 0.13}] $yLowVss [expr {$xSpineVss + 0.13}] $yVssTop
rect m2 [expr {$xSpineVdds - 0.13}] $yLsVdds [expr {$xSpineVdds + 0.13}] $railX
rect m2 [expr {$xArrayVdda - 0.13}] $tHold [expr {$xArrayVdda + 0.13}] $yPreVdda

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc pin {name layer x y} {
    patch $layer $x $y 0.2 0.2
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $name c $layer
}

for {set row 0} {$row < 16} {incr row} {
    if {$row % 2 == 0} {
        set base [expr {$row * $pitch}]
        set sign 1
    } else {
        set base [expr {($row + 1) * $pitch}]
        set sign -1
    }
    pin WLB$row m1 $xIn [expr {$base + $sign * $yIn}]
    pin WL$row m1 [expr {$right - 0.1}] [expr {$base + $sign * $yWL}]
}
pin PCHB  m1 [expr {$xStart + 0.1}] $yPchb
pin WE    m1 [expr {$xStart + 0.1}] $yWE
pin DIN   m3 [expr {$xStart + 0.1}] $tDin
pin SAE   m3 [expr {$xStart + 0.1}] $ySae
pin DOUT  m1 {*}$yDout
pin DOUTB m1 {*}$yDoutb
pin VDDA  m2 $xSpineVdda $yRbVdda
pin VSS   m2 $xSpineVss $yLowVss
pin VDDS  m2 $xSpineVdds [expr {$yLsVdds + 0.5}]
pin VDDW  m2 [expr {$xVddw}] [expr {$arrayTop - 1.0}]

# ------------------------------------------------------------------------------
# Word-line load
# ------------------------------------------------------------------------------
# One column slice holds the two pass gates of one cell on the word line,
# placed as in the cell, one side with both ends on VSS and the other on
# VDDA.

begin kalsa_wlload_slice
set yLow  [expr {$yNodePG / 2}]
set yHigh [expr {$pitch - $yNodePG / 2}]
place [device XC.XMPGR] $xN $yPG 90
place [device XC.XMPGL] $xN [expr {$pitch - $yPG}] 90
foreach y [list $yPG [expr {$pitch - $yPG}]] {
    rect poly $xW [expr {$y - $pgL / 2}] [expr {$xN - $pgHalf + 0.02}] [expr {$y + $pgL / 2}]
    polycontact $xW $y h
}
rect li [expr {$xW - 0.085}] [expr {$yPG - 0.165}] [expr {$xW + 0.085}] [expr {$pitch - $yPG + 0.165}]
mcon $xW $yWL h
rect m1 0 [expr {$yWL - 0.115}] $cellWidth [expr {$yWL + 0.115}]
rect li [expr {$xN - 0.2}] -0.085 [expr {$xN + 0.2}] [expr {$yNodePG + 0.085}]
rect li [expr {$xN - 0.2}] [expr {$pitch - $yNodePG - 0.085}] [expr {$xN + 0.2}] [expr {$pitch + 0.085}]
mcon $xN $yLow h
mcon $xN $yHigh h
rect m1 0 [expr {$yLow - 0.15}] $cellWidth [expr {$yLow + 0.15}]
rect m1 0 [expr {$yHigh - 0.15}] $cellWidth [expr {$yHigh + 0.15}]
tap p $xPtap $yRail
mcon $xPtap $yRail h
rect m1 [expr {$xPtap - 0.115}] $yLow [expr {$xPtap + 0.115}] $yRail

begin kalsa_wlload
for {set column 0} {$column < 15} {incr column} {
    place kalsa_wlload_slice [expr {$column * $cellWidth}] 0
}
pin WL   m1 0.1 $yWL
pin VSS  m1 0.1 $yLow
pin VDDA m1 0.1 $yHigh

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

foreach cell {kalsa_column kalsa_wlload} {
    load $cell
    select top cell
    gds write [file join $out $cell.gds]
}
quit -noprompt
