* TWO-TONE FIGURES
.control
let input = 10e-3
let power = -30
let first = tone(output, window, 2e6)
let second = tone(output, window, 6e6)
let im2 = tone(output, window, 4e6)
let im3 = tone(output, window, 10e6)

let iip2_dbm = power + db((first + second) / 2 / im2)
let iip3_dbm = power + db(second / im3) / 2
let gain_twotone_db = db(first / input)
let idd_twotone_ma = mean(supply) * 1e3
let im2_dbv = db(im2)
let im3_dbv = db(im3)
print iip2_dbm iip3_dbm gain_twotone_db idd_twotone_ma im2_dbv im3_dbv
.endc
