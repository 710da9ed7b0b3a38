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
    XC.XMPUL                  pfet  0.42  0.30  1
    XC.XMPUR                  pfet  0.42  0.30  1
    XWD.XMP                   pfet 10.50  0.25  3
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
    XLS.XMPI                  pfet  1.25  0.25  1
    XLS.XMN1                  nfet  0.84  0.15  1
    XLS.XMN2                  nfet  0.84  0.15  1
    XLS.XMP1                  pfet  0.42  0.30  1
    XLS.XMP2                  pfet  0.42  0.30  1
    XLS.XMH                   pfet  0.42  2.00  1
    XLS.XMPF                  pfet  0.42  0.15  1
    XLS.XMNO                  nfet  0.42  0.15  1
    XLS.XMPO                  pfet  0.60  0.18  1
    XSA.XMT                   nfet  0.84  0.15  1
    XSA.XMI1,XSA.XMI2         nfet  2.50  0.30  1
    XSA.XMN1,XSA.XMN2         nfet  1.20  0.30  1
    XSA.XMP1,XSA.XMP2         pfet  0.42  0.15  1
    XSA.XMR1,XSA.XMR2         pfet  0.42  0.15  1
    XRB.XMPS                  pfet 12.00  0.25  8
    XRB.XMP1                  pfet  1.50  0.15  2
    XRB.XMN1                  nfet  0.42  0.15  1
    XRB.XMNS                  nfet  0.42  0.15  1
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
# must not start within 0.075 um of the pass-gate poly end. Each pull-up keeps
# its source contact on the rail and grows toward its storage node, where the
# PMOS column has room, so a longer pull-up leaves the pitch as it is.

begin kalsa_cell

set pgL [lparam XC.XMPGL l]
set pdL [lparam XC.XMPDL l]
set puL [lparam XC.XMPUL l]
set pgHalf [expr {[lparam XC.XMPGL w] / 2 + 0.13}]
set pdHalf [expr {[lparam XC.XMPDL w] / 2 + 0.13}]
set puHalf [expr {[lparam XC.XMPUL w] / 2 + 0.13}]

set yPG      [expr {$pgL / 2 + 0.145}]
set yNodePG  [expr {2 * $yPG}]
set yNodePD  [expr {$yNodePG + 0.34}]
set yPD      [expr {$yNodePD + $pdL / 2 + 0.145}]
set yRail    [expr {$yPD + $pdL / 2 + 0.145}]
set pitch    [expr {2 * $yRail}]
set yPU      [expr {$yRail - $puL / 2 - 0.145}]
set yNodePU  [expr {$yPU - $puL / 2 - 0.145}]
set yWL      [expr {$pitch - 0.84}]

set xN       2.04
set xL       [expr {$xN - 0.8}]
set xW       [expr {$xN - 1.14}]
set xPtap    [expr {$xW - 0.5}]
set xP       [expr {$xN + 1.36}]
set xR       [expr {$xP + 0.53}]
set xNtap    [expr {$xR + 0.5}]
set bitOffset 0.6
set bitWidth  0.14
set xBL      [expr {$xN - $bitOffset}]
set xBLB     [expr {$xN + $bitOffset}]
set cellWidth [expr {$xNtap + 0.205 + 0.18 + 0.185}]

# devices
place [device XC.XMPGR] $xN $yPG 90
place [device XC.XMPDR] $xN $yPD 90
place [device XC.XMPDL] $xN [expr {$pitch - $yPD}] 90
place [device XC.XMPGL] $xN [expr {$pitch - $yPG}] 90
place [device XC.XMPUR] $xP $yPU 90
place [device XC.XMPUL] $xP [expr {$pitch - $yPU}] 90
foreach y [list [expr {$yNodePG + 0.1}] [expr {$pitch - $yNodePG - 0.1}]] {
    patch ndiff $xN $y [lparam XC.XMPGL w] 0.2
}

# gate poly
foreach y [list $yPG [expr {$pitch - $yPG}]] {
    rect poly $xW [expr {$y - $pgL / 2}] [expr {$xN - $pgHalf + 0.02}] [expr {$y + $pgL / 2}]
    polycontact $xW $y h
}
set gateLow  [expr {min($yPD - $pdL / 2, $yPU - $puL / 2)}]
set gateHigh [expr {max($yPD + $pdL / 2, $yPU + $puL / 2)}]
rect poly [expr {$xN + $pdHalf - 0.02}] $gateLow [expr {$xP - $puHalf + 0.02}] $gateHigh
rect poly [expr {$xN + $pdHalf - 0.02}] [expr {$pitch - $gateHigh}] [expr {$xP - $puHalf + 0.02}] [expr {$pitch - $gateLow}]
set yInvL [expr {$pitch - $yPD}]
rect poly $xL [expr {$yInvL - $pdL / 2}] [expr {$xN - $pdHalf + 0.02}] [expr {$yInvL + $pdL / 2}]
polycontact $xL $yInvL h
rect poly [expr {$xP + $puHalf - 0.02}] [expr {$yPU - $puL / 2}] $xR [expr {$yPU + $puL / 2}]
polycontact $xR $yPU h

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
rect li [expr {$xR - 0.085}] [expr {$yPU - 0.165}] [expr {$xR + 0.085}] [expr {$yQ + 0.085}]
rect li [expr {$xP - 0.085}] $yNodePU [expr {$xP + 0.085}] $yQB
rect li [expr {$xP - 0.085}] [expr {$pitch - $yNodePU}] [expr {$xP + 0.085}] $yQ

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
foreach x [list $xPtap $xNtap] {
    rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $pitch
}
foreach x [list $xBL $xBLB] {
    rect m2 [expr {$x - $bitWidth / 2}] 0 [expr {$x + $bitWidth / 2}] $pitch
}

# ------------------------------------------------------------------------------
# Word-line driver
# ------------------------------------------------------------------------------
# Turned like the cell devices. The kit's generator puts the gate contacts of
# neighbouring fingers of a short device at opposite ends, so a poly bar at
# one end joins the fingers, and a poly bridge from the PMOS middle finger
# joins its gate to the NMOS gate. The three-finger PMOS stands below the
# NMOS centre, with one drain on the word line and the other on a strip
# below, and the well taps sit between its row and the next.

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
if {[lparam XWD.XMP nf] != 3 || [lparam XWD.XMN nf] != 2 || $mpL >= 0.26} {
    error "XWD.XMP is drawn with three fingers under 0.26 um and XWD.XMN with two"
}
set yMP   [expr {$yD - $mpDx / 2}]
set yDrain [expr {$yD - 2 * $mpDx}]

place [device XWD.XMP] $xMP $yMP 90
place [device XWD.XMN] $xMN $yD 90

