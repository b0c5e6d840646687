set out build/layout
file mkdir $out
units internal

# HELPERS

# coordinates are in um, painted on the 5 nm internal grid
proc u {value} {return [expr {round($value * 200.0)}]}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make
}

# one generator cell for each kind of device
set kinds {}
proc kind {type w l} {
    global kinds
    set key $type/$w/$l
    if {![dict exists $kinds $key]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
            w $w l $l nf 1 guard 0 topc 1 botc 0]
        dict set kinds $key $cell
    }
    return [dict get $kinds $key]
}

# Devices are placed by the center of their diffusion. The generator puts the gate
# contact above it (flip 0) or, mirrored, below it (flip 1).
proc offset {type} {return [expr {$type eq "nfet" ? -0.155 : -0.18}]}
proc gatepad {type} {return [expr {$type eq "nfet" ? 0.39 : 0.435}]}

proc device {type w l x y flip} {
    global top
    set cell [kind $type $w $l]
    load $top
    units internal
    box values 0 0 0 0
    if {$flip} {
        getcell $cell v child 0 0 parent [u $x] [u [expr {$y + [offset $type]}]]
    } else {
        getcell $cell child 0 0 parent [u $x] [u [expr {$y - [offset $type]}]]
    }
}

# gate contact pad of a placed device: x1 y1 x2 y2
proc gate {type w x y flip} {
    set far [expr {$w / 2.0 + [gatepad $type]}]
    if {$flip} {
        return [list [expr {$x - 0.145}] [expr {$y - $far}] [expr {$x + 0.145}] [expr {$y - $far + 0.23}]]
    }
    return [list [expr {$x - 0.145}] [expr {$y + $far - 0.23}] [expr {$x + 0.145}] [expr {$y + $far}]]
}

# metal 2 pad always along the column, metal 1 pad across it (h) or along it (v)
proc via1 {x y {dir v}} {
    set dx [expr {$dir eq "h" ? 0.16 : 0.13}]
    set dy [expr {$dir eq "h" ? 0.13 : 0.16}]
    rect m1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via1 and via2 stacked, for the wordline on metal 3
proc via12 {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# substrate and well taps, each a small cell of its own
proc tapcell {name diff contact} {
    cellname create $name
    load $name
    units internal
    rect $diff -0.205 -0.205 0.205 0.205
    rect li -0.165 -0.085 0.165 0.085
    rect m1 -0.16 -0.13 0.16 0.13
    rect $contact -0.085 -0.085 0.085 0.085
    rect mcon -0.085 -0.085 0.085 0.085
}

proc tap {name x y} {
    global top
    load $top
    units internal
    box values 0 0 0 0
    getcell $name child 0 0 parent [u $x] [u $y]
}

# horizontal metal 1 track through the given x, with a via to metal 2 at each
proc track {y xs {vias {}}} {
    set xs [lsort -real $xs]
    rect m1 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.13}]
    foreach x $vias {via1 $x $y h}
}

# vertical metal 2 from a via at (x, y1) to (x, y2)
proc stub {x y1 y2} {
    rect m2 [expr {$x - 0.13}] [expr {min($y1, $y2) - 0.16}] [expr {$x + 0.13}] [expr {max($y1, $y2) + 0.16}]
}

set top farms_column
tapcell farms_column_ptap psd psc
tapcell farms_column_ntap nsd nsc
cellname create $top
load $top
units internal

# BIT CELLS
# Pull-down and access on each side, the two pull-ups in the middle well. Q runs on metal 1
# below the diffusions and QB above. Every cell carries its own taps one half pitch below.
set pitch 2.4

proc bitcell {k yc} {
    device nfet 0.42 0.15 0.0 $yc 0
    device nfet 0.84 0.15 1.05 $yc 0
    device pfet 0.42 0.25 2.4 $yc 0
    device pfet 0.42 0.25 3.55 $yc 1
    device nfet 0.84 0.15 4.9 $yc 1
    device nfet 0.42 0.15 5.95 $yc 1

    # Q
    rect m1 0.105 [expr {$yc - 0.81}] 5.045 [expr {$yc - 0.58}]
    rect m1 0.105 [expr {$yc - 0.81}] 0.335 [expr {$yc - 0.21}]
    rect m1 0.715 [expr {$yc - 0.81}] 0.945 [expr {$yc - 0.42}]
    rect m1 2.015 [expr {$yc - 0.81}] 2.245 [expr {$yc - 0.21}]
    rect m1 3.405 [expr {$yc - 0.81}] 3.695 [expr {$yc - 0.415}]

    # QB
    rect m1 0.905 [expr {$yc + 0.58}] 5.845 [expr {$yc + 0.81}]
    rect m1 2.255 [expr {$yc + 0.415}] 2.545 [expr {$yc + 0.81}]
    rect m1 3.705 [expr {$yc - 0.21}] 3.935 [expr {$yc + 0.81}]
    rect m1 5.005 [expr {$yc + 0.42}] 5.235 [expr {$yc + 0.81}]
    rect m1 5.615 [expr {$yc - 0.21}] 5.845 [expr {$yc + 0.81}]

    # column rails
    via1 -0.22 $yc
    via1 1.27 $yc
    rect m1 2.555 [expr {$yc - 0.21}] 3.395 [expr {$yc + 0.21}]
    via1 2.975 $yc
    via1 4.68 $yc
    via1 6.17 $yc

    # wordline
    rect m1 -0.145 [expr {$yc + 0.56}] 0.63 [expr {$yc + 0.88}]
    via12 0.5 [expr {$yc + 0.72}]
    rect m1 5.32 [expr {$yc - 0.88}] 6.095 [expr {$yc - 0.56}]
    via12 5.45 [expr {$yc - 0.72}]
    rect m3 -0.5 [expr {$yc + 0.555}] 3.14 [expr {$yc + 0.885}]
    rect m3 2.81 [expr {$yc - 0.885}] 3.14 [expr {$yc + 0.885}]
    rect m3 2.81 [expr {$yc - 0.885}] 6.45 [expr {$yc - 0.555}]
    pin WL$k m3 -0.5 [expr {$yc + 0.555}] -0.17 [expr {$yc + 0.885}]
}

