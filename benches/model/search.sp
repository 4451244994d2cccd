PufferRail trim search and held codes

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/pr_reg.spice
.include @LOGIC@
.include @ROOT@/benches/supplies.spice
.param vin_ac=0 vsense=1.2
.param logic_ohms=1 bench_ohms=1e12 mode=0 code4=1 code3=0 code2=0 code1=0 code0=0
.param open_ohms=1 closed_ohms=1e12 iload=1m

* drive the sense input from the bench during the search, then from VOUT
vsense_src vsense_bench 0 {vsense}
rsense_open vsense_bench VSENSE {open_ohms}
rsense_closed VOUT VSENSE {closed_ohms}
xdut VIN VAUX 0 VOUT VSENSE REF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ CMP PGOOD pr_reg
iload VOUT 0 {iload}

* run the search through the logic, or hold a code from the bench
.include @ROOT@/benches/trim_pins.spice

.control
save TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY VIN
* READY rises 135 us after EN at every corner, at 165 us, so the run ends 15 us after it.
tran 50n 180u

* read the code that the search left
let last = length(READY) - 1
let vin_level = v(VIN)
let half = 0.5 * vin_level[last]
let found = 0
let weight = 16
foreach bit TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
  let level = v($bit)
  if level[last] > half
    let found = found + weight
  end
  let weight = weight / 2
end
let ready_level = READY[last] / vin_level[last]
set found = "$&found"
echo "search $found $&ready_level"

* hold each code from the bench with the loop closed
* The transient keeps the default tolerance. Each held point is solved tightly after its reset,
* as in benches/model/regulator.spice, because reset restores the deck's own options.
alterparam logic_ohms = 1e12
alterparam bench_ohms = 1
alterparam open_ohms = 1e12
alterparam closed_ohms = 1
foreach load @LOADS@
  alterparam iload = $load
  foreach code @CODES@ $found
    @HOLDCODE@
    reset
    option reltol=1e-6 vntol=1e-9 itl1=5000
    op
    let vout_v = v(VOUT)
    echo "closed $load $code $&vout_v"
  end
end

* run the code found at the other end of the temperature range, where the bench asks for it
if @CROSSED@
  foreach load @LOADS@
    alterparam iload = $load
    reset
    option reltol=1e-6 vntol=1e-9 itl1=5000
    option temp = @OTHER@
    op
    let vout_v = v(VOUT)
    echo "crossed $load $found $&vout_v"
  end
end
.endc
.end
