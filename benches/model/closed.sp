PufferRail regulator in its loop

.include @HEADER@
@NOMINAL@
.include @NETLIST@
.include @ROOT@/spice/pr_reg.spice

* close the loop at the sense input
rsense VOUT VSENSE 1m
.include @ROOT@/benches/model/regulator.spice

.control
foreach load @LOADS@
  alterparam iload = $load
  foreach code @CODES@
    let c = $code
    let b4 = floor(c / 16)
    let b3 = floor(c / 8) - 2 * floor(c / 16)
    let b2 = floor(c / 4) - 2 * floor(c / 8)
    let b1 = floor(c / 2) - 2 * floor(c / 4)
    let b0 = c - 2 * floor(c / 2)
    alterparam code4 = $&b4
    alterparam code3 = $&b3
    alterparam code2 = $&b2
    alterparam code1 = $&b1
    alterparam code0 = $&b0
    reset
    @TEMP@
    op
    let vout_v = v(VOUT)
    let ea = v(xdut.xcore.ea)
    let error = v(xdut.fb) - v(REF)
    echo "closed $load $code $&vout_v $&ea $&error"
  end
end
.endc
.end