# The substrate taps sit off the row, away from the gate contacts of the cell beside them.
# The well tap keeps clear of the pull-down implant and reaches the supply rail on metal 1.
proc taprow {y} {
    tap farms_column_ptap 1.27 [expr {$y + 0.05}]
    via1 1.27 [expr {$y + 0.05}] h
    tap farms_column_ntap 2.7 $y
    rect m1 2.06 [expr {$y - 0.13}] 2.86 [expr {$y + 0.13}]
    via1 2.22 $y h
    tap farms_column_ptap 4.68 [expr {$y - 0.05}]
    via1 4.68 [expr {$y - 0.05}] h
}

set bottom 0.0
for {set k 0} {$k < 16} {incr k} {
    set yc [expr {$bottom + $pitch / 2.0 + $k * $pitch}]
    bitcell $k $yc
    taprow [expr {$yc - $pitch / 2.0}]
}
set last [expr {$bottom + 16 * $pitch}]
taprow $last
rect nwell 1.805 [expr {$bottom - 0.9}] 4.145 [expr {$last + 0.6}]

# rails along the array
foreach x {-0.22 1.27 4.68 6.17} {
    stub $x $bottom $last
}
stub 2.975 $bottom $last
pin VDDC m2 2.845 [expr {$last - 0.13}] 3.105 [expr {$last + 0.13}]

# PRECHARGE AND EQUALIZE
set yv [expr {$last + 1.0}]
set yd [expr {$yv + 1.0}]
device pfet 1 0.15 0.0 $yd 0
device pfet 0.42 0.15 2.975 $yd 0
device pfet 1 0.15 5.95 $yd 0
rect nwell -0.75 [expr {$yv - 0.45}] 6.7 [expr {$yd + 1.3}]

# supply bus below the row, with its well tap
rect m1 0.105 [expr {$yv - 0.13}] 5.845 [expr {$yv + 0.13}]
rect m1 0.105 [expr {$yv - 0.13}] 0.335 $yd
rect m1 5.615 [expr {$yv - 0.13}] 5.845 $yd
tap farms_column_ntap 2.22 $yv
via1 2.22 $yv h
stub 2.22 $bottom $yv
pin VDD m1 4.0 [expr {$yv - 0.13}] 4.5 [expr {$yv + 0.13}]

# bitlines meet the equalizer on metal 2
via1 -0.22 $yd
via1 2.755 $yd
via1 3.195 $yd
via1 6.17 $yd
stub -0.22 $last $yd
stub 6.17 $last $yd
rect m2 -0.35 [expr {$yd - 0.13}] 2.885 [expr {$yd + 0.13}]
rect m2 3.065 [expr {$yd - 0.13}] 6.30 [expr {$yd + 0.13}]
pin BL m2 -0.35 [expr {$yd - 0.13}] 0.5 [expr {$yd + 0.13}]
pin BLB m2 5.5 [expr {$yd - 0.13}] 6.30 [expr {$yd + 0.13}]

# precharge gate
rect m1 -0.145 [expr {$yd + 0.705}] 6.095 [expr {$yd + 0.935}]
rect m1 2.83 [expr {$yd + 0.415}] 3.12 [expr {$yd + 0.935}]
pin PCHB m1 -0.145 [expr {$yd + 0.705}] 0.3 [expr {$yd + 0.935}]

# WRITE DRIVER AND CLAMPS
# Pull-up row (mirrored, gates down) over the pull-down row, with three channels of
# metal 1 tracks: A above the pull-ups, B between the rows, C below the pull-downs.
# Nets that reach more than one channel run on metal 2 spines at the sides.
proc trackA {i} {global bottom; return [expr {$bottom - 0.48 - 0.4 * $i}]}
set yp [expr {[trackA 6] - 0.13 - 0.14 - 0.42}]
proc trackB {j} {global yp; return [expr {$yp - 1.215 - 0.4 * $j}]}
set yn [expr {[trackB 6] - 1.25}]
proc trackC {k} {global yn; return [expr {$yn - 0.77 - 0.4 * $k}]}

