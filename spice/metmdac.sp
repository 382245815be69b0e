* metmdac: 2.5-bit front-end stage
.subckt metmdac vinp vinn vrefp vrefm vcm ibias clk enable ready resp resn d0 d1 d2 d3 d4 d5 ph2o ph2ao
+ vdd vss

* CONTROL
Xsequencer clk enable pd pdb pre preb run ready vdd vss sequencer
Xclockgen clk run phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab clkc clkcb dl dlb ph2o ph2ao vdd vss clockgen

* SUB-ADC
Xflash vinp vinn vrefp vrefm gatep gaten phi1a phi1ab phi2 phi2b clkc clkcb dl dlb
+ q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 d0 d1 d2 d3 d4 d5 vdd vss flash

* RESIDUE AMPLIFIER
Xmdac vinp vinn resp resn vrefp vrefm vcm ibias gatep gaten
+ q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5
+ phi1 phi1b phi1a phi1ab phi2 phi2b pd pdb pre preb vdd vss mdac

* WIRING
Ccw_resp resp vss 20f
Ccw_resn resn vss 20f
.ends
