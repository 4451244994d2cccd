# Trim latch layout

load pr_latch -silent
snap internal
box values 0 0 0 0

# place a kit device with its origin at x y (um)
# P devices have their gate contact on top, N devices below, so source and drain
# leave the row on the other side.
array set defs {}
proc device {type w l x y} {
    global defs
    set key $type/$w/$l
    if {![info exists defs($key)]} {
        if {$type eq "p"} {set top 1; set bottom 0} else {set top 0; set bottom 1}
        set before [cellname list children pr_latch]
        box values 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__${type}fet_g5v0d10v5 tmp_$type \
            w $w l $l nf 1 guard 0 topc $top botc $bottom
        foreach cell [cellname list children pr_latch] {
            if {[lsearch $before $cell] < 0} {set defs($key) $cell}
        }
        select cell tmp_$type
        delete
    }
    select clear
    box position ${x}um ${y}um
    getcell $defs($key) child 0 0
    select clear
}

# paint a rectangle, or a wire of width 0.3 between two points
proc rect {layer x1 y1 x2 y2} {
    box values [expr {round($x1 * 200)}] [expr {round($y1 * 200)}] \
        [expr {round($x2 * 200)}] [expr {round($y2 * 200)}]
    paint $layer
}
proc wire {layer x1 y1 x2 y2 {half 0.15}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# stack contacts at a point
proc via1 {x y} {
    wire metal1 $x $y $x $y 0.18
    wire metal2 $x $y $x $y 0.18
    wire via1 $x $y $x $y 0.15
}
proc via2 {x y} {
    wire metal2 $x $y $x $y 0.21
    wire metal3 $x $y $x $y 0.19
    wire via2 $x $y $x $y 0.16
}
proc mcon {x y} {
    wire metal1 $x $y $x $y 0.175
    wire mcon $x $y $x $y 0.085
}

# join a terminal to a metal2 track with a metal1 stub
# Source and drain sit at x +- (l/2 + 0.145) of the device; gates at its x.
proc ptrack {x row track} {wire metal1 $x [expr {$row + 0.25}] $x $track; via1 $x $track}
proc ntrack {x row track} {wire metal1 $x [expr {$row - 0.25}] $x $track; via1 $x $track}
proc pgate {x row w track} {wire metal1 $x [expr {$row + $w + 0.36}] $x $track; via1 $x $track}
proc ngate {x row w track} {wire metal1 $x [expr {$row - $w - 0.35}] $x $track; via1 $x $track}
proc track {x1 x2 y} {wire metal2 $x1 $y $x2 $y}
proc spine {x y1 y2} {wire metal3 $x $y1 $x $y2 0.16}

# draw a tap ring of contact over tap diffusion
proc ring {diff cont x1 y1 x2 y2} {
    foreach {layer grow} [list $diff 0.3 locali 0.21 $cont 0.125] {
        rect $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y1 + $grow}]
        rect $layer [expr {$x1 - $grow}] [expr {$y2 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
        rect $layer [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x1 + $grow}] [expr {$y2 + $grow}]
        rect $layer [expr {$x2 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
}
proc strip {diff cont x1 x2 y} {
    rect $diff [expr {$x1 - 0.3}] [expr {$y - 0.3}] [expr {$x2 + 0.3}] [expr {$y + 0.3}]
    rect locali [expr {$x1 - 0.21}] [expr {$y - 0.21}] [expr {$x2 + 0.21}] [expr {$y + 0.21}]
    rect $cont [expr {$x1 - 0.125}] [expr {$y - 0.125}] [expr {$x2 + 0.125}] [expr {$y + 0.125}]
}

# ---- core: input pair and both cross-coupled pairs mirrored about x = 0 ----
set pb 0.0
set nt -6.0
proc prow {w l x} {global pb; device p $w $l $x [expr {$pb + $w / 2.0 + 0.18}]}
proc nrow {w l x} {global nt; device n $w $l $x [expr {$nt - $w / 2.0 - 0.155}]}

# place the tail, the pair (EA left, DIO right) and the cross-coupled PMOS
prow 0.42 20 -19.8
prow 8 4 -2.7
prow 8 4 2.7
prow 2 2 -7.2
prow 2 2 7.2

# place the cross-coupled NMOS and the reset switches
nrow 2 2 -2.7
nrow 2 2 2.7
nrow 0.42 0.5 -7.2
nrow 0.42 0.5 7.2
nrow 0.42 0.5 -11.0
nrow 0.42 0.5 11.0

# wells and guard rings
# The n-tap ring holds the core well on VAUX; the p-tap ring outside it shields the
# core from the clock logic below. The well reaches under the gate tracks above the
# core, so OUTP and OUTN see the same capacitance to it.
rect nwell -31.7 -1.5 10.1 12.2
ring mvnsubdiff mvnsubdiffcont -30.95 -0.75 9.35 9.25
ring mvpsubdiff mvpsubdiffcont -32.95 -11.6 12.55 13.5

# middle channel: TAIL, XP and XN, OUTP and OUTN, VSS
set t_tail -2.2
set t_x -2.8
set t_out -3.4
set t_vss -4.0
ptrack -9.655 $pb $t_tail
ptrack -0.555 $pb $t_tail
ptrack 0.555 $pb $t_tail
track -9.655 9.655 $t_tail

# mirror the tail drain stub beside OUTN
# The tail sits left of the core, so without this stub OUTP sees TAIL where OUTN sees
# the n-tap ring.
ptrack 9.655 $pb $t_tail

foreach side {-1 1} {
    ptrack [expr {$side * 4.845}] $pb $t_x
    ptrack [expr {$side * 6.055}] $pb $t_x
    ntrack [expr {$side * 6.805}] $nt $t_x
    track [expr {$side * 4.845}] [expr {$side * 6.805}] $t_x
    ptrack [expr {$side * 8.345}] $pb $t_out
    ntrack [expr {$side * 1.555}] $nt $t_out
    ntrack [expr {$side * 10.605}] $nt $t_out
    track [expr {$side * 0.95}] [expr {$side * 10.605}] $t_out
    ntrack [expr {$side * 3.845}] $nt $t_vss
    ntrack [expr {$side * 7.595}] $nt $t_vss
    ntrack [expr {$side * 11.395}] $nt $t_vss
}
track -32.95 11.395 $t_vss
via1 -32.95 $t_vss
mcon -32.95 $t_vss

# VAUX from the tail source through the n-tap ring down to the logic well
wire metal1 -29.945 0.25 -29.945 -15.85
mcon -29.945 -0.75
via1 -29.945 -15.85

# gates above the core: OUTP, OUTN and TMB, EA and DIO
set g_outp 11.2
set g_outn 10.6
set g_tmb 10.6
set g_in 11.8
pgate 7.2 $pb 2 $g_outp
pgate -7.2 $pb 2 $g_outp
via1 7.2 $g_outn
via1 -7.2 $g_outn
pgate -2.7 $pb 8 $g_in
pgate 2.7 $pb 8 $g_in
track -27.0 -14.5 $g_tmb
pgate -27.0 $pb 0.42 $g_tmb
track -0.95 7.2 $g_outp
track -7.2 0.95 $g_outn
track -3.0 -2.4 $g_in
track 2.4 3.0 $g_in

# gates below the core: OUTP, RST, OUTN
# RST lies between OUTP and OUTN, so its edges couple equally into both. Both gate
# stubs cross RST and carry pads at both tracks, because 0.07 fF more RST on one side
# moves the offset by 0.6 mV.
set g_outp2 -9.0
set g_rst -9.6
set g_outn2 -10.2
foreach x {-11.0 -7.2 7.2 11.0} {ngate $x $nt 0.42 $g_rst}
ngate 2.7 $nt 2 $g_outn2
ngate -2.7 $nt 2 $g_outn2
via1 2.7 $g_outp2
via1 -2.7 $g_outp2
track -12.0 11.0 $g_rst
track -0.95 2.7 $g_outp2
track -2.7 0.95 $g_outn2

# ---- clock gate, decision latch and VIN output ----
set dpb -19.0
set dnt -24.0
proc dp {w x} {global dpb; device p $w 0.5 $x [expr {$dpb + $w / 2.0 + 0.18}]}
proc dn {w x} {global dnt; device n $w 0.5 $x [expr {$dnt - $w / 2.0 - 0.155}]}

# place clock gate (left), output buffers (middle) and decision latch (right)
foreach {type w x} {
    p 1 -12.45  n 0.42 -11.15  p 1 -9.85  n 0.42 -8.55  p 1 -7.25  n 0.84 -5.95
    p 1 -4.65  n 0.84 -3.35  p 1 -2.05  n 0.42 -0.75  n 0.42 0.75  p 1 2.05
    n 0.84 3.35  p 1 4.65  n 0.84 5.95  p 1 7.25  n 1.26 8.55  p 1 9.85
    n 1.26 11.15  p 1 12.45  n 1.26 13.75  p 1 15.05  n 0.42 16.35  p 2 20.0
} {
    if {$type eq "p"} {dp $w $x} else {dn $w $x}
}

# wells and taps of the logic; the VIN output stage has a well of its own
rect nwell -14.8 -19.6 16.7 -15.1
strip mvnsubdiff mvnsubdiffcont -13.9 15.9 -15.85
rect nwell 18.9 -19.6 21.6 -15.1
strip mvnsubdiff mvnsubdiffcont 19.6 20.9 -15.85
strip mvpsubdiff mvpsubdiffcont -16.0 20.0 -29.25

# middle channel of the logic
set m_vaux -20.2
set m_a -20.8
set m_b -21.4
set m_c -22.0
set m_vss -23.2
foreach x {-12.845 -10.245 -7.645 -5.045 -1.655 1.655 4.255 7.645 10.245 12.845 15.445} {
    ptrack $x $dpb $m_vaux
}
track -13.6 15.445 $m_vaux
foreach x {-10.755 -8.155 -6.345 -0.355 0.355 6.345 14.145 16.745} {ntrack $x $dnt $m_vss}
track -15.5 16.745 $m_vss

# TMB, CLKB, RST_N, OUTPB, OUTNB and QB on the first track
ptrack -12.055 $dpb $m_a
ntrack -11.545 $dnt $m_a
track -14.5 -11.545 $m_a
ptrack -9.455 $dpb $m_a
ntrack -8.945 $dnt $m_a
track -9.455 -8.2 $m_a
ntrack -5.555 $dnt $m_a
ntrack -3.745 $dnt $m_a
track -5.555 -3.745 $m_a
ptrack -2.445 $dpb $m_a
ntrack -1.145 $dnt $m_a
track -2.445 -1.145 $m_a
ptrack 2.445 $dpb $m_a
ntrack 1.145 $dnt $m_a
track 1.145 2.445 $m_a
foreach x {9.455 12.055 14.655} {ptrack $x $dpb $m_a}
ntrack 8.155 $dnt $m_a
track 8.155 14.655 $m_a

# RST, Q, QB_N1, QB_N2 and CMP on the second track
ptrack -6.855 $dpb $m_b
ptrack -4.255 $dpb $m_b
ntrack -2.955 $dnt $m_b
track -12.0 -2.955 $m_b
ntrack 2.955 $dnt $m_b
ptrack 5.045 $dpb $m_b
ptrack 6.855 $dpb $m_b
track 2.955 6.855 $m_b
ntrack 8.945 $dnt $m_b
ntrack 10.755 $dnt $m_b
track 8.945 10.755 $m_b
ntrack 11.545 $dnt $m_b
ntrack 13.355 $dnt $m_b
track 11.545 13.355 $m_b
ntrack 15.955 $dnt $m_b
ptrack 19.605 $dpb $m_b
track 15.955 19.605 $m_b

# Q_N and VIN on the third track
ntrack 3.745 $dnt $m_c
ntrack 5.555 $dnt $m_c
track 3.745 5.555 $m_c
ptrack 20.395 $dpb $m_c
track 20.395 21.0 $m_c

# gates above the logic
set a_qb -12.2
set a_outpb -12.8
set a_q -13.4
set a_clk -14.0
set a_tm -14.6
foreach {x y} {
    -12.45 -14.6  -9.85 -14.0  -7.25 -14.6  -4.65 -14.0  -2.05 -14.0  2.05 -14.0
    4.65 -13.4  7.25 -12.2  9.85 -12.8  12.45 -13.4  15.05 -14.6
} {pgate $x $dpb 1 $y}
pgate 20.0 $dpb 2 $a_qb
track -13.5 15.05 $a_tm
track -9.85 -9.2 $a_clk
track -8.2 -4.65 $a_clk
track -2.05 -0.95 $a_clk
track 0.95 2.05 $a_clk

# run OUTNB left past OUTP, as OUTPB runs right past OUTN
track -2.6 4.65 $a_q

# place the remaining gate tracks
track 6.3 12.45 $a_q
track -1.8 9.85 $a_outpb
track 7.25 20.0 $a_qb

# cross both spines with CLKB
# OUTP sees the clock gate on its left, so CLKB crosses both spines and a short finger
# over the OUTN gate stub makes up the rest.
track -8.2 8.2 -15.2
wire metal2 2.05 -15.2 2.05 -15.8

# gates below the logic
set b_tm -26.2
set b_mid -26.8
set b_low -27.4
set b_q -28.0
foreach {x w y} {
    -11.15 0.42 -26.2  -8.55 0.42 -26.8  -5.95 0.84 -26.2  -3.35 0.84 -27.4
    -0.75 0.42 -26.8  0.75 0.42 -26.8  3.35 0.84 -26.8  5.95 0.84 -26.8
    8.55 1.26 -27.4  11.15 1.26 -28.0  13.75 1.26 -26.2  16.35 0.42 -26.8
} {ngate $x $dnt $w $y}
track -13.5 13.75 $b_tm
track -9.2 -8.55 $b_mid
track -8.2 -3.35 $b_low
track -0.95 -0.75 $b_mid
track 0.75 0.95 $b_mid
track 1.8 3.35 $b_mid
track 5.95 16.35 $b_mid
track -1.8 8.55 $b_low
track 6.3 11.15 $b_q

# supplies of the logic
# VSS joins the core ring, the logic tracks and the p-tap strip; VAUX and VIN drop
# from their taps to their tracks.
wire metal1 -15.5 -11.6 -15.5 -29.25
mcon -15.5 -11.6
mcon -15.5 -29.25
via1 -15.5 $m_vss
track -29.945 -13.6 -15.85
via1 -13.6 -15.85
mcon -13.6 -15.85
wire metal1 -13.6 -15.85 -13.6 $m_vaux
via1 -13.6 $m_vaux
wire metal1 21.0 -15.85 21.0 $m_c
mcon 21.0 -15.85
via1 21.0 $m_c

# shield the buffers from their neighbours with TM
foreach side {-1 1} {
    wire metal1 [expr {$side * 3.35}] -17.2 [expr {$side * 3.35}] $a_clk
    via1 [expr {$side * 3.35}] $a_tm
    via1 [expr {$side * 3.35}] $a_clk
    track [expr {$side * 2.6}] [expr {$side * 3.9}] $a_clk
    wire metal1 [expr {$side * 2.05}] -24.9 [expr {$side * 2.05}] $b_tm
    via1 [expr {$side * 2.05}] $b_tm
}

# ---- metal3 spines between the channels ----
foreach {x ys} [list \
    -14.5 [list $m_a $g_tmb] \
    -13.5 [list $a_tm $b_tm] \
    -9.2 [list $a_clk $b_mid] \
    -8.2 [list $a_clk $m_a $b_low -15.2] \
    -1.8 [list $a_outpb $m_a $b_low] \
    -0.95 [list $g_outp $t_out $g_outp2 $a_clk $b_mid] \
    -12.0 [list $g_rst $m_b] \
    0.95 [list $g_outn $t_out $g_outn2 $a_clk $b_mid] \
    1.8 [list $a_q $m_a $b_mid] \
    6.3 [list $a_q $m_b $b_q] \
    8.8 [list $a_qb $m_a $b_mid]] {
    spine $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    foreach y $ys {via2 $x $y}
}

# give both spines the same pads at the gate tracks
foreach {x y} [list -0.95 $g_outn2 0.95 $g_outp2] {
    wire metal3 $x $y $x $y 0.19
}
foreach x {-0.95 0.95} {wire metal3 $x $g_outn $x $g_outp 0.19}

# ---- ports ----
foreach {name layer x y} {
    VIN metal1 21.0 -18.0
    VAUX metal1 -29.945 -8.0
    VSS metal1 -15.5 -28.0
    EA metal2 -2.7 11.8
    DIO metal2 2.7 11.8
    CLKA metal3 -9.2 -20.0
    TM metal3 -13.5 -20.0
    CMP metal2 17.5 -21.4
} {
    wire $layer $x $y $x $y 0.1
    label $name c $layer
    port make
}

# check and write
select top cell
drc check
drc catchup
drc count total
gds write pr_latch
quit -noprompt
