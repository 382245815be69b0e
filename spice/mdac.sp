* mdac: flip-around residue amplifier of both sides
.subckt mdac vinp vinn outp outn vrefp vrefm vcm ibias gatep gaten
+ q0 q1 q2 q3 q4 q5 qb0 qb1 qb2 qb3 qb4 qb5
+ phi1 phi1b phi1a phi1ab phi2 phi2b pd pdb pre preb vdd vss

* INPUT SWITCHES
* The two feedback units of each side share one bottom-plate net (fp, fn).
Xsample_p vinp phi1 phi1b fp fp bp2 bp3 bp4 bp5 bp6 bp7 gatep vdd vss sample_switch
Xsample_n vinn phi1 phi1b fn fn bn2 bn3 bn4 bn5 bn6 bn7 gaten vdd vss sample_switch

* CAPACITOR ARRAY
Xcaps sump sumn fp fp bp2 bp3 bp4 bp5 bp6 bp7 fn fn bn2 bn3 bn4 bn5 bn6 bn7 vss cap_array

* FLIP-AROUND AND TOP-PLATE SWITCHES
Xflip_p fp outp sump vx phi2 phi2b phi1a phi1ab vdd vss flip_switch
Xflip_n fn outn sumn vx phi2 phi2b phi1a phi1ab vdd vss flip_switch

* DAC
* A decision of 1 takes the plate of the positive side to vrefp and that of the
* negative side to vrefm.
Xdac_p0 bp2 vrefp vrefm q0 qb0 phi2 phi2b vdd vss dac_switch
Xdac_p1 bp3 vrefp vrefm q1 qb1 phi2 phi2b vdd vss dac_switch
Xdac_p2 bp4 vrefp vrefm q2 qb2 phi2 phi2b vdd vss dac_switch
Xdac_p3 bp5 vrefp vrefm q3 qb3 phi2 phi2b vdd vss dac_switch
Xdac_p4 bp6 vrefp vrefm q4 qb4 phi2 phi2b vdd vss dac_switch
Xdac_p5 bp7 vrefp vrefm q5 qb5 phi2 phi2b vdd vss dac_switch
Xdac_n0 bn2 vrefp vrefm qb0 q0 phi2 phi2b vdd vss dac_switch
Xdac_n1 bn3 vrefp vrefm qb1 q1 phi2 phi2b vdd vss dac_switch
Xdac_n2 bn4 vrefp vrefm qb2 q2 phi2 phi2b vdd vss dac_switch
Xdac_n3 bn5 vrefp vrefm qb3 q3 phi2 phi2b vdd vss dac_switch
Xdac_n4 bn6 vrefp vrefm qb4 q4 phi2 phi2b vdd vss dac_switch
Xdac_n5 bn7 vrefp vrefm qb5 q5 phi2 phi2b vdd vss dac_switch

* REFERENCE DECOUPLING
* Twelve plates land on the references at once at the start of hold, so each
* reference pin is decoupled on chip.
XCrefp vrefp vss cap_cmim w=36u l=36u m=1
XCrefm vrefm vss cap_cmim w=36u l=36u m=1

* AMPLIFIER
* The booster sense ports are split out only so that the loop bench can break
* each booster loop; here each senses its own cascode source. The NMOS sinks
* of the boosters share the bias diode at ibias.
Xota sump sumn outp outn vcm phi1 phi1b pd pdb vdd vss vbp ibias vbnc vbpc vlo vhi cmc
+ foldp foldn loadp loadn foldp foldn loadp loadn ota
Xcmfb outp outn cmc vcm vcmref phi1 phi1b phi2 phi2b pre preb vdd vss cmfb
Xbias ibias vbp vbnc vbpc vlo vhi vcmref vx pd pdb vdd vss bias

* WIRING
* Estimated route loads between the blocks. The summing-node routes from the
* capacitor array to the OTA and the flip-around switches are shielded.
Ccw_sump sump vss 10f
Ccw_sumn sumn vss 10f
Ccw_fp fp vss 8f
Ccw_fn fn vss 8f
Ccw_vx vx vss 15f
Ccw_cmc cmc vss 8f
Ccw_vcmref vcmref vss 8f
Ccw_vbp vbp vss 10f
Ccw_vbnc vbnc vss 10f
Ccw_vbpc vbpc vss 10f
Ccw_vlo vlo vss 10f
Ccw_vhi vhi vss 10f
Ccw_ibias ibias vss 10f
Ccw_vcm vcm vss 15f
.ends
