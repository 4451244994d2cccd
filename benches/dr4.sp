PufferRail trim search against a known offset

.include ../spice/pr_reg.spice
.include ../spice/pr_logic.spice
.include supplies.spice
.param vdd=1.8 vaux=3.3 vin_ac=0 vsense=1.2
.param logic_ohms=1 bench_ohms=1e12 mode=0 code4=1 code3=0 code2=0 code1=0 code0=0
.param offset_lsb=0
.param offset={offset_lsb} steps={floor(4 * offset + 0.5)}

* drive the sense input from the bench
* The loop stays open, so the amplifier alone sets where EA meets DIO.
vsense_src VSENSE 0 {vsense}
xdut VIN VAUX 0 VOUT VSENSE REF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ CMP PGOOD pr_reg
iload VOUT 0 1m

* add a known offset through copies of a DAC unit
* Each copy is the narrow 0.42/20 device of a DAC unit and its gate on DIO, so the offset follows the tail
* current as a mismatch does and scales as the DAC does in both modes. A single wide device did
* neither: it read about 15 % larger in trim than in normal mode at slow.
.include dr4_offset.spice

* run the search through the logic, or hold a code from the bench
.include trim_pins.spice

.control
save TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY VIN xdut.fb xdut.xcore.ea xdut.xcore.dio REF
tran 50n 200u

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
set found_code = "$&found"
print found ready_level

* sweep the offset at every code in normal mode
* Results live in variables, because each analysis opens a new plot.
alterparam logic_ohms = 1e12
alterparam bench_ohms = 1
alterparam mode = 0
set code = 0
set best_code = -1
set best_offset = 1
set offset_mid = 1
set offset_found = 1
while $code < 32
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
  dc vsense_src 1.17 1.23 0.0005
  meas dc fb_balance find v(xdut.fb) when v(xdut.xcore.ea)=v(xdut.xcore.dio)
  meas dc ref_level find v(REF) at=1.2
  let offset = fb_balance - ref_level
  let size = abs(offset)
  if size < $best_offset
    set best_offset = "$&size"
    set best_code = $code
  end
  if $code = 16
    set offset_mid = "$&size"
  end
  if $code = $found_code
    set offset_found = "$&size"
  end
  if $code = 0
    set offset_low = "$&offset"
  end
  if $code = 31
    set offset_high = "$&offset"
  end
  let next = c + 1
  set code = "$&next"
end

* report the offsets at mid code and at the code found
let vos_untrimmed_mv = $offset_mid * 1000
let vos_trimmed_mv = $offset_found * 1000
let best_code = $best_code
let code_error_lsb = abs($found_code - $best_code)
let lsb_mv = ($offset_low - $offset_high) / 31 * 1000
print vos_untrimmed_mv vos_trimmed_mv best_code code_error_lsb lsb_mv
.endc
.end
