# Gate buffer pr_buf

drc off
drc style drc(full)
snap internal
cellname rename (UNNAMED) pr_buf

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

# contact a piece of locali to metal1
proc mcon {x y} {
    rect locali [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.2}] [expr {$x + 0.145}] [expr {$y + 0.2}]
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
set y_vss_b  1.0
set y_pg_b   2.4
set y_bg_b   3.5
set y_ea_b   4.4
set y_bg_t  19.3
set y_tm    19.3
set y_pg_u  20.5
set y_tmb   20.5
set y_vaux  21.9
set y_vbp   37.0

# follower MSF, 40 fingers of 10/1 in its own n-well on PG
# Even strips are the source on PG and carry the well tie, odd strips the drain on VSS.
set cx 40.0
set cy [expr {5.0 + 5.835}]
set hx [expr {20 * 1.29 + 0.67}]
device pfet_g5v0d10v5 MSF $cx $cy $hx 5.835 w 10 l 1 nf 40 botc 0
rect locali [expr {$cx - $hx}] [expr {$cy - 1}] [expr {$cx - $hx + 0.67}] [expr {$cy + 1}]
set yb [expr {$cy - 5.18}]
for {set k 0} {$k <= 40} {incr k} {
    set x [expr {$cx + ($k - 20) * 1.29}]
    if {$k % 2 == 0} {
        stub $x $yb $y_pg_b
    } else {
        stub $x $yb $y_vss_b
    }
}
rect metal1 [expr {$cx - 20 * 1.29 + 0.165}] [expr {$cy + 5.025}] [expr {$cx + 20 * 1.29 - 0.165}] [expr {$cy + 5.255}]
stub $cx [expr {$cy + 5.14}] $y_bg_t

# substrate guard ring around the follower well, tied to VSS
set gx1 [expr {$cx - $hx - 1.5}]
set gx2 [expr {$cx + $hx + 1.5}]
set gy1 [expr {$cy - 5.835 - 1.5}]
set gy2 [expr {$cy + 5.835 + 1.5}]
box ${gx1}um ${gy1}um ${gx2}um ${gy2}um
sky130::mvsubconn_guard_draw

# widen the ring's tap, so that its thick-oxide marker holds 0.6 um (hvi.1)
rect mvpsd [expr {$gx1 - 0.3}] [expr {$gy1 - 0.3}] [expr {$gx2 + 0.3}] [expr {$gy1 + 0.3}]
rect mvpsd [expr {$gx1 - 0.3}] [expr {$gy2 - 0.3}] [expr {$gx2 + 0.3}] [expr {$gy2 + 0.3}]
rect mvpsd [expr {$gx1 - 0.3}] [expr {$gy1 - 0.3}] [expr {$gx1 + 0.3}] [expr {$gy2 + 0.3}]
rect mvpsd [expr {$gx2 - 0.3}] [expr {$gy1 - 0.3}] [expr {$gx2 + 0.3}] [expr {$gy2 + 0.3}]
mcon [expr {$gx1 + 0.8}] $gy1
rect metal1 [expr {$gx1 + 0.67}] $y_vss_b [expr {$gx1 + 0.93}] $gy1
via1 [expr {$gx1 + 0.8}] $y_vss_b

# pull-up MPU, 16 fingers of 10/4 in the VAUX well
# Even strips are the source on VAUX, odd strips the drain on PG.
set cyu [expr {24.0 + 5.835}]
set hxu [expr {8 * 4.29 + 0.67}]
device pfet_g5v0d10v5 MPU $cx $cyu $hxu 5.835 w 10 l 4 nf 16 botc 0
rect locali [expr {$cx - $hxu}] [expr {$cyu - 1}] [expr {$cx - $hxu + 0.67}] [expr {$cyu + 1}]
set yb [expr {$cyu - 5.18}]
for {set k 0} {$k <= 16} {incr k} {
    set x [expr {$cx + ($k - 8) * 4.29}]
    if {$k % 2 == 0} {
        stub $x $yb $y_vaux
    } else {
        stub $x $yb $y_pg_u
    }
}
rect metal1 [expr {$cx - 8 * 4.29 + 0.165}] [expr {$cyu + 5.025}] [expr {$cx + 8 * 4.29 - 0.165}] [expr {$cyu + 5.255}]
stub $cx [expr {$cyu + 5.14}] $y_vbp

