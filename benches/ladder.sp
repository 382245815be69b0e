ladder: tap levels, reference current, tap noise

Vrp vrp 0 dc 0.75 ac 1
Rrp vrp vrefp 10
Vrm vrm 0 0.35
Rrm vrm vrefm 10
Xladder vrefp vrefm t3 t5 t7 t9 t11 t13 0 ladder

.control
set num_threads=1

* LEVELS
op
let current = -i(Vrp)/1u
echo "current_ua = $&current"
compose ideal values 0.425 0.475 0.525 0.575 0.625 0.675
let level = vector(6)
let level[0] = v(t3)
let level[1] = v(t5)
let level[2] = v(t7)
let level[3] = v(t9)
let level[4] = v(t11)
let level[5] = v(t13)
let error = (level - ideal)/1m
let worst = vecmax(abs(error))
echo "tap_error_mv = $&worst"
let spread = (v(t13) - v(t3) - 0.25)/1m
echo "outer_pair_error_mv = $&spread"

* NOISE
* Integrated noise on a middle tap, to show that the rppd units make thermal noise.
noise v(t9) Vrp dec 20 1 10g
setplot noise2
let tap_noise = onoise_total/1u
echo "tap_noise_uv = $&tap_noise"
.endc
.end
