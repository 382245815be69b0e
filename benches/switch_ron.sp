switch on-resistance at 0.30, 0.35, 0.55 and 0.75 V

* SUPPLY AND PHASES
Vdd vdd 0 {vdd}
Von on 0 PWL(0 0 2n 0 2.2n {vdd})
Voff off 0 PWL(0 {vdd} 2n {vdd} 2.2n 0)

* LEVELS
* Every switch carries 10 mV between its two terminals; the drive side follows the level steps.
Vlev lev 0 PWL(0 0.30 50n 0.30 51n 0.35 100n 0.35 101n 0.55 150n 0.55 151n 0.75 200n 0.75)
Blevd levd 0 V=v(lev)+0.01

* SAMPLE SWITCH
Xsample lev on off b0 b1 b2 b3 b4 b5 b6 b7 gate vdd 0 sample_switch
Vab0 levd b0 0
Vab1 levd b1 0
Vab2 levd b2 0
Vab3 levd b3 0
Vab4 levd b4 0
Vab5 levd b5 0
Vab6 levd b6 0
Vab7 levd b7 0

* Six comparator input switches of one side sit on the bootstrapped gate.
XMcmp0 cmp0 gate lev 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMcmp1 levd gate lev 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMcmp2 levd gate lev 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMcmp3 levd gate lev 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMcmp4 levd gate lev 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMcmp5 levd gate lev 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Vacmp levd cmp0 0

* FLIP SWITCH
Xflip fcap lev top lev on off on off vdd 0 flip_switch
Vaflip levd fcap 0
Vatop levd top 0

* DAC SWITCH
Xdacp platep lev lev on off on off vdd 0 dac_switch
Xdacm platem lev lev off on on off vdd 0 dac_switch
Varefp levd platep 0
Varefm levd platem 0

* q and qb both high must leave both reference switches open.
Xdacboth plateboth lev lev on on on off vdd 0 dac_switch
Vaboth levd plateboth 0

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vab0) i(vab1) i(vab2) i(vab3) i(vab4) i(vab5) i(vab6) i(vab7) i(vacmp) i(vaflip) i(vatop) i(varefp) i(varefm) i(vaboth) v(gate) v(lev)
tran 0.1n 200n
define window(x, t1, t2) mean(x * (time ge t1) * (time le t2)) / mean((time ge t1) * (time le t2))

* ON-RESISTANCE
let tsample = 0
let tflip = 0
foreach level 030 035 055 075
  if $level = 030
    let tend = 49n
  end
  if $level = 035
    let tend = 99n
  end
  if $level = 055
    let tend = 149n
  end
  if $level = 075
    let tend = 199n
  end
  let tstart = tend - 4n
  if $level <> 030
    foreach k 0 1 2 3 4 5 6 7
      let current = window(i(vab{$k}), tstart, tend)
      let ron = 0.01 / current / 1000
      echo "ron_b{$k}_{$level}_kohm = $&ron"
      let tau = ron * 1000 * 255f / 1n
      if tau > tsample
        let tsample = tau
      end
    end
    let current = window(i(vacmp), tstart, tend)
    let ron = 0.01 / current / 1000
    echo "ron_cmp_{$level}_kohm = $&ron"
    let current = window(i(vaflip), tstart, tend)
    let ron = 0.01 / current / 1000
    echo "ron_flip_{$level}_kohm = $&ron"
    let tau = ron * 1000 * 500f / 1n
    if tau > tflip
      let tflip = tau
    end
  end
  if $level = 030
    let current = window(i(vatop), tstart, tend)
    let ron = 0.01 / current / 1000
    echo "ron_top_030_kohm = $&ron"
    let tau = ron * 1000 * 2.3p / 1n
    echo "tau_top_ns = $&tau"
  end
  if $level = 035
    let current = window(i(vatop), tstart, tend)
    let ron = 0.01 / current / 1000
    echo "ron_top_035_kohm = $&ron"
    let current = window(i(varefm), tstart, tend)
    let ron = 0.01 / current / 1000
    echo "ron_refm_035_kohm = $&ron"
    let tau = ron * 1000 * 255f / 1n
    echo "tau_refm_ns = $&tau"
  end
  if $level = 075
    let current = window(i(varefp), tstart, tend)
    let ron = 0.01 / current / 1000
    echo "ron_refp_075_kohm = $&ron"
    let tau = ron * 1000 * 255f / 1n
    echo "tau_refp_ns = $&tau"
  end
end
echo "tau_sample_ns = $&tsample"

* BOTH DECISIONS HIGH
let leak = abs(window(i(vaboth), 195n, 199n)) / 1n
echo "dac_both_high_na = $&leak"
echo "tau_flip_ns = $&tflip"

* GATE DRIVE
let vgate_075 = window(v(gate), 195n, 199n)
let margin = vgate_075 - 0.75
echo "gate_vgs_075_v = $&margin"
.endc
.end
