* metmdac: 2.5-bit front-end stage
.subckt metmdac vinp vinn vrefp vrefm vcm ibias clk enable ready resp resn d0 d1 d2 d3 d4 d5 ph2o ph2ao
+ vdd vss

* CONTROL
Xsequencer clk enable pd pdb pre preb run ready vdd vss sequencer
Xclockgen clk run phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab clkc dl ph2o ph2ao vdd vss clockgen

* SUB-ADC
Xflash vinp vinn vrefp vrefm gatep gaten phi1ab phi2 phi2b clkc dl
+ q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5 d0 d1 d2 d3 d4 d5 vdd vss flash

* RESIDUE AMPLIFIER
Xmdac vinp vinn resp resn vrefp vrefm vcm ibias gatep gaten
+ q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5
+ phi1 phi1b phi1a phi1ab phi2 phi2b pd pdb pre preb vdd vss mdac

* WIRING
* Estimated route loads between the blocks, until the top level is drawn.
Ccw_resp resp vss 20f
Ccw_resn resn vss 20f
Ccw_vinp vinp vss 30f ; pin to the sampler and six comparators
Ccw_vinn vinn vss 30f
Ccw_vrefp vrefp vss 30f ; pin to the ladder and twelve DAC switches
Ccw_vrefm vrefm vss 30f
Ccw_phi1 phi1 vss 30f ; clock routes across the macro
Ccw_phi1b phi1b vss 30f
Ccw_phi1a phi1a vss 30f
Ccw_phi1ab phi1ab vss 30f
Ccw_phi2 phi2 vss 40f ; also every DAC switch and comparator
Ccw_phi2b phi2b vss 40f
Ccw_clkc clkc vss 30f
Ccw_dl dl vss 30f
Ccw_gatep gatep vss 15f ; bootstrapped gate into the comparators
Ccw_gaten gaten vss 15f
Ccw_pd pd vss 20f ; power-down lines
Ccw_pdb pdb vss 20f
Ccw_pre pre vss 10f
Ccw_preb preb vss 10f
Ccw_run run vss 5f
Ccw_q0 q0 vss 10f ; decisions into the DAC switches
Ccw_q1 q1 vss 10f
Ccw_q2 q2 vss 10f
Ccw_q3 q3 vss 10f
Ccw_q4 q4 vss 10f
Ccw_q5 q5 vss 10f
Ccw_qb0 qb0 vss 10f
Ccw_qb1 qb1 vss 10f
Ccw_qb2 qb2 vss 10f
Ccw_qb3 qb3 vss 10f
Ccw_qb4 qb4 vss 10f
Ccw_qb5 qb5 vss 10f
.ends
