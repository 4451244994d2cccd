PufferRail local bias loop

.include ../spice/pr_reg.spice
.include supplies.spice
.include controls.spice
.param vdd=1.8 vaux=3.3 vin_ac=0 iload=10m hold=1

* wire pr_reg with the replica gate on its own node
* The source between PG and the replica gate breaks the loop through the replica, the mirror
* and the buffer pull-up.
xctl VIN VAUX 0 CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ PGOOD VBP TM TMB EQA CLKA
+ T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 GOODB pr_ctl
xcore VIN VAUX 0 VOUT REF FB VBP TM TMB EQA CLKA
+ T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 PGC PGR CMP pr_core
xpass VIN PG VOUT pr_pass
xdiv  VOUT FB 0 pr_div
xdis  VOUT GOODB 0 pr_discharge
rbus  PGC PG 20
cbusc PGC 0 0.5p
cbusp PG  0 0.5p
cwire_fb FB 0 50f
vbreak PGR PG dc 0 ac 1
iload VOUT 0 {iload}

* hold EA for the small signal
* This opens the main loop at the amplifier output, so that only the path through the buffer
* pull-up returns to PG. With hold near zero the tail share and the main loop act as well.
chold xcore.ea 0 {hold}

.nodeset v(PG)=1.8 v(VOUT)=1.2 v(FB)=0.6

.control
* sweep the load and keep the largest gain, first with EA held, then with everything in place
foreach held 1 1e-18
  alterparam hold = $held
  set worst = 0
  foreach load 0 30u 100u 300u 1m 2m 3m 4m 5m 7m 10m 20m 30m 50m
    alterparam iload = $load
    reset
    ac dec 20 1k 1g
    let local_gain = mag(v(PG) / v(PGR))
    let peak = vecmax(local_gain)
    if peak > $worst
      set worst = "$&peak"
    end
  end
  if $held = 1
    set local_worst = $worst
  else
    set return_worst = $worst
  end
end
let loop_gain_max_db = db($local_worst)
let return_ratio_max_db = db($return_worst)
print loop_gain_max_db return_ratio_max_db
.endc
.end