# gates
foreach {x y w dx l nf} [list $xMP $yMP $mpW $mpDx $mpL 3 $xMN $yD $mnW $mnDx $mnL 2] {
    set span [expr {($nf - 1) * $dx / 2 + $l / 2}]
    rect poly [expr {$x - $w / 2 - 0.23}] [expr {$y - $span}] \
        [expr {$x - $w / 2 - 0.075}] [expr {$y + $span}]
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
rect m1 [expr {$xMP - $mpW / 2}] [expr {$yDrain - 0.115}] [expr {$xMP + $mpW / 2}] [expr {$yDrain + 0.115}]
rect m1 [expr {$xMP + $mpW / 2 - 0.23}] $yDrain [expr {$xMP + $mpW / 2}] $yD
foreach x [list [expr {$xMP - $mpW / 4}] [expr {$xMP + $mpW / 4}]] {
    mcon $x $yDrain h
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
# The taps stand 0.18 um inside the well edge at the ends of the array.
set yTap 0.33
if {$yDrain - $yTap - 0.29 < 0.27} {
    error "word-line driver taps too close to the PMOS"
}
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
# faces the row's rail. In the write path signals run as met2 stubs from a
# terminal to met3 tracks in the channels.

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
    if {$mode eq "fingers" && ($nf < 2 || $l >= 0.26)} {
        error "$key: finger mode needs two or more fingers under 0.26 um"
    }
    if {$mode ni {fingers bar barright} && $nf > 1 && $l < 0.26} {
        error "$key: the generator adds gate contacts to this device"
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
        wf $wf l $l contacts $contacts gates $gates kind $kind]
    if {$mode eq "bar"} {
        set x [expr {$left - 0.3}]
        rect poly [expr {$x - 0.165}] [expr {$edge + $near * 0.085}] \
            [expr {[lindex $gates end] + $l / 2}] [expr {$edge + $near * 0.24}]
    } elseif {$mode eq "barright"} {
        set x [expr {$left + $width + 0.3}]
        rect poly [expr {[lindex $gates 0] - $l / 2}] [expr {$edge + $near * 0.085}] \
            [expr {$x + 0.165}] [expr {$edge + $near * 0.24}]
    }
    if {$mode in {bar barright}} {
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

# A short stub is as wide as its via pads, to leave no notch between them.
proc stub {x y track} {
    set half [expr {abs($track - $y) < 0.6 ? 0.13 : 0.07}]
    rect m2 [expr {$x - $half}] $y [expr {$x + $half}] $track
}

# A terminal on li (contact end or gate contact) up to a met3 track.
proc term {point track} {
    lassign $point x y
    mcon $x $y v
    via1 $x $y v
    stub $x $y $track
    via2 $x $track
}

# A point on a met1 strip up to a met3 track.
proc mterm {x y track} {
    via1 $x $y v
    stub $x $y $track
    via2 $x $track
}

# A track is at least 0.72 um long, for the met3 minimum area.
proc track {y x1 x2} {
    set extra [expr {max(0.2, (0.72 - abs($x2 - $x1)) / 2)}]
    rect m3 [expr {min($x1, $x2) - $extra}] [expr {$y - 0.17}] [expr {max($x1, $x2) + $extra}] [expr {$y + 0.17}]
}

proc rail {y x1 x2} {
    rect m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
}

proc torail {key k rail} {
    lassign [cend $key $k far] x y
    mcon $x $y v
    rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $rail
}

# Inverter from a PMOS and an NMOS of equal left edge: gate link in li
# across the channel, output strip in met1 from drain to drain.
proc inverter {pkey nkey} {
    lassign [gatepin $pkey] x yp
    lassign [gatepin $nkey] x yn
    rect li [expr {$x - 0.085}] $yn [expr {$x + 0.085}] $yp
    outstrip $pkey $nkey
}

proc outstrip {pkey nkey {k 1} {kn {}}} {
    if {$kn eq ""} {
        set kn $k
    }
    lassign [cend $pkey $k near] xp yp
    lassign [cend $nkey $kn near] xn yn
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
set xColBL     [expr {$driverWidth + $xN - 0.42}]
set xColBLB    [expr {$driverWidth + $xN + 0.42}]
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
set tBL  [expr {$stackEdge + 1.45}]
set tBLB [expr {$stackEdge + 2.3}]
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
set yWdVdda $railP

# ------------------------------------------------------------------------------
# Sense path helpers
# ------------------------------------------------------------------------------
# The sense path is wired a level lower than the write path: met1 rows across
# its channels, reached by gates in li and by drains in met2, so that the
# nets that switch in every read stay thin and short.

proc sideedge {key side} {
    if {$side eq "near"} {
        return [dv $key edge]
    }
    expr {[dv $key edge] - [dv $key near] * [dv $key wf]}
}

# Gate contact straight out from finger i, past the near or the far end.
proc gatecap {key i {side near}} {
    set x [lindex [dv $key gates] $i]
    set l [dv $key l]
    set base [sideedge $key $side]
    set dir [expr {$side eq "near" ? [dv $key near] : -[dv $key near]}]
    set y [expr {$base + $dir * 0.32}]
    rect poly [expr {$x - $l / 2}] $base [expr {$x + $l / 2}] $y
    polycontact $x $y v
    list $x $y
}

proc land {net y x kind} {
    dict lappend ::rows [list $net $y] [list $x $kind]
}

proc lline {x y1 y2} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# li from a point straight to a row.
proc lto {point row net} {
    lassign $point x y
    lline $x $y $row
    land $net $row $x li
}

# Contact k continued in li from its end on one side to a row.
proc lside {key k side row net} {
    lto [list [cx $key $k] [sideedge $key $side]] $row $net
}

# Contact k from inside its near end to a row in met2.
proc mto {key k row net} {
    lassign [cend $key $k near] x y
    mline $x $y $row
    land $net $row $x via
}

# Near ends of two contacts that stand one above the other, joined in met2
# and landed on a row between them.
proc mjoin {keyA kA keyB kB row net} {
    lassign [cend $keyA $kA near] x yA
    lassign [cend $keyB $kB near] xB yB
    if {abs($xB - $x) > 0.001} {
        error "$keyA and $keyB contacts do not line up"
    }
    stack $x $yA
    stack $x $yB
    rect m2 [expr {$x - 0.07}] $yA [expr {$x + 0.07}] $yB
    land $net $row $x via
}

proc mline {x y row {cut stack}} {
    if {$cut eq "stack"} {
        stack $x $y
    } else {
        via1 $x $y h
    }
    set half [expr {abs($row - $y) < 0.6 ? 0.13 : 0.07}]
    rect m2 [expr {$x - $half}] $y [expr {$x + $half}] $row
}

proc stack {x y} {
    mcon $x $y v
    via1 $x $y v
}

# Rows are drawn last over their landings. Landings of one row closer than
# their cut spacing share one cut, joined in li or met2. A span landing only
# stretches its row. The ground rail is drawn apart and only takes the cuts.
proc finish_rows {} {
    dict for {key points} $::rows {
        lassign $key net y
        set xs {}
        foreach point $points {
            lappend xs [lindex $point 0]
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
        if {$x2 - $x1 < 0.5} {
            set mid [expr {($x1 + $x2) / 2}]
            set x1 [expr {$mid - 0.25}]
            set x2 [expr {$mid + 0.25}]
        }
        if {$net ne "vss"} {
            rect m1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
        }
        foreach {kind gap} {li 0.36 via 0.45} {
            set picked {}
            foreach point $points {
                if {[lindex $point 1] eq $kind} {
                    lappend picked [lindex $point 0]
                }
            }
            set previous -100
            set last -100
            foreach x [lsort -real -unique $picked] {
                if {$x - $previous < $gap} {
                    if {$kind eq "li"} {
                        rect li [expr {$previous - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
                    } else {
                        rect m2 [expr {$previous - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
                    }
                }
                set previous $x
                if {$x - $last < $gap} {
                    continue
                }
                if {$kind eq "li"} {
                    mcon $x $y h
                } else {
                    via1 $x $y h
                }
                set last $x
            }
        }
    }
}
set rows {}

# Dummy: gate contact past the far end, joined in li to both contacts and
# taken to the ground rail.
proc tiedummy {key rail {k {}}} {
    lassign [gatecap $key 0 far] x y
    set base [sideedge $key far]
    rect li [expr {[cx $key 0] - 0.085}] $base [expr {[cx $key 1] + 0.085}] \
        [expr {$y - 0.085 * [dv $key near]}]
    if {$k ne ""} {
        set x [cx $key $k]
    }
    lto [list $x $y] $rail vss
}

proc mid {a b} {
    snapped [expr {($a + $b) / 2}]
}

proc keyed {instance} {
    lassign [dict get $::size $instance] kind w l nf
    list $kind [expr {$w / $nf}] $l $nf
}

proc netof {key} {
    expr {[string index $key 1] eq "1" ? "ibl" : "iblb"}
}

# Inverter stage with its gate on the left (bar) or on the right (barright)
# and its drain strip on the other side. Returns its right edge and the x of
# its drain strip.
proc stage {key pname nname left mode} {
    set right 0
    foreach {side name edge near rail} [list P $pname $::pEdge -1 $::railP N $nname $::nEdge 1 $::railN] {
        lassign [keyed $name] kind w l nf
        set right [expr {max($right, [put $side$key $kind $w $l $nf $left $edge $near $mode])}]
        set mirrored [expr {$nf % 2 == 1 && $mode ne "bar"}]
        set drain($side) [expr {$mirrored ? 0 : 1}]
        for {set k $mirrored} {$k <= $nf} {incr k 2} {
            torail $side$key $k $rail
        }
    }
    lassign [gatepin P$key] x yp
    lassign [gatepin N$key] x yn
    lline $x $yn $yp
    lassign [outstrip P$key N$key $drain(P) $drain(N)] xn xp
    list $right $xn
}

# ------------------------------------------------------------------------------
# Sense path floorplan
# ------------------------------------------------------------------------------
# Row 1 holds the input pair and tail under the bitlines, row 2 the
# cross-coupled NMOS, row 3 the cross-coupled and reset PMOS. The inner-node
# contacts of rows 1 and 2 stand one above the other, and rows 2 and 3 face
# each other across the output channel, rows 0 to 3. The level shifter takes
# the left end of rows 2 and 3, with its input inverter at the left end of
# row 1, so that SAEH stays in the output channel and SAE and inb reach the
# shifter from above without crossing upb or up. The restore buffers sit
# below row 3, each first gate under its output's column. Pairs are laid out
# A B B A between dummies, or A B where half a device would fall under
# 0.42 um.

set rightEdge 12.1
set unitGap   0.3

lassign [keyed XSA.XMI1] kindI wI lI nfI
set iUnits [expr {$wI / 2 >= 0.42 ? 2 : 1}]
set wI [expr {$wI / $iUnits}]
if {$iUnits == 2 && $lI < 0.26} {
    error "XSA.XMI1: a split input pair needs l of 0.26 um or more"
}
lassign [keyed XSA.XMN1] kindN wN lN nfN
set nUnits [expr {$wN / 2 >= 0.42 ? 2 : 1}]
set wN [expr {$wN / $nUnits}]
lassign [keyed XSA.XMP1] kindP wP lP nfP
if {$wP / 2 >= 0.42 || $lP >= 0.26} {
    error "XSA.XMP1: the PMOS pair is drawn as one unit a side under 0.26 um"
}
lassign [keyed XSA.XMT] kindT wT lT nfT
lassign [keyed XSA.XMR1] kindR wR lR nfR
lassign [keyed XLS.XMN1] kindL1 wL1 lL1 nfL1
lassign [keyed XLS.XMN2] kindL2 wL2 lL2 nfL2
lassign [keyed XLS.XMNO] kindLO wLO lLO nfLO
lassign [keyed XLS.XMP1] kindQ wQ lQ nfQ
lassign [keyed XLS.XMPO] kindQO wQO lQO nfQO
lassign [keyed XLS.XMH] kindH wH lH nfH
lassign [keyed XLS.XMPI] kindIP wIP lIP nfIP
lassign [keyed XLS.XMNI] kindIN wIN lIN nfIN
lassign [keyed XLS.XMPF] kindF wF lF nfF
if {[lparam XLS.XMP2 w] != $wQ || [lparam XLS.XMP2 l] != $lQ || $lQ < 0.26} {
    error "XLS.XMP1 and XLS.XMP2 share one diffusion and need one size with l of 0.26 um or more"
}

set e1     [expr {$wdBottom - 1.15}]
set f1     [expr {$e1 - max($wI, $wT, $wIP, $wIN)}]
set tIblb  [expr {$f1 - 0.4}]
set tTail  [expr {$f1 - 0.85}]
set tIbl   [expr {$f1 - 1.3}]
set railL  [expr {$f1 - 1.85}]
set e2     [expr {$f1 - 2.05 - max($wN, $wL1, $wL2, $wLO)}]
set row0   [expr {$e2 - 0.32}]
set row1   [expr {$e2 - 0.77}]
set row2   [expr {$e2 - 1.22}]
set row3   [expr {$e2 - 1.67}]
set e3     [expr {$e2 - 2.27}]
set e3Level [expr {$e2 - 1.82}]
set railX  [expr {min($e3 - max($wP, $wR, $wQ, $wQO, $wF) - 0.5, $e2 - 1.82 - $wQ - 1.03)}]

# ------------------------------------------------------------------------------
# Row 2: cross-coupled NMOS
# ------------------------------------------------------------------------------
# Units left of the centre have their inner-node contact on the right, the
# others on the left, so that the pair is mirrored about its centre.

if {$nUnits == 2} {
    set crossKeys {NDR N2B N1B N1A N2A NDL}
} else {
    set crossKeys {NDR N2B N1A NDL}
}
set unitN [lindex [geometry $wN $lN 1] 1]
set x [expr {$rightEdge - $unitN}]
foreach key $crossKeys {
    put $key $kindN $wN $lN 1 $x $e2 -1 bare
    set x [expr {$x - $unitGap - $unitN}]
}
set crossUnits [lrange $crossKeys 1 end-1]
set crossLeft [dv NDL left]
set crossAxis [expr {($crossLeft + $rightEdge) / 2}]
set innerN {}
# With one unit a side the inner-node contacts go to the outer ends, the
# spacing of the row-1 contacts that they then fall under.
foreach key $crossUnits {
    set k [expr {[cx $key 0] < $crossAxis ? 1 : 0}]
    if {$nUnits == 1} {
        set k [expr {1 - $k}]
    }
    dict set inner $key $k
    lappend innerN [list [cx $key $k] [netof $key]]
}

# ------------------------------------------------------------------------------
# Row 1: input pair, tail and dummies
# ------------------------------------------------------------------------------
# With two units a side the pair is two strips, A B and B A, that share the
# tail contact, so each inner node keeps two end contacts.

set firstIblb [lindex [lsort -real -index 0 [lsearch -all -inline -index 1 $innerN iblb]] 0 0]
# The pair takes the offset that puts the most of its inner-node contacts
# over those of row 2, and fits.
set unitI [lindex [geometry $wI $lI 1] 1]
if {$iUnits == 2} {
    set stripI [lindex [geometry $wI $lI 2] 1]
    set pairWidth [expr {2 * $stripI + $unitGap}]
    set offsets [list 0.145 iblb [expr {$stripI - 0.145}] ibl [expr {$stripI + $unitGap + 0.145}] ibl [expr {$pairWidth - 0.145}] iblb]
} else {
    set pairWidth [expr {2 * $unitI + $unitGap}]
    set offsets [list 0.145 iblb [expr {$pairWidth - 0.145}] ibl]
}
set xMax [expr {$rightEdge - $pairWidth - $unitGap - $unitI}]
set x [expr {min($firstIblb - 0.145, $xMax)}]
set best 0
foreach {offset net} $offsets {
    foreach point $innerN {
        lassign $point xn netn
        set candidate [snapped [expr {$xn - $offset}]]
        if {$netn ne $net || $candidate > $xMax + 0.001} {
            continue
        }
        set count 0
        foreach {o n} $offsets {
            foreach other $innerN {
                if {abs([lindex $other 0] - $candidate - $o) < 0.01 && [lindex $other 1] eq $n} {
                    incr count
                }
            }
        }
        if {$count > $best} {
            set best $count
            set x $candidate
        }
    }
}
if {$iUnits == 2} {
    put S1 $kindI $wI $lI 2 $x $e1 1 bare
    put S2 $kindI $wI $lI 2 [expr {$x + $stripI + $unitGap}] $e1 1 bare
    set pairContacts {S1 0 iblb S1 1 tail S1 2 ibl S2 0 ibl S2 1 tail S2 2 iblb}
    set gatesBLB [list [gatecap S1 0] [gatecap S2 1]]
    set gatesBL  [list [gatecap S1 1] [gatecap S2 0]]
    set pairRight [expr {[dv S2 left] + $stripI}]
} else {
    put IA $kindI $wI $lI 1 $x $e1 1 bare
    put IB $kindI $wI $lI 1 [expr {$x + $unitI + $unitGap}] $e1 1 bare
    set pairContacts {IA 0 iblb IA 1 tail IB 0 tail IB 1 ibl}
    set gatesBLB [list [gatecap IA 0]]
    set gatesBL  [list [gatecap IB 0]]
    set pairRight [expr {[dv IB left] + $unitI}]
}

# The dummies stand with a contact over one of the row-2 dummies, so that
# both reach the rail in one li column.
put IDL $kindI $wI $lI 1 [expr {min($x - $unitGap - $unitI, [cx NDL 1] - 0.145)}] $e1 1 bare
put IDR $kindI $wI $lI 1 [expr {max($pairRight + $unitGap, [cx NDR 0] + 0.145 - $unitI)}] $e1 1 bare
set tailWidth [lindex [geometry $wT $lT $nfT] 1]
put XMT $kindT $wT $lT $nfT [expr {[dv IDL left] - $unitGap - $tailWidth}] $e1 1 bare
set saehTop [gatecap XMT 0]

# Inner nodes run straight down in li where a row-2 contact of the same net
# lies below, and otherwise to their row. The ibl and iblb rows span the
# same width on either side of the tail row, so that the inner nodes carry
# equal wiring.
set joined {}
set innerX {}
foreach {key k net} $pairContacts {
    set x [cx $key $k]
    if {$net eq "tail"} {
        lside $key $k far $tTail tail
        continue
    }
    set row [expr {$net eq "ibl" ? $tIbl : $tIblb}]
    set y $row
    foreach point $innerN {
        lassign $point xn netn
        if {abs($xn - $x) < 0.01 && $netn eq $net} {
            set y [expr {$e2 + $wN}]
            lappend joined $xn
        }
    }
    lline $x [sideedge $key far] $y
    land $net $row $x li
    lappend innerX $x
}
foreach key $crossUnits {
    set x [cx $key [dict get $inner $key]]
    lappend innerX $x
    if {[lsearch -real $joined $x] >= 0} {
        continue
    }
    set row [expr {[netof $key] eq "ibl" ? $tIbl : $tIblb}]
    lline $x [sideedge $key far] $row
    land [netof $key] $row $x li
}
foreach row [list $tIbl $tIblb] net {ibl iblb} {
    land $net $row [tcl::mathfunc::min {*}$innerX] span
    land $net $row [tcl::mathfunc::max {*}$innerX] span
}
lside XMT 1 far $tTail tail
lside XMT 0 far $railL vss
tiedummy IDL $railL 0
tiedummy IDR $railL 1

# input gates, BL on the inner units and BLB on the outer ones
set yGateBL  [expr {$e1 + 0.32}]
set yGateBLB [expr {$e1 + 0.8}]
set xs [list $xColBL]
foreach point $gatesBL {
    lappend xs [lindex $point 0]
}
rect li [expr {[tcl::mathfunc::min {*}$xs] - 0.165}] [expr {$yGateBL - 0.085}] \
    [expr {[tcl::mathfunc::max {*}$xs] + 0.165}] [expr {$yGateBL + 0.085}]
set xs [list $xColBLB]
foreach point $gatesBLB {
    lassign $point x y
    lline $x $y $yGateBLB
    lappend xs $x
}
rect li [expr {[tcl::mathfunc::min {*}$xs] - 0.085}] [expr {$yGateBLB - 0.085}] \
    [expr {[tcl::mathfunc::max {*}$xs] + 0.085}] [expr {$yGateBLB + 0.085}]
stack $xColBL $yGateBL

# BLB to latch input gate
stack $xColBLB $yGateBLB

# The bitlines stand further apart in the array than in the periphery, and
# step over just below the first cell.
set yBitJog -0.5
foreach {xPeriphery xArray yGate} [list $xColBL [expr {$driverWidth + $xBL}] $yGateBL $xColBLB [expr {$driverWidth + $xBLB}] $yGateBLB] {
    rect m2 [expr {$xPeriphery - $bitWidth / 2}] $yGate [expr {$xPeriphery + $bitWidth / 2}] [expr {$yBitJog + 0.07}]
    rect m2 [expr {min($xPeriphery, $xArray) - 0.07}] [expr {$yBitJog - 0.07}] [expr {max($xPeriphery, $xArray) + 0.07}] [expr {$yBitJog + 0.07}]
    rect m2 [expr {$xArray - $bitWidth / 2}] [expr {$yBitJog - 0.07}] [expr {$xArray + $bitWidth / 2}] 0
}

# ------------------------------------------------------------------------------
# Rows 1 to 3: level shifter
# ------------------------------------------------------------------------------
# The pull-downs in row 2 stand with their drains over those of the PMOS in
# row 3, joined straight through the channel. XMP1 and XMP2 share their VDDS
# contact, with up on the left and upb on the right, next to XMH and the
# output inverter, so that upb stays short. up is joined at the gate-contact
# level of row 3, away from the upb row. XMH is turned to span the channel,
# with its drain on the upb row.

set xLevel 1.75
set dxQ [lindex [geometry $wQ $lQ 2] 0]
put LN2 $kindL2 $wL2 $lL2 1 $xLevel $e2 -1 bare
put LN1 $kindL1 $wL1 $lL1 1 [expr {[cx LN2 0] + 2 * $dxQ - 0.145}] $e2 -1 bare
put LQ $kindQ $wQ $lQ 2 [expr {[cx LN2 0] - 0.145}] $e3Level 1 bare
# XMPF shares the upb contact of XMP1, and its gate runs straight up to that
# of XMN1, so that upb gains no wiring.
if {$wF != $wQ || $nfF != 1} {
    error "XLS.XMPF: drawn as one finger as wide as XLS.XMP1, on its drain"
}
put LQF $kindF $wF $lF $nfF [expr {[cx LQ 2] - 0.145}] $e3Level 1 bare
if {abs([lindex [dv LQF gates] 0] - [lindex [dv LN1 gates] 0]) > 0.001} {
    error "XLS.XMPF gate does not stand under that of XLS.XMN1"
}
set holdLength [lindex [geometry $wH $lH 1] 1]
set xHold [expr {[dv LQF left] + [dv LQF width] + $unitGap + $wH / 2}]
put LQO $kindQO $wQO $lQO 1 [expr {$xHold + $wH / 2 + $unitGap}] $e3Level 1 bare
# XMNO stands under XMPO where the cross-coupled NMOS leaves room, and
# otherwise just clear of them with its own landing.
set widthLO [lindex [geometry $wLO $lLO 1] 1]
put LNO $kindLO $wLO $lLO 1 [expr {min([cx LQO 1] - 0.145 - [lindex [geometry $wLO $lLO 1] 0], $crossLeft - 0.27 - $widthLO)}] $e2 -1 bare
if {[dv LN2 left] + [dv LN2 width] + 0.27 > [dv LN1 left] || [dv LN1 left] + [dv LN1 width] + 0.27 > [dv LNO left]
        || [dv LNO left] + [dv LNO width] + 0.27 > $crossLeft} {
    error "level-shifter NMOS overlap"
}

set rowUp [expr {$e3Level + 0.32}]
mjoin LN1 0 LQ 2 $row1 upb
mjoin LN2 0 LQ 0 $rowUp up
if {abs([cx LNO 1] - [cx LQO 1]) < 0.001} {
    mjoin LNO 1 LQO 1 $row2 saeh
} else {
    mto LNO 1 $row2 saeh
    mto LQO 1 $row2 saeh
}
lassign [gatecap LNO 0] xg yg
lassign [gatecap LQO 0] xq yq
if {abs($xg - $xq) < 0.03} {
    rect li [expr {min($xg, $xq) - 0.085}] $yq [expr {max($xg, $xq) + 0.085}] $yg
    land upb $row1 $xg li
} else {
    lto [list $xg $yg] $row1 upb
    lto [list $xq $yq] $row1 upb
}
lto [gatecap LQ 0] $row1 upb
lassign [gatecap LQF 0] x y
lline $x $y $row0
torail LQF 1 $railX
land up $rowUp [lindex [gatecap LQ 1] 0] li
lside LN1 1 far $railL vss
lside LN2 1 far $railL vss
lside LNO 0 far $railL vss
torail LQ 1 $railX
torail LQO 0 $railX

# XMH, its gate taken under XMP1 and XMP2 in li to the VDDA spine. Its
# drain sits on the upb row, or lower with an li riser where wider PMOS
# would leave its gate contact no room.
set yHoldGate [expr {$e3Level - $wQ - 0.48}]
set yHoldTop [expr {min($row1 + 0.145, $yHoldGate + 0.145 + $lH + 0.005)}]
set yHold [expr {$yHoldTop - $holdLength / 2}]
place [devcell $kindH $wH $lH 1] $xHold $yHold 90
lline $xHold [expr {$yHoldTop - 0.145}] $row1
land upb $row1 $xHold li
set y [expr {$yHoldTop - $holdLength + 0.145}]
mcon $xHold $y v
rect m1 [expr {$xHold - 0.115}] $y [expr {$xHold + 0.115}] $railX
if {$yHoldGate + 0.135 > $yHoldTop - 0.29 || $yHoldGate - 0.135 < $yHoldTop - 0.29 - $lH} {
    error "XMH gate contact falls outside its gate"
}
set xHoldGate [expr {$xHold - $wH / 2 - 0.38}]
set xHoldTap [expr {[dv LQ left] - 0.25}]
rect poly $xHoldGate [expr {$yHoldGate - 0.135}] [expr {$xHold - $wH / 2}] [expr {$yHoldGate + 0.135}]
polycontact $xHoldGate $yHoldGate h
rect li $xHoldTap [expr {$yHoldGate - 0.085}] $xHoldGate [expr {$yHoldGate + 0.085}]
mcon $xHoldTap $yHoldGate h
rect m1 $xSpineVdda [expr {$yHoldGate - 0.115}] $xHoldTap [expr {$yHoldGate + 0.115}]
via1 $xSpineVdda $yHoldGate v

# Input inverter at the left end of row 1, its PMOS on its own VDDA well.
# inb comes down between the pull-downs, SAE right of them, both to row 0.
# XMNI takes VSS down the line of XMN1's source contact.
set xInb [mid [expr {[dv LN2 left] + [dv LN2 width]}] [dv LN1 left]]
set xSae [expr {[cx LN1 0] + 0.625}]
put LNI $kindIN $wIN $lIN $nfIN [expr {[cx LN1 1] - [lindex [geometry $wIN $lIN 1] 0] - 0.145}] $e1 1 bare
set widthIP [lindex [geometry $wIP $lIP $nfIP] 1]
put LPI $kindIP $wIP $lIP $nfIP [expr {min($xInb - $widthIP + 0.145, [dv LNI left] - 0.52 - $widthIP)}] $e1 1 bare
set wellIn [expr {[dv LPI left] + $widthIP + 0.18}]
if {$wellIn + 0.34 > [dv LNI left] || [cx LNI 0] < $xInb || [cx LPI 1] > $xInb} {
    error "level-shifter input does not fit its pull-downs"
}
set xs [list $xSae]
foreach key {LPI LNI} {
    lappend xs [lindex [gatecap $key 0] 0]
}
rect li [expr {[tcl::mathfunc::min {*}$xs] - 0.165}] [expr {$yGateBL - 0.085}] \
    [expr {[tcl::mathfunc::max {*}$xs] + 0.085}] [expr {$yGateBL + 0.085}]
mline $xSae $yGateBL $row0
set ySae [expr {$yGateBL - 0.6}]
set yInb [expr {[sideedge LPI far] - 0.3}]
lline [cx LPI 1] [sideedge LPI far] $yInb
lline [cx LNI 0] [sideedge LNI far] $yInb
rect li [expr {[cx LPI 1] - 0.085}] [expr {$yInb - 0.085}] [expr {[cx LNI 0] + 0.085}] [expr {$yInb + 0.085}]
mline $xInb $yInb $row0
set yTapIn [expr {$yInb - 0.5}]
lline [cx LPI 0] [sideedge LPI far] $yTapIn
tap n [cx LPI 0] $yTapIn
mcon [cx LPI 0] $yTapIn h
rect m1 $xSpineVdda [expr {$yTapIn - 0.115}] [cx LPI 0] [expr {$yTapIn + 0.115}]
via1 $xSpineVdda $yTapIn v
lside LNI 1 far $railL vss
rect nwell [expr {min([dv LPI left] - 0.18, [cx LPI 0] - 0.385)}] [expr {$yTapIn - 0.35}] $wellIn [expr {$e1 + 0.5}]
land sae $row0 $xSae via
land sae $row0 [lindex [gatecap LN1 0] 0] li
land inb $row0 $xInb via
land inb $row0 [lindex [gatecap LN2 0] 0] li

# SAEH riser to the tail gate
lassign $saehTop x y
mline $x $y $row2
land saeh $row2 $x via

# ------------------------------------------------------------------------------
# Row 2: latch terminals
# ------------------------------------------------------------------------------

foreach key $crossUnits {
    set drain [expr {1 - [dict get $inner $key]}]
    if {[netof $key] eq "ibl"} {
        mto $key $drain $row1 outb
    } else {
        mto $key $drain $row3 out
    }
}
tiedummy NDL $railL
tiedummy NDR $railL

# ------------------------------------------------------------------------------
# Row 3: latch PMOS
# ------------------------------------------------------------------------------
# Each cross-coupled PMOS has its gate straight below that of an NMOS of the
# same net, joined in one li column. The generator puts the contacts of
# these two-finger arrays at alternate ends, so the dummy gates land on the
# rail side, and PR is flipped to put its live gate on the left.

set nA [expr {$nUnits == 2 ? "N1B" : "N1A"}]
set nB N2B
lassign [geometry $wP $lP 2] dxP arrayP
set gA [lindex [dv $nA gates] 0]
set gB [lindex [dv $nB gates] 0]
put PL $kindP $wP $lP 2 [expr {$gA - 0.145 - 1.5 * $dxP}] $e3 1 fingers
put PR $kindP $wP $lP 2 [expr {$gB - 0.145 - 0.5 * $dxP}] $e3 1 fingers h
if {[dv PL left] + $arrayP + 0.27 > [dv PR left]} {
    error "cross-coupled PMOS arrays overlap"
}
set pcTop [expr {$e3 + 0.32}]
set pcBottom [expr {$e3 - $wP - 0.32}]
foreach {pkey finger nkey net row} [list PL 1 $nA out $row3 PR 0 $nB outb $row1] {
    set x [lindex [dv $pkey gates] $finger]
    lassign [gatecap $nkey 0] xn yn
    lline $x $pcTop $yn
    land $net $row $x li
}
foreach {key finger} {PL 0 PR 1} {
    set x [lindex [dv $key gates] $finger]
    mcon $x $pcBottom h
    rect m1 [expr {$x - 0.145}] $pcBottom [expr {$x + 0.145}] $railX
}
mto PL 2 $row1 outb
mto PR 0 $row3 out
foreach {key k} {PL 0 PL 1 PR 1 PR 2} {
    torail $key $k $railX
}
foreach key $crossUnits {
    if {$key ni [list $nA $nB]} {
        if {[netof $key] eq "ibl"} {
            lto [gatecap $key 0] $row3 out
        } else {
            lto [gatecap $key 0] $row1 outb
        }
    }
}

# resets
set resetWidth [lindex [geometry $wR $lR 1] 1]
# XMR1 stands 0.1 um further out, to clear the li of the XMN1 gate that
# passes its gate contact.
put R1 $kindR $wR $lR 1 [expr {[dv PL left] - $unitGap - 0.1 - $resetWidth}] $e3 1 bare
put R2 $kindR $wR $lR 1 [expr {[dv R1 left] - $unitGap - $resetWidth}] $e3 1 bare
if {[dv LQO left] + [dv LQO width] + 0.27 > [dv R2 left]} {
    error "level-shifter PMOS overlaps the latch resets"
}
lto [gatecap R1 0] $row2 saeh
lto [gatecap R2 0] $row2 saeh
mto R1 1 $row1 outb
mto R2 0 $row3 out
torail R1 0 $railX
torail R2 1 $railX

rail $railL $xStart $xEnd
via1 $xSpineVss $railL v
railtap p 1.0 $railL
rail $railX $xStart $xEnd
via1 $xSpineVdds $railX v
railtap n [mid [expr {[dv LQO left] + [dv LQO width]}] [dv R2 left]] $railX
set wellBottom [expr {$railX - 0.35}]
rect nwell 1.3 $wellBottom [expr {[dv LQO left] + [dv LQO width] + 0.2}] [expr {$yHoldTop + 0.18}]
rect nwell 1.3 $wellBottom [expr {[dv PR left] + $arrayP + 0.2}] [expr {$e3 + 0.7}]

# ------------------------------------------------------------------------------
# Restore buffers
# ------------------------------------------------------------------------------
# OUTB runs down over XMR1's VDDS contact and OUT over the left one of PL,
# each to the first gate of its buffer. XRBB is mirrored, so that the two
# first stages face each other between the columns.

set xOutb [cx R1 0]
set xOut  [cx PL 0]
land outb $row1 $xOutb via
land out  $row3 $xOut via

set top [expr {$wellBottom - 1.28 - 0.1}]
set bottom [pair $top [maxw XRB.XMP1 XRB.XMP2] [maxw XRB.XMN1 XRB.XMN2] 2.1]

# First stages: XMP1 in two fingers on one drain, XMN1 and XMNS on one
# shared drain contact, XMNS on the outer side with its gate taken down to
# the SLP strip under the ground rail.
lassign [keyed XRB.XMP1] kindP1 wP1 lP1 nfP1
lassign [keyed XRB.XMN1] kindN1 wN1 lN1 nfN1
lassign [keyed XRB.XMNS] kindNS wNS lNS nfNS
if {$nfP1 != 2 || $nfN1 != 1 || $nfNS != 1 || $wN1 != $wNS || $lN1 != $lNS} {
    error "XRB first stage: a two-finger XMP1 and one-finger XMN1 and XMNS of one size are drawn"
}
lassign [geometry $wN1 $lN1 1] dxN widthN
set width1 [expr {max([width_of XRB.XMP1], $widthN + $dxN)}]
set width2 [expr {max([width_of XRB.XMP2], [width_of XRB.XMN2])}]

proc nor {key left mode} {
    lassign [keyed XRB.XMP1] kind w l nf
    put P$key $kind $w $l $nf $left $::pEdge -1 $mode
    lassign [keyed XRB.XMN1] kind w l nf
    set dx [lindex [geometry $w $l 1] 0]
    if {$mode eq "bar"} {
        put N$key $kind $w $l 1 $left $::nEdge 1 bar
        put S$key $kind $w $l 1 [expr {$left + $dx}] $::nEdge 1 bare
        torail N$key 0 $::railN
        torail S$key 1 $::railN
        set drain 1
    } else {
        put S$key $kind $w $l 1 $left $::nEdge 1 bare
        put N$key $kind $w $l 1 [expr {$left + $dx}] $::nEdge 1 barright
        torail S$key 0 $::railN
        torail N$key 1 $::railN
        set drain 0
    }
    dict set ::dev S$key gate [gatecap S$key 0 far]
    lassign [gatepin P$key] x yp
    lassign [gatepin N$key] x yn
    lline $x $yn $yp
    lassign [outstrip P$key N$key 1 $drain] xn xp

    # sources of XMP1 joined at the far end, for the header
    set y [lindex [cend P$key 0 far] 1]
    foreach k {0 2} {
        mcon [cx P$key $k] $y h
    }
    dict set ::dev P$key source $y
    return $xn
}

set leftB1 [expr {$xOutb - 0.3 - $width1}]
set leftA1 [expr {$xOut + 0.3}]
set stageDrain(B1) [nor B1 $leftB1 barright]
set stageDrain(A1) [nor A1 $leftA1 bar]
lassign [stage B2 XRB.XMP2 XRB.XMN2 [expr {$leftB1 - 1.2 - $width2}] barright] right stageDrain(B2)
lassign [stage A2 XRB.XMP2 XRB.XMN2 [expr {$leftA1 + $width1 + 1.18}] bar] rbRight stageDrain(A2)
if {$rbRight > $rightEdge} {
    error "restore buffers run past the column"
}
foreach {first second} {B1 B2 A1 A2} {
    set g2 [lindex [gatepin P$second] 0]
    rect m1 [expr {min($stageDrain($first), $g2) - 0.115}] [expr {$yGap - 0.115}] \
        [expr {max($stageDrain($first), $g2) + 0.115}] [expr {$yGap + 0.115}]
    mcon $g2 $yGap h
}
foreach {key row} [list B1 $row1 A1 $row3] {
    mline {*}[gatepin P$key] $row
}

# ------------------------------------------------------------------------------
# Sleep headers
# ------------------------------------------------------------------------------
# The headers stand under the ground rail on a VDDA rail of their own, gates
# up, so that OUT and OUTB keep their length. Each reaches the XMP1 sources
# of its buffer through a met2 riser beside the first stage, which crosses
# the channel and both rows. SLP joins the header gates and the XMNS gates on
# a met1 strip between the ground rail and the headers.

lassign [keyed XRB.XMPS] kindH wHead lHead nfHead
set headerWidth [lindex [geometry $wHead $lHead $nfHead] 1]
set ySlp    [expr {$railN - 0.55}]
set hEdge   [expr {$ySlp - 0.75}]
set railH   [expr {$hEdge - $wHead - 0.75 - 0.24}]
set xHeaderA [expr {$rightEdge - 0.1 - $headerWidth}]
set xHeaderB [expr {$xHeaderA - 0.6 - $headerWidth}]
set yHeaderDrain [expr {$hEdge - 0.145}]
set xs {}
foreach {key left stage side} [list HB $xHeaderB B1 -1 HA $xHeaderA A1 1] {
    put $key $kindH $wHead $lHead $nfHead $left $hEdge 1 bar
    for {set k 0} {$k <= $nfHead} {incr k 2} {
        torail $key $k $railH
    }
    for {set k 1} {$k < $nfHead} {incr k 2} {
        mcon [cx $key $k] $yHeaderDrain h
    }
    rect m1 [expr {[cx $key 1] - 0.145}] [expr {$yHeaderDrain - 0.115}] \
        [expr {[cx $key [expr {$nfHead - 1}]] + 0.145}] [expr {$yHeaderDrain + 0.115}]

    # riser clear of the first stage on the side away from its gate
    if {$side > 0} {
        set xRiser [expr {[dv P$stage left] + [dv P$stage width] + 0.3}]
    } else {
        set xRiser [expr {[dv P$stage left] - 0.3}]
    }
    set ySource [dv P$stage source]
    rect m1 [expr {min([cx P$stage 0], $xRiser) - 0.145}] [expr {$ySource - 0.115}] \
        [expr {max([cx P$stage 2], $xRiser) + 0.145}] [expr {$ySource + 0.115}]
    via1 $xRiser $ySource v
    via1 $xRiser $yHeaderDrain h
    rect m2 [expr {$xRiser - 0.07}] $yHeaderDrain [expr {$xRiser + 0.07}] $ySource
    if {$xRiser < [cx $key 1] || $xRiser > [cx $key [expr {$nfHead - 1}]]} {
        error "$key: the riser to $stage misses the header drains"
    }

    # SLP from the header gate and the XMNS gate
    foreach point [list [gatepin $key] [gatepin S$stage]] {
        lassign $point x y
        lline $x $y $ySlp
        mcon $x $ySlp h
        lappend xs $x
    }
}
set xSlp [expr {[tcl::mathfunc::min {*}$xs] - 0.145}]
rect m1 $xSlp [expr {$ySlp - 0.115}] [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$ySlp + 0.115}]
set slpPin [list [expr {$xSlp + 0.1}] $ySlp]

rail $railH $xStart $xEnd
via1 $xSpineVdda $railH v
railtap n [mid [expr {$xHeaderB + $headerWidth}] $xHeaderA] $railH
railtap n [expr {$xHeaderB - 0.5}] $railH
rect nwell [expr {$xHeaderB - 0.9}] [expr {$railH - 0.4}] [expr {$xHeaderA + $headerWidth + 0.18}] [expr {$hEdge + 0.5}]

finish_rows

rail $railP $xStart $xEnd
rail $railN $xStart $xEnd
via1 $xSpineVdda $railP v
via1 $xSpineVss $railN v
set xTap [mid $xStart [dv PB2 left]]
railtap n $xTap $railP
railtap p $xTap $railN
rect nwell 1.2 [expr {$pEdge - 0.75}] [expr {$rbRight + 0.2}] [expr {$top + 0.1}]
set yDout  [list $stageDrain(A2) [expr {$pEdge + 0.145}]]
set yDoutb [list $stageDrain(B2) [expr {$pEdge + 0.145}]]
set yRbVdda $railP
set yLowVss $railN

# ------------------------------------------------------------------------------
# Supply spines
# ------------------------------------------------------------------------------

rect m2 [expr {$xSpineVdda - 0.13}] $railH [expr {$xSpineVdda + 0.13}] $yPreVdda
rect m2 [expr {$xSpineVss - 0.13}] $yLowVss [expr {$xSpineVss + 0.13}] $yVssTop
rect m2 [expr {$xSpineVdds - 0.13}] [expr {$railX - 0.2}] [expr {$xSpineVdds + 0.13}] [expr {$railX + 0.8}]
rect m2 [expr {$xArrayVdda - 0.13}] $yWdVdda [expr {$xArrayVdda + 0.13}] $yPreVdda
via1 $xArrayVdda $yWdVdda v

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
pin SAE   m2 $xSae $ySae
pin SLP   m1 {*}$slpPin
pin DOUT  m1 {*}$yDout
pin DOUTB m1 {*}$yDoutb
pin VDDA  m2 $xSpineVdda $yRbVdda
pin VSS   m2 $xSpineVss $yLowVss
pin VDDS  m2 $xSpineVdds [expr {$railX + 0.5}]
pin VDDW  m2 [expr {$xVddw}] [expr {$arrayTop - 1.0}]

# ------------------------------------------------------------------------------
# Return level shifter
# ------------------------------------------------------------------------------
# kalsa_rshift, the column's shifter without XMPF, on its own for the
# sequencer's side of DOUT and DOUTB, with the column's device sizes. One row
# pair: PMOS under the rails on top, NMOS over VSS below, and from the left
# the input inverter on a VDDA well of its own, XMN2 under XMP2, XMN1 under
# XMP1, the output inverter and XMH. The falling output is the timed edge
# here, so the internal nets are wired as in the sense path, on met1 rows in a
# narrow channel: upb on the top row, inb and up sharing the middle one and IN
# on the bottom one. Each NMOS stands with its drain contact under that of its
# PMOS, joined in met2. XMH takes VDDA from the VDDA rail on one met3 track
# over the PMOS.

begin kalsa_rshift
set rows {}
set shiftP  [maxw XLS.XMP1 XLS.XMP2 XLS.XMH XLS.XMPO]
# XMPI may reach up to 0.1 um short of its own VDDA rail, so that its length
# for retention costs the row no height.
if {[maxw XLS.XMPI] > $shiftP + 0.65} {
    set shiftP [expr {[maxw XLS.XMPI] - 0.65}]
}
set shiftN  [maxw XLS.XMNI XLS.XMN1 XLS.XMN2 XLS.XMNO]
set shiftBottom [pair 0 $shiftP $shiftN 1.54]
set rowUpb  [expr {$pEdge - 0.32}]
set rowMid  [expr {$pEdge - 0.77}]
set rowIn   [expr {$pEdge - 1.22}]
set tVdda   [expr {$pEdge + 0.8}]

# A PMOS and the NMOS under it, the NMOS moved right so that both drain
# contacts (contact 1) line up. Returns the right edge.
proc shiftcolumn {key pname nname left {mode bar}} {
    lassign [keyed $pname] kind w l nf
    set right [put P$key $kind $w $l $nf $left $::pEdge -1 $mode]
    if {$nname eq ""} {
        return $right
    }
    lassign [keyed $nname] kindN wN lN nfN
    set dxP [lindex [geometry $w $l 1] 0]
    set dxN [lindex [geometry $wN $lN 1] 0]
    set shift [snapped [expr {$dxP - $dxN}]]
    expr {max($right, [put N$key $kindN $wN $lN $nfN [expr {$left + $shift}] $::nEdge 1 $mode])}
}

# Gate link across the channel for an inverter whose gates stand apart by
# the channel-length step.
proc shiftgates {key row net} {
    lassign [gatepin P$key] xp yp
    lassign [gatepin N$key] xn yn
    rect li [expr {min($xp, $xn) - 0.085}] $yn [expr {max($xp, $xn) + 0.085}] $yp
    if {$row ne ""} {
        land $net $row $xp li
    }
}

set xShift 1.5
set right [shiftcolumn I XLS.XMPI XLS.XMNI $xShift]
set wellVdda [expr {$right + 0.2}]
set xB [expr {$wellVdda + 1.6}]
set right [shiftcolumn 2 XLS.XMP2 XLS.XMN2 $xB]
set right [shiftcolumn 1 XLS.XMP1 XLS.XMN1 [expr {$right + 0.65}]]
set xE [expr {$right + 0.65}]
set right [shiftcolumn O XLS.XMPO XLS.XMNO $xE]
set right [shiftcolumn H XLS.XMH "" [expr {$right + 0.4}] barright]
set shiftRight [expr {$right + 0.8}]

# sources to the rails
foreach key {PI P2 P1 PO} {
    torail $key 0 $railP
}
torail PH 1 $railP
foreach key {NI N2 N1 NO} {
    torail $key 0 $railN
}

# internal nets
shiftgates I $rowIn in
shiftgates O $rowUpb upb
mjoin PI 1 NI 1 $rowMid inb
lto [gatepin N2] $rowMid inb
mjoin P2 1 N2 1 $rowMid up
lto [gatepin P2] $rowUpb upb
lto [gatepin P1] $rowMid up
lto [gatepin N1] $rowIn in
mjoin P1 1 N1 1 $rowUpb upb
mto PH 0 $rowUpb upb
lassign [cend PO 1 near] xOut yTop
lassign [cend NO 1 near] xOut yBottom
stack $xOut $yTop
stack $xOut $yBottom
rect m2 [expr {$xOut - 0.07}] $yBottom [expr {$xOut + 0.07}] $yTop
finish_rows

# XMH gate
set xVddaRiser [expr {$xShift - 0.9}]
term [gatepin PH] $tVdda
mterm $xVddaRiser $railP $tVdda
track $tVdda $xVddaRiser [lindex [gatepin PH] 0]

# rails, wells and taps
rect m1 0.1 [expr {$railP - 0.24}] [expr {$wellVdda - 0.2}] [expr {$railP + 0.24}]
rail $railP [expr {$wellVdda + 0.2}] $shiftRight
rail $railN 0.1 $shiftRight
railtap n [expr {$xShift - 0.4}] $railP
railtap n [expr {$xB + 0.2}] $railP
railtap n [expr {$shiftRight - 0.5}] $railP
foreach x [list 0.6 [expr {$xB - 0.5}] [expr {$xE - 0.3}] [expr {$shiftRight - 0.5}]] {
    railtap p $x $railN
}
rect nwell 0.0 [expr {$pEdge - 0.75}] $wellVdda 0.1
rect nwell [expr {$xB - 0.3}] [expr {$pEdge - 0.75}] [expr {$shiftRight + 0.1}] 0.1

# ports
pin IN   m1 [lindex [gatepin PI] 0] $rowIn
pin OUT  m2 $xOut $yGap
pin VDDA m1 0.4 $railP
pin VDDS m1 [expr {$shiftRight - 0.3}] $railP
pin VSS  m1 0.4 $railN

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

foreach cell {kalsa_column kalsa_wlload kalsa_rshift} {
    load $cell
    select top cell
    gds write [file join $out $cell.gds]
}
quit -noprompt
