# ------------------------------------------------------------------------------
# int_bal.tcl : Magic layout of the balanced PSTI integrator
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# MOS: kind, w per finger, l, fingers (the schematic's mult). Resistor: kind,
# schematic length, segments of the snake. One table per subcircuit.
array set core_size {
    M1   {nfet  3    18   1}
    M2   {nfet  3    18   2}
    M3   {nfet  8   0.5   8}
    M4   {nfet  8   0.5   8}
    M5   {nfet  2     2   2}
    M6   {nfet  2     2   2}
    M9   {nfet  2    10   1}
    M10  {nfet  2    10   1}
    M15  {nfet  4     1   1}
    M16  {nfet  4     1   1}
    M17  {nfet  2    16   1}
    M18  {nfet  2    16   1}
    MC3  {nfet 10    10   1}
    MC4  {nfet 10    10   1}
    MK   {nfet  0.42  1   1}
    M7   {pfet 10   1.5  20}
    M8   {pfet 10   1.5  20}
    M11  {pfet  8     8   1}
    M12  {pfet  8     8   1}
    M13  {pfet  8     2   2}
    M14  {pfet  8.2   8   1}
    DPI  {pfet 10   1.5   1}
    DPO  {pfet 10   1.5   1}
    R1   {res   280  12}
    R2   {res   280  12}
    R3   {res  3000  62}
    R4   {res  3000  62}
    RZ   {res    85   2}
}

array set sub_size {
    M1   {pfet  8     2   4}
    M2   {pfet  8     1   1}
    M3   {pfet  8     2   4}
    M4   {pfet  8     1   4}
    M5   {pfet  8     2   4}
    M6   {pfet  8     1   1}
    M7   {pfet  8     2   4}
    M8   {pfet  8     1   4}
    M13  {pfet  8     2   1}
    M14  {pfet  8     2   1}
    M19  {pfet  8     8   1}
    M20  {pfet  8     8   2}
    M21  {pfet  8     8   2}
    MA1  {pfet  8     8   1}
    D1   {pfet  8     2   1}
    D5   {pfet  8     2   1}
    M9   {nfet  2     4   8}
    M10  {nfet  2     1   8}
    M11  {nfet  2     4   8}
    M12  {nfet  2     1   8}
    M15  {nfet  2.45  4   4}
    M17  {nfet  2     4   1}
    M18  {nfet  2     4   3}
    M22  {nfet  2     4   2}
    M23  {nfet  2     4   2}
    M24  {nfet  2    16   1}
    M25  {nfet  2    16   1}
    MA2  {nfet  2     4   1}
    D2   {nfet  2     1   1}
    D3   {nfet  2     1   1}
    D4   {nfet  2     4   1}
    D6   {nfet  2     4   1}
}

