sample switch tracking a full-scale 2.5 MHz sine, MDAC and comparator paths

* SUPPLY AND INPUT
Vdd vdd 0 {vdd}
Vsrc src 0 SIN(0.55 0.2 2.5meg 0 0 0)
Rsrc src vin 50

* PHASES
* Six tracks whose top plates open at 400, 600, 850, 1050, 1275 and 1475 ns, where
* the sine's slope is +1, -1, +0.71, -0.71, +0.38 and -0.38 of its peak. phia
* leads phi by 2 ns, as phi1a leads phi1 in the clock generator.
Vphi phi 0 PWL(0 0 306n 0 306.2n {vdd} 402n {vdd} 402.2n 0 506n 0 506.2n {vdd} 602n {vdd} 602.2n 0
+ 756n 0 756.2n {vdd} 852n {vdd} 852.2n 0 956n 0 956.2n {vdd} 1052n {vdd} 1052.2n 0
+ 1181n 0 1181.2n {vdd} 1277n {vdd} 1277.2n 0 1381n 0 1381.2n {vdd} 1477n {vdd} 1477.2n 0)
Vphib phib 0 PWL(0 {vdd} 306n {vdd} 306.2n 0 402n 0 402.2n {vdd} 506n {vdd} 506.2n 0 602n 0 602.2n {vdd}
+ 756n {vdd} 756.2n 0 852n 0 852.2n {vdd} 956n {vdd} 956.2n 0 1052n 0 1052.2n {vdd}
+ 1181n {vdd} 1181.2n 0 1277n 0 1277.2n {vdd} 1381n {vdd} 1381.2n 0 1477n 0 1477.2n {vdd})
Vphia phia 0 PWL(0 0 306n 0 306.2n {vdd} 400n {vdd} 400.2n 0 506n 0 506.2n {vdd} 600n {vdd} 600.2n 0
+ 756n 0 756.2n {vdd} 850n {vdd} 850.2n 0 956n 0 956.2n {vdd} 1050n {vdd} 1050.2n 0
+ 1181n 0 1181.2n {vdd} 1275n {vdd} 1275.2n 0 1381n 0 1381.2n {vdd} 1475n {vdd} 1475.2n 0)
Vphiab phiab 0 PWL(0 {vdd} 306n {vdd} 306.2n 0 400n 0 400.2n {vdd} 506n {vdd} 506.2n 0 600n 0 600.2n {vdd}
+ 756n {vdd} 756.2n 0 850n 0 850.2n {vdd} 956n {vdd} 956.2n 0 1050n 0 1050.2n {vdd}
+ 1181n {vdd} 1181.2n 0 1275n 0 1275.2n {vdd} 1381n {vdd} 1381.2n 0 1475n 0 1475.2n {vdd})

* MDAC PATH
* One side of the array as in the stage: the two feedback units share fp, and
* the top plates reach vx through the flip_switch's own top-plate device, with
* the flip-around device off and its output at vcm.
Xsample vin phi phib fp fp b2 b3 b4 b5 b6 b7 gate vdd 0 sample_switch
XC0 top fp cap_cmim w=12.86u l=12.86u m=1
XC1 top fp cap_cmim w=12.86u l=12.86u m=1
XC2 top b2 cap_cmim w=12.86u l=12.86u m=1
XC3 top b3 cap_cmim w=12.86u l=12.86u m=1
XC4 top b4 cap_cmim w=12.86u l=12.86u m=1
XC5 top b5 cap_cmim w=12.86u l=12.86u m=1
XC6 top b6 cap_cmim w=12.86u l=12.86u m=1
XC7 top b7 cap_cmim w=12.86u l=12.86u m=1
Xflip fp out top vx 0 vdd phia phiab vdd 0 flip_switch
Vvx vx 0 0.3
Vout out 0 0.55

* COMPARATOR PATHS
* Each comparator's input network as in its leaf: the input switch on the shared
* gate, its cap_cmim, the top-plate reset to vdd that opens with phi1a, and the
* input device's gate.
.subckt comparator_input vin gate phiab vdd
XMs bottom gate vin 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC top bottom cap_cmim w=11.5u l=11.5u m=1
XMr top phiab vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMi vdd top vdd 0 sg13_lv_nmos w=6u l=0.35u ng=1 m=1
.ends
Xcmp0 vin gate phiab vdd comparator_input
Xcmp1 vin gate phiab vdd comparator_input
Xcmp2 vin gate phiab vdd comparator_input
Xcmp3 vin gate phiab vdd comparator_input
Xcmp4 vin gate phiab vdd comparator_input
Xcmp5 vin gate phiab vdd comparator_input

.option method=gear reltol=1e-4 rshunt=1e10
.control
set num_threads=1
save v(src) v(vin) v(fp) v(top) v(xcmp0.bottom) v(xcmp0.top) v(gate) v(vdd) i(vdd)
tran 0.1n 1500n

define window(x, t1, t2) mean(x * (time ge t1) * (time le t2)) / mean((time ge t1) * (time le t2))

* SAMPLING SKEW
* Each path's sample is its bottom plate less the rise of its top plate above
* its reset level, read just before the top plates open. Their difference over
* the input slope is the skew, positive when the MDAC path lags.
let sampled_mdac = v(fp) - v(top) + 0.3
let sampled_cmp = v(xcmp0.bottom) - v(xcmp0.top) + v(vdd)
let skew = 0
foreach instant 400n 600n 850n 1050n 1275n 1475n
  let slope = (window(v(src), $instant + 0.9n, $instant + 1.1n) - window(v(src), $instant - 1.1n, $instant - 0.9n)) / 2n
  let difference = window(sampled_cmp - sampled_mdac, $instant - 0.3n, $instant - 0.1n)
  let here = difference / slope / 1n
  echo "top plates open at $instant: slope $&slope V/s, skew $&here ns"
  if abs(here) > abs(skew)
    let skew = here
  end
end
let skew_magnitude = abs(skew)
echo "sampling_skew_ns = $&skew_magnitude"
* The same with its sign: the comparator path's sampling instant less the MDAC
* path's, negative when the comparator's input lags more and so samples earlier.
echo "comparator_instant_ns = $&skew"

* TRACKING ERROR
let worst = 0
let worstcmp = 0
foreach instant 330n 360n 390n 530n 560n 590n
  let error = window(v(fp) - v(vin), $instant - 0.1n, $instant + 0.1n) * 1000
  let errorcmp = window(v(xcmp0.bottom) - v(vin), $instant - 0.1n, $instant + 0.1n) * 1000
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
let intrack = (time ge 310n) * (time le 401n) + (time ge 510n) * (time le 601n)
let vgs = (v(gate) - v(vin)) * intrack + 10 * (1 - intrack)
let vgsmin = vecmin(vgs)
let gatemax = vecmax(v(gate))
echo "gate_vgs_min_v = $&vgsmin"
echo "gate_max_v = $&gatemax"

* SUPPLY CURRENT OVER ONE CYCLE
let idd = -window(i(vdd), 406n, 606n) / 1u
echo "idd_ua = $&idd"
.endc
.end
