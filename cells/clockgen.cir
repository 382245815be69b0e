.subckt clockgen clk run phi1 phi1b phi1a phi1ab phi2 phi2b phi2a phi2ab clkc clkcb dl dlb ph2o ph2ao vdd vss

* REQUESTS
XMclknp clkn clk vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; logic
XMclknn clkn clk vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; logic
XMtrackreqpa trackreqn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMtrackreqpb trackreqn run vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMtrackreqna trackreqn clk trackreqs vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMtrackreqnb trackreqs run vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMholdreqpa holdreqn clkn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMholdreqpb holdreqn run vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMholdreqna holdreqn clkn holdreqs vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMholdreqnb holdreqs run vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; logic

* NON-OVERLAP LATCH
* Each phase starts only once the other phase's complement has been high for the RC delay, so the gap follows the real output edge.
XMtrackpa tracks trackreqn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; logic
XMtrackpb track holdlate tracks vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; logic
XMtrackna track trackreqn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMtracknb track holdlate vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMholdpa holds holdreqn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; logic
XMholdpb hold tracklate holds vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; logic
XMholdna hold holdreqn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMholdnb hold tracklate vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; logic
XRtrackgap phi1b trackgapc vss rppd w=1u l=80u b=0 m=1 ; with the capacitor, at least 2 ns of non-overlap at ff_hot
XCtrackgap trackgapc vss cap_cmim w=9.5u l=9.5u m=1 ; with the resistor, at least 2 ns of non-overlap at ff_hot
XMtrackgapsp tracklate trackgapc vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; senses the RC node near vdd/2
XMtrackgapsn tracklate trackgapc vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; senses the RC node near vdd/2
XRholdgap phi2b holdgapc vss rppd w=1u l=80u b=0 m=1 ; with the capacitor, at least 2 ns of non-overlap at ff_hot
XCholdgap holdgapc vss cap_cmim w=9.5u l=9.5u m=1 ; with the resistor, at least 2 ns of non-overlap at ff_hot
XMholdgapsp holdlate holdgapc vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; senses the RC node near vdd/2
XMholdgapsn holdlate holdgapc vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; senses the RC node near vdd/2

* PHI1A AND PHI1
* phi1a is parked high while run is low, so the top-plate switches hold the
* summing nodes at vx through power-down and wake-up.
XMrunbp runb run vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMrunbn runb run vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; logic
* The advance, clkc and dl RCs rise into inverters with a strong PMOS and a weak long NMOS. Their threshold sits near vdd - Vtp,
* a larger share of vdd at ff_hot than at ss_cold, which offsets part of the RC and gate spread over the corners.
* The weak NMOS also keeps the crowbar current of the slow edges small.
XMtracknp trackn track vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ; drives the phi1ab buffer and the advance RC
XMtracknn trackn track vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ; drives the phi1ab buffer and the advance RC
XMphi1aap phi1am track phi1amp vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 m=1 ; predriver NOR, taper of about four
XMphi1aapr phi1amp runb vdd vdd sg13_lv_pmos w=3.0u l=0.13u ng=1 m=1 ; predriver NOR, series pair doubled
XMphi1aan phi1am track vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; predriver NOR, taper of about four
XMphi1aanr phi1am runb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; parks phi1a high while run is low
XMphi1abp phi1a phi1am vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 150 fF at ss_cold
XMphi1abn phi1a phi1am vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 150 fF at ss_cold
XMphi1abap phi1abm trackn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; predriver NAND, taper of about four
XMphi1abapr phi1abm run vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; parks phi1ab low while run is low
XMphi1aban phi1abm trackn phi1abmn vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; predriver NAND, series pair doubled
XMphi1abanr phi1abmn run vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; predriver NAND, series pair doubled
XMphi1abbp phi1ab phi1abm vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 150 fF at ss_cold
XMphi1abbn phi1ab phi1abm vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 150 fF at ss_cold
XRtrackadv trackn trackadvc vss rppd w=1u l=16u b=0 m=1 ; with the capacitor, phi1 falls 0.7 to 1.3 ns after phi1a
XCtrackadv trackadvc vss cap_cmim w=6u l=6u m=1 ; with the resistor, phi1 falls 0.7 to 1.3 ns after phi1a
XMtrackadvsp trackd trackadvc vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; strong pull-up, threshold near vdd - Vtp
XMtrackadvsn trackd trackadvc vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 ; weak pull-down, threshold moves against the RC spread
XMphi1npa phi1ns track vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; logic
XMphi1npb phi1n trackd phi1ns vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; logic
XMphi1nna phi1n track vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMphi1nnb phi1n trackd vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMphi1sp phi1s phi1n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; logic
XMphi1sn phi1s phi1n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMphi1ap phi1m phi1s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMphi1an phi1m phi1s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMphi1bp phi1 phi1m vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 100 fF at ss_cold
XMphi1bn phi1 phi1m vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 100 fF at ss_cold
XMphi1bap phi1bm phi1n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMphi1ban phi1bm phi1n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMphi1bbp phi1b phi1bm vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 100 fF and the gap RC at ss_cold
XMphi1bbn phi1b phi1bm vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 100 fF and the gap RC at ss_cold

