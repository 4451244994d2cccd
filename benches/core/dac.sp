PufferRail trim DAC step error

.param vdd=1.8 vaux=3.3 itail=4u code4=0 code3=0 code2=0 code1=0 code0=0

* supply the trim tail's share to DIO
* Half of the trim-mode tail reaches the diode side when the inputs are equal.
vaux_src VAUX 0 {vaux}
idio VAUX DIO {itail / 2}

* load DIO with a copy of the amplifier's load diode
xload DIO DIO 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=60 L=10 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 nrd=0.0048 nrs=0.0048 sa=0 sb=0 sd=0

* hold EA at the DIO level, as the equalized amplifier does
* The sense sources split the DAC's current into its EA and DIO sides.
eea EA_HOLD 0 DIO 0 1
vea_sense EA_HOLD EA 0
vdio_sense DIO DIO_DAC 0

* drive the code at VAUX levels through the level shifters' output resistance
vt4 t4_src 0 {code4 * vaux}
vt3 t3_src 0 {code3 * vaux}
vt2 t2_src 0 {code2 * vaux}
vt1 t1_src 0 {code1 * vaux}
vt0 t0_src 0 {code0 * vaux}
vb4 b4_src 0 {(1 - code4) * vaux}
vb3 b3_src 0 {(1 - code3) * vaux}
vb2 b2_src 0 {(1 - code2) * vaux}
vb1 b1_src 0 {(1 - code1) * vaux}
vb0 b0_src 0 {(1 - code0) * vaux}
rt4 t4_src T4 10k
rt3 t3_src T3 10k
rt2 t2_src T2 10k
rt1 t1_src T1 10k
rt0 t0_src T0 10k
rb4 b4_src TB4 10k
rb3 b3_src TB3 10k
rb2 b2_src TB2 10k
rb1 b1_src TB1 10k
rb0 b0_src TB0 10k

xdac 0 EA DIO_DAC T4 T3 T2 T1 T0 TB4 TB3 TB2 TB1 TB0 pr_dac

.control
save DIO vea_sense#branch vdio_sense#branch

* step every code in one run
* Vectors made before the first analysis sit in the constant plot, so they outlive each op.
let code = 0
let difference = vector(32)
let dio_level = vector(32)
while code < 32
  let b4 = floor(code / 16)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b0 = code - 2 * floor(code / 2)
  alterparam code4 = $&b4
  alterparam code3 = $&b3
  alterparam code2 = $&b2
  alterparam code1 = $&b1
  alterparam code0 = $&b0
  reset
  op
  let difference[code] = i(vea_sense) - i(vdio_sense)
  let dio_level[code] = v(DIO)
  let code = code + 1
end

* find the largest step error against the mean step
let step_mean = (difference[31] - difference[0]) / 31
let dnl_max = 0
let worst_code = 0
let index = 0
while index < 31
  let error = abs((difference[index + 1] - difference[index]) / step_mean - 1)
  if error > dnl_max
    let dnl_max = error
    let worst_code = index
  end
  let index = index + 1
end

* report the figures
* worst_code is the lower code of the worst step.
let dnl_max_lsb = dnl_max
let step_na = step_mean * 1e9
let zero_na = difference[16] * 1e9
let dio_v = dio_level[16]
print dnl_max_lsb worst_code step_na zero_na dio_v
.endc
.end
