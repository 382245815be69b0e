sample switch tracking a full-scale 2.5 MHz sine

* SUPPLY, CLOCK AND INPUT
Vdd vdd 0 {vdd}
Vphi phi 0 PULSE(0 {vdd} 2n 0.2n 0.2n 95.8n 200n)
Vphib phib 0 PULSE({vdd} 0 2n 0.2n 0.2n 95.8n 200n)
Vsrc src 0 SIN(0.55 0.2 2.5meg 0 0 0)
Rsrc src vin 50

* SWITCH AND LOADS
Xsample vin phi phib b0 b1 b2 b3 b4 b5 b6 b7 gate vdd 0 sample_switch
Vvx vx 0 0.3
XC0 b0 vx cap_cmim w=12.9u l=12.9u m=1
XC1 b1 vx cap_cmim w=12.9u l=12.9u m=1
XC2 b2 vx cap_cmim w=12.9u l=12.9u m=1
XC3 b3 vx cap_cmim w=12.9u l=12.9u m=1
XC4 b4 vx cap_cmim w=12.9u l=12.9u m=1
XC5 b5 vx cap_cmim w=12.9u l=12.9u m=1
XC6 b6 vx cap_cmim w=12.9u l=12.9u m=1
XC7 b7 vx cap_cmim w=12.9u l=12.9u m=1

* Comparator input switches on the same gate, each into about 60 fF of input capacitor.
XMcmp0 c0 gate vin 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMcmp1 c1 gate vin 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMcmp2 c2 gate vin 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMcmp3 c3 gate vin 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMcmp4 c4 gate vin 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMcmp5 c5 gate vin 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Cc0 c0 0 60f
Cc1 c1 0 60f
Cc2 c2 0 60f
Cc3 c3 0 60f
Cc4 c4 0 60f
Cc5 c5 0 60f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vin) v(b0) v(c0) v(gate) i(vdd)
tran 0.1n 600n

define window(x, t1, t2) mean(x * (time ge t1) * (time le t2)) / mean((time ge t1) * (time le t2))

* TRACKING ERROR
let worst = 0
let worstcmp = 0
foreach instant 220n 240n 260n 280n 295n 420n 440n 460n 480n 495n
  let error = window(v(b0) - v(vin), $instant - 0.1n, $instant + 0.1n) * 1000
  let errorcmp = window(v(c0) - v(vin), $instant - 0.1n, $instant + 0.1n) * 1000
  if abs(error) > abs(worst)
    let worst = error
  end
  if abs(errorcmp) > abs(worstcmp)
    let worstcmp = errorcmp
  end
end
echo "track_error_mv = $&worst"
echo "track_error_cmp_mv = $&worstcmp"

* GATE MARGIN
let intrack = (time ge 210n) * (time le 297n) + (time ge 410n) * (time le 497n)
let vgs = (v(gate) - v(vin)) * intrack + 10 * (1 - intrack)
let vgsmin = vecmin(vgs)
let gatemax = vecmax(v(gate))
echo "gate_vgs_min_v = $&vgsmin"
echo "gate_max_v = $&gatemax"

* SUPPLY CURRENT OVER ONE CYCLE
let idd = -window(i(vdd), 200n, 400n) / 1u
echo "idd_ua = $&idd"
.endc
.end
