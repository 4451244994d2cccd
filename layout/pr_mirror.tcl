# Adaptive-bias mirror pr_mirror

drc off
drc style drc(full)
snap internal
cellname rename (UNNAMED) pr_mirror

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
set y_x     5.0
set y_tail  5.8
set y_share 6.6
set y_rd_b  7.4
set y_pu    8.2
set y_vaux  9.2
set y_rd_t 23.0
set y_vbp  23.0
set y_ea   23.0
set y_tmb  24.0

# unit row: dummy, tail share, buffer shares about the diode, dummy
# Every unit is 10/1 with its source on the left. The rings overlap, so the row is one VAUX well.
set units {DUMMY MS MB1 MB2 MB3 MD MB4 MB5 MB6 MB7 DUMMY}
set cy [expr {10.0 + 5.835}]
set yb [expr {$cy - 5.18}]
set yg [expr {$cy + 5.14}]
set i 0
foreach unit $units {
    set cx [expr {1.315 + $i * 2.63}]
    set xs [expr {$cx - 0.645}]
    set xd [expr {$cx + 0.645}]
    if {$unit eq "DUMMY"} {
        # tie the dummy to its ring, and the ring to VAUX
        device pfet_g5v0d10v5 MDUM_$i $cx $cy 1.315 5.835 w 10 l 1 nf 1 botc 0
        rect locali [expr {$cx - 1.315}] [expr {$cy - 1}] $xs [expr {$cy + 1}]
        rect locali $xd [expr {$cy - 1}] [expr {$cx + 1.315}] [expr {$cy + 1}]
        rect locali [expr {$cx - 0.3}] $yg [expr {$cx + 0.3}] [expr {$cy + 5.835}]
        stub $xs $yb $y_vaux
        stub $xd $yb $y_vaux
    } else {
        device pfet_g5v0d10v5 $unit $cx $cy 1.315 5.835 w 10 l 1 nf 1 botc 0
        stub $xs $yb $y_vaux
        switch -glob $unit {
            MS  { stub $xd $yb $y_share }
            MD  { stub $xd $yb $y_x
                  stub $cx $yg $y_rd_t }
            MB* { stub $xd $yb $y_pu }
        }
    }
    incr i
}
set x_row [expr {$i * 2.63}]

# join the unit gates
rect metal1 [expr {1.315 + 2.63 - 0.48}] [expr {$cy + 5.025}] [expr {1.315 + 9 * 2.63 + 0.48}] [expr {$cy + 5.255}]

# off switch MOFF, source tied to its ring
set x_off [expr {$x_row + 3.0 + 1.065}]
set cy [expr {10.0 + 1.335}]
device pfet_g5v0d10v5 MOFF $x_off $cy 1.065 1.335 w 1 l 0.5 nf 1 botc 0
rect locali [expr {$x_off - 1.065}] [expr {$cy - 0.3}] [expr {$x_off - 0.395}] [expr {$cy + 0.3}]
stub [expr {$x_off - 0.395}] [expr {$cy - 0.68}] $y_vaux
stub [expr {$x_off + 0.395}] [expr {$cy - 0.68}] $y_rd_b
stub $x_off [expr {$cy + 0.64}] $y_tmb

# drain matching MC in its own well, source and ring on X
set x_mc [expr {$x_off + 1.065 + 3.0 + 1.065}]
set cy [expr {10.0 + 5.835}]
device pfet_g5v0d10v5 MC $x_mc $cy 1.065 5.835 w 10 l 0.5 nf 1 botc 0
rect locali [expr {$x_mc - 1.065}] [expr {$cy - 1}] [expr {$x_mc - 0.395}] [expr {$cy + 1}]
stub [expr {$x_mc - 0.395}] [expr {$cy - 5.18}] $y_x
stub [expr {$x_mc + 0.395}] [expr {$cy - 5.18}] $y_rd_b
stub $x_mc [expr {$cy + 5.14}] $y_ea

# tail clamp MCLAMP, 8 fingers of 8/4, ring on VAUX through its left side
# Even strips are the source on SHARE, odd strips the drain on TAIL.
set x_cl [expr {$x_mc + 1.065 + 3.0 + 17.83}]
set cy [expr {10.0 + 4.835}]
device pfet_g5v0d10v5 MCLAMP $x_cl $cy 17.83 4.835 w 8 l 4 nf 8 botc 0 viagl 100
set yb [expr {$cy - 4.18}]
for {set k 0} {$k <= 8} {incr k} {
    set x [expr {$x_cl + ($k - 4) * 4.29}]
    if {$k % 2 == 0} {
        stub $x $yb $y_share
    } else {
        stub $x $yb $y_tail
    }
}
stub [expr {$x_cl - 17.83}] $cy $y_vaux
rect metal1 [expr {$x_cl - 16.995}] [expr {$cy + 4.025}] [expr {$x_cl + 16.995}] [expr {$cy + 4.255}]
stub $x_cl [expr {$cy + 4.14}] $y_vbp

# buses below the row
set x_end [expr {$x_cl + 18.2}]
hbus metal2 $y_tail 0.5 [expr {$x_cl - 13.2}] $x_end
hbus metal2 $y_share 0.5 3.8 [expr {$x_cl + 17.4}]
hbus metal2 $y_rd_b 0.5 -1.7 [expr {$x_mc + 0.6}]
hbus metal2 $y_x 0.5 [expr {1.315 + 5 * 2.63 + 0.2}] [expr {$x_mc - 0.2}]
hbus metal2 $y_pu 0.5 6.3 [expr {$x_row - 1.7}]
hbus metal2 $y_vaux 0.8 -0.2 $x_end

# RD from the diode's gate round to the drains
hbus metal2 $y_rd_t 0.5 -1.7 [expr {1.315 + 5 * 2.63 + 0.2}]
vbus3 -1.5 $y_rd_b $y_rd_t

# gate buses above
hbus metal2 $y_vbp 0.5 [expr {$x_cl - 2.0}] [expr {$x_cl + 2.0}]
hbus metal2 $y_tmb 0.5 [expr {$x_off - 0.4}] [expr {$x_off + 2.0}]
hbus metal2 $y_ea 0.5 [expr {$x_mc - 0.4}] [expr {$x_mc + 2.0}]

# ports
pin VAUX  metal2 10.0 $y_vaux
pin RD    metal2 5.0 $y_rd_t
pin VBP   metal2 [expr {$x_cl + 1.5}] $y_vbp
pin TMB   metal2 [expr {$x_off + 1.5}] $y_tmb
pin PU    metal2 10.0 $y_pu
pin TAIL  metal2 [expr {$x_end - 0.5}] $y_tail
pin EA    metal2 [expr {$x_mc + 1.5}] $y_ea

# check and write
select top cell
drc on
drc check
drc catchup
puts "DRC errors: [drc list count total]"
gds write pr_mirror
quit -noprompt
