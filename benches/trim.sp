PufferRail offset trim

.include ../spice/pr_reg.spice
.include ../spice/pr_logic.spice
.include supplies.spice
.param vdd=1.8 vaux=3.3 vin_ac=0 vsense=1.2
.param logic_ohms=1 bench_ohms=1e12 mode=0 code4=1 code3=0 code2=0 code1=0 code0=0

* drive the sense input from the bench
* The loop stays open, so the amplifier alone sets where EA meets DIO.
vsense_src VSENSE 0 {vsense}
xdut VIN VAUX 0 VOUT VSENSE REF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIM_MODE EQ CMP PGOOD pr_reg
iload VOUT 0 1m

* run the search through the logic, or hold a code from the bench
.include trim_pins.spice

.control
save TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY VIN xdut.fb xdut.xcore.ea xdut.xcore.dio REF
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
set found_code = "$&found"
print found ready_level

* sweep the offset in normal mode at codes 0, 16 and 31, then in a window round the code found
* Results live in variables, because each analysis opens a new plot. The window starts two codes
* either side of the code found and widens by two codes towards its edge while the best code so far
* sits on that edge, so it ends with the best code inside it, the one that a sweep of all 32 codes
* finds while |offset| has a single minimum over code. Codes 0, 16 and 31 count in the best code,
* so one of them that beats the window draws the window out to it.
alterparam logic_ohms = 1e12
alterparam bench_ohms = 1
alterparam mode = 0
set best_code = -1
set best_offset = 1
set offset_mid = 1
set offset_found = 1
let lo = found - 2
if lo < 0
  let lo = 0
end
let hi = found + 2
if hi > 31
  let hi = 31
end
set lo = "$&lo"
set hi = "$&hi"
set stop = "$&hi"
set stage = 0
set code = 0
set swept = 0
while $code >= 0
  let c = $code
  let again = ($stage gt 2) and (c eq 0 or c eq 16 or c eq 31)
  if again < 0.5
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
    dc vsense_src 1.15 1.25 0.0002
    meas dc fb_balance find v(xdut.fb) when v(xdut.xcore.ea)=v(xdut.xcore.dio)
    meas dc ref_level find v(REF) at=1.2
    let offset = fb_balance - ref_level
    let size = abs(offset)
    * a tie goes to the lower code, as in a sweep upwards from code 0
    if (size < $best_offset) or ((size eq $best_offset) and (c < $best_code))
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
    let swept = $swept + 1
    set swept = "$&swept"
  end

  * choose the next code: 16, 31, then the window, widened while the best code is on its edge
  let next = c + 1
  if $stage < 2
    let next = 16
    if $stage = 1
      let next = 31
    end
  end
  if $stage = 2
    let next = $lo
  end
  if $stage > 2
    if next > $stop
      let next = -1
      if ($best_code <= $lo) and ($lo > 0)
        let stop = $lo - 1
        let lo = $lo - 2
        if lo < 0
          let lo = 0
        end
        let next = lo
        set lo = "$&lo"
        set stop = "$&stop"
      else
        if ($best_code >= $hi) and ($hi < 31)
          let next = $hi + 1
          let hi = $hi + 2
          if hi > 31
            let hi = 31
          end
          set hi = "$&hi"
          set stop = "$&hi"
        end
      end
    end
  end
  let stage = $stage + 1
  set stage = "$&stage"
  set code = "$&next"
end
echo "swept $swept codes, window $lo to $hi"

* report the offsets at mid code and at the code found
let vos_untrimmed_mv = $offset_mid * 1000
let vos_trimmed_mv = $offset_found * 1000
let best_code = $best_code
let code_error_lsb = abs($found_code - $best_code)
let lsb_mv = ($offset_low - $offset_high) / 31 * 1000
print vos_untrimmed_mv vos_trimmed_mv best_code code_error_lsb lsb_mv
.endc
.end
