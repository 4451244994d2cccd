PufferRail amplifier headroom and pass gate capacitance

.include ../spice/pr_reg.spice
.include supplies.spice
.include controls.spice
.param vdd=1.8 vaux=3.3 vin_ac=0 iload=0

xdut VIN VAUX 0 VOUT VOUT REF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ CMP PGOOD pr_reg
iload VOUT 0 {iload}

* inject a test current into the pass gate for its capacitance
iprobe 0 xdut.pg dc 0 ac 1

.nodeset v(xdut.pg)=1.8 v(VOUT)=1.2 v(xdut.fb)=0.6

.control
set margin_min = 10
set gain_min = 1000

* check the FB-side input device and the amplifier at three loads
* BSIM4 reports vds and vdsat of a PMOS as magnitudes.
foreach load 0 10m 50m
  alterparam iload = $load
  reset
  op
  let vsd = @m.xdut.xcore.xea.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vds]
  let vsd_sat = @m.xdut.xcore.xea.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
  let margin = vsd - vsd_sat
  let gain = @m.xdut.xcore.xea.xmp2.msky130_fd_pr__pfet_g5v0d10v5[gm] / (@m.xdut.xcore.xea.xmp2.msky130_fd_pr__pfet_g5v0d10v5[gds] + @m.xdut.xcore.xea.xmn2.msky130_fd_pr__nfet_g5v0d10v5[gds])
  let ea = v(xdut.xcore.ea)
  let tail = v(xdut.xcore.tail)
  let pg = v(xdut.pg)
  let vout = v(VOUT)
  echo "load $load A"
  print ea tail pg vout vsd vsd_sat margin
  let gain_db = db(gain)
  print gain_db
  if margin < $margin_min
    set margin_min = "$&margin"
  end
  if gain_db < $gain_min
    set gain_min = "$&gain_db"
  end

  * read the pass array's gate capacitances at this load
  let cgg_pf = @m.xdut.xpass.xmn.msky130_fd_pr__nfet_g5v0d10v5[cgg] * 1e12
  let cgs_pf = -@m.xdut.xpass.xmn.msky130_fd_pr__nfet_g5v0d10v5[cgs] * 1e12
  let cgd_pf = -@m.xdut.xpass.xmn.msky130_fd_pr__nfet_g5v0d10v5[cgd] * 1e12
  print cgg_pf cgs_pf cgd_pf

  * take the whole gate node's capacitance from its admittance at 100 MHz
  ac lin 1 100meg 100meg
  let cpg_pf = imag(1 / v(xdut.pg)) / (2 * pi * 100e6) * 1e12
  print cpg_pf
end

let vsd_margin_min_v = $margin_min
let amp_gain_min_db = $gain_min
print vsd_margin_min_v amp_gain_min_db
.endc
.end
