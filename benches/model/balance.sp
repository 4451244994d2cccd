PufferRail amplifier held at balance

.include @HEADER@
@NOMINAL@
.include @NETLIST@
.include @ROOT@/spice/pr_reg.spice
.param step=0

* close a bench loop from EA - DIO to the sense input
* It finds the input that balances the amplifier's two sides, which is its offset
* at the tail current of the load. The divider's current is drawn from VOUT as in the part.
esense VSENSE 0 vol='1.2 + 30 * (v(xdut.xcore.ea) - v(xdut.xcore.dio) - step)'
fdivider VOUT 0 esense 1
.include @ROOT@/benches/model/regulator.spice

.control
foreach load @LOADS@
  alterparam iload = $load
  foreach code @CODES@
    @HOLDCODE@

    * balance, then 50 mV of EA - DIO for the gain
    alterparam step = 0
    reset
    @TEMP@
    op
    let vos = v(xdut.fb) - v(REF)
    let dio = v(xdut.xcore.dio)
    let beta = v(xdut.fb) / v(VSENSE)
    set vos = "$&vos"
    set dio = "$&dio"
    set beta = "$&beta"
    let ref = v(REF)
    set ref = "$&ref"
    let gain = 0
    if @WITHGAIN@
      alterparam step = 0.05
      reset
      @TEMP@
      op
      let moved = $vos - (v(xdut.fb) - v(REF))
      let gain = 0.05 / moved
    end
    echo "balance $load $code $vos $&gain $dio $beta $ref"
  end
end
.endc
.end
