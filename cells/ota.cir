.subckt ota sump sumn outp outn vcm phi1 phi1b pd pdb vdd vss vbp vbn vbnc vbpc vlo vhi cmc
+ foldp foldn loadp loadn sensefoldp sensefoldn senseloadp senseloadn
* HEADERS
XMhtail vtail pd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=14 ; same density as the tail, so the drop matches the bias
XMhloadp vloadp pd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=2 ; same density as the load
XMhloadn vloadn pd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=2 ; same density as the load

* INPUT PAIR
XMtail tail vbp vtail vdd sg13_lv_pmos w=10u l=1u ng=1 m=14 ; 14 units, 131 uA
XMinp foldp sump tail tail sg13_lv_pmos w=60u l=0.3u ng=6 m=1 ; near weak inversion for gm, area for flicker noise
XMinn foldn sumn tail tail sg13_lv_pmos w=60u l=0.3u ng=6 m=1 ; near weak inversion for gm, area for flicker noise

* FOLDING SINKS
XMsinkp foldp cmc vss vss sg13_lv_nmos w=10u l=2u ng=1 m=9 ; half the tail plus one load; half the unit's W/L for less gm and noise
XMsinkn foldn cmc vss vss sg13_lv_nmos w=10u l=2u ng=1 m=9 ; half the tail plus one load; half the unit's W/L for less gm and noise

* CASCODES AND LOADS
XMncp outp gatenp foldp vss sg13_lv_nmos w=20u l=0.5u ng=2 m=1 ; weak inversion, 0.15 V at the low swing end
XMncn outn gatenn foldn vss sg13_lv_nmos w=20u l=0.5u ng=2 m=1 ; weak inversion, 0.15 V at the low swing end
XMpcp outp gatepp loadp vdd sg13_lv_pmos w=30u l=0.5u ng=3 m=1 ; weak inversion, 0.15 V at the high swing end
XMpcn outn gatepn loadn vdd sg13_lv_pmos w=30u l=0.5u ng=3 m=1 ; weak inversion, 0.15 V at the high swing end
XMloadp loadp vbp vloadp vdd sg13_lv_pmos w=10u l=1u ng=1 m=2 ; 2 units, 19 uA
XMloadn loadn vbp vloadn vdd sg13_lv_pmos w=10u l=1u ng=1 m=2 ; 2 units, 19 uA

* BOOSTER FOR THE PLUS NMOS CASCODE
* The four booster inputs are ports of their own, wired to foldp, foldn, loadp and loadn one level up, so
* that the loop bench can break each booster loop.
XMbnph bnpv pd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1 ; header
XMbnpt bnpt vbp bnpv vdd sg13_lv_pmos w=5u l=1u ng=1 m=1 ; half unit tail
XMbnp1 bnpf1 sensefoldp bnpt bnpt sg13_lv_pmos w=5u l=0.5u ng=1 m=1 ; senses the folding node
XMbnp2 bnpf2 vlo bnpt bnpt sg13_lv_pmos w=5u l=0.5u ng=1 m=1 ; 0.2 V reference
XMbnps1 bnpf1 vbn vss vss sg13_lv_nmos w=6.5u l=1u ng=1 m=1 ; half unit sink, wider against the narrow-width threshold rise
XMbnps2 bnpf2 vbn vss vss sg13_lv_nmos w=6.5u l=1u ng=1 m=1 ; half unit sink, wider against the narrow-width threshold rise
XMbnpc1 gatenp vbnc bnpf1 vss sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1 ; quarter unit, matches the vbnc diode
XMbnpc2 bnpd vbnc bnpf2 vss sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1 ; quarter unit, matches the vbnc diode
XMbnpm1 gatenp bnpd bnpv vdd sg13_lv_pmos w=2.5u l=1u ng=1 m=1 ; mirror output
XMbnpm2 bnpd bnpd bnpv vdd sg13_lv_pmos w=2.5u l=1u ng=1 m=1 ; mirror diode

* BOOSTER FOR THE MINUS NMOS CASCODE
XMbnnh bnnv pd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1 ; header
XMbnnt bnnt vbp bnnv vdd sg13_lv_pmos w=5u l=1u ng=1 m=1 ; half unit tail
XMbnn1 bnnf1 sensefoldn bnnt bnnt sg13_lv_pmos w=5u l=0.5u ng=1 m=1 ; senses the folding node
XMbnn2 bnnf2 vlo bnnt bnnt sg13_lv_pmos w=5u l=0.5u ng=1 m=1 ; 0.2 V reference
XMbnns1 bnnf1 vbn vss vss sg13_lv_nmos w=6.5u l=1u ng=1 m=1 ; half unit sink, wider against the narrow-width threshold rise
XMbnns2 bnnf2 vbn vss vss sg13_lv_nmos w=6.5u l=1u ng=1 m=1 ; half unit sink, wider against the narrow-width threshold rise
XMbnnc1 gatenn vbnc bnnf1 vss sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1 ; quarter unit, matches the vbnc diode
XMbnnc2 bnnd vbnc bnnf2 vss sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1 ; quarter unit, matches the vbnc diode
XMbnnm1 gatenn bnnd bnnv vdd sg13_lv_pmos w=2.5u l=1u ng=1 m=1 ; mirror output
XMbnnm2 bnnd bnnd bnnv vdd sg13_lv_pmos w=2.5u l=1u ng=1 m=1 ; mirror diode