* PHI2A AND PHI2
XMholdnp holdn hold vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1 ; drives the phi2ab buffer and three RCs
XMholdnn holdn hold vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; drives the phi2ab buffer and three RCs
XMphi2aap phi2am hold vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMphi2aan phi2am hold vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMphi2abp phi2a phi2am vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 150 fF at ss_cold
XMphi2abn phi2a phi2am vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 150 fF at ss_cold
XMphi2abap phi2abm holdn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMphi2aban phi2abm holdn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMphi2abbp phi2ab phi2abm vdd vdd sg13_lv_pmos w=5.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 150 fF at ss_cold
XMphi2abbn phi2ab phi2abm vss vss sg13_lv_nmos w=2.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 150 fF at ss_cold
XMph2aoap ph2aom hold vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMph2aoan ph2aom hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMph2aobp ph2ao ph2aom vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 100 fF outside the macro at ss_cold
XMph2aobn ph2ao ph2aom vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 100 fF outside the macro at ss_cold
XRholdadv holdn holdadvc vss rppd w=1u l=16u b=0 m=1 ; with the capacitor, phi2 falls 0.7 to 1.3 ns after phi2a
XCholdadv holdadvc vss cap_cmim w=6u l=6u m=1 ; with the resistor, phi2 falls 0.7 to 1.3 ns after phi2a
XMholdadvsp holdd holdadvc vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; strong pull-up, threshold near vdd - Vtp
XMholdadvsn holdd holdadvc vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 ; weak pull-down, threshold moves against the RC spread
XMphi2npa phi2ns hold vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 ; logic
XMphi2npb phi2n holdd phi2ns vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 m=1 ; logic
XMphi2nna phi2n hold vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ; logic
XMphi2nnb phi2n holdd vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ; logic
XMphi2sp phi2s phi2n vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1 m=1 ; logic
XMphi2sn phi2s phi2n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ; logic
XMphi2ap phi2m phi2s vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMphi2an phi2m phi2s vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMphi2bp phi2 phi2m vdd vdd sg13_lv_pmos w=10.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 300 fF at ss_cold
XMphi2bn phi2 phi2m vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 300 fF at ss_cold
XMphi2bap phi2bm phi2n vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMphi2ban phi2bm phi2n vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMphi2bbp phi2b phi2bm vdd vdd sg13_lv_pmos w=10.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 300 fF and the gap RC at ss_cold
XMphi2bbn phi2b phi2bm vss vss sg13_lv_nmos w=4.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 300 fF and the gap RC at ss_cold
XMph2oap ph2om phi2s vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMph2oan ph2om phi2s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMph2obp ph2o ph2om vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 100 fF outside the macro at ss_cold
XMph2obn ph2o ph2om vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 100 fF outside the macro at ss_cold

