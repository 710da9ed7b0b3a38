# ==============================================================================
# kalsa_column.tcl  Magic layout of the KALSA column and word-line load
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# w is the total width over all fingers, as in the schematics.

set sizes {
    XC.XMPGL    nfet  0.42  0.30  1
    XC.XMPGR    nfet  0.42  0.30  1
    XC.XMPDL    nfet  1.00  0.20  1
    XC.XMPDR    nfet  1.00  0.20  1
    XC.XMPUL    pfet  0.42  0.20  1
    XC.XMPUR    pfet  0.42  0.20  1
    XWD.XMP     pfet  7.00  0.20  2
    XWD.XMN     nfet  2.00  0.15  2
}

foreach {name kind w l nf} $sizes {
    dict set size $name [list $kind $w $l $nf]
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
# the cell origin. Guard rings are off, and taps are drawn once per row.
proc device {instance {options {}}} {
    lassign [dict get $::size $instance] kind w l nf
    set name [string map {. p} [format "kalsa_%s_w%.2f_l%.2f_nf%d" $kind $w $l $nf]]
    foreach {key value} $options {
        append name _$key$value
    }
    if {[cellname list exists $name] eq 0} {
        load $name -silent
        box values 0 0 0 0
        set parameters [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] \
            {guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0} \
            [list w [expr {$w / $nf}] l $l nf $nf] $options]
        sky130::sky130_fd_pr__${kind}_01v8_draw $parameters
        load $::editing -silent
    }
    return $name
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
# the fingers, and the PMOS lower-finger contact meets the NMOS upper-finger
# contact between the devices.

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
gds write [file join $out kalsa_column.gds]
quit -noprompt
