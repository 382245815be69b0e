metmdac mismatch bench: trip search of every comparator, then full scale

.include $ROOT/spice/metmdac.sp
.include $ROOT/spice/mdac.sp
.include $ROOT/spice/flash.sp
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/benches/harness.sp

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* REFERENCES
Xreferences vrefp vrefm vcm bench_references

* BIAS CURRENT
Ibias 0 ibias 10u
Rbias ibias 0 1meg
Cbias ibias 0 2p

* INPUT
* The first conversion sits 40 mV below the lowest threshold; the search below
* sets each later level in the middle of the previous hold.
Vinp_source vinp_source 0 dc 0.405
Rinp vinp_source vinp 50
Vinn_source vinn_source 0 dc 0.695
Rinn vinn_source vinn 50

* CLOCK AND ENABLE
Vclk_source clk_source 0 pulse(0 {vdd} 2n 0.2n 0.2n 99.8n 200n)
Xclk_buffer clk clk_source vbench 0 sg13g2_buf_1
Xstep_guide guide bench_step_guide fall=102n
Venable_source enable_source 0 pwl(0 0 1n 0 1.2n {vdd})
Xenable_buffer enable enable_source vbench 0 sg13g2_buf_1

* STAGE
Xdut vinp vinn vrefp vrefm vcm ibias clk enable ready resp resn d0 d1 d2 d3 d4 d5 ph2o ph2ao vdd 0 metmdac

* LOADS
Xnext resp resn ph2o ph2ao vbench bench_next_stage
Xcode_loads d0 d1 d2 d3 d4 d5 ready vbench bench_code_loads

.option method=gear reltol=1e-3 rshunt=1e10 klu
.control
set num_threads=1
save v(vinp) v(vinn) v(xdut.phi1a) v(ph2ao) v(resp) v(resn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) vdd#branch

* SEARCH
* Conversions 0 to 11 probe each comparator 40 mV below and then 40 mV above
* its nominal threshold, and conversions 12 and 13 sit 5 mV inside full scale.
* A comparator whose trip lies outside its bracket gets conversion 14, 80 mV
* out on the side of its trip; otherwise the run ends after conversion 13.
* Each input is set in the middle of the previous hold, once its code is latched.
let threshold = vector(6)
let threshold[0] = -0.25
let threshold[1] = -0.15
let threshold[2] = -0.05
let threshold[3] = 0.05
let threshold[4] = 0.15
let threshold[5] = 0.25
let below = vector(6)
let above = vector(6)
let half = 0.5
let outward = -1
let level = threshold[0] - 0.04
let conversion = 0
let last_conversion = 13
let stop_time = 352e-9
stop when time = $&stop_time
tran 2n 3210n
while conversion < last_conversion
  if conversion < 12
    let comparator = conversion - 6 * floor(conversion / 6)
    let last = length(time) - 1
    if comparator = 0
      let bit = v(d0)[last]
    end
    if comparator = 1
      let bit = v(d1)[last]
    end
    if comparator = 2
      let bit = v(d2)[last]
    end
    if comparator = 3
      let bit = v(d3)[last]
    end
    if comparator = 4
      let bit = v(d4)[last]
    end
    if comparator = 5
      let bit = v(d5)[last]
    end
    if conversion < 6
      let below[comparator] = bit gt half
    else
      let above[comparator] = bit gt half
    end
  end
  let conversion = conversion + 1
  if conversion < 12
    let next = conversion - 6 * floor(conversion / 6)
    let level = threshold[next] - 0.04
    if conversion > 5
      let level = threshold[next] + 0.04
    end
  end
  if conversion = 12
    let level = 0.395
  end
  if conversion = 13
    let level = -0.395
    let j = 5
    while j >= 0
      if below[j] = above[j]
        let outward = j
      end
      let j = j - 1
    end
  end
  if conversion = 14
    let level = threshold[outward] + 0.08
    if below[outward]
      let level = threshold[outward] - 0.08
    end
  end
  let plus = 0.55 + level / 2
  let minus = 0.55 - level / 2
  alter vinp_source dc = $&plus
  alter vinn_source dc = $&minus
  let stop_time = stop_time + 200e-9
  if conversion = 13
    if outward >= 0
      let last_conversion = 14
    else
      let stop_time = 3010e-9
    end
  end
  stop when time = $&stop_time
  resume
end
if outward >= 0
  resume
end

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata mismatch.txt v(vinp) v(vinn) v(xdut.phi1a) v(ph2ao) v(resp) v(resn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) vdd#branch
.endc
.end
