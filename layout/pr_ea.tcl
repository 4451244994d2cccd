# Error amplifier pr_ea

drc off
drc style drc(full)
snap internal
cellname rename (UNNAMED) pr_ea

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# place a kit device by the centre of its guard ring
proc device {type name cx cy hx hy args} {
    box [expr {$cx - $hx}]um [expr {$cy - $hy}]um [expr {$cx - $hx}]um [expr {$cy - $hy}]um
    eval magic::gencell sky130::sky130_fd_pr__$type $name $args
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# run a metal1 stub from a terminal at y0 to a bus at y1, with its via
proc stub {x y0 y1} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
    via1 $x $y1
}

proc hbus {layer y w x1 x2} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vbus3 {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    via2 $x $y1
    via2 $x $y2
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# bus heights
set y_ctop_b 2.2
set y_dio_b  3.4
set y_ea_b   4.6
set y_vss_b  6.0
set y_dio_c  21.0
set y_ea_c   22.2
set y_tail_c 23.4
set y_ref    38.6
set y_inm    39.8
set y_vaux   41.2
set y_fb     42.6
set y_tail_u 43.8
set y_ttrim  45.0
set y_vbp    57.8
set y_tmb    59.0
set y_tm     60.2

# load mirror, ABBA by finger with a dummy at each end
# Each finger is 10/10 like the schematic's. A is the diode MN1 and B is MN2.
# Rings stand 0.3 um apart, because a shared p-tap leaves the tip implants 0.68 um apart (hvntm.2).
set ym 8.0
set x_m0 -1.21
set cy [expr {$ym + 5.81}]
for {set j 0} {$j < 14} {incr j} {
    set cx [expr {$x_m0 + $j * 12.22 + 5.815}]
    device nfet_g5v0d10v5 MN_$j $cx $cy 5.815 5.81 w 10 l 10 nf 1 botc 0
    set xs [expr {$cx - 5.145}]
    set xd [expr {$cx + 5.145}]
    set yb [expr {$cy - 5.155}]
    if {$j == 0 || $j == 13} {
        # tie the dummy to its ring
        rect locali [expr {$cx - 5.815}] [expr {$cy - 1}] [expr {$cx - 5.145}] [expr {$cy + 1}]
        rect locali [expr {$cx + 5.145}] [expr {$cy - 1}] [expr {$cx + 5.815}] [expr {$cy + 1}]
        rect locali [expr {$cx - 0.3}] [expr {$cy + 5.12}] [expr {$cx + 0.3}] [expr {$cy + 5.81}]
        stub $xs $yb $y_vss_b
        stub $xd $yb $y_vss_b
        continue
    }
    set k [expr {($j - 1) % 4}]
    stub $xs $yb $y_vss_b
    if {$k == 0 || $k == 3} {
        stub $xd $yb $y_dio_b
    } else {
        stub $xd $yb $y_ea_b
    }
    stub $cx [expr {$cy + 5.12}] $y_dio_c
}

# input pair, ABBA by finger with a dummy at each end
# A is MP1 (REF side, drain DIO), B is MP2 (FB side, drain EA).
set yp 25.0
set cy [expr {$yp + 5.835}]
for {set i 0} {$i < 22} {incr i} {
    set cx [expr {$i * 7.63 + 3.815}]
    device pfet_g5v0d10v5 MP_$i $cx $cy 3.815 5.835 w 10 l 6 nf 1 botc 0
    set xs [expr {$cx - 3.145}]
    set xd [expr {$cx + 3.145}]
    set yb [expr {$cy - 5.18}]
    set yg [expr {$cy + 5.14}]
    if {$i == 0 || $i == 21} {
        # tie the dummy to its ring, and the ring to VAUX
        rect locali [expr {$cx - 3.815}] [expr {$cy - 1}] [expr {$cx - 3.145}] [expr {$cy + 1}]
        rect locali [expr {$cx + 3.145}] [expr {$cy - 1}] [expr {$cx + 3.815}] [expr {$cy + 1}]
        rect locali [expr {$cx - 0.3}] [expr {$cy + 5.14}] [expr {$cx + 0.3}] [expr {$cy + 5.835}]
        stub $cx $yg $y_vaux
        continue
    }
    set k [expr {($i - 1) % 4}]
    stub $xs $yb $y_tail_c
    if {$k == 0 || $k == 3} {
        stub $xd $yb $y_dio_c
        stub $cx $yg $y_ref
    } else {
        stub $xd $yb $y_ea_c
        stub $cx $yg $y_inm
    }
}

# input select, mirrored about the pair's axis
set xc 83.93
set yu 46.5
set cy [expr {$yu + 1.81}]
set xf [expr {$xc - 1.6}]
set xr [expr {$xc + 1.6}]
device nfet_g5v0d10v5 MSF $xf $cy 1.065 1.81 w 2 l 0.5 nf 1 botc 0
device nfet_g5v0d10v5 MSR $xr $cy 1.065 1.81 w 2 l 0.5 nf 1 botc 0
set yb [expr {$cy - 1.155}]
set yg [expr {$cy + 1.12}]
stub [expr {$xf - 0.395}] $yb $y_fb
stub [expr {$xf + 0.395}] $yb $y_inm
stub [expr {$xr - 0.395}] $yb $y_inm
stub [expr {$xr + 0.395}] $yb $y_ref
stub $xf $yg $y_tmb
stub $xr $yg $y_tm

# trim tail MT1 and its switch MT2, fixed tail MT0 and MT0B
# MT1 and MT0 tie their sources to their rings, and MT0B shares the ring of MT0.
# MT2 sits in a well of its own, because rings of unequal height can't share a side.
set cx1 109.25
set cy [expr {$yu + 4.835}]
device pfet_g5v0d10v5 MT1 $cx1 $cy 9.25 4.835 w 8 l 4 nf 4 botc 0
rect locali [expr {$cx1 - 9.25}] [expr {$cy - 1}] [expr {$cx1 - 8.58}] [expr {$cy + 1}]
set yb [expr {$cy - 4.18}]
foreach dx {-8.58 0 8.58} { stub [expr {$cx1 + $dx}] $yb $y_vaux }
foreach dx {-4.29 4.29} { stub [expr {$cx1 + $dx}] $yb $y_ttrim }
rect metal1 [expr {$cx1 - 8.415}] [expr {$cy + 4.025}] [expr {$cx1 + 8.415}] [expr {$cy + 4.255}]
stub $cx1 [expr {$cy + 4.14}] $y_vbp

set cx2 123.565
set cy [expr {$yu + 2.835}]
device pfet_g5v0d10v5 MT2 $cx2 $cy 1.065 2.835 w 4 l 0.5 nf 1 botc 0 viagl 100
set yb [expr {$cy - 2.18}]
stub [expr {$cx2 - 1.065}] [expr {$cy - 2.0}] $y_vaux
stub [expr {$cx2 - 0.395}] $yb $y_ttrim
stub [expr {$cx2 + 0.395}] $yb $y_tail_u
stub $cx2 [expr {$cy + 2.14}] $y_tmb

set cx0 30.0
set cx0b 51.63
set cy [expr {$yu + 1.045}]
device pfet_g5v0d10v5 MT0 $cx0 $cy 10.815 1.045 w 0.42 l 20 nf 1 botc 0
device pfet_g5v0d10v5 MT0B $cx0b $cy 10.815 1.045 w 0.42 l 20 nf 1 botc 0
rect locali [expr {$cx0 - 10.815}] [expr {$cy - 0.3}] [expr {$cx0 - 10.145}] [expr {$cy - 0.05}]
set yb [expr {$cy - 0.39}]
stub [expr {$cx0 - 10.145}] $yb $y_vaux
rect metal1 [expr {$cx0 + 10.03}] [expr {$cy - 0.39}] [expr {$cx0b - 10.03}] [expr {$cy + 0.03}]
stub [expr {$cx0b + 10.145}] $yb $y_tail_u
stub $cx0 [expr {$cy + 0.35}] $y_vbp
stub $cx0b [expr {$cy + 0.35}] $y_vbp

# Cc switches and the equalize switch
set cy [expr {$ym + 1.02}]
device nfet_g5v0d10v5 MEQ 174.0 $cy 1.065 1.02 w 0.42 l 0.5 nf 1 botc 0
stub 173.605 [expr {$cy - 0.365}] $y_ea_b
stub 174.395 [expr {$cy - 0.365}] $y_dio_b
stub 174.0 [expr {$cy + 0.33}] $y_dio_c
set cy [expr {$ym + 2.81}]
device nfet_g5v0d10v5 MCC 177.0 $cy 1.065 2.81 w 4 l 0.5 nf 1 botc 0
stub 176.605 [expr {$cy - 2.155}] $y_ea_b
stub 177.395 [expr {$cy - 2.155}] $y_ctop_b
stub 177.0 [expr {$cy + 2.12}] $y_ea_c
set cy [expr {$ym + 1.31}]
device nfet_g5v0d10v5 MCP 180.75 $cy 1.815 1.31 w 1 l 2 nf 1 botc 0
stub 179.605 [expr {$cy - 0.655}] $y_ctop_b
stub 181.895 [expr {$cy - 0.655}] $y_vss_b
stub 180.75 [expr {$cy + 0.62}] $y_tail_c

# Cc beside the pair, bottom plate on VSS
device cap_mim_m3_1 CC 214.93 21.7 28.93 19.7 w 56 l 39 wmax 60 lmax 60

# buses below the mirror
hbus metal2 $y_vss_b 1.0 -1.0 185.2
hbus metal2 $y_ea_b 0.5 -4.2 176.8
hbus metal2 $y_dio_b 0.5 -5.7 174.6
hbus metal2 $y_ctop_b 0.5 177.2 183.7

# buses between mirror and pair
hbus metal2 $y_dio_c 0.5 -5.7 168.0
hbus metal2 $y_ea_c 0.5 -4.2 168.0
hbus metal2 $y_tail_c 0.5 0.4 169.7
vbus3 -5.5 $y_dio_b $y_dio_c
vbus3 -4.0 $y_ea_b $y_ea_c

# buses above the pair
hbus metal2 $y_ref 0.5 0.4 168.0
hbus metal2 $y_inm 0.5 0.4 168.0
hbus metal2 $y_vaux 1.0 0 168.0
hbus metal2 $y_fb 0.5 78.0 82.13
hbus metal2 $y_tail_u 0.5 61.58 169.7
hbus metal2 $y_ttrim 0.5 104.77 123.36
vbus3 169.5 $y_tail_c $y_tail_u

# gate buses above the upper row
hbus metal2 $y_vbp 0.5 29.8 109.45
hbus metal2 $y_tmb 0.5 82.13 172.2
hbus metal2 $y_tm 0.5 85.33 173.2

# switch gates at the right
# MEQ takes EQ, MCC takes TMB, MCP takes TM, on short lines at the levels of the middle buses.
hbus metal2 $y_dio_c 0.5 173.7 176.0
hbus metal2 $y_ea_c 0.5 171.8 177.2
hbus metal2 $y_tail_c 0.5 172.8 180.95
vbus3 172.0 $y_ea_c $y_tmb
vbus3 173.0 $y_tail_c $y_tm

# top plate down to the switches
rect metal3 183.2 1.9 183.8 2.5
via2 183.5 $y_ctop_b
via3 183.5 $y_ctop_b
rect metal4 183.28 1.98 187.0 3.0

# bottom plate to VSS
rect metal3 184.6 5.5 186.5 6.5
via2 185.0 $y_vss_b

# ports
pin VAUX metal2 20.0 $y_vaux
pin VSS  metal2 20.0 $y_vss_b
pin REF  metal2 20.0 $y_ref
pin FB   metal2 79.0 $y_fb
pin VBP  metal2 70.0 $y_vbp
pin TM   metal2 120.0 $y_tm
pin TMB  metal2 120.0 $y_tmb
pin EQ   metal2 175.5 $y_dio_c
pin TAIL metal2 20.0 $y_tail_c
pin EA   metal2 20.0 $y_ea_c
pin DIO  metal2 20.0 $y_dio_c

# check and write
select top cell
drc on
drc check
drc catchup
puts "DRC errors: [drc list count total]"
gds write pr_ea
quit -noprompt
