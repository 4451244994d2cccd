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
  let split = v(xdut.xcore.ea) - v(xdut.xcore.dio)
  echo "trim $code $&split"
end
.endc
.end
