# Trim DAC pr_dac

drc off
drc style drc(full)
snap internal
cellname rename (UNNAMED) pr_dac

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# place a 0.42 wide kit device by its centre
proc device {name cx cy l args} {
    set hx [expr {$l / 2.0 + 0.29}]
    box [expr {$cx - $hx}]um [expr {$cy - 0.65}]um [expr {$cx - $hx}]um [expr {$cy - 0.65}]um
    eval magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name w 0.42 l $l nf 1 guard 0 $args
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.21}] [expr {$x + 0.19}] [expr {$y + 0.21}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.21}] [expr {$x + 0.2}] [expr {$y + 0.21}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# set the row pitch, columns and buses
# Units sit in one row of 32 slots, two chains a slot, with the stage-0 devices in the left
# column and the stage-1 devices in the right one, and the row runs up the page. The columns
# stand far enough apart for a tap between them with 0.7 um of thick-oxide spacing each side.
set pitch 1.6
set rows 66
set x_right 23.4
set x_vss [expr {$x_right + 11.4}]
set x_bus(4) -11.2
set x_bus(3) -12.0
set x_bus(2) -12.8
set x_bus(1) -13.6
set x_bus(0) -14.4
set x_switch -17.5
set x_dio -20.0
set x_ea -20.8
set y_top [expr {($rows - 1) * $pitch}]

# order the slots about the middle
# Bits 1 to 4 are common-centroid; the LSB and the fixed unit share the two middle slots.
set half {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}
set slots [concat [lreverse $half] {0 F} $half]

# place the unit devices and wire each chain
foreach bit {0 1 2 3 4 F} { set count($bit) 0 }
for {set slot 0} {$slot < 32} {incr slot} {
    set bit [lindex $slots $slot]
    if {$bit eq "F"} {
        set unit F
        set drain dio
    } else {
        set unit U${bit}_$count($bit)
        set drain $bit
        incr count($bit)
    }
    for {set chain 0} {$chain < 2} {incr chain} {
        set y [expr {(2 * $slot + $chain + 1) * $pitch}]
        device M${unit}_${chain}_0 0 $y 20 polycov 20 viagate 20
        device M${unit}_${chain}_1 $x_right $y 20 polycov 20 viagate 20

        # join the series pair and run the source to VSS
        rect metal1 10.03 [expr {$y - 0.21}] [expr {$x_right - 10.03}] [expr {$y + 0.21}]
        rect metal1 [expr {$x_right + 10.03}] [expr {$y - 0.21}] [expr {$x_vss + 0.1}] [expr {$y + 0.21}]

        # run the drain to its bus
        if {$drain eq "dio"} {
            set x_to $x_dio
        } else {
            set x_to $x_bus($drain)
        }
        rect metal1 [expr {$x_to - 0.19}] [expr {$y - 0.21}] -10.03 [expr {$y + 0.21}]
        via1 $x_to $y
    }
}

# place the dummies at both ends of the row, every terminal on VSS
foreach {name row} {MDB 0 MDT 65} {
    set y [expr {$row * $pitch}]
    device ${name}_0 0 $y 20 polycov 20 viagate 20
    device ${name}_1 $x_right $y 20 polycov 20 viagate 20
    rect metal1 -10.26 [expr {$y - 0.6}] [expr {$x_vss + 0.1}] [expr {$y + 0.6}]
}

# join the gates with a spine over each column
# Short gate contacts and a narrow spine keep the poly and metal on DIO, and its capacitance, small.
foreach x [list 0 $x_right] {
    rect metal1 [expr {$x - 0.15}] [expr {$pitch - 0.6}] [expr {$x + 0.15}] [expr {64 * $pitch + 0.6}]
}

# tie the spines to the DIO bus clear of the switches
foreach row {14 22 30 34 42 50 58} {
    set y [expr {$row * $pitch + $pitch / 2.0}]
    rect metal1 [expr {$x_dio - 0.19}] [expr {$y - 0.3}] [expr {$x_right + 0.15}] [expr {$y + 0.3}]
    via1 $x_dio $y
}

# place the switches, EA side and DIO side for each bit
# The switch pads run right to the bit's bus and left to EA or DIO.
for {set bit 0} {$bit < 5} {incr bit} {
    foreach {side x_to gate} [list E $x_ea T$bit D $x_dio TB$bit] {
        set row [expr {2 + 2 * $bit + ($side eq "D")}]
        set y [expr {($row + 0.5) * $pitch}]
        device MS${side}$bit $x_switch $y 0.5
        rect metal1 [expr {$x_switch + 0.28}] [expr {$y - 0.21}] [expr {$x_bus($bit) + 0.19}] [expr {$y + 0.21}]
        via1 $x_bus($bit) $y
        rect metal1 [expr {$x_to - 0.19}] [expr {$y - 0.21}] [expr {$x_switch - 0.28}] [expr {$y + 0.21}]
        via1 $x_to $y
        rect metal1 [expr {$x_switch - 0.23}] [expr {$y + 0.37}] [expr {$x_switch + 0.23}] [expr {$y + 0.6}]
        pin $gate metal1 $x_switch [expr {$y + 0.485}]
    }
}

# draw the buses
foreach bit {0 1 2 3 4} {
    rect metal2 [expr {$x_bus($bit) - 0.2}] [expr {$pitch - 0.21}] [expr {$x_bus($bit) + 0.2}] [expr {64 * $pitch + 0.21}]
}
rect metal2 [expr {$x_dio - 0.2}] [expr {2 * $pitch}] [expr {$x_dio + 0.2}] [expr {60 * $pitch}]
rect metal2 [expr {$x_ea - 0.2}] [expr {2 * $pitch}] [expr {$x_ea + 0.2}] [expr {12 * $pitch}]

# ring the block with a substrate tap on VSS
# The ring keeps 0.7 um of thick-oxide spacing to the devices, because Magic's fill of a
# narrower gap leaves notches beside the dummy rows.
set x1 [expr {$x_ea - 1.5}]
set x2 [expr {$x_vss + 0.58}]
set y1 -2.0
set y2 [expr {$y_top + 2.0}]
foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.58}] $x1 [expr {$y2 - 0.58}] $x2 $y2 \
                        $x1 $y1 [expr {$x1 + 0.58}] $y2 [expr {$x2 - 0.58}] $y1 $x2 $y2] {
    rect mvpsubdiff $a $b $c $d
    rect locali $a $b $c $d
    rect mvpsubdiffcont [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    rect viali [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    rect metal1 $a $b $c $d
}

# tap the substrate between the columns, in local interconnect under the chain joins
# The middle of the row is over 15 um from the ring, which fails the latch-up rule.
set x_tap [expr {$x_right / 2.0}]
rect mvpsubdiff [expr {$x_tap - 0.29}] $y1 [expr {$x_tap + 0.29}] $y2
rect locali [expr {$x_tap - 0.29}] $y1 [expr {$x_tap + 0.29}] $y2
rect mvpsubdiffcont [expr {$x_tap - 0.17}] [expr {$y1 + 0.12}] [expr {$x_tap + 0.17}] [expr {$y2 - 0.12}]

# ports
pin VSS metal1 [expr {$x_vss + 0.29}] [expr {$y_top / 2.0}]
pin EA metal2 $x_ea [expr {6 * $pitch}]
pin DIO metal2 $x_dio [expr {40 * $pitch}]

# check and write
select top cell
drc on
drc check
drc catchup
puts "DRC errors: [drc list count total]"
gds write pr_dac
quit -noprompt