set spine {VSS -2.3 BL -2.7 BLB 6.17 DB 6.6 WENB 7.05}

# name, width, x, then the nets on the left, gate and right
set pullups {
    XXCL 0.42 0.0 BL BLB NXC
    XXCR 0.42 1.0 NXC BL BLB
    XWHD 0.84 2.0 NXC WENB VDD
    XDBP 0.84 3.0 DB DIN VDD
    XWBP 0.84 4.0 VDD WEN WENB
}
set pulldowns {
    XCLL 0.42 -1.5 VSS CLAMP BL
    XWLE 1 -0.5 BL WEN NWL
    XWLD 1 0.5 NWL DB VSS
    XWRD 1 1.5 VSS DIN NWR
    XWRE 1 2.5 NWR WEN BLB
    XCLR 0.42 3.5 BLB CLAMP VSS
    XDBN 0.42 4.5 VSS DIN DB
    XWBN 0.42 5.5 VSS WEN WENB
}
set channelA {VSS BL VDD BLB NXC DB WENB}
set channelB {BLB BL WENB DIN WEN CLAMP DB}
set channelC {BL BLB DB WENB VSS}

# connection points of each channel: net -> list of x
set pointsA {}
set pointsB {}
set pointsC {}

foreach {name w x left g right} $pullups {
    device pfet $w 0.15 $x $yp 1
    set pad [gate pfet $w $x $yp 1]
    lassign $pad x1 y1 x2 y2
    rect m1 $x1 [expr {$y1 - 0.09}] $x2 $y2
    set gy [expr {$y1 - 0.09 + 0.16}]
    via1 $x $gy
    stub $x $gy [trackB [lsearch $channelB $g]]
    dict lappend pointsB $g $x
    foreach net [list $left $right] side {-0.22 0.22} {
        set px [expr {$x + $side}]
        via1 $px $yp
        stub $px $yp [trackA [lsearch $channelA $net]]
        dict lappend pointsA $net $px
    }
}
rect nwell -0.75 [expr {[trackA 2] + 0.4}] 4.75 [expr {$yp - 1.0}]
rect nwell 1.805 [expr {[trackA 2] + 0.4}] 4.145 $bottom
tap farms_column_ntap 2.22 [trackA 2]

foreach {name w x left g right} $pulldowns {
    device nfet $w 0.15 $x $yn 0
    lassign [gate nfet $w $x $yn 0] x1 y1 x2 y2
    rect m1 $x1 $y1 $x2 [expr {$y2 + 0.09}]
    set gy [expr {$y2 + 0.09 - 0.16}]
    via1 $x $gy
    stub $x $gy [trackB [lsearch $channelB $g]]
    dict lappend pointsB $g $x
    foreach net [list $left $right] side {-0.22 0.22} {
        set px [expr {$x + $side}]
        if {[string match NW? $net]} {continue}
        via1 $px $yn
        stub $px $yn [trackC [lsearch $channelC $net]]
        dict lappend pointsC $net $px
    }
}

# series nodes of the two pull-down stacks
rect m1 -0.395 [expr {$yn - 0.25}] 0.395 [expr {$yn + 0.25}]
rect m1 1.605 [expr {$yn - 0.25}] 2.395 [expr {$yn + 0.25}]

# array rails end in channel A
dict lappend pointsA VSS 1.27 4.68
dict lappend pointsA BL -0.22
dict lappend pointsA VDD 2.22
stub 1.27 $bottom [trackA 0]
stub 4.68 $bottom [trackA 0]
stub -0.22 $bottom [trackA 1]
stub 2.22 $bottom [trackA 2]

# spines
foreach {net x} $spine {
    set ys {}
    foreach channel {A B C} {
        set index [lsearch [set channel$channel] $net]
        if {$index < 0} {continue}
        set y [track$channel $index]
        dict lappend points$channel $net $x
        lappend ys $y
    }
    stub $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    if {$net eq "BLB"} {stub $x [lindex $ys 0] $bottom}
}

foreach channel {A B C} {
    foreach {net xs} [set points$channel] {
        set y [track$channel [lsearch [set channel$channel] $net]]
        track $y $xs [lsort -unique -real $xs]
    }
}

# substrate taps under the ground track
foreach x {-0.5 2.0 5.0} {
    tap farms_column_ptap $x [trackC 4]
}

# ports of the driver
foreach net {DIN WEN CLAMP} {
    set y [trackB [lsearch $channelB $net]]
    set x [lindex [lsort -real [dict get $pointsB $net]] 0]
    pin $net m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}
set y [trackC 4]
pin VSS m1 -2.43 [expr {$y - 0.13}] -1.9 [expr {$y + 0.13}]

# OUTPUT
load $top
select top cell
cd $out
foreach cell [cellname list allcells] {
    if {$cell ne "(UNNAMED)"} {
        load $cell
        save $cell
    }
}
load $top
gds write $top.gds
quit -noprompt