# MIM units of one core: w, l, count
set cap_unit {27.2 27.2 6}

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
set out build/layout
file mkdir $out
foreach stale [glob -nocomplain $out/*.mag] { file delete $stale }
cd $out
load int_bal -force
snap internal

# ------------------------------------------------------------------------------
# Drawing primitives (um)
# ------------------------------------------------------------------------------
set unit 0.005

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# Via from metal1 to metal2 with pads large enough on both sides
proc via12 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via23 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via34 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc vwire {layer x y0 y1 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1)}] [expr {$x + $h}] [expr {max($y0, $y1)}]
}

proc hwire {layer y x0 x1 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $h}] [expr {max($x0, $x1)}] [expr {$y + $h}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# place NAME KIND {params} X Y: the device's lower-left corner at (X, Y).
# Its terminals are kept in the array pin(NAME,TERMINAL) as {x y} on metal1.
array set pin {}
array set size {}

proc centre {name} {
    global unit
    select cell $name
    lassign [box values] x0 y0 x1 y1
    select clear
    return [list [expr {($x0 + $x1) * $unit / 2}] [expr {($y0 + $y1) * $unit / 2}] \
                 [expr {$x0 * $unit}] [expr {$y0 * $unit}] [expr {$x1 * $unit}] [expr {$y1 * $unit}]]
}

proc place {name kind parameters x y} {
    global pin size
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    array set p $parameters
    switch $kind {
        nfet - pfet {
            magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $p(w) l $p(l) nf $p(nf) \
                m 1 guard 1 viagb 100
        }
        res {
            magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $p(l) nx $p(nx) \
                snake [expr {$p(nx) > 1}] guard 1 viagb 100
        }
        cap {
            magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $p(w) l $p(l) nx 1 ny 1
        }
    }
    lassign [centre $name] cx cy x0 y0 x1 y1
    set size($name) [list $x0 $y0 $x1 $y1]
    switch $kind {
        nfet - pfet {
            set pitch [expr {$p(l) + 0.29}]
            set nf $p(nf)
            set gap [expr {$kind eq "nfet" ? 0.275 : 0.32}]
            set ring [expr {$kind eq "nfet" ? 0.785 : 0.83}]
            set ystrap [expr {$p(w) / 4.0}]
            if {$nf == 1} { set ystrap 0 }
            # Source stripes are even, drains odd; both straps run on metal2
            set xs {}
            set xd {}
            for {set k 0} {$k <= $nf} {incr k} {
                set xk [expr {$cx + ($k - $nf / 2.0) * $pitch}]
                if {$k % 2 == 0} { lappend xs $xk; via12 $xk [expr {$cy + $ystrap}] } \
                else             { lappend xd $xk; via12 $xk [expr {$cy - $ystrap}] }
            }
            if {$nf > 1} {
                hwire metal2 [expr {$cy + $ystrap}] [lindex $xs 0] [lindex $xs end] 0.32
                if {[llength $xd] > 1} { hwire metal2 [expr {$cy - $ystrap}] [lindex $xd 0] [lindex $xd end] 0.32 }
            }
            set pin($name,s) [list [lindex $xs 0] [expr {$cy + $ystrap}]]
            set pin($name,d) [list [lindex $xd 0] [expr {$cy - $ystrap}]]
            # Gate: bottom contacts joined on metal1
            set yg [expr {$cy - $p(w) / 2.0 - $gap}]
            set xg0 [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
            set xg1 [expr {$cx + ($nf - 0.5 - $nf / 2.0) * $pitch}]
            hwire metal1 $yg [expr {$xg0 - ($p(l) - 0.04) / 2}] [expr {$xg1 + ($p(l) - 0.04) / 2}] 0.23
            # On short gates the drops of the first source and drain stripes
            # pass too close to a gate via between them, so the via moves to
            # the last gate, whose stripes have no drop.
            set xgv [expr {$pitch < 0.8 ? $xg1 : $xg0}]
            via12 $xgv $yg
            set pin($name,g) [list $xgv $yg]
            # Body: bottom side of the guard ring, at its left corner
            set yb [expr {$cy - $p(w) / 2.0 - $ring}]
            set xb [expr {$cx - $nf * $pitch / 2.0 - 0.57}]
            set pin($name,b) [list $xb $yb metal1]
        }
        res {
            set half [expr {($p(nx) - 1) * 0.83 / 2}]
            set yend [expr {$cy - $p(l) / 2.0 + 1.08}]
            set ytop [expr {$cy + $p(l) / 2.0 - 1.08}]
            set xa [expr {$cx - $half}]
            set xb [expr {$cx + $half}]
            set ya $yend
            set yb [expr {$p(nx) % 2 ? $ytop : $yend}]
            foreach {t xt yt} [list p $xa $ya n $xb $yb] {
                rect viali  [expr {$xt - 0.085}] [expr {$yt - 0.7}] [expr {$xt + 0.085}] [expr {$yt + 0.7}]
                rect metal1 [expr {$xt - 0.16}] [expr {$yt - 0.8}] [expr {$xt + 0.16}] [expr {$yt + 0.8}]
                via12 $xt $yt
                set pin($name,$t) [list $xt $yt]
            }
            set pin($name,b) [list [expr {$cx - $half - 0.2}] [expr {$cy - $p(l) / 2.0 - 0.565}] metal1]
        }
        cap {
            # Top plate on metal4 over the left part, bottom plate strip on the right
            set pin($name,t) [list [expr {$cx - 0.5}] $cy]
            set pin($name,m) [list [expr {$cx + $p(w) / 2.0 + 0.67}] $cy]
        }
    }
}

# ------------------------------------------------------------------------------
# Capacitor banks
# ------------------------------------------------------------------------------
# Units side by side at (X, Y), lower-left. Each top plate is brought out on
# metal4 below the bank and each bottom plate on metal3; both are gathered
# on metal1 buses whose pins are pin(NAME,t) and pin(NAME,m).
proc capbank {name units w l x y} {
    global pin
    set pitch [expr {$w + 3.0}]
    set ytop [expr {$y - 3.0}]
    set ybot [expr {$y - 3.8}]
    for {set k 0} {$k < $units} {incr k} {
        set unit ${name}_$k
        box [format %.3fum [expr {$x + $k * $pitch}]] [format %.3fum $y] \
            [format %.3fum [expr {$x + $k * $pitch}]] [format %.3fum $y]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $unit w $w l $l nx 1 ny 1
        lassign [centre $unit] cx cy x0 y0 x1 y1
        set edge [expr {$cy - $l / 2.0 - 0.2}]
        # top plate: metal4 tongue, down to metal1
        set xt [expr {$cx - $w / 4.0}]
        vwire metal4 $xt [expr {$cy - $l / 2.0 + 1.0}] [expr {$edge - 2.2}] 1.0
        via34 $xt [expr {$edge - 2.0}]
        via23 $xt [expr {$edge - 2.0}]
        vwire metal2 $xt [expr {$edge - 2.0}] $ytop 0.4
        via12 $xt $ytop
        lappend tops $xt
        # bottom plate: metal3 tongue at the right edge, down to metal1
        set xm [expr {$cx + $w / 2.0 + 0.4}]
        vwire metal3 $xm $edge [expr {$edge - 1.0}] 0.8
        via23 $xm [expr {$edge - 1.0}]
        vwire metal2 $xm [expr {$edge - 1.0}] $ybot 0.4
        via12 $xm $ybot
        lappend bottoms $xm
    }
    hwire metal1 $ytop [lindex $tops 0] [lindex $tops end] 0.32
    hwire metal1 $ybot [lindex $bottoms 0] [lindex $bottoms end] 0.32
    set pin($name,t) [list [lindex $tops 0] $ytop]
    set pin($name,m) [list [lindex $bottoms end] $ybot]
}

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------
# Each net has one metal1 track at a given height in the channel below the
# devices. A pin drops to it on metal2 and lands with a via; a pin on metal1
# gets a via of its own first. EXTRA widens the track to points that a riser
# takes; on a body rail (SPAN 0) the rail itself is the track.
proc net {name ytrack pins {extra {}} {span 1}} {
    global pin track
    set xs $extra
    foreach p $pins {
        lassign $pin($p) x y layer
        if {$layer eq "metal1"} { via12 $x $y }
        vwire metal2 $x $y $ytrack 0.2
        via12 $x $ytrack
        lappend xs $x
    }
    set xs [lsort -real $xs]
    if {$span && [lindex $xs end] > [lindex $xs 0]} {
        hwire metal1 $ytrack [lindex $xs 0] [lindex $xs end] 0.23
    }
    set track($name) [list [lindex $xs 0] $ytrack]
}

# Body rail on metal1 under a run of devices whose rings share one net; its
# pin pin(NAME,rail) sits at XTAP
proc rail {name y x0 x1 xtap} {
    global pin
    rect metal1 $x0 [expr {$y - 0.8}] $x1 [expr {$y + 0.1}]
    set pin($name,rail) [list $xtap [expr {$y - 0.45}] metal1]
}

proc portlabel {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Core A is listed from its spine outward and placed leftward. Core B is
# the same row translated to the right of its spine, not mirrored, so a
# gradient moves both cores' pairs alike and cancels at INP - INN; its
# tracks and riser slots still mirror core A's.
# An entry NAME/K is unit K of a device split into units; the device's
# fingers are shared equally among them. The sense pair is interleaved
# about its centre (M7 M8 M8 M7) between the dummies DPI and DPO, with its
# degeneration R1/R2 beside it. The subtractor lies between the spines
# with its pairs side by side (M13/M14, M1/M5, M3/M7, M9/M11 and M10/M12
# between dummies D2 and D3, M24/M25); the common-mode injection pairs are
# interleaved between dummies (M20/M21 between D1 and D5, M22/M23 between
# D4 and D6). Dummies have every terminal on their rail, so LVS drops them.
# The MOS capacitors MC3/MC4 fill the resistor row between the spines.
#   row  core, from the spine outward
#        centre, left to right
set rows {
    P   {M11 M12 M13 M14 DPI M7/0 M8/0 M8/1 M7/1 DPO R1 R2}
        {MA1 M2 M4 M13 M14 M1 M5 M3 M7 D1 M20/0 M21/0 M21/1 M20/1 D5 M8 M6 M19}
    N1  {M1 M2 M3 M4 M5 M6 M10 M9}
        {D2 M10 M9 M11 M12 D3}
    N2  {M15 M16 M17 M18 MK}
        {M24 M25 D4 M22/0 M23/0 M23/1 M22/1 D6 MA2 M15 M17 M18}
    R   {R3 R4 RZ}
        {A:MC3 A:MC4 B:MC4 B:MC3}
}

set gap(nfet) 1.0
set gap(pfet) 1.5
set gap(res)  1.5
set pitch     0.6
set slots     21
set riser     0.8

# Width and height above the ring line of a generated device
proc extent {kind size} {
    if {$kind eq "res"} {
        lassign $size length nx
        return [list [expr {($nx - 1) * 0.83 + 2.01}] [expr {[seglength $length $nx] + 1.395}]]
    }
    lassign $size w l nf
    return [list [expr {$nf * ($l + 0.29) + 1.67}] [expr {$w + ($kind eq "nfet" ? 1.835 : 1.925)}]]
}

# Extraction reads a snake as nx (l + 0.13) - 4.29 um long (fitted on 4, 10
# and 48 segments), so the segment length is set from the schematic's length.
proc seglength {length nx} {
    return [format %.2f [expr {($length + 4.29) / $nx - 0.13}]]
}

proc put {name spec x y} {
    set kind [lindex $spec 0]
    if {$kind eq "res"} {
        lassign $spec kind length nx
        place $name res [list l [seglength $length $nx] nx $nx] [expr {$x + 0.265}] $y
    } else {
        lassign $spec kind w l nf
        place $name $kind [list w $w l $l nf $nf] [expr {$x + 0.265}] $y
    }
}

proc wide {spec} { return [lindex [extent [lindex $spec 0] [lrange $spec 1 end]] 0] }
proc tall {spec} { return [lindex [extent [lindex $spec 0] [lrange $spec 1 end]] 1] }

# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------
# row, net, track (0 is the highest; rail is the row's body rail), pins.
# Core nets are drawn once for each core; IN and OUT become INP and IA in
# core A, INN and IB in core B. Nets on one track must not overlap in x,
# counting the riser each one reaches; a size change that moves pins can
# short them, and LVS shows which.
set core_nets {
    P   PD    3     {M7/d}
    P   VC    6     {M8/d}
    P   S2    5     {M8/g M13/d}
    P   D3    9     {M11/d}
    P   D4    8     {M12/d}
    P   TAIL  7     {M14/d}
    P   SA    1     {M7/s M7/rail}
    P   SB    4     {M8/s M8/rail}
    P   IN    2     {M7/g}
    P   VDD   rail  {M11/s M12/s M13/s M14/s DPI/s DPI/d DPI/g DPO/s DPO/d DPO/g}
    P   VDDO  0     {DPI/rail DPO/rail}
    N1  S1    7     {M1/s M3/s M5/d}
    N1  S2    5     {M2/s M4/s M6/d}
    N1  D3    9     {M3/d}
    N1  D4    8     {M4/d}
    N1  VC    3     {M3/g M4/g M10/d}
    N1  G5    6     {M5/g}
    N1  G6    4     {M6/g}
    N1  PD    1     {M10/g M9/d M9/g}
    N1  N9    0     {M9/s}
    N1  N10   2     {M10/s}
    N1  IN    11    {M2/d}
    N1  OUT   12    {M1/d}
    N1  VSS   rail  {M5/s M6/s}
    N2  D3    5     {M15/g MK/g}
    N2  D4    3     {M16/g}
    N2  G5    2     {M15/s M17/d}
    N2  G6    1     {M16/s M18/d}
    N2  VDD   4     {M15/d M16/d MK/d}
    N2  VZ    6     {MK/s}
    N2  VSS   rail  {M17/s M18/s}
    R   N9    1     {R3/n}
    R   N10   0     {R4/n}
    R   D3    4     {MC3/g}
    R   D4    3     {MC4/g}
    R   VC    5     {RZ/n}
    R   VZ    6     {RZ/p}
    R   VSS   rail  {R3/p R4/p MC3/d MC3/s MC4/d MC4/s}
    P   SA    1     {M7/s R1/p}
    P   SB    4     {M8/s R2/p}
    P   TAIL  7     {M14/d R1/n R2/n}
}

set top_nets {
    P   VBP   10    {A_M11/g A_M12/g A_M13/g A_M14/g B_M11/g B_M12/g B_M13/g B_M14/g}
    P   VDD   rail  {S_MA1/s S_M13/s S_M14/s S_M1/s S_M5/s S_M3/s S_M7/s S_M20/s S_M21/s S_M19/s S_D1/s S_D1/d S_D1/g S_D5/s S_D5/d S_D5/g}
    P   NA    3     {S_MA1/d}
    P   VBA   6     {S_MA1/g}
    P   IA    2     {S_M2/s S_M1/d}
    P   GA    4     {S_M2/d S_M13/g S_M1/g S_M3/g}
    P   VBPC  3     {S_M2/g S_M4/g S_M8/g S_M6/g}
    P   OUT   1     {S_M4/d}
    P   XAO   6     {S_M4/s S_M3/d}
    P   X     1     {S_M13/d S_M14/d}
    P   GB    7     {S_M14/g S_M5/g S_M7/g S_M6/d}
    P   IB    2     {S_M5/d S_M6/s}
    P   XBO   4     {S_M7/d S_M8/s}
    P   INP   5     {S_M20/d}
    P   INN   8     {S_M21/d}
    P   P     6     {S_M20/g S_M21/g S_M19/d S_M19/g}
    P   NB    4     {S_M8/d}
    N1  VGG   10    {A_M1/g A_M2/g B_M1/g B_M2/g}
    N1  NB    3     {S_M10/d S_M9/g S_M11/g}
    N1  YB    1     {S_M10/s S_M9/d}
    N1  YO    1     {S_M11/d S_M12/s}
    N1  VBNC  2     {S_M10/g S_M12/g}
    N1  OUT   0     {S_M12/d}
    N1  VSS   rail  {S_M9/s S_M11/s S_D2/s S_D2/d S_D2/g S_D3/s S_D3/d S_D3/g}
    N1  VSSL  rail  {}
    N1  VSSR  rail  {}
    N2  VBN   0     {A_M17/g A_M18/g B_M17/g B_M18/g S_M24/g S_M25/g}
    N2  GA    2     {S_M24/d}
    N2  GB    2     {S_M25/d}
    N2  INP   3     {S_M22/d}
    N2  INN   5     {S_M23/d}
    N2  NA    1     {S_M22/g S_M23/g S_MA2/d S_MA2/g S_M15/g}
    N2  X     1     {S_M15/d S_M17/d S_M17/g S_M18/g}
    N2  P     4     {S_M18/d}
    N2  VSS   rail  {S_M24/s S_M25/s S_M22/s S_M23/s S_MA2/s S_M15/s S_M17/s S_M18/s S_D4/s S_D4/d S_D4/g S_D6/s S_D6/d S_D6/g}
    N2  VSSL  rail  {}
    N2  VSSR  rail  {}
    R   VSSL  rail  {}
    R   VSSR  rail  {}
}

# Spine slots, counted from the subtractor outward (side -1 left, 1 right).
# Core nets take the outer slots on their own core's side. VZ and VSSL/VSSR
# climb on to the capacitor buses, where the slots chosen keep their vias
# clear of the banks' metal2 tongues.
set top_spine {
    IA    -1  0    INP   -1  1    GA    -1  2    NA    -1  3    OUT   -1  4
    VSSL  -1  5
    IB     1  0    INN    1  1    GB     1  2    NB     1  3    X      1  4
    P      1  5    VSSR   1  6
}
set core_spine {
    VC 7  PD 8  S2 9  D3 10  D4 11  VDDO 12  G5 15  G6 16
    N9 17  N10 18  VDD 19  VZ 20
}

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
# Units of a split device: NAME/K becomes cell NAME_K with the device's
# fingers divided by the number of its units in the same list.
proc unit {entry list spec} {
    if {![regexp {^(\w+)/(\d+)$} $entry -> base k]} { return [list $entry $spec] }
    set count [llength [lsearch -all -regexp $list "^$base/\\d+\$"]]
    set nf [lindex $spec 3]
    if {$nf % $count} { error "$base: $nf fingers do not split into $count units" }
    return [list ${base}_$k [lreplace $spec 3 3 [expr {$nf / $count}]]]
}

proc corespec {entry list} {
    global core_size
    regexp {^(\w+)} $entry -> base
    return [lindex [unit $entry $list $core_size($base)] 1]
}

# Centre entries are subtractor devices, or core devices written CORE:NAME
proc lookup {entry list} {
    global core_size sub_size
    if {[regexp {^([AB]):(.+)$} $entry -> c name]} { return [list ${c}_$name $core_size($name)] }
    regexp {^(\w+)} $entry -> base
    lassign [unit $entry $list $sub_size($base)] name spec
    return [list S_$name $spec]
}

foreach {row core sub} $rows {
    set width($row) 0.0
    foreach d $sub {
        set spec [lindex [lookup $d $sub] 1]
        set width($row) [expr {$width($row) + [wide $spec] + $gap([lindex $spec 0])}]
    }
    set width($row) [expr {$width($row) - $gap([lindex $spec 0])}]
    set height($row) 0.0
    foreach d $core { set height($row) [expr {max($height($row), [tall [corespec $d $core]])}] }
    foreach d $sub  { set height($row) [expr {max($height($row), [tall [lindex [lookup $d $sub] 1]])}] }
    set tracks($row) 0
}
foreach {row name t pins} [concat $core_nets $top_nets] {
    if {$t ne "rail"} { set tracks($row) [expr {max($tracks($row), $t + 1)}] }
}

set inner [expr {max($width(P), $width(N1), $width(N2)) / 2 + 1.0}]
set outer [expr {$inner + 1.5 + $riser * $slots}]
proc slotx {side k} { global inner riser; return [expr {$side * ($inner + 0.75 + $riser * $k)}] }

set y 0.0
set below {}
foreach {row core sub} $rows {
    if {$below ne ""} {
        set y [expr {$ybase($below) - 1.3 - $pitch * ($tracks($below) - 1) - 0.8 - $height($row)}]
    }
    set ybase($row) $y
    set below $row

    set xa [expr {-$outer}]
    set placed {}
    foreach d $core {
        set spec [corespec $d $core]
        set name [lindex [unit $d $core $spec] 0]
        set xa [expr {$xa - [wide $spec]}]
        put A_$name $spec $xa $y
        lappend placed $name $spec $xa
        set xa [expr {$xa - $gap([lindex $spec 0])}]
    }
    set left($row) [expr {$xa + $gap([lindex [corespec [lindex $core end] $core] 0])}]
    set right($row) [expr {-$left($row)}]

    # core B: the same placement shifted by the width of core A and the spine
    set shift [expr {$outer - $left($row)}]
    foreach {name spec x} $placed { put B_$name $spec [expr {$x + $shift}] $y }

    set x [expr {-$width($row) / 2}]
    foreach d $sub {
        lassign [lookup $d $sub] name spec
        put $name $spec $x $y
        set x [expr {$x + [wide $spec] + $gap([lindex $spec 0])}]
    }
}

# ------------------------------------------------------------------------------
# Body rails
# ------------------------------------------------------------------------------
# The pfet pair M7/M8 sits in wells of its own, tied to its sources. Each
# rail is tapped in the gap beside its device: a tap over a drain stripe
# overlaps that stripe's via, and Magic cuts no via where two overlap.
foreach row {N1 N2 R} {
    rect metal1 $left($row) [expr {$ybase($row) - 0.8}] $right($row) [expr {$ybase($row) + 0.1}]
}
# The VDD rail of row P runs from core A's inner dummy over the centre and
# core B's spine, and again over core B's mirror pfets; core B's pair and
# resistors lie between, and its dummies' rail (VDDO) climbs to the spine.
rect metal1 [lindex $size(A_DPI) 0] [expr {$ybase(P) - 0.8}] [expr {$outer - 0.5}] [expr {$ybase(P) + 0.1}]
rect metal1 [lindex $size(B_DPI) 0] [expr {$ybase(P) - 0.8}] [lindex $size(B_M11) 2] [expr {$ybase(P) + 0.1}]
foreach c {A B} {
    foreach d {M7_0 M7_1 M8_0 M8_1 DPI DPO} {
        lassign $size(${c}_$d) x0 y0 x1 y1
        rail ${c}_$d $ybase(P) $x0 [expr {$x1 + 0.7}] [expr {$x1 + 0.35}]
    }
}

# ------------------------------------------------------------------------------
# Capacitor banks
# ------------------------------------------------------------------------------
lassign $cap_unit cw cl units
set ycap [expr {$ybase(P) + $height(P) + 4.6}]
set bank [expr {$units * ($cw + 3.0) - 3.0}]
capbank A_C1 $units $cw $cl [expr {-1.5 - $bank}] $ycap
capbank B_C1 $units $cw $cl 1.5 $ycap

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
foreach {name side k} $top_spine { set riserx($name) [slotx $side $k] }
foreach {name k} $core_spine {
    set riserx(A_$name) [slotx -1 $k]
    set riserx(B_$name) [slotx 1 $k]
}

proc route {row name t pins} {
    global ybase pitch riserx risery
    if {$t eq "rail"} {
        set y [expr {$ybase($row) - 0.35}]
        set span 0
    } else {
        set y [expr {$ybase($row) - 1.3 - $pitch * $t}]
        set span 1
    }
    set extra {}
    if {[info exists riserx($name)]} {
        set extra [list $riserx($name)]
        lappend risery($name) $y
    }
    net $name $y [units [lmap p $pins { string map {/ ,} $p }]] $extra $span
}

# A pin of a split device stands for that pin on every unit
proc units {pins} {
    global pin
    set found {}
    foreach p $pins {
        if {[info exists pin($p)]} { lappend found $p; continue }
        lassign [split $p ,] device terminal
        set split [lsort [array names pin -regexp "^${device}_\\d+,$terminal\$"]]
        if {$split eq ""} { error "no pin $p" }
        lappend found {*}$split
    }
    return $found
}

foreach c {A B} {
    array set alias [list IN [expr {$c eq "A" ? "INP" : "INN"}] OUT [expr {$c eq "A" ? "IA" : "IB"}]]
    foreach {row name t pins} $core_nets {
        set key [expr {[info exists alias($name)] ? $alias($name) : "${c}_$name"}]
        route $row $key $t [lmap p $pins { string cat ${c}_ $p }]
    }
}
foreach {row name t pins} $top_nets { route $row $name $t $pins }

lappend risery(A_VZ) [lindex $pin(A_C1,t) 1]
lappend risery(B_VZ) [lindex $pin(B_C1,t) 1]
lappend risery(VSSL) [lindex $pin(A_C1,m) 1]
lappend risery(VSSR) [lindex $pin(B_C1,m) 1]
lappend risery(A_VDDO) [expr {$ybase(P) - 0.35}]
lappend risery(B_VDDO) [expr {$ybase(P) - 0.35}]

# Risers: a via stack on every track of the net, metal3 between
foreach name [array names risery] {
    set ys [lsort -real -unique $risery($name)]
    set x $riserx($name)
    foreach y $ys {
        via12 $x $y
        via23 $x $y
    }
    if {[llength $ys] > 1} { vwire metal3 $x [lindex $ys 0] [lindex $ys end] 0.3 }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
portlabel VDD metal1 0 [expr {$ybase(P) - 0.6}]
portlabel VSS metal1 0 [expr {$ybase(R) - 0.6}]
foreach name {INP INN OUT VBN VBNC VBP VBPC VGG VBA} {
    lassign $track($name) x y
    portlabel $name metal1 $x $y
}

gds write int_bal
quit -noprompt
