.subckt comparator vinp vinn thp thn gatep gaten phi1a phi1ab phi2 phi2b clkc clkcb dl dlb q qb d vdd vss

* INPUT SAMPLING
* Top plates are reset to vdd, which puts the NMOS pair in strong inversion at every corner.
XMsp bp gatep vinp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; bootstrapped gate, Ron times C near 0.5 ns at ss_cold
XMsn bn gaten vinn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; bootstrapped gate, Ron times C near 0.5 ns at ss_cold
XCp tp bp cap_cmim w=11.5u l=11.5u m=1 ; 200 fF keeps the latch gate to 15% of the top plate
XCn tn bn cap_cmim w=11.5u l=11.5u m=1 ; 200 fF keeps the latch gate to 15% of the top plate
XMrp tp phi1ab vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; small, for little charge injection onto the top plate
XMrn tn phi1ab vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; small, for little charge injection onto the top plate

* THRESHOLD SWITCHES
* When clkc rises the pair draws gate charge through these switches. Unequal Ron on the two taps of a pair
* turns that common-mode kick into a threshold error, so the PMOS is sized for equal Ron at paired tap levels.
XMtpn bp phi2 thp vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; lengthened for a lower threshold at mid-rail
XMtpp bp phi2b thp vdd sg13_lv_pmos w=10u l=0.5u ng=1 m=1 ; balances the NMOS, near-equal Ron on paired taps at ss_cold
XMtnn bn phi2 thn vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; lengthened for a lower threshold at mid-rail
XMtnp bn phi2b thn vdd sg13_lv_pmos w=10u l=0.5u ng=1 m=1 ; balances the NMOS, near-equal Ron on paired taps at ss_cold

* CHANNEL CHARGE DUMMIES
* The switches above draw channel charge from the tap when they close, more through the PMOS on a high tap
* and more through the NMOS on a low one, which shrinks every threshold. Each dummy, shorted on the tap side
* and clocked in antiphase, gives back the same charge at the same edge.
XMdpn thp phi2b thp vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; same area as XMtpn
XMdpp thp phi2 thp vdd sg13_lv_pmos w=10u l=0.5u ng=1 m=1 ; same area as XMtpp
XMdnn thn phi2b thn vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ; same area as XMtnn
XMdnp thn phi2 thn vdd sg13_lv_pmos w=10u l=0.5u ng=1 m=1 ; same area as XMtnp

* LATCH
* The tail is kept weak on purpose. A strong tail pulls ip and in to ground within 0.2 ns, before op and on
* have split, and the decision is then set by kickback and load asymmetry rather than by the plates.
XMtail s clkc vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1 ; slow pair discharge, op and on split before ip and in collapse
XMip ip tp s vss sg13_lv_nmos w=6u l=0.35u ng=1 m=1 ; 2.1 um2, offset against gate charge kicked through the plates
XMin in tn s vss sg13_lv_nmos w=6u l=0.35u ng=1 m=1 ; 2.1 um2, offset against gate charge kicked through the plates
XMxnp op on ip vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 ; 2 um2, latch offset well below the pair's
XMxnn on op in vss sg13_lv_nmos w=4u l=0.5u ng=1 m=1 ; 2 um2, latch offset well below the pair's
XMxpp op on vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 ; 2 um2, latch offset well below the pair's
XMxpn on op vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 ; 2 um2, latch offset well below the pair's
XMrop op clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; precharge within the 2 ns non-overlap
XMron on clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; precharge within the 2 ns non-overlap
XMrip ip clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; precharge within the 2 ns non-overlap
XMrin in clkc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; precharge within the 2 ns non-overlap

* DEFAULT DECISION
* After dl the undecided latch is pulled to qb through a stack that only conducts while on is still high,
* so a latch that has already chosen q is left alone. The stack returns through the tail, so a late dl
* draws nothing once clkc is low. The mirror stack on on keeps both outputs equally loaded.
XMdf1 op dl df vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; meant to outweigh a few mV of input against the weak tail; too weak at ss_cold (default_ok = 0)
XMdf2 df on s vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; off once on has fallen
XMdm1 on vss dm vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; load match for XMdf1, always off
XMdm2 dm op s vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ; load match for XMdf2

* DECISION DETECTORS
* Low switching threshold, so a latch hanging at mid-rail reads as undecided.
XMsetpn setq on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; strong pull-down for a low threshold
XMsetpp setq on vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 ; weak pull-up for a low threshold
XMsetnn setqb op vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; strong pull-down for a low threshold
XMsetnp setqb op vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1 ; weak pull-up for a low threshold

* OUTPUT LATCH
* qx = not(phi2 and (setq or q) and not qb), and the mirror for qbx
XMqa qx phi2 qa vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; three-high stack, sized up
XMqs qa setq qc vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; three-high stack, sized up
XMqh qa q qc vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; holds q once set
XMqx qc qbx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; locks out q after qb
XMqpa qx phi2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; clears q outside hold
XMqps qx setq qd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; series pair, sized up
XMqph qd q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; series pair, sized up
XMqpx qx qbx vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; clears q once qb is set
XMqon q qx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; drives a 10 fF switch gate
XMqop q qx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; drives a 10 fF switch gate

XMba qbx phi2 ba vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; three-high stack, sized up
XMbs ba setqb bc vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; three-high stack, sized up
XMbh ba qb bc vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; holds qb once set
XMbx bc qx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; locks out qb after q
XMbpa qbx phi2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; clears qb outside hold
XMbps qbx setqb bd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; series pair, sized up
XMbph bd qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; series pair, sized up
XMbpx qbx qx vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; clears qb once q is set
XMbon qb qbx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ; drives a 10 fF switch gate
XMbop qb qbx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ; drives a 10 fF switch gate

* CODE LATCH
* d = nor(qb, dn), dn = nor(q, d): set by q, cleared by qb, held while both are low
XMdan d qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XMdbn d dn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XMdap d qb da vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; series pair, sized up
XMdbp da dn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; series pair, sized up
XMnan dn q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XMnbn dn d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; minimum logic
XMnap dn q na vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; series pair, sized up
XMnbp na d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ; series pair, sized up

* WIRE LOADS
Ccw_bp bp vss 3f ; plate route and four terminals
Ccw_bn bn vss 3f ; plate route and four terminals
Ccw_tp tp vss 3f ; plate route and three terminals
Ccw_tn tn vss 3f ; plate route and three terminals
Ccw_s s vss 3f ; tail and four terminals
Ccw_ip ip vss 3f ; three terminals
Ccw_in in vss 3f ; three terminals
Ccw_op op vss 4f ; eight terminals
Ccw_on on vss 4f ; eight terminals
Ccw_setq setq vss 3f ; four terminals
Ccw_setqb setqb vss 3f ; four terminals
Ccw_qx qx vss 4f ; eight terminals
Ccw_qbx qbx vss 4f ; eight terminals
Ccw_q q vss 5f ; route to a dac_switch
Ccw_qb qb vss 5f ; route to a dac_switch
Ccw_d d vss 5f ; route to the code output
Ccw_dn dn vss 3f ; four terminals
.ends