* COMPARATOR CLOCK AND DEADLINE
XMholddrivep holddrive holdn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; drives the clkc and dl RCs
XMholddriven holddrive holdn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; drives the clkc and dl RCs
XRclkcdel holddrive clkcdelc vss rppd w=1u l=29u b=0 m=1 ; with the capacitor, clkc rises 1.8 to 2.9 ns after phi2
XCclkcdel clkcdelc vss cap_cmim w=10u l=10u m=1 ; with the resistor, clkc rises 1.8 to 2.9 ns after phi2
XMclkcdelsp holdcn clkcdelc vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; strong pull-up, threshold near vdd - Vtp
XMclkcdelsn holdcn clkcdelc vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 ; weak pull-down, threshold moves against the RC spread
XMclkcspa clkcss holdn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; logic
XMclkcspb clkcs holdcn clkcss vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; logic
XMclkcsna clkcs holdn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMclkcsnb clkcs holdcn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMclkcnp clkcn clkcs vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; logic
XMclkcnn clkcn clkcs vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMclkcap clkcm clkcs vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMclkcan clkcm clkcs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMclkcbp clkc clkcm vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 100 fF at ss_cold
XMclkcbn clkc clkcm vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 100 fF at ss_cold
XMclkcbap clkcbm clkcn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMclkcban clkcbm clkcn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMclkcbbp clkcb clkcbm vdd vdd sg13_lv_pmos w=4.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 100 fF at ss_cold
XMclkcbbn clkcb clkcbm vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 100 fF at ss_cold

XRdldel holddrive dldelc vss rppd w=1u l=140u b=0 m=1 ; with the capacitor, dl rises 10 to 12.5 ns after phi2
XCdldel dldelc vss cap_cmim w=14u l=14u m=1 ; with the resistor, dl rises 10 to 12.5 ns after phi2
XMdldelsp holddln dldelc vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; strong pull-up, threshold near vdd - Vtp
XMdldelsn holddln dldelc vss vss sg13_lv_nmos w=0.3u l=1u ng=1 m=1 ; weak pull-down, threshold moves against the RC spread
XMdlspa dlss holdn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; logic
XMdlspb dls holddln dlss vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; logic
XMdlsna dls holdn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMdlsnb dls holddln vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMdlnp dln dls vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ; logic
XMdlnn dln dls vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; logic
XMdlap dlm dls vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMdlan dlm dls vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMdlbp dl dlm vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 60 fF at ss_cold
XMdlbn dl dlm vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 60 fF at ss_cold
XMdlbap dlbm dln vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMdlban dlbm dln vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; predriver, taper of about four
XMdlbbp dlb dlbm vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 60 fF at ss_cold
XMdlbbn dlb dlbm vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; edges under 0.5 ns into 60 fF at ss_cold

* WIRE LOADS
Ccw_clkn clkn vss 4f ; wire load
Ccw_trackreqn trackreqn vss 4f ; wire load
Ccw_holdreqn holdreqn vss 4f ; wire load
Ccw_track track vss 4f ; wire load
Ccw_hold hold vss 4f ; wire load
Ccw_tracklate tracklate vss 4f ; wire load
Ccw_holdlate holdlate vss 4f ; wire load
Ccw_trackn trackn vss 4f ; wire load
Ccw_holdn holdn vss 4f ; wire load
Ccw_trackd trackd vss 4f ; wire load
Ccw_holdd holdd vss 4f ; wire load
Ccw_phi1n phi1n vss 4f ; wire load
Ccw_phi1s phi1s vss 4f ; wire load
Ccw_phi2n phi2n vss 4f ; wire load
Ccw_phi2s phi2s vss 4f ; wire load
Ccw_holddrive holddrive vss 4f ; wire load
Ccw_holdcn holdcn vss 4f ; wire load
Ccw_holddln holddln vss 4f ; wire load
Ccw_clkcn clkcn vss 4f ; wire load
Ccw_clkcs clkcs vss 4f ; wire load
Ccw_dln dln vss 4f ; wire load
Ccw_dls dls vss 4f ; wire load
Ccw_phi1 phi1 vss 10f ; wire load, output route
Ccw_phi1b phi1b vss 10f ; wire load, output route
Ccw_phi1a phi1a vss 10f ; wire load, output route
Ccw_runb runb vss 2f ; wire load
Ccw_phi1ab phi1ab vss 10f ; wire load, output route
Ccw_phi2 phi2 vss 10f ; wire load, output route
Ccw_phi2b phi2b vss 10f ; wire load, output route
Ccw_phi2a phi2a vss 10f ; wire load, output route
Ccw_phi2ab phi2ab vss 10f ; wire load, output route
Ccw_clkc clkc vss 10f ; wire load, output route
Ccw_clkcb clkcb vss 10f ; wire load, output route
Ccw_dl dl vss 10f ; wire load, output route
Ccw_dlb dlb vss 10f ; wire load, output route
Ccw_ph2o ph2o vss 10f ; wire load, output route
Ccw_ph2ao ph2ao vss 10f ; wire load, output route
.ends
