# ----------------------------------------------------------------------------
# mix_core.tcl  drawn mixer core, written to GDS
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes (cells/mix_core.spice), um
# ----------------------------------------------------------------------------

set size {
    rf      {w 48    l 0.45  ng 6}
    lo      {w 192   l 0.45  ng 24}
    bleed   {w 320   l 1     ng 32}
    fixed   {w 170   l 1     ng 17}
    cbp     {w 10    l 2     ng 1}
    cbn     {w 20    l 2     ng 2}
    ctail   {w 2     l 2     ng 1}
    pair    {w 10    l 1     ng 1}
    mirror  {w 2     l 1     ng 1}
    load    {w 2     l 64.3}
    sense   {w 0.5   l 154}
    divider {w 0.5   l 154}
    degen   {w 0.5   l 60}
    rbias   {w 4     l 4}
    rtrf    {w 2     l 3.94}
    rglo    {w 1     l 4}
    rtlo    {w 2     l 3.54}
    cfilt   {w 13.3  l 13.3}
    cdiff   {w 11.5  l 11.5}
    cref    {w 20    l 20}
    cdrain  {w 7     l 7}
    crf     {w 41.6  l 41.6}
    clo     {w 57.7  l 57.7}
}

set out build/layout/mix_core.gds

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

proc sz {device key} { dict get $::size $device $key }

proc snap {v} { expr {round($v * 200) / 200.0} }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Via stack from metal lo to metal hi. Inner pads meet the minimum metal area.
proc stack {x y lo hi {side 0.3}} {
    for {set k [expr {$lo + 1}]} {$k < $hi} {incr k} {
        if {$k < 5} { square m$k $x $y 0.42 }
    }
    if {$hi == 6} { square m6 $x $y 1.7; square m5 $x $y 1.2 }
    for {set k $lo} {$k < $hi} {incr k} {
        square via$k $x $y [expr {$k == 5 ? 0.9 : $side}]
    }
}

# Via1 onto a narrow Metal1 strap: the pad gives the 0.01 um enclosure.
proc via1 {x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.11}] [expr {$x + 0.15}] [expr {$y + 0.11}]
    square via1 $x $y 0.2
}

proc label_at {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
}

# ----------------------------------------------------------------------------
# Kit generators, one device cell each
# ----------------------------------------------------------------------------

# Each device is drawn in its own cell around its origin, then placed. Its
# bounding box and port labels are kept for the wiring below.
proc device {name kind params} {
    load $name
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params]
    select top cell
    set ::bbox($name) [box values]
    for {set i [port first]} {$i >= 0} {set i [port $i next]} {
        set pin [port $i name]
        findlabel $pin
        if {$pin eq "D"} { set pin D0 } elseif {$pin eq "S"} { set pin S1 }
        set ::pins($name,$pin) [lrange [box values] 0 1]
    }
    load mix_core
}

proc place {name x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $name child 0 0
    identify x$name
    set ::at($name) [list [snap $x] [snap $y]]
}

proc pinx {name pin} { expr {[lindex $::at($name) 0] + [lindex $::pins($name,$pin) 0]} }
proc piny {name pin} { expr {[lindex $::at($name) 1] + [lindex $::pins($name,$pin) 1]} }
proc halfw {name} { expr {[lindex $::bbox($name) 2]} }
proc halfh {name} { expr {[lindex $::bbox($name) 3]} }

# Guard-ring centre line, from the bulk label on the ring's lower side
proc ringy {name} { expr {-[lindex $::pins($name,B) 1]} }
proc ringx {name} { expr {[halfw $name] - [halfh $name] + [ringy $name]} }

# Poly resistor cells get no EXTBlock from Magic's GDS output, so it is
# added as a mask hint over the poly and its 0.18 um enclosure. Their nSD is
# dropped as well and takes no mask hint, so an rhigh gets a marker cell of
# nSD over the same area, kept as read-only GDS (see gds_box).
proc resistor {kind name w l {nx 1}} {
    device $name $kind [list w $w l $l nx $nx bar 0 guard 1]
    set end [expr {$nx == 1 ? "R1" : "R1_0"}]
    load $name
    set x [expr {abs([lindex $::pins($name,$end) 0]) + $w / 2.0 + 0.18}]
    set y [expr {[lindex $::pins($name,$end) 1] + 0.33}]
    property MASKHINTS_EXTBLOCK "-$x -$y $x $y"
    load mix_core
    if {$kind eq "rhigh"} { gds_box ${name}_nsd 7 0 -$x -$y $x $y }
}

# One GDS cell holding one box, written to a file and read back read-only, so
# that Magic copies it into its output untouched. Units are those of Magic's
# own output (1 nm database unit).
proc gds_box {name layer datatype x1 y1 x2 y2} {
    set file [file join [file dirname $::out] $name.gds]
    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set xy {}
    foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
        lappend xy [expr {round($x * 1000)}] [expr {round($y * 1000)}]
    }
    set data [gds_record 0x00 0x02 [binary format S 600]]
    append data [gds_record 0x01 0x02 $stamp]
    append data [gds_record 0x02 0x06 [gds_string $name]]
    append data [gds_record 0x03 0x05 [binary format W2 {0x3E4189374BC6A7F0 0x3944B82FA09B5A54}]]
    append data [gds_record 0x05 0x02 $stamp]
    append data [gds_record 0x06 0x06 [gds_string $name]]
    append data [gds_record 0x08 0x00 ""]
    append data [gds_record 0x0D 0x02 [binary format S $layer]]
    append data [gds_record 0x0E 0x02 [binary format S $datatype]]
    append data [gds_record 0x10 0x03 [binary format I10 $xy]]
    append data [gds_record 0x11 0x00 ""]
    append data [gds_record 0x07 0x00 ""]
    append data [gds_record 0x04 0x00 ""]
    set channel [open $file wb]
    puts -nonewline $channel $data
    close $channel
    gds readonly true
    gds read $file
    gds readonly false
    load mix_core
}

proc gds_record {type datatype data} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $datatype]$data
}

proc gds_string {text} {
    if {[string length $text] % 2} { append text "\0" }
    return $text
}

