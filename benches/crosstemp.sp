PufferRail trim at one temperature, run at the other

.include ../spice/pr_reg.spice
.include ../spice/pr_logic.spice
.include supplies.spice
.param vdd=1.8 vaux=3.3 vin_ac=0 vsense=1.2
.param logic_ohms=1 bench_ohms=1e12 mode=0 code4=1 code3=0 code2=0 code1=0 code0=0
.param open_ohms=1 closed_ohms=1e12 iload=1m run_temp=27

* drive the sense input from the bench during the search, then from VOUT
* The loop is open in the search, so the amplifier alone sets where EA meets DIO.
vsense_src vsense_bench 0 {vsense}
rsense_open vsense_bench VSENSE {open_ohms}
rsense_closed VOUT VSENSE {closed_ohms}
xdut VIN VAUX 0 VOUT VSENSE REF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ CMP PGOOD pr_reg
iload VOUT 0 {iload}

* report the simulated temperature as a voltage
btemp temperature 0 v=temper

* run the search through the logic, or hold a code from the bench
.include trim_pins.spice

* solve with KLU
* It takes about two thirds of the time of the default sparse solver on this netlist.
.option klu

* let Newton run longer before gmin stepping
* With the default 100 iterations the operating point of some fast samples at -40 C and 50 mA fell
* through gmin and source stepping to a transient op that failed.
.option itl1=1000

.control
save TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY VIN VOUT temperature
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
set found_code = "$&found"
print found

* hold that code from the bench and close the loop
let b4 = floor(found / 16)
let b3 = floor(found / 8) - 2 * floor(found / 16)
let b2 = floor(found / 4) - 2 * floor(found / 8)
let b1 = floor(found / 2) - 2 * floor(found / 4)
let b0 = found - 2 * floor(found / 2)
alterparam code4 = $&b4
alterparam code3 = $&b3
alterparam code2 = $&b2
alterparam code1 = $&b1
alterparam code0 = $&b0
alterparam logic_ohms = 1e12
alterparam bench_ohms = 1
alterparam mode = 0
alterparam open_ohms = 1e12
alterparam closed_ohms = 1

* move to the other end of the temperature range
* A part trimmed cold runs hot and the reverse, and typical runs hot.
let trim_temp = temperature[last]
let run_temp = 125
if trim_temp > 100
  let run_temp = -40
end
set run_temp = "$&run_temp"
print trim_temp run_temp

* run the loads with the code held
set error_max = 0
foreach load 0 1m 10m 25m 50m
  alterparam iload = $load

  * set the temperature after each reset, which restores the corner's own
  reset
  option temp = $run_temp
  op
  let vout_v = v(VOUT)
  let temp_now = v(temperature)
  let error = abs(vout_v - 1.2) / 1.2 * 100
  echo "load $load A"
  print vout_v temp_now
  if error > $error_max
    set error_max = "$&error"
  end
end
let crosstemp_err_pct = $error_max
print crosstemp_err_pct
.endc
.end