* BOOSTER FOR THE PLUS PMOS CASCODE
XMbpph bppv pd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1 ; header
XMbpps1 bppf1 vbp bppv vdd sg13_lv_pmos w=5u l=1u ng=1 m=1 ; half unit source
XMbpps2 bppf2 vbp bppv vdd sg13_lv_pmos w=5u l=1u ng=1 m=1 ; half unit source
XMbpp1 bppf1 senseloadp bppt vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1 ; senses the load node
XMbpp2 bppf2 vhi bppt vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1 ; vdd - 0.18 V reference
XMbppt bppt vbn vss vss sg13_lv_nmos w=5u l=1u ng=1 m=1 ; half unit tail
XMbppc1 gatepp vbpc bppf1 vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=1 ; quarter unit, matches the vbpc diode
XMbppc2 bppd vbpc bppf2 vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=1 ; quarter unit, matches the vbpc diode
XMbppm1 gatepp bppd vss vss sg13_lv_nmos w=2.5u l=1u ng=1 m=1 ; mirror output
XMbppm2 bppd bppd vss vss sg13_lv_nmos w=2.5u l=1u ng=1 m=1 ; mirror diode

* BOOSTER FOR THE MINUS PMOS CASCODE
XMbpnh bpnv pd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 m=1 ; header
XMbpns1 bpnf1 vbp bpnv vdd sg13_lv_pmos w=5u l=1u ng=1 m=1 ; half unit source
XMbpns2 bpnf2 vbp bpnv vdd sg13_lv_pmos w=5u l=1u ng=1 m=1 ; half unit source
XMbpn1 bpnf1 senseloadn bpnt vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1 ; senses the load node
XMbpn2 bpnf2 vhi bpnt vss sg13_lv_nmos w=5u l=0.5u ng=1 m=1 ; vdd - 0.18 V reference
XMbpnt bpnt vbn vss vss sg13_lv_nmos w=5u l=1u ng=1 m=1 ; half unit tail
XMbpnc1 gatepn vbpc bpnf1 vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=1 ; quarter unit, matches the vbpc diode
XMbpnc2 bpnd vbpc bpnf2 vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=1 ; quarter unit, matches the vbpc diode
XMbpnm1 gatepn bpnd vss vss sg13_lv_nmos w=2.5u l=1u ng=1 m=1 ; mirror output
XMbpnm2 bpnd bpnd vss vss sg13_lv_nmos w=2.5u l=1u ng=1 m=1 ; mirror diode

* BOOSTER COMPENSATION
XCbnp gatenp vss cap_cmim w=8u l=8u m=1 ; booster unity gain between the closed-loop bandwidth and the folding pole
XCbnn gatenn vss cap_cmim w=8u l=8u m=1 ; booster unity gain between the closed-loop bandwidth and the folding pole
XCbpp gatepp vdd cap_cmim w=8u l=8u m=1 ; booster unity gain between the closed-loop bandwidth and the folding pole
XCbpn gatepn vdd cap_cmim w=8u l=8u m=1 ; booster unity gain between the closed-loop bandwidth and the folding pole

* OUTPUT RESET
XMresn outp phi1 outn vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 ; 0.5 um has the lowest mid-rail threshold
XMresp outp phi1b outn vdd sg13_lv_pmos w=8u l=0.5u ng=1 m=1 ; about 3 kOhm with the NMOS at ss_cold

* POWER-DOWN
* The summing nodes are not clamped here: the top-plate switches stay closed
* while the phases are parked, so they sit at vx.
XMpdop outp pd vcm vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; output to vcm
XMpdopb outp pdb vcm vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; output to vcm
XMpdon outn pd vcm vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; output to vcm
XMpdonb outn pdb vcm vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1 ; output to vcm
XMpdgnp gatenp pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; cascode off
XMpdgnn gatenn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; cascode off
XMpdgpp gatepp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; cascode off
XMpdgpn gatepn pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; cascode off

* WIRE LOADS
Ccwoutp outp vss 6f ; wire load
Ccwoutn outn vss 6f ; wire load
Ccwsump sump vss 3f ; wire load
Ccwsumn sumn vss 3f ; wire load
Ccwfoldp foldp vss 4f ; wire load
Ccwfoldn foldn vss 4f ; wire load
Ccwloadp loadp vss 3f ; wire load
Ccwloadn loadn vss 3f ; wire load
Ccwtail tail vss 3f ; wire load
Ccwgatenp gatenp vss 3f ; wire load
Ccwgatenn gatenn vss 3f ; wire load
Ccwgatepp gatepp vss 3f ; wire load
Ccwgatepn gatepn vss 3f ; wire load
Ccwcmc cmc vss 4f ; wire load
.ends
