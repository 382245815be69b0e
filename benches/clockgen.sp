clock generator phases, delays and supply current

* SUPPLIES
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* CLOCK AND RUN
* Clock high is track. run rises just after the first clk rising edge and drops in the middle of the third hold.
Vclk clksrc 0 PULSE(0 {vdd} 10n 0.2n 0.2n 99.8n 200n)
Xclkbuf clk clksrc vbench 0 sg13g2_buf_2
Vrun runsrc 0 PWL(0 0 11n 0 11.2n {vdd} 550n {vdd} 550.2n 0)
Xrunbuf run runsrc vbench 0 sg13g2_buf_2

* CLOCK GENERATOR AND LOADS
Xclockgen clk run phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab clkc dl ph2o ph2ao vdd 0 clockgen
Cphi1 phi1 0 100f
Cphi1b phi1b 0 100f
Cphi1a phi1a 0 150f
Cphi1ab phi1ab 0 150f
Cphi2 phi2 0 300f
Cphi2b phi2b 0 300f
Cphi2a phi2a 0 150f
Cphi2ab phi2ab 0 150f
Cclkc clkc 0 100f
Cdl dl 0 60f
Cph2o ph2o 0 100f
Cph2ao ph2ao 0 100f

* The phases start parked, as run low holds them. Without this, gmin stepping
* fails at ff_hot.
.nodeset v(phi1)=0 v(phi1b)={vdd} v(phi1a)={vdd} v(phi1ab)=0 v(phi2)=0 v(phi2b)={vdd} v(phi2a)=0
+ v(phi2ab)={vdd} v(clkc)=0 v(dl)=0 v(ph2o)=0 v(ph2ao)=0
.option method=gear reltol=1e-4 rshunt=1e10
.control
set num_threads=1
save v(vdd) v(phi1) v(phi1b) v(phi1a) v(phi1ab) v(phi2) v(phi2b) v(phi2a) v(phi2ab) v(clkc) v(dl) v(ph2o) v(ph2ao) i(vdd)
tran 0.2n 700n
let supply = vecmax(v(vdd))
let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9

* TRACK TO HOLD, CLK FALLING AT 310 NS
meas tran phi1a_fall when v(phi1a)=$&half fall=1 td=300n > /dev/null
meas tran phi1_fall when v(phi1)=$&half fall=1 td=300n > /dev/null
meas tran phi1b_rise when v(phi1b)=$&half rise=1 td=300n > /dev/null
meas tran phi2_rise when v(phi2)=$&half rise=1 td=300n > /dev/null
meas tran phi2a_rise when v(phi2a)=$&half rise=1 td=300n > /dev/null
meas tran phi2b_fall when v(phi2b)=$&half fall=1 td=300n > /dev/null
meas tran clkc_rise when v(clkc)=$&half rise=1 td=300n > /dev/null
meas tran dl_rise when v(dl)=$&half rise=1 td=300n > /dev/null

* HOLD TO TRACK, CLK RISING AT 410 NS
meas tran phi2a_fall when v(phi2a)=$&half fall=1 td=400n > /dev/null
meas tran phi2_fall when v(phi2)=$&half fall=1 td=400n > /dev/null
meas tran phi2b_rise when v(phi2b)=$&half rise=1 td=400n > /dev/null
meas tran clkc_fall when v(clkc)=$&half fall=1 td=400n > /dev/null
meas tran dl_fall when v(dl)=$&half fall=1 td=400n > /dev/null
meas tran phi1_rise when v(phi1)=$&half rise=1 td=400n > /dev/null
meas tran phi1a_rise when v(phi1a)=$&half rise=1 td=400n > /dev/null
meas tran phi1b_fall when v(phi1b)=$&half fall=1 td=400n > /dev/null

* NON-OVERLAP
let gap12 = (min(phi2_rise, phi2a_rise) - phi1_fall) / 1n
let gap12b = (phi2b_fall - phi1b_rise) / 1n
let gap21 = (min(phi1_rise, phi1a_rise) - phi2_fall) / 1n
let gap21b = (phi1b_fall - phi2b_rise) / 1n
echo "gap_phi1_phi2_ns = $&gap12"
echo "gap_phi1b_phi2b_ns = $&gap12b"
echo "gap_phi2_phi1_ns = $&gap21"
echo "gap_phi2b_phi1b_ns = $&gap21b"

* ADVANCES AND DELAYS
let advance1 = (phi1_fall - phi1a_fall) / 1n
let advance2 = (phi2_fall - phi2a_fall) / 1n
let clkcdelay = (clkc_rise - phi2_rise) / 1n
let dldelay = (dl_rise - phi2_rise) / 1n
let clkcend = (phi2_fall - clkc_fall) / 1n
let dlend = (phi2_fall - dl_fall) / 1n
echo "phi1a_advance_ns = $&advance1"
echo "phi2a_advance_ns = $&advance2"
echo "clkc_delay_ns = $&clkcdelay"
echo "dl_delay_ns = $&dldelay"
echo "clkc_fall_lead_ns = $&clkcend"
echo "dl_fall_lead_ns = $&dlend"

* EDGES
let slowest = 0
foreach node phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab clkc dl ph2o ph2ao
  meas tran lowcross when v({$node})=$&low cross=3 td=210n > /dev/null
  meas tran highcross when v({$node})=$&high cross=3 td=210n > /dev/null
  let edge = abs(highcross - lowcross) / 1n
  if edge > slowest
    let slowest = edge
  end
end
echo "edge_max_ns = $&slowest"

* SUPPLY CURRENT OVER THE SECOND CYCLE
meas tran idd avg i(vdd) from=210n to=410n > /dev/null
let current = -idd / 1u
echo "idd_ua = $&current"

* RUN LOW
* run drops at 550 ns; 5 ns later every phase must be parked and stay so.
* phi1a parks high and phi1ab low, so that the top-plate switches hold the
* summing nodes at vx through power-down.
let after = time ge 555n
let residue = 0
foreach node phi1 phi1ab phi2 phi2a clkc dl ph2o ph2ao
  let peak = vecmax(v({$node}) * after)
  if peak > residue
    let residue = peak
  end
end
let floor = supply
foreach node phi1b phi1a phi2b phi2ab
  let dip = vecmin(v({$node}) * after + supply * (1 - after))
  if dip < floor
    let floor = dip
  end
end
echo "stopped_high_v = $&residue"
echo "stopped_complement_low_v = $&floor"
.endc
.end
