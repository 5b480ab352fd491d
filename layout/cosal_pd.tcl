# Cosal phase detector layout
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cosal_pd.tcl
# It writes build/layout/cosal_pd.gds and .mag.
#
# The ref path is drawn on the left of x = 0 and the fb path as its mirror
# image on the right, so each device, contact and wire of one path has its
# twin at -x, but for the input PMOS, which is narrower on fb. Each path is one row of columns from the axis outwards: the
# window devices, the two latch halves, the output stages and the input chain,
# with ref and fb entering at the outer edges. NMOS hang from y = 3.8 and PMOS
# stand on y = 6.0. Every device is its own island with 0.29 um of diffusion
# each side, the junction areas of the schematic.

drc off
cellname rename (UNNAMED) cosal_pd

# Rows, rails and column pitch
set ntop 3.8
set pbot 6.0
set railw 0.48
# the vss rail lies below y = 0, clear of the latch's 4 um NMOS
set vssy -1.0
set vddy [expr {$pbot+3.4}]
set pitch 1.2
set x00 0.3
set side 1

# Paint a rectangle of the half being drawn, mirrored for the left half
proc rect {layer x1 y1 x2 y2} {
    global side
    if {$side < 0} { lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2 }
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Wire pieces: m1 lane, m1 jog, m2 track, via1, mcon, li bridge. Wires are
# drawn at minimum width and widen only at contacts, because every fF on the
# latch and delay nets moves the offset at ss.
proc lane {x y1 y2} { rect metal1 [expr {$x-0.085}] [expr {min($y1,$y2)}] [expr {$x+0.085}] [expr {max($y1,$y2)}] }
proc jog {y x1 x2} { rect metal1 [expr {min($x1,$x2)-0.085}] [expr {$y-0.085}] [expr {max($x1,$x2)+0.085}] [expr {$y+0.085}] }
proc track {y x1 x2} { rect metal2 [expr {min($x1,$x2)-0.16}] [expr {$y-0.1}] [expr {max($x1,$x2)+0.16}] [expr {$y+0.1}] }
proc via {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}
proc mcon {x y1 y2} {
    rect viali [expr {$x-0.085}] $y1 [expr {$x+0.085}] $y2
    rect metal1 [expr {$x-0.115}] [expr {$y1-0.06}] [expr {$x+0.115}] [expr {$y2+0.06}]
}
proc bridge {y x1 x2} { rect li [expr {min($x1,$x2)-0.085}] [expr {$y-0.1}] [expr {max($x1,$x2)+0.085}] [expr {$y+0.1}] }

# One transistor: diffusion from x0, gate of length l, contacts each side.
# kind is n, p or plvt; the NMOS hangs from ntop, the PMOS stands on pbot.
# Returns the contact columns' x centres and the contacts' y extent.
proc mos {kind x0 w l} {
    global ntop pbot
    if {$kind eq "n"} {
        set y1 [expr {$ntop-$w}]; set y2 $ntop
        set diff ndiff; set cont ndiffc; set fet nmos
    } else {
        set y1 $pbot; set y2 [expr {$pbot+$w}]
        set diff pdiff; set cont pdiffc
        set fet [expr {$kind eq "plvt" ? "pmoslvt" : "pmos"}]
    }
    set x1 [expr {$x0+0.58+$l}]
    set g1 [expr {$x0+0.29}]; set g2 [expr {$g1+$l}]
    rect $diff $x0 $y1 $x1 $y2
    rect poly $g1 [expr {$y1-0.13}] $g2 [expr {$y2+0.13}]
    rect $fet $g1 $y1 $g2 $y2
    foreach cx [list [expr {$x0+0.145}] [expr {$x1-0.145}]] {
        rect $cont [expr {$cx-0.085}] [expr {$y1+0.06}] [expr {$cx+0.085}] [expr {$y2-0.06}]
        rect li [expr {$cx-0.085}] [expr {$y1-0.02}] [expr {$cx+0.085}] [expr {$y2+0.02}]
    }
    return [list [expr {$x0+0.145}] [expr {$x1-0.145}] [expr {$y1+0.06}] [expr {$y2-0.06}]]
}

# Tie a contact to its rail in li
proc tie {x ylo yhi} {
    global railw vddy vssy
    if {$ylo < 4.6} {
        rect li [expr {$x-0.085}] $vssy [expr {$x+0.085}] $ylo
    } else {
        rect li [expr {$x-0.085}] $yhi [expr {$x+0.085}] [expr {$vddy+$railw}]
    }
}

# Gate contact in the gap between the rows, strapped in li to the lane x
set pcy 4.385
proc gate {x0 l lane ylo yhi} {
    global pcy
    set gc [expr {$x0+0.29+$l/2.0}]
    rect poly [expr {$x0+0.29}] [expr {$ylo+0.13}] [expr {$x0+0.29+$l}] [expr {$yhi-0.13}]
    rect poly [expr {$gc-0.135}] [expr {$pcy-0.165}] [expr {$gc+0.135}] [expr {$pcy+0.165}]
    rect polycont [expr {$gc-0.085}] [expr {$pcy-0.085}] [expr {$gc+0.085}] [expr {$pcy+0.085}]
    rect li [expr {min($gc,$lane)-0.165}] [expr {$pcy-0.085}] [expr {max($gc,$lane)+0.165}] [expr {$pcy+0.085}]
    mcon $lane [expr {$pcy-0.085}] [expr {$pcy+0.085}]
}

# One column: an optional NMOS and PMOS on one gate. dside says which side
# holds the drains (r or l); the gate lane runs over the sources.
# Sets G(k) and D(k), the x of the gate lane and the drain lane.
proc column {k dside wn wp {pkind p} {lp 0.15}} {
    global x00 pitch ntop pbot G D C
    set x0 [expr {$x00 + $k*$pitch}]
    set ln 0.15
    set lmax [expr {max($ln,$lp)}]
    set ylo [expr {$wn > 0 ? $ntop : $pbot-0.5}]
    set yhi [expr {$wp > 0 ? $pbot : $ntop+0.7}]
    if {$wn > 0} { set C($k,n) [mos n $x0 $wn $ln] }
    if {$wp > 0} { set C($k,p) [mos $pkind $x0 $wp $lp] }
    set left [expr {$x0+0.145}]
    set right [expr {$x0+0.29+$lmax+0.145}]
    if {$dside eq "r"} { set G($k) $left; set D($k) $right } else { set G($k) $right; set D($k) $left }
    gate $x0 $lmax $G($k) $ylo $yhi
}

# Contact centre of column k, device n or p, side s or d
proc cx {k dev s} {
    global C G D
    lassign $C($k,$dev) xl xr
    set xs [expr {abs($xl-$G($k)) < abs($xr-$G($k)) ? $xl : $xr}]
    set xd [expr {$xs == $xl ? $xr : $xl}]
    return [expr {$s eq "s" ? $xs : $xd}]
}
proc cy {k dev} { global C; return [lrange $C($k,$dev) 2 3] }

# Strap a contact to m1 along its height
proc strap {k dev s} {
    lassign [cy $k $dev] y1 y2
    set x [cx $k $dev $s]
    mcon $x $y1 $y2
    lane $x [expr {$y1-0.06}] [expr {$y2+0.06}]
}
proc tiecol {k dev s} { lassign [cy $k $dev] y1 y2; tie [cx $k $dev $s] $y1 $y2 }

# Tracks (m2, centre y). The four cross-coupling tracks lie in the order
# a_ref, b_ref, a_fb, b_fb from the bottom, so each latch node and its
# mirror image have the same neighbours over the same length, and the two
# nodes of one latch, which part as it decides, are never neighbours.
set y_cross_x {3.4 1.45}
set y_cross_y {2.75 2.1}
set y_window 4.15
set y_d 4.85
set y_local 5.35
set y_y [expr {$pbot+1.6}]
set y_prow [expr {$pbot+0.28}]
set y_n [expr {$pbot+0.9}]

# Draw one latch half in columns k and k+1: the cross-coupled gate of
# PMOS width wp, then the input gate. The drain lane of k+1 runs from the
# lower cross track up to top, and the cross gate's lane down to bottom.
proc latch_half {k wp top bottom} {
    global G D ntop pcy y_cross_x y_d y_prow
    set j [expr {$k+1}]
    column $k r 4 $wp
    column $j r 4 1.2
    tiecol $k n s
    tiecol $k p s
    tiecol $j p s
    bridge [expr {$ntop-0.5}] [cx $k n d] [cx $j n s]
    strap $k p d
    strap $j n d
    strap $j p d
    lane $D($j) [expr {[lindex $y_cross_x 1]-0.16}] $top
    jog $y_prow $D($k) $D($j)
    lane $G($k) $bottom [expr {$pcy+0.2}]
    lane $G($j) [expr {$y_d+0.16}] [expr {$pcy-0.2}]
    via $G($j) $y_d
}

# Draw one path: s = 1 for fb (right), -1 for ref (left)
proc half {s} {
    global side G D ntop pbot y_window y_n y_d y_cross_x y_cross_y y_local y_y y_prow pcy
    set side $s
    set i [expr {$s > 0 ? 0 : 1}]

    # window pull-down and one device of the window's series PMOS
    column 0 r 0.5 2
    tiecol 0 n s
    strap 0 n d
    lane $D(0) [expr {$ntop-0.56}] [expr {$pbot+2.06}]
    via $D(0) $y_window
    lane $G(0) [expr {$pcy-0.2}] [expr {$y_n+0.16}]
    via $G(0) $y_n

    # latch halves Y and X
    latch_half 1 0.7 [expr {$y_y+0.16}] [expr {[lindex $y_cross_x 1]-0.16}]
    latch_half 3 0.6 [expr {$pbot+1.2}] \
        [expr {min([lindex $y_cross_y 0],[lindex $y_cross_y 1])-0.16}]

    # cross-coupling: this half's X to the other's cross gate of Y, Y to X
    set yx [lindex $y_cross_x $i]
    set yy [lindex $y_cross_y $i]
    via $D(4) $yx
    via [expr {-$G(1)}] $yx
    track $yx [expr {-$G(1)}] $D(4)
    via $D(2) $yy
    via [expr {-$G(3)}] $yy
    track $yy [expr {-$G(3)}] $D(2)

    # first NC2MOS stage on X and Y, then the window
    column 5 r 1 2
    column 6 r 1 2
    column 7 r 1 0
    tiecol 5 n s
    tiecol 5 p s
    tiecol 6 n s
    bridge [expr {$pbot+1.5}] [cx 5 p d] [cx 6 p s]
    bridge [expr {$ntop-0.5}] [cx 6 n d] [cx 7 n s]
    set yt [expr {$ntop-0.35}]
    mcon [cx 5 n d] [expr {$yt-0.085}] [expr {$yt+0.085}]
    mcon [cx 6 n d] [expr {$yt-0.085}] [expr {$yt+0.085}]
    jog $yt $D(5) $D(6)
    lane $G(5) [expr {$pcy-0.2}] [expr {$y_local+0.2}]
    jog $y_local $D(4) $G(5)
    lane $G(6) [expr {$pcy-0.2}] [expr {$y_y+0.16}]
    via $D(2) $y_y
    via $G(6) $y_y
    track $y_y $D(2) $G(6)
    strap 6 p d
    strap 7 n d
    lane $D(7) [expr {$ntop-0.3}] [expr {$y_prow+0.16}]
    lane $G(7) [expr {$y_window-0.16}] [expr {$pcy+0.2}]
    via $G(7) $y_window

    # second NC2MOS stage and the output inverter
    column 8 r 1 1.5
    column 9 r 1 0
    column 10 r 1 2
    tiecol 8 n s
    tiecol 8 p s
    bridge [expr {$ntop-0.5}] [cx 8 n d] [cx 9 n s]
    lane $G(8) [expr {$pcy-0.2}] [expr {$y_prow+0.16}]
    jog $y_prow $D(6) $G(8)
    strap 8 p d
    strap 9 n d
    lane $D(9) [expr {$ntop-0.3}] [expr {$y_prow+0.16}]
    jog $y_prow $D(8) $G(10)
    lane $G(9) [expr {$y_window-0.16}] [expr {$pcy+0.2}]
    via $G(9) $y_window
    lane $G(10) [expr {$pcy-0.2}] [expr {$y_prow+0.16}]
    tiecol 10 n s
    tiecol 10 p s
    strap 10 n d
    strap 10 p d
    lane $D(10) [expr {$ntop-1}] [expr {$pbot+2}]

    # input chain, drains towards the axis; the fb input's PMOS is narrower
    column 11 l 1.5 3
    column 12 l 1.5 3
    column 13 l 0.84 1.68
    column 14 l 3 [expr {$s > 0 ? 0.6 : 1.26}] plvt 0.35
    foreach k {11 12 13 14} {
        tiecol $k n s
        tiecol $k p s
        strap $k n d
        strap $k p d
        lassign [cy $k n] ny1 ny2
        lassign [cy $k p] py1 py2
        lane $D($k) $ny1 $py2
        lane $G($k) [expr {$pcy-0.2}] [expr {$y_local+0.2}]
    }
    foreach k {12 13 14} { jog $y_local $D($k) $G([expr {$k-1}]) }
    via $D(12) $y_n
    track $y_n $G(0) $D(12)
    via $D(11) $y_d
    track $y_d $G(2) $D(11)

    # input wire to the outer edge
    via $G(14) $y_local
    track $y_local $G(14) [expr {$G(14)+1.2}]
}

half 1
half -1

# window: both pull-downs, both NC2MOS enables, and the series PMOS pair,
# whose inner contacts meet across the axis
set side 1
track $y_window [expr {-$G(9)}] $G(9)
lassign [cy 0 p] y1 y2
mcon $D(0) $y1 $y2
set side -1
tie $D(0) $y1 $y2
set side 1
bridge [expr {$pbot+1}] [expr {-[cx 0 p s]}] [cx 0 p s]

# rails and taps
set xe [expr {$G(14)+1.5}]
set side 1
set vst [expr {$vssy+$railw}]
rect psubdiff -$xe $vssy $xe $vst
rect psubdiffcont [expr {-$xe+0.2}] [expr {$vssy+0.155}] [expr {$xe-0.2}] [expr {$vssy+0.325}]
rect li -$xe $vssy $xe $vst
rect viali [expr {-$xe+0.2}] [expr {$vssy+0.155}] [expr {$xe-0.2}] [expr {$vssy+0.325}]
rect metal1 -$xe $vssy $xe $vst
set vt [expr {$vddy+$railw}]
rect nwell [expr {-$xe-0.2}] [expr {$pbot-0.2}] [expr {$xe+0.2}] [expr {$vt+0.2}]
rect nsubdiff -$xe $vddy $xe $vt
rect nsubdiffcont [expr {-$xe+0.2}] [expr {$vddy+0.155}] [expr {$xe-0.2}] [expr {$vddy+0.325}]
rect li -$xe $vddy $xe $vt
rect viali [expr {-$xe+0.2}] [expr {$vddy+0.155}] [expr {$xe-0.2}] [expr {$vddy+0.325}]
rect metal1 -$xe $vddy $xe $vt

# ports
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
set xin [expr {$G(14)+1.2}]
pin ref metal2 [expr {-$xin-0.16}] [expr {$y_local-0.13}] [expr {-$xin+0.16}] [expr {$y_local+0.13}]
pin fb metal2 [expr {$xin-0.16}] [expr {$y_local-0.13}] [expr {$xin+0.16}] [expr {$y_local+0.13}]
pin early metal1 [expr {$D(10)-0.13}] [expr {$ntop-1}] [expr {$D(10)+0.13}] [expr {$pbot+2}]
pin late metal1 [expr {-$D(10)-0.13}] [expr {$ntop-1}] [expr {-$D(10)+0.13}] [expr {$pbot+2}]
pin vdd metal1 -$xe $vddy $xe $vt
pin vss metal1 -$xe $vssy $xe $vst

# write
file mkdir build/layout
cd build/layout
select top cell
save cosal_pd
gds write cosal_pd

quit -noprompt
