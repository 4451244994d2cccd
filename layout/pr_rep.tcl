# Pass replica pr_rep

drc off
drc style drc(full)
snap internal
cellname rename (UNNAMED) pr_rep

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# replica, 1.7/0.5, centred on the origin
box -1.065um -1.66um -1.065um -1.66um
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 MR w 1.7 l 0.5 nf 1 botc 0

# tie the body to the source
rect locali -1.065 -0.5 -0.395 0.5

# isolated p-well on a deep n-well, with the kit's n-well ring and tap
box -5um -6.3um 5um 6.3um
sky130::mvdeep_nwell_draw

# contact the tap ring for VIN
rect locali 4.9 -0.3 5.16 0.3
rect mcon 4.945 -0.085 5.115 0.085

# ports
pin VIN metal1 4.885 -0.2 5.175 0.2
pin RD metal1 0.28 -1.005 0.51 0.695
pin VOUT metal1 -0.51 -1.005 -0.28 0.695
pin PG metal1 -0.23 0.855 0.23 1.085

# check and write
select top cell
drc on
drc check
drc catchup
puts "DRC errors: [drc list count total]"
gds write pr_rep
quit -noprompt
