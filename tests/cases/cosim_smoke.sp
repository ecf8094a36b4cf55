Calibration logic cosimulation smoke test

.param vdd=1.2
.include spice/calibration_logic.spice

* Supplies, clock and enable
vsupply vdd 0 {vdd}
vground vss 0 0
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
ven en 0 pulse(0 {vdd} 10u 1n 1n 1 2)

* Compare each code with a fixed null code, as an ideal OTA and comparator would
bcmp_p cmp_p 0 v = {vdd} * ((v(trim_p5)*32 + v(trim_p4)*16 + v(trim_p3)*8 + v(trim_p2)*4
+ + v(trim_p1)*2 + v(trim_p0)) / {vdd} > 44.6)
bcmp_n cmp_n 0 v = {vdd} * ((v(trim_n5)*32 + v(trim_n4)*16 + v(trim_n3)*8 + v(trim_n2)*4
+ + v(trim_n1)*2 + v(trim_n0)) / {vdd} > 19.3)

xlogic clk en cmp_p cmp_n cal rst trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_p5
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5 ready vdd vss calibration_logic

.control
set num_threads=1
save vdd clk en cmp_p cmp_n cal rst ready trim_p0 trim_p1 trim_p2 trim_p3 trim_p4 trim_p5
+ trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 trim_n5
tran 10n 120u 0 50n

* Check the en-low state at time zero
let threshold = v(vdd)[0] / 2
let cal_at_zero = v(cal)[0]
let code_p_at_zero = 0
let code_n_at_zero = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let code_p_at_zero = code_p_at_zero + weight * (v(trim_p$bit)[0] gt threshold)
  let code_n_at_zero = code_n_at_zero + weight * (v(trim_n$bit)[0] gt threshold)
  let weight = weight * 2
end
echo "cal_at_zero = $&cal_at_zero"
echo "code_p_at_zero = $&code_p_at_zero"
echo "code_n_at_zero = $&code_n_at_zero"

* Read the final codes
let last = length(time) - 1
let code_p = 0
let code_n = 0
let weight = 1
foreach bit 0 1 2 3 4 5
  let code_p = code_p + weight * (v(trim_p$bit)[last] gt threshold)
  let code_n = code_n + weight * (v(trim_n$bit)[last] gt threshold)
  let weight = weight * 2
end
echo "code_p = $&code_p"
echo "code_n = $&code_n"

* Time the sequence
meas tran ready_time when v(ready)=threshold rise=1
meas tran cal_low when v(cal)=threshold fall=1
meas tran first_rst when v(rst)=threshold rise=1
let ready_us = ready_time * 1e6
let cal_low_us = cal_low * 1e6
let first_rst_us = first_rst * 1e6
echo "first_rst_us = $&first_rst_us"
echo "cal_low_us = $&cal_low_us"
echo "ready_us = $&ready_us"
.endc

.end
