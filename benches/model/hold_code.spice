* hold code $code on the trim pins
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