# clamp MCL, park switch MPK and transmission gate MTN, MTP at the right
# Rings stand 0.59 um apart on their centre lines, as in pr_ea, and MTP has a well of its own on VAUX.
set x_cl 79.5
set cy [expr {5.0 + 5.81}]
device nfet_g5v0d10v5 MCL $x_cl $cy 1.065 5.81 w 10 l 0.5 nf 1 botc 0
rect locali [expr {$x_cl - 1.065}] [expr {$cy - 1}] [expr {$x_cl - 0.395}] [expr {$cy + 1}]
stub [expr {$x_cl - 0.395}] [expr {$cy - 5.155}] $y_vss_b
stub [expr {$x_cl + 0.395}] [expr {$cy - 5.155}] $y_pg_b
stub $x_cl [expr {$cy + 5.12}] $y_tm

set x_pk [expr {$x_cl + 1.065 + 0.59 + 1.815}]
set cy [expr {5.0 + 1.31}]
device nfet_g5v0d10v5 MPK $x_pk $cy 1.815 1.31 w 1 l 2 nf 1 botc 0
stub [expr {$x_pk - 1.145}] [expr {$cy - 0.655}] $y_vss_b
stub [expr {$x_pk + 1.145}] [expr {$cy - 0.655}] $y_bg_b
stub $x_pk [expr {$cy + 0.62}] $y_tm

set x_tn [expr {$x_pk + 1.815 + 0.59 + 1.065}]
set cy [expr {5.0 + 1.81}]
device nfet_g5v0d10v5 MTN $x_tn $cy 1.065 1.81 w 2 l 0.5 nf 1 botc 0
stub [expr {$x_tn - 0.395}] [expr {$cy - 1.155}] $y_bg_b
stub [expr {$x_tn + 0.395}] [expr {$cy - 1.155}] $y_ea_b
stub $x_tn [expr {$cy + 1.12}] $y_tmb

set x_tp [expr {$x_tn + 1.065 + 2.5 + 1.065}]
set cy [expr {5.0 + 1.835}]
device pfet_g5v0d10v5 MTP $x_tp $cy 1.065 1.835 w 2 l 0.5 nf 1 botc 0 viagl 100
stub [expr {$x_tp - 0.395}] [expr {$cy - 1.18}] $y_bg_b
stub [expr {$x_tp + 0.395}] [expr {$cy - 1.18}] $y_ea_b
stub [expr {$x_tp - 1.065}] $cy $y_vaux
stub $x_tp [expr {$cy + 1.14}] $y_tm

# buses below the devices
set x_end [expr {$x_tp + 1.6}]
hbus metal2 $y_vss_b 1.0 3.0 $x_end
hbus metal2 $y_pg_b 0.8 3.0 [expr {$x_cl + 0.8}]
hbus metal2 $y_bg_b 0.5 74.8 $x_end
hbus metal2 $y_ea_b 0.5 [expr {$x_tn}] $x_end

# buses between the rows
hbus metal2 $y_bg_t 0.5 [expr {$cx - 0.4}] 75.2
hbus metal2 $y_pg_u 0.8 3.0 75.2
hbus metal2 $y_vaux 1.0 3.0 $x_end
hbus metal2 $y_tm 0.5 [expr {$x_cl - 0.4}] $x_end
hbus metal2 $y_tmb 0.5 [expr {$x_tn - 0.4}] $x_end
hbus metal2 $y_vbp 0.5 [expr {$cx - 10}] [expr {$cx + 10}]

# join the PG and BG buses
vbus3 3.5 $y_pg_b $y_pg_u
vbus3 75.0 $y_bg_b $y_bg_t

# give DIO a piece of its own, unused since the follower gate parks on VSS
hbus metal2 $y_ea_b 0.5 76.0 77.6

# ports
pin VAUX metal2 20.0 $y_vaux
pin VSS  metal2 20.0 $y_vss_b
pin EA   metal2 [expr {$x_end - 0.5}] $y_ea_b
pin DIO  metal2 76.8 $y_ea_b
pin VBP  metal2 $cx $y_vbp
pin TM   metal2 [expr {$x_end - 0.5}] $y_tm
pin TMB  metal2 [expr {$x_end - 0.5}] $y_tmb
pin PG   metal2 20.0 $y_pg_b

# check and write
select top cell
drc on
drc check
drc catchup
puts "DRC errors: [drc list count total]"
gds write pr_buf
quit -noprompt
