cap_array feedback-to-total capacitance ratio from the top-plate currents

* SUMMING NODES HELD
vtopp topp 0 0
vtopn topn 0 0
vvss vss 0 0

* BOTTOM-PLATE DRIVES
vfbp fbp 0 dc 0 ac 0
vdacp dacp 0 dc 0 ac 0
vfbn fbn 0 dc 0 ac 0
vdacn dacn 0 dc 0 ac 0

* DEVICE UNDER TEST
xcaps topp topn fbp fbp dacp dacp dacp dacp dacp dacp fbn fbn dacn dacn dacn dacn dacn dacn vss cap_array

.control
set num_threads=1

* P SIDE
alter vfbp acmag = 1
ac lin 1 1meg 1meg
alter vdacp acmag = 1
ac lin 1 1meg 1meg
alter vfbp acmag = 0
alter vdacp acmag = 0

* N SIDE
alter vfbn acmag = 1
ac lin 1 1meg 1meg
alter vdacn acmag = 1
ac lin 1 1meg 1meg

* WORSE SIDE
let ratio_p = mag(ac1.vtopp#branch) / mag(ac2.vtopp#branch)
let ratio_n = mag(ac3.vtopn#branch) / mag(ac4.vtopn#branch)
let error_p = 100 * abs(ratio_p / 0.25 - 1)
let error_n = 100 * abs(ratio_n / 0.25 - 1)
let ratio_error_pct = (error_p + error_n + abs(error_p - error_n)) / 2
let total_pf = (mag(ac2.vtopp#branch) + mag(ac4.vtopn#branch)) / (4 * pi * 1e6) * 1e12
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "total_pf = $&total_pf"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
