* Regulator with its trim pins held from the bench

.include ../supplies.spice
.param vin_ac=0 iload=10m
.param code4=1 code3=0 code2=0 code1=0 code0=0 mode=0

xdut VIN VAUX 0 VOUT VSENSE REF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ CMP PGOOD pr_reg
iload VOUT 0 {iload}

* hold the code and the mode, with a stopped clock
vcode4 TRIM4 0 {code4*vdd}
vcode3 TRIM3 0 {code3*vdd}
vcode2 TRIM2 0 {code2*vdd}
vcode1 TRIM1 0 {code1*vdd}
vcode0 TRIM0 0 {code0*vdd}
vmode  TRIM_MODE 0 {mode*vdd}
veq    EQ 0 0
vclk   CLK 0 0
ccmp   CMP 0 5f

.nodeset v(VOUT)=1.2 v(xdut.fb)=0.6

* solve each held-code point tightly
* At the default tolerance Newton can stop up to a millivolt short of the point, and with 100
* iterations some points fall through gmin stepping to a transient op, which the model refuses.
.option reltol=1e-6 vntol=1e-9 itl1=5000
