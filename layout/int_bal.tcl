# ------------------------------------------------------------------------------
# int_bal.tcl : Magic layout of the balanced PSTI integrator
# ------------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/int_bal.tcl
# Writes build/layout/int_bal.gds. Devices come from the kit's generators; every
# wire is drawn on the coordinates given in the tables below.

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
            via12 $xg0 $yg
            set pin($name,g) [list $xg0 $yg]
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
# gets a via of its own first.
proc net {name ytrack pins} {
    global pin track
    set xs {}
    foreach p $pins {
        lassign $pin($p) x y layer
        if {$layer eq "metal1"} { via12 $x $y }
        vwire metal2 $x $y $ytrack 0.2
        via12 $x $ytrack
        lappend xs $x
    }
    set xs [lsort -real $xs]
    hwire metal1 $ytrack [lindex $xs 0] [lindex $xs end] 0.23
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