proc rppd {name w l {nx 1}} { resistor rppd $name $w $l $nx }

proc cmim {name w l} { device $name cap_cmim [list w $w l $l] }

# ----------------------------------------------------------------------------
# MOS with drain and source straps
# ----------------------------------------------------------------------------

# Fingers keep the schematic's w/ng, and a device drawn in several parts gets
# ng/parts fingers in each. Source/drain vias cover 80 % of the finger, away
# from the wired gate strap, so that the gate via clears them. Even diffusion
# stripes are drains, odd ones sources. Metal3 straps join them: 'lower' names
# the terminal on the lower half.
proc mos {name kind device x y gate lower {parts 1}} {
    set ng [sz $device ng]
    if {$ng % $parts} { error "$device: ng=$ng does not split into $parts parts" }
    set nf [expr {$ng / $parts}]
    set fw [expr {[sz $device w] / double($ng)}]
    set anchor [expr {$gate eq "top" ? "+80" : "-80"}]
    device $name $kind [list w $fw l [sz $device l] nf $nf topc 1 botc 1 \
        conn_gates 1 viagate 0 guard 1 viasrc $anchor viadrn $anchor]
    place $name $x $y

    set pitch [expr {[pinx $name S1] - [pinx $name D0]}]
    set x0 [pinx $name D0]
    set x1 [expr {$x0 + $nf * $pitch}]
    if {$gate eq "top"} {
        set bottom [expr {$y - $fw / 2 + 0.2}]
        set top [expr {$y + $fw / 4}]
        set ::gatey($name) [expr {$y + $fw / 2 + 0.22}]
    } else {
        set bottom [expr {$y - $fw / 4}]
        set top [expr {$y + $fw / 2 - 0.2}]
        set ::gatey($name) [expr {$y - $fw / 2 - 0.22}]
    }
    set middle [expr {($bottom + $top) / 2}]
    set ::zone($name,lower) [list $bottom [expr {$middle - 0.3}]]
    set ::zone($name,upper) [list [expr {$middle + 0.3}] $top]
    set upper [expr {$lower eq "d" ? "s" : "d"}]
    set ::zone($name,$lower) $::zone($name,lower)
    set ::zone($name,$upper) $::zone($name,upper)
    set ::span($name) [list [expr {$x0 - 0.1}] [expr {$x1 + 0.1}]]

    foreach part {d s} {
        lassign $::zone($name,$part) y1 y2
        rect m3 [expr {$x0 - 0.1}] $y1 [expr {$x1 + 0.1}] $y2
        for {set k [expr {$part eq "d" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
            set xs [expr {$x0 + $k * $pitch}]
            rect via2 [expr {$xs - 0.1}] [expr {$y1 + 0.05}] [expr {$xs + 0.1}] [expr {$y2 - 0.05}]
        }
    }

    # gate via at the centre of the wired strap
    via1 $x $::gatey($name)
}

# Ties a guard ring to the source strap: source strap widened over both ring
# sides, via1 and via2 on each side.
proc tie {name} {
    lassign $::zone($name,s) y1 y2
    lassign $::at($name) x
    set rx [ringx $name]

    # Short zones of narrow fingers get a thinner via inset and a Metal2 pad
    # widened outwards, to meet the minimum Metal2 area (M2.d).
    set inset [expr {min(0.1, ($y2 - $y1 - 0.2) / 2)}]
    set half [expr {max(0.15, 0.08 / ($y2 - $y1))}]
    rect m3 [expr {$x - $rx - 0.2}] $y1 [expr {$x + $rx + 0.2}] $y2
    foreach side {-1 1} {
        set xr [expr {$x + $side * $rx}]
        rect m1 [expr {$xr - 0.15}] $y1 [expr {$xr + 0.15}] $y2
        rect m2 [expr {$xr - $side * 0.15}] $y1 [expr {$xr + $side * (2 * $half - 0.15)}] $y2
        rect via1 [expr {$xr - 0.1}] [expr {$y1 + $inset}] [expr {$xr + 0.1}] [expr {$y2 - $inset}]
        rect via2 [expr {$xr - 0.1}] [expr {$y1 + $inset}] [expr {$xr + 0.1}] [expr {$y2 - $inset}]
    }
}

proc zmid {name part} { expr {([lindex $::zone($name,$part) 0] + [lindex $::zone($name,$part) 1]) / 2} }

# ----------------------------------------------------------------------------
# Start
# ----------------------------------------------------------------------------

crashbackups stop
drc off
load mix_core

# ----------------------------------------------------------------------------
# Dual-gate cells, common centroid
# ----------------------------------------------------------------------------

# Every RF and LO device is drawn as two halves in one mirrored row, so that
# the cells grouped by output, by LO phase and by RF phase share one centroid.
# Each half keeps its RF device below its LO device. Halves are named after
# their cell and numbered from the left (rf_pa_0 is the left half of rf_pa).
set cells     {pa pb nb na}
set placement {pa pb nb na na nb pb pa}
set output    {pa OUTA pb OUTB nb OUTB na OUTA}
set logate    {pa p    pb n    nb p    na n}
set rfgate    {pa p    pb p    nb n    na n}

set parts [expr {[llength $placement] / [llength $cells]}]
set slots [llength $placement]
set halves {}
foreach cell $placement {
    set name ${cell}_[llength [lsearch -all $halves ${cell}_*]]
    lappend halves $name
    lappend halfnames($cell) $name
    set owner($name) $cell
}

device probe sg13_hv_nmos [list w [expr {[sz lo w] / [sz lo ng]}] l [sz lo l] \
    nf [expr {[sz lo ng] / $parts}] topc 1 botc 1 guard 1]
set lohx [halfw probe]
set lohy [halfh probe]
set pitch [expr {2 * $lohx + 1.0}]
foreach half $halves i [lsearch -all $placement *] {
    set xc($half) [expr {($i - ($slots - 1) / 2.0) * $pitch}]
}
set xfirst $xc([lindex $halves 0])
set xlast $xc([lindex $halves end])

set yrf 0
foreach half $halves {
    mos rf_$half sg13_hv_nmos rf $xc($half) $yrf bottom s $parts
}
set first [lindex $halves 0]
set rfhy [halfh rf_$first]
set rowgap 3.0
set ylo [expr {$yrf + $rfhy + $rowgap + $lohy}]
foreach half $halves {
    mos lo_$half sg13_hv_nmos lo $xc($half) $ylo top s $parts
    tie rf_$half

    # RF drain to LO source
    lassign $::span(rf_$half) x1 x2
    rect m3 $x1 [lindex $::zone(rf_$half,d) 0] $x2 [lindex $::zone(lo_$half,s) 1]

    # LO guard ring down to the VSSA strap
    foreach side {-1 1} {
        set xt [expr {$xc($half) + $side * ([ringx rf_$half] + 1.5)}]
        set yt [expr {$ylo - [ringy lo_$half]}]
        rect m1 [expr {$xt - 0.2}] [expr {$yt - 0.11}] [expr {$xt + 0.2}] [expr {$yt + 0.11}]
        square m2 $xt $yt 0.42
        rect via1 [expr {$xt - 0.15}] [expr {$yt - 0.1}] [expr {$xt + 0.15}] [expr {$yt + 0.1}]
        rect via2 [expr {$xt - 0.15}] [expr {$yt - 0.1}] [expr {$xt + 0.15}] [expr {$yt + 0.1}]
        vwire m3 $xt [lindex $::zone(rf_$half,s) 0] [expr {$yt + 0.1}] 0.3
    }
}

set vssy [zmid rf_$first s]
set ylotop [expr {$ylo + $lohy}]

# One Metal4 bus per cell joins the drain plates of its halves. The buses run
# the whole row in the gap between the RF and LO straps, with a VSSA shield
# on either side, so that every cell's internal node sees the same wire.
set ygap1 [lindex $::zone(rf_$first,d) 1]
set ygap2 [lindex $::zone(lo_$first,s) 0]
set lines [expr {[llength $cells] + 2}]
set buspitch [expr {($ygap2 - $ygap1) / $lines}]
lassign $::span(rf_$first) xbus1
lassign $::span(rf_[lindex $halves end]) - xbus2
set xshield [expr {max(-$xbus1, $xbus2) + 1.0}]
foreach cell [concat VSSA $cells VSSA] k [lsearch -all [concat VSSA $cells VSSA] *] {
    set y [expr {$ygap1 + ($k + 0.5) * $buspitch}]
    if {$cell eq "VSSA"} {
        hwire m4 [expr {-$xshield - 0.15}] [expr {$xshield + 0.15}] $y 0.3
        lappend shields $y
        set ydrainshield $y
        continue
    }
    hwire m4 $xbus1 $xbus2 $y 0.3
    foreach half $halfnames($cell) { square via3 $xc($half) $y 0.3 }
}
foreach side {-1 1} {
    set xs [expr {$side * $xshield}]
    square via3 $xs $vssy 0.3
    vwire m4 $xs $vssy $ydrainshield 0.5
}

# ----------------------------------------------------------------------------
# RF drain caps
# ----------------------------------------------------------------------------

# Each cell's drain cap is drawn as two halves in parallel, one over each half
# of the cell, so that the caps keep the row's common centroid and every RF
# drain reaches its cap through the same short drop. LVS adds the halves up by
# area. The bottom plates sit on the VSSA shields of the drain buses, and each
# top plate drops to its RF drain strap just below the plate.
set ydrop [zmid rf_$first d]
foreach half $halves {
    cmim cd_$half [sz cdrain w] [sz cdrain l]
    set ydrain [expr {$ydrop + 1.2 + [halfh cd_$half]}]
    place cd_$half $xc($half) $ydrain
    foreach y $shields {
        foreach side {-1 1} { square via4 [expr {$xc($half) + $side * 2.5}] $y 0.3 }
    }
    stack $xc($half) $ydrop 3 6
    vwire m6 $xc($half) [expr {$ydrop - 0.85}] $ydrain 1.7
}

# ----------------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------------

# Each grouping's centroid is taken from the placed devices, weighted by
# width, drain caps included. Groupings of one kind that do not share a centroid stop the
# script before the GDS is written.
proc centroid {key names} {
    set sx 0.0
    set sy 0.0
    set sw 0.0
    foreach name $names {
        select cell x$name
        lassign [box values] x1 y1 x2 y2
        set w [expr {[sz $key w] / $::parts}]
        set sx [expr {$sx + $w * ($x1 + $x2) / 2.0}]
        set sy [expr {$sy + $w * ($y1 + $y2) / 2.0}]
        set sw [expr {$sw + $w}]
    }
    select clear
    list [expr {$sx / $sw}] [expr {$sy / $sw}]
}

set groupings [list output $output lo $logate rf $rfgate]
set grouplabel {output,OUTA OUTA output,OUTB OUTB lo,p LO+ lo,n LO- rf,p RF+ rf,n RF-}
foreach {kind map} $groupings {
    foreach {device key} {rf rf lo lo cd cdrain} {
        set seen {}
        foreach {pair label} $grouplabel {
            lassign [split $pair ,] by group
            if {$by ne $kind} { continue }
            set names {}
            foreach half $halves {
                if {[dict get $map $owner($half)] eq $group} { lappend names ${device}_$half }
            }
            lassign [centroid $key $names] x y
            puts [format "centroid  %s devices  %-4s  x %8.3f  y %8.3f um" [string toupper $device] \
                $label [expr {abs($x) < 0.0005 ? 0.0 : $x}] [expr {abs($y) < 0.0005 ? 0.0 : $y}]]
            lappend seen $x $y
        }
        foreach {x y} [lrange $seen 2 end] {
            if {abs($x - [lindex $seen 0]) > 0.005 || abs($y - [lindex $seen 1]) > 0.005} {
                puts "centroid mismatch: [string toupper $device] devices grouped by $kind"
                quit -noprompt
            }
        }
    }
}

# ----------------------------------------------------------------------------
# RF gate network: coupling caps, bias resistors, VGRF
# ----------------------------------------------------------------------------

cmim cc_pa [sz crf w] [sz crf l]
set cchx [halfw cc_pa]
set ccpitch [expr {2 * $cchx + 2.0}]
set captop [expr {$yrf - $rfhy - 9}]
set ccy [expr {$captop - $cchx}]
set taby [expr {$captop + 1.2}]

foreach cell $cells i [lsearch -all $cells *] {
    set xcap($cell) [expr {($i - ([llength $cells] - 1) / 2.0) * $ccpitch}]
    if {$cell ne "pa"} { cmim cc_$cell [sz crf w] [sz crf l] }
    place cc_$cell $xcap($cell) $ccy
    rppd rb_$cell [sz rbias w] [sz rbias l]
    set ygrf($cell) [expr {$captop + 3.5 + $i * 1.2}]
}
set rbhy [halfh rb_pa]
set yrb [expr {$ccy - $cchx - 2.5 - $rbhy}]

# grf: one Metal3 bus per cell under the row, fed by the gates of its halves
# and tapped at the cap's bottom-plate tab. The buses are of one length and
# lie in a VSSA shield frame, so that every RF gate sees the same wire.
set xgrf 0
foreach cell $cells { set xgrf [expr {max($xgrf, abs($xcap($cell)) + 0.5)}] }
set xgrf [expr {max($xgrf, abs($xfirst) + 0.5, abs($xlast) + 0.5)}]
set xframe [expr {$xgrf + 0.8}]
set yframe1 [expr {$ygrf([lindex $cells 0]) - 1.2}]
set yframe2 [expr {$ygrf([lindex $cells end]) + 1.2}]
foreach y [list $yframe1 $yframe2] {
    hwire m3 [expr {-$xframe - 0.15}] [expr {$xframe + 0.15}] $y 0.3
}
foreach side {-1 1} {
    vwire m3 [expr {$side * $xframe}] [expr {$yframe1 - 0.25}] $vssy 0.5
}
foreach cell $cells {
    place rb_$cell $xcap($cell) $yrb
    hwire m3 -$xgrf $xgrf $ygrf($cell) 0.3

    foreach half $halfnames($cell) {
        vwire m2 $xc($half) $ygrf($cell) [expr {$::gatey(rf_$half) + 0.15}] 0.3
        square via2 $xc($half) $ygrf($cell) 0.3
    }

    # bottom-plate tab, down to the bias resistor
    set xp $xcap($cell)
    rect m5 [expr {$xp - 1}] [expr {$captop - 0.5}] [expr {$xp + 1}] [expr {$captop + 2}]
    stack $xp $taby 2 5
    vwire m2 $xp [piny rb_$cell R1] $ygrf($cell) 0.3
    square via2 $xp $ygrf($cell) 0.3
}

# block edges, set by the coupling-cap row
set edge [expr {$xcap(na) + $cchx + 3}]

# VGRF bus under the bias resistors, out to the left edge
set vgrfy [expr {$yrb - $rbhy - 1.0}]
hwire m2 -$edge [expr {$xcap(na) + 1}] $vgrfy 0.5
foreach cell $cells {
    vwire m2 $xcap($cell) $vgrfy [piny rb_$cell R2] 0.3
}

# RFP and RFN on TopMetal1, termination between them
hwire m6 -$edge $xcap(pb) $ccy 3
hwire m6 $xcap(nb) $edge $ccy 3
rppd rt_rf [sz rtrf w] [sz rtrf l]
place rt_rf 0 $yrb
set xrt 8
foreach side {-1 1} pin {R1 R2} {
    set xs [expr {$side * $xrt}]
    set ys [piny rt_rf $pin]
    vwire m6 $xs $ys $ccy 2
    stack $xs $ys 2 6
    hwire m2 $xs 0 $ys 0.3
}

# ----------------------------------------------------------------------------
# VSSA strap, filter caps beside the cells
# ----------------------------------------------------------------------------

cmim cf_a [sz cfilt w] [sz cfilt l]
cmim cf_b [sz cfilt w] [sz cfilt l]
set cfhx [halfw cf_a]
set rowedge [expr {$slots / 2.0 * $pitch}]
set xcf [expr {$rowedge + 3 + $cfhx}]
set ycf [expr {$vssy + $cfhx - 2}]
place cf_a -$xcf $ycf
place cf_b $xcf $ycf

set xtab [expr {$rowedge + 1.5}]
lassign $::zone(rf_$first,s) yvss1 yvss2
rect m3 -$edge $yvss1 $edge $yvss2
foreach side {-1 1} {
    set xs [expr {$side * $xtab}]
    rect m5 $xs [expr {$vssy - 0.7}] [expr {$side * ($xcf - $cfhx + 0.5)}] [expr {$vssy + 0.7}]
    stack $xs $vssy 3 5
}

# ----------------------------------------------------------------------------
# LO gates, output buses
# ----------------------------------------------------------------------------

# The LO gate buses cross over at the row centre. LO+ runs on the lower
# track left of it and on the upper one right of it, LO- the other way round,
# so that each phase's bus mirrors the other's.
set ylolow [expr {$ylotop + 1.5}]
set ylohigh [expr {$ylolow + 1.5}]
set yoa [expr {$ylohigh + 2.0}]
set yob [expr {$yoa + 3.0}]

proc lotrack {phase x} {
    expr {($phase eq "p") == ($x < 0) ? $::ylolow : $::ylohigh}
}

foreach half $halves {
    set cell $owner($half)
    set xg $xc($half)
    set yb [lotrack [dict get $logate $cell] $xg]
    vwire m2 $xg [expr {$::gatey(lo_$half) - 0.15}] $yb 0.3
    square via2 $xg $yb 0.3

    # LO drain up to its output bus
    set yd [zmid lo_$half d]
    set yout [expr {[dict get $output $cell] eq "OUTA" ? $yoa : $yob}]
    square via3 $xg $yd 0.3
    vwire m4 $xg $yd $yout 0.5
    if {$yout == $yoa} { stack $xg $yoa 4 5 }
}

# LO gate buses span the block between the LO cap taps on its sides. At the
# crossover LO+ stays on Metal3 and LO- dips to Metal2.
cmim cl_p [sz clo w] [sz clo l]
cmim cl_n [sz clo w] [sz clo l]
set clhx [halfw cl_p]
set xcl [expr {$edge - $clhx}]
set xgt [expr {$xcl + $clhx - 3}]
set xcross 0.5
hwire m3 -$xgt $xcross $ylolow 0.5
vwire m3 $xcross [expr {$ylolow - 0.25}] [expr {$ylohigh + 0.25}] 0.5
hwire m3 $xcross $xgt $ylohigh 0.5
hwire m3 -$xgt [expr {$xcross - 1.1}] $ylohigh 0.5
hwire m3 [expr {$xcross + 1.1}] $xgt $ylolow 0.5
foreach x [list [expr {$xcross - 1.1}] [expr {$xcross + 1.1}]] y [list $ylohigh $ylolow] {
    square via2 $x $y 0.3
}
vwire m2 [expr {$xcross - 1.1}] [expr {$ylolow - 0.15}] [expr {$ylohigh + 0.15}] 0.3
hwire m2 [expr {$xcross - 1.25}] [expr {$xcross + 1.25}] $ylolow 0.3
foreach side {-1 1} {
    stack [expr {$side * $xgt}] $ylolow 3 5
}

# OUTA to cf_a and the left edge, OUTB to cf_b and the right edge, on
# TopMetal1. The buses along the row are drawn with the bleeds.
stack $xfirst $yoa 5 6
hwire m6 -$edge $xfirst $yoa 1.7
vwire m6 -$xcf $ycf [expr {$yoa + 0.85}] 1.7
stack $xlast $yob 4 6
hwire m6 $xlast $edge $yob 1.7
vwire m6 $xcf $ycf [expr {$yob + 0.85}] 1.7

# ----------------------------------------------------------------------------
# LO bias resistors, VGLO
# ----------------------------------------------------------------------------

# Each output's bleeds share one row, the trim bleed on the left and the
# fixed one on the right, with their drain and source straps joined. The
# rows reach 4.5 um past the last cell half, so that their straps take the
# OUTA and VDDA risers.
foreach key {bleed fixed} {
    device probe_$key sg13_hv_pmos [list w [expr {[sz $key w] / [sz $key ng]}] \
        l [sz $key l] nf [sz $key ng] topc 1 botc 1 guard 1]
}
set blhx [expr {max([halfw probe_bleed] + [halfw probe_fixed] + 1.0, $xlast + 4.5)}]
set blhy [expr {max([halfh probe_bleed], [halfh probe_fixed])}]
set xtrim [expr {[halfw probe_bleed] - $blhx}]
set xfixed [expr {$blhx - [halfw probe_fixed]}]

rppd rl_p [sz rglo w] [sz rglo l]
rppd rl_n [sz rglo w] [sz rglo l]
set xrl [expr {$blhx + 5}]
set yrl [expr {$ylohigh + 1.5 - [lindex $::pins(rl_p,R2) 1]}]
place rl_p -$xrl $yrl
place rl_n $xrl $yrl
set yvglo [expr {[piny rl_p R1] + 1.2}]
hwire m2 -$edge $xrl $yvglo 0.5
foreach side {-1 1} name {rl_p rl_n} {
    set xs [expr {$side * $xrl}]
    vwire m2 $xs [piny $name R1] $yvglo 0.3
    vwire m2 $xs $ylolow [piny $name R2] 0.3
    square via2 $xs $ylolow 0.3
}

# ----------------------------------------------------------------------------
# PMOS bleeds
# ----------------------------------------------------------------------------

set yba [expr {$yvglo + 1.0 + $blhy}]
set ybb [expr {$yba + 2 * $blhy + 1.0}]
foreach output {a b} y [list $yba $ybb] {
    mos bl_$output sg13_hv_pmos bleed $xtrim $y top s
    mos bf_$output sg13_hv_pmos fixed $xfixed $y top s
    tie bl_$output
    tie bf_$output
    foreach part {d s} {
        lassign $::zone(bl_$output,$part) y1 y2
        rect m3 [lindex $::span(bl_$output) 1] $y1 [lindex $::span(bf_$output) 0] $y2
    }
}

# VDDA riser on the right, outputs inside it: OUTA rises on the right to
# bleed a, OUTB on the left to bleed b. OUTA's riser must clear the end of
# the OUTB bus at the last half.
set xrise [expr {$xlast + 1.5}]
set xbias [expr {$xrise + 1.5}]
hwire m4 -$xrise $xlast $yob 1.0
foreach name {bl_a bl_b} {
    square via3 $xbias [zmid $name s] 0.3
}
hwire m5 $xfirst $xrise $yoa 1.0
stack $xrise $yoa 4 5
square via3 $xrise [zmid bl_a d] 0.3
square via3 -$xrise [zmid bl_b d] 0.3

# CMG on the left of the rows, out to the west edge on Metal3 across the
# divider. VBL on the right, out to the east edge.
set xcmg [expr {-$blhx - 1.0}]
set xvbl [expr {$blhx + 1.0}]
foreach output {a b} {
    hwire m2 [expr {$xtrim + 0.15}] $xcmg $::gatey(bl_$output) 0.3
    hwire m2 [expr {$xfixed - 0.15}] $xvbl $::gatey(bf_$output) 0.3
}
vwire m2 $xcmg [expr {$::gatey(bl_a) - 0.15}] [expr {$::gatey(bl_b) + 0.15}] 0.3
vwire m2 $xvbl [expr {$::gatey(bf_a) - 0.15}] [expr {$::gatey(bf_b) + 0.15}] 0.3
set ycmg $::gatey(bl_b)
square via2 $xcmg $ycmg 0.3
hwire m3 -$edge [expr {$xcmg + 0.15}] $ycmg 0.3
set yvbl $::gatey(bf_b)
hwire m2 $xvbl $edge $yvbl 0.3

# ----------------------------------------------------------------------------
# OUTA-OUTB cap
# ----------------------------------------------------------------------------

# right of the bleeds, bottom plate on OUTB, top plate on OUTA
cmim cf_d [sz cdiff w] [sz cdiff l]
set cdhx [halfw cf_d]
set xcd [expr {$blhx + 2 + $cdhx}]
set ycd [expr {$yvglo + 3.0 + $cdhx}]
place cf_d $xcd $ycd
stack $xcd $yob 5 6
rect m5 [expr {$xcd - 1}] [expr {$yob - 0.6}] [expr {$xcd + 1}] [expr {$ycd - $cdhx + 0.5}]
stack $xrise $ycd 4 6
hwire m6 $xrise $xcd $ycd 1.7

# ----------------------------------------------------------------------------
# Load array
# ----------------------------------------------------------------------------

# One rsil array of fourteen segments, listed right to left. Chain a runs
# VDDA a1 .. a6 OUTA and chain b VDDA b1 .. b6 OUTB, in serpentine: odd
# segments start at the bottom. Chain a jumps on Metal2, chain b on Metal3.
set order {dl a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 dr}
set nseg [llength $order]
device loads rsil [list w [sz load w] l [sz load l] nx $nseg bar 0 guard 0]
set ybot [expr {$ybb + $blhy + 6}]
place loads 0 [expr {$ybot - [lindex $::pins(loads,R2_0) 1]}]
set ytop [piny loads R1_0]

foreach name $order {
    set k [expr {$nseg - 1 - [lsearch $order $name]}]
    set xseg($name) [pinx loads R1_$k]
}

foreach chain {a b} layer {m2 m3} reach {1.0 2.0} {
    for {set i 1} {$i <= 6} {incr i} {
        set odd [expr {$i % 2}]
        set xi $xseg($chain$i)
        foreach end {bottom top} y [list $ybot $ytop] side {-1 1} {
            set node [expr {($end eq "bottom") == $odd ? $i - 1 : $i}]
            if {$node == 0 || $node == 6} { continue }
            set yrow [expr {$y + $side * $reach}]
            if {$chain eq "b"} { square via2 $xi $y 0.3 }
            vwire $layer $xi $y $yrow 0.3
            lappend row($chain$node) $xi $yrow
        }
    }
}
foreach node [array names row] {
    lassign $row($node) x1 y x2
    hwire [expr {[string index $node 0] eq "a" ? "m2" : "m3"}] $x1 $x2 $y 0.3
}

# supply ends: dummies on both sides, a1 and b1 at the bottom. The dummy
# risers reach the VDDA rail, drawn once the LO caps are placed.
hwire m2 $xseg(dl) $xseg(b1) $ybot 0.29

# outputs: jog under the array to a6 and b6
set yjog [expr {$ybot - 3.5}]
foreach name {a6 b6} xr [list $xrise -$xrise] {
    stack $xseg($name) $ybot 2 4
    vwire m4 $xseg($name) $yjog $ybot 0.5
    hwire m4 $xseg($name) $xr $yjog 0.5
    vwire m4 $xr [expr {[string index $name 0] eq "a" ? $yoa : $yob}] $yjog 0.5
}

# ----------------------------------------------------------------------------
# Common-mode sense resistors
# ----------------------------------------------------------------------------

# Each sense resistor is drawn as two half-length segments in series, which
# LVS merges back into one. The four segments form one rppd array beside the
# loads in the order a b b a. The bottom ends take OUTA, OUTB, cm and cm, and
# the top ends are joined in pairs.
rppd sense [sz sense w] [expr {[sz sense l] / 2.0}] 4
set xsense [expr {-[halfw loads] - 2.0 - [halfw sense]}]
place sense $xsense [expr {$ybot - [lindex $::pins(sense,R2_0) 1]}]
foreach k {0 1 2 3} {
    set xsen($k) [pinx sense R2_$k]
}
set ysense [piny sense R1_0]
hwire m2 $xsen(1) $xsen(2) $ysense 0.3
foreach k {0 3} { vwire m2 $xsen($k) $ysense [expr {$ysense + 1.0}] 0.3 }
hwire m2 $xsen(0) $xsen(3) [expr {$ysense + 1.0}] 0.3

# OUTA from a6 on Metal5, OUTB from its jog on Metal4
set youta [expr {$ybot - 1.0}]
stack $xseg(a6) $youta 4 5
hwire m5 $xsen(0) $xseg(a6) $youta 0.5
stack $xsen(0) $youta 4 5
vwire m4 $xsen(0) $youta $ybot 0.3
vwire m4 $xsen(1) $yjog $ybot 0.3
foreach k {0 1} {
    square m2 $xsen($k) $ybot 0.42
    stack $xsen($k) $ybot 2 4
}

# ----------------------------------------------------------------------------
# Common-mode amplifier beside the loads, above the bleeds
# ----------------------------------------------------------------------------

# One row with every gate strap on top, at the same height, under a channel
# of Metal3 tracks. Gates rise on Metal2, drains and sources on Metal4. The
# VDDA track reaches the riser of the left dummy, across the sense array.
# The row runs right to left from the last entry. The tails must stay
# last, because the loop resistors stand over them.
set amp {
    c3   {sg13_hv_pmos mirror}
    c4   {sg13_hv_pmos mirror}
    cb_p {sg13_hv_pmos cbp}
    cb_n {sg13_hv_nmos cbn}
    c1   {sg13_hv_nmos pair}
    c2   {sg13_hv_nmos pair}
    ct_a {sg13_hv_nmos ctail}
    ct_b {sg13_hv_nmos ctail}
}
set taps {
    c3   {g c1   d c1      s vdda}
    c4   {g c1   d cmo     s vdda}
    cb_p {g vbp  d cbn     s vdda}
    cb_n {g cbn  d cbn     s vssa}
    c1   {g cm   d c1      s ctail}
    c2   {g cmref d cmo    s ctail_b}
    ct_a {g cbn  d ctail   s vssa}
    ct_b {g cbn  d ctail_b s vssa}
}
set tracks {vssa vdda cbn ctail ctail_b c1 cmo cm cmref vbp}

# resistors above the channel: kind, size, bottom and top net
set loopres {
    rd   {rhigh degen ctail ctail_b}
}

# row height from the tallest device below its gate strap
set depth 0
foreach name [dict keys $amp] {
    lassign [dict get $amp $name] kind key
    set fw [expr {[sz $key w] / [sz $key ng]}]
    device probe_$name $kind [list w $fw l [sz $key l] nf [sz $key ng] topc 1 botc 1 guard 1]
    set depth [expr {max($depth, $fw / 2 + 0.22 + [halfh probe_$name])}]
}
set ygate [expr {$ybot + 0.5 + $depth}]
set y [expr {$ygate + 1.0}]
foreach net $tracks {
    set ytrack($net) $y
    set y [expr {$y + 0.9}]
}

# cm drop on the right, then the devices right to left
set xright [expr {$xsense - [halfw sense] - 3.0}]
set xcm [expr {$xright + 1.0}]
set x [expr {$xright - 1.0}]
set previous ""
foreach name [lreverse [dict keys $amp]] {
    lassign [dict get $amp $name] kind key
    set fw [expr {[sz $key w] / [sz $key ng]}]
    set gap [expr {$previous eq "" || $previous eq $kind ? 1.0 : 2.0}]
    set x [expr {$x - $gap - [halfw probe_$name]}]
    mos $name $kind $key $x [expr {$ygate - $fw / 2 - 0.22}] top s
    set x [expr {$x - [halfw probe_$name]}]
    set previous $kind
    cellname delete probe_$name
}
set xvss [expr {$x - 2.0}]
foreach name [dict keys $taps] {
    if {[dict get $taps $name s] in {vdda vssa}} { tie $name }
}

# taps from every device to its tracks
foreach name [dict keys $taps] {
    lassign $::at($name) xd
    foreach {part net} [dict get $taps $name] {
        lappend extent($net) $xd
        if {$part eq "g"} {
            vwire m2 $xd [expr {$ygate - 0.15}] $ytrack($net) 0.3
            square via2 $xd $ytrack($net) 0.3
        } else {
            set xp [expr {$xd + ($part eq "d" ? -0.45 : 0.45)}]
            square via3 $xp [zmid $name $part] 0.3
            vwire m4 $xp [zmid $name $part] $ytrack($net) 0.3
            square via3 $xp $ytrack($net) 0.3
        }
    }
}

# Loop resistors stand over the tails, whose gates stop below the tracks
# that the resistors drop to. Each top end returns on Metal2 left of its body.
set x [expr {$xright - 1.0}]
foreach name [dict keys $loopres] {
    lassign [dict get $loopres $name] kind key bottom top
    resistor $kind $name [sz $key w] [sz $key l]
    set x [expr {$x - [halfw $name]}]
    set y [expr {$ytrack(vbp) + 1.5 - [lindex $::pins($name,R2) 1]}]
    place $name $x $y
    if {$kind eq "rhigh"} { place ${name}_nsd $x $y }
    set xreturn [expr {$x - [halfw $name] - 0.8}]
    set ytopend [piny $name R1]
    vwire m2 $x $ytrack($bottom) [piny $name R2] 0.3
    square via2 $x $ytrack($bottom) 0.3
    hwire m2 $x $xreturn $ytopend 0.3
    vwire m2 $xreturn $ytrack($top) $ytopend 0.3
    square via2 $xreturn $ytrack($top) 0.3
    lappend extent($bottom) $x
    lappend extent($top) $xreturn
    set x [expr {$xreturn - 1.0}]
}

# ----------------------------------------------------------------------------
# Common-mode reference below the amplifier
# ----------------------------------------------------------------------------

# The divider is one rppd array left of the bleeds. Each of its five
# resistors is drawn as five segments in series, and the 25 segments repeat
# the group b a b a b five times, so that the two resistors above cmref (a)
# and the three below it (b) share one centroid. Chain a runs from VDDA at
# the top of its right end, chain b from VSSA at the bottom of its right
# end, and both end at the top of the left end on cmref. Chain a jumps on
# Metal2, chain b on Metal3.
set pieces 5
set sequence [string repeat "b a b a b " $pieces]
set segments [llength $sequence]
rppd divider [sz divider w] [expr {[sz divider l] / double($pieces)}] $segments
set xdivider [expr {1.0 - $edge + [halfw divider]}]
place divider $xdivider [expr {$yvglo + 3.65 - [lindex $::pins(divider,R2_0) 1]}]
set ydtop [piny divider R1_0]
set ydbottom [piny divider R2_0]
for {set k 0} {$k < $segments} {incr k} {
    set xdiv($k) [pinx divider R1_$k]
}

foreach chain {a b} layer {m2 m3} reach {1.0 2.0} side {top bottom} {
    set columns [lreverse [lsearch -all $sequence $chain]]
    set head($chain) [lindex $columns 0]
    set tail($chain) [lindex $columns end]
    foreach column [lrange $columns 0 end-1] next [lrange $columns 1 end] {
        set side [expr {$side eq "top" ? "bottom" : "top"}]
        set y [expr {$side eq "top" ? $ydtop : $ydbottom}]
        set yrow [expr {$side eq "top" ? $y + $reach : $y - $reach}]
        foreach k [list $column $next] {
            if {$chain eq "b"} {
                square m2 $xdiv($k) $y 0.42
                square via2 $xdiv($k) $y 0.3
            }
            vwire $layer $xdiv($k) $y $yrow 0.3
        }
        hwire $layer $xdiv($column) $xdiv($next) $yrow 0.3
    }
}

# cmref and VDDA leave over the array on Metal2, left of the amplifier row.
# VSSA leaves under it on Metal3 to the VSSA riser.
set yexit [expr {$ydtop + 3.0}]
set xref [expr {$xvss - 3.0}]
set xsupply [expr {$xvss - 1.5}]
foreach k [list $tail(a) $tail(b)] {
    vwire m2 $xdiv($k) $ydtop [expr {$ydtop + 1.0}] 0.3
}
hwire m2 $xdiv($tail(a)) $xdiv($tail(b)) [expr {$ydtop + 1.0}] 0.3
vwire m2 $xdiv($tail(b)) [expr {$ydtop + 1.0}] $yexit 0.3
hwire m2 $xdiv($tail(b)) $xref $yexit 0.3
vwire m2 $xdiv($head(a)) $ydtop $yexit 0.3
hwire m2 $xdiv($head(a)) $xsupply $yexit 0.3
vwire m2 $xsupply $yexit $ytrack(vdda) 0.3
square via2 $xsupply $ytrack(vdda) 0.3
vwire m2 $xref $yexit $ytrack(cmref) 0.3
square via2 $xref $ytrack(cmref) 0.3

set ysink [expr {$ydbottom - 3.0}]
square m2 $xdiv($head(b)) $ydbottom 0.42
square via2 $xdiv($head(b)) $ydbottom 0.3
vwire m3 $xdiv($head(b)) $ydbottom $ysink 0.3
hwire m3 $xdiv($head(b)) $xvss $ysink 0.3
square via3 $xvss $ysink 0.3

# cmref cap over the divider: top plate up to the cmref exit, bottom plate
# on the VSSA riser below it
cmim cv [sz cref w] [sz cref l]
set ycv [lindex $::at(divider) 1]
place cv $xref $ycv
stack $xref $yexit 2 6
vwire m6 $xref $ycv [expr {$yexit + 0.85}] 1.7
square via4 $xvss $ycv 0.3

# ----------------------------------------------------------------------------
# Amplifier tracks
# ----------------------------------------------------------------------------

# track ends: supply risers, drops, the VBP and CMO ports
lappend extent(vssa) $xvss
lappend extent(vdda) $xseg(dr) $xsupply
lappend extent(cm) $xcm
lappend extent(cmref) $xref
lappend extent(vbp) [expr {0.3 - $edge}]
lappend extent(cmo) [expr {0.3 - $edge}]
foreach net $tracks {
    set xnet [lsort -real $extent($net)]
    hwire m3 [expr {[lindex $xnet 0] - 0.3}] [expr {[lindex $xnet end] + 0.3}] $ytrack($net) 0.4
}
square via3 $xseg(dr) $ytrack(vdda) 0.3

# The tail and diode sources are wired to VSSA on metal, because LVS does
# not count the substrate under their guard rings as a connection.
square via3 $xvss $vssy 0.3
vwire m4 $xvss $vssy $ytrack(vssa) 0.3
square via3 $xvss $ytrack(vssa) 0.3

# cm from the sense array, under it and up
set ycm [expr {$ybb + $blhy + 1.2}]
hwire m2 $xsen(2) $xsen(3) $ybot 0.3
vwire m2 $xsen(3) $ycm $ybot 0.3
square via2 $xsen(3) $ycm 0.3
hwire m3 $xcm $xsen(3) $ycm 0.3
square via2 $xcm $ycm 0.3
vwire m2 $xcm $ycm $ytrack(cm) 0.3
square via2 $xcm $ytrack(cm) 0.3

# ----------------------------------------------------------------------------
# LO caps beside the load array, LO termination
# ----------------------------------------------------------------------------

set ycl [expr {$ytrack(vbp) + 1.5 + $clhx}]
place cl_p -$xcl $ycl
place cl_n $xcl $ycl
foreach side {-1 1} {
    set xs [expr {$side * $xgt}]
    rect m5 [expr {$xs - 1}] [expr {$ylolow - 0.6}] [expr {$xs + 1}] [expr {$ycl - $clhx + 0.5}]
}

# VDDA rail on Metal5 over the loads and the LO caps, whose bottom plates
# are Metal5 as well. The dummies rise to it at both ends of the array.
set yvdd [expr {max($ytop, $ycl + $clhx) + 3.5}]
foreach name {dl dr} {
    stack $xseg($name) $ybot 2 4
    stack $xseg($name) $ytop 2 4
    vwire m4 $xseg($name) $ybot $yvdd 0.5
    stack $xseg($name) $yvdd 4 5
}
hwire m5 -$edge $edge $yvdd 1.0
vwire m4 $xbias [zmid bl_a s] $yvdd 0.5
stack $xbias $yvdd 4 5

rppd rt_lo [sz rtlo w] [sz rtlo l]
set xrtlo [expr {([halfw loads] + $xcl - $clhx) / 2}]
set yrtlo [expr {$ytop - 3 - [lindex $::pins(rt_lo,R1) 1]}]
place rt_lo $xrtlo $yrtlo
set ylop [expr {$yvdd + 2.2}]
set ylon [expr {[piny rt_lo R2] - 2.5}]
foreach pin {R1 R2} yt [list $ylop $ylon] {
    stack $xrtlo $yt 2 6
    vwire m2 $xrtlo $yt [piny rt_lo $pin] 0.3
}
vwire m6 -$xcl $ycl [expr {$ylop + 0.85}] 1.7
hwire m6 [expr {-$xcl - 0.85}] $xrtlo $ylop 1.7
vwire m6 $xcl $ycl [expr {$ylon + 0.85}] 1.7
hwire m6 $xrtlo [expr {$xcl + 0.85}] $ylon 1.7
hwire m6 -$edge -$xcl $ycl 1.7
hwire m6 $xcl $edge $ycl 1.7

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set east [expr {$edge - 0.5}]
set west [expr {0.5 - $edge}]
label_at VDDA m5 $east $yvdd
label_at VSSA m3 $west $vssy
label_at RFP  m6 $west $ccy
label_at RFN  m6 $east $ccy
label_at LOP  m6 $west $ycl
label_at LON  m6 $east $ycl
label_at VGRF m2 $west $vgrfy
label_at VGLO m2 $west $yvglo
label_at VBP  m3 $west $ytrack(vbp)
label_at VBL  m2 $east $yvbl
label_at OUTA m6 $west $yoa
label_at OUTB m6 $east $yob
label_at CMO  m3 $west $ytrack(cmo)
label_at CMG  m3 $west $ycmg

# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------

cellname delete probe
cellname delete probe_bleed
cellname delete probe_fixed
select top cell
puts "mix_core: [box values]"
gds write $out
quit -noprompt
