PufferRail amplifier in trim mode

.include @HEADER@
@NOMINAL@
.include @NETLIST@
.include @ROOT@/spice/pr_reg.spice

* drive the sense input as in the search
vsense_src VSENSE 0 1.2
.include @ROOT@/benches/model/regulator.spice

* hold trim mode, with equalising off and the clock low
* The latch stays in reset, so EA - DIO is the amplifier's own answer at each code.
.param mode=1

.control
alterparam iload = 0
foreach code @CODES@
  @HOLDCODE@
  reset
  @TEMP@
  op
  let split = v(xdut.xcore.ea) - v(xdut.xcore.dio)
  echo "trim $code $&split"
end
.endc
.end
