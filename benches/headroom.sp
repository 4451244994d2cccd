PufferRail amplifier headroom and pass gate capacitance

.include ../spice/pr_reg.spice
.include supplies.spice
.include controls.spice
.param vdd=1.8 vaux=3.3 vin_ac=0 iload=0 vsense=0.6

* open the loop at the divider top
* The bench sets VSENSE, so the amplifier's ceiling can be reached by moving it alone.
vsense_src VSENSE 0 {2*vsense}
xdut VIN VAUX 0 VOUT VSENSE REF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ CMP PGOOD pr_reg
iload VOUT 0 {iload}

* load VOUT as the divider does, since the divider now hangs on the bench source
rdivider VOUT 0 120k

* inject a test current into the pass gate for its capacitance
iprobe 0 xdut.pg dc 0 ac 1

.nodeset v(xdut.pg)=1.8 v(VOUT)=1.2 v(xdut.fb)=0.6

* solve with KLU
* It takes about two thirds of the time of the default sparse solver on this netlist.
.option klu

* go straight to gmin stepping for every operating point
* Newton from the device defaults fails on this open loop at every trial and every sweep point,
* so the direct attempt only costs iterations. The points found are the same.
.option noopiter

.control
set margin_min = 10
set gain_min = 1000

* check the amplifier's headroom at three loads
* Devices inside the drawn core are renumbered, so every figure comes from nets.
foreach load 0 10m 50m
  alterparam iload = $load

  * find the sense level that the closed loop would hold
  * VOUT falls as VSENSE rises, so the crossing of VOUT and VSENSE is bisected.
  * Each operating point opens a new plot, so the bounds are kept as variables. The trials set the
  * source itself, so that no reset is needed between them.
  reset
  set low = 1.1
  set high = 1.3
  repeat 22
    let mid = ($low + $high) / 2
    alter vsense_src dc = $&mid
    op
    set low_before = "$low"
    set high_before = "$high"
    if v(VOUT) > $&mid
      set low = "$&mid"
    else
      set high = "$&mid"
    end

    * stop once a trial leaves both bounds as they were
    * The bounds are kept to six digits, so from then on every trial repeats the same operating
    * point and the same decision, and the level found is the one that all 22 trials give.
    if ($low eq $low_before) and ($high eq $high_before)
      break
    end
  end
  let vs0 = ($low + $high) / 2
  set vs0 = "$&vs0"
  let half = vs0 / 2
  alterparam vsense = $&half
  reset
  op
  let ea = v(xdut.xcore.ea)
  let tail = v(xdut.xcore.tail)
  let pg = v(xdut.pg)
  let vout = v(VOUT)
  let vsd = tail - ea
  set vsd_op = "$&vsd"
  echo "load $load A"
  print ea tail pg vout vsd

  * read the pass array's gate capacitances at this load
  * The array stays schematic, so its own operating point may be read.
  let cgg_pf = @m.xdut.xpass.xmn.msky130_fd_pr__nfet_g5v0d10v5[cgg] * 1e12
  let cgs_pf = -@m.xdut.xpass.xmn.msky130_fd_pr__nfet_g5v0d10v5[cgs] * 1e12
  let cgd_pf = -@m.xdut.xpass.xmn.msky130_fd_pr__nfet_g5v0d10v5[cgd] * 1e12
  print cgg_pf cgs_pf cgd_pf

  * take the whole gate node's capacitance from its admittance at 100 MHz
  ac lin 1 100meg 100meg
  let cpg_pf = imag(1 / v(xdut.pg)) / (2 * pi * 100e6) * 1e12
  print cpg_pf

  * sweep the sense level down so that EA climbs to the amplifier's ceiling
  * The gain from FB to EA is taken from small DC steps. The FB-side device leaves saturation
  * where that gain has halved, and the EA level there sets its least VSD.
  let start = $vs0 - 0.02
  set start = "$&start"
  dc vsense_src $start $vs0 100u
  let fb_step = v(xdut.fb)
  let ea_step = v(xdut.xcore.ea)
  let gain_step = -deriv(ea_step) / deriv(fb_step)
  let points = length(gain_step)
  let gain_op = gain_step[points - 2]
  let vsd_sat = 0
  let index = points - 2
  while index > 1
    if gain_step[index] < gain_op / 2
      let share = (gain_op / 2 - gain_step[index]) / (gain_step[index + 1] - gain_step[index])
      let tail_step = v(xdut.xcore.tail)
      let vsd_low = tail_step[index] - ea_step[index]
      let vsd_high = tail_step[index + 1] - ea_step[index + 1]
      let vsd_sat = vsd_low + share * (vsd_high - vsd_low)
      break
    end
    let index = index - 1
  end
  if vsd_sat = 0
    echo "error: the amplifier's gain did not halve within the sweep"
    quit 1
  end
  let margin = $vsd_op - vsd_sat
  let gain_db = db(gain_op)
  print vsd_sat margin gain_db
  if margin < $margin_min
    set margin_min = "$&margin"
  end
  if gain_db < $gain_min
    set gain_min = "$&gain_db"
  end
end

let vsd_margin_min_v = $margin_min
let amp_gain_min_db = $gain_min
print vsd_margin_min_v amp_gain_min_db
.endc
.end
