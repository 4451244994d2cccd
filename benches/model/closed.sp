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
    @HOLDCODE@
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
