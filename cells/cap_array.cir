.subckt cap_array topp topn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 vss
* UNITS
XCup0 topp bp0 cap_cmim w=12.86u l=12.86u m=1 ; half unit Cu, 250 fF: kT/C and matching for 10 bits
XCup1 topp bp1 cap_cmim w=12.86u l=12.86u m=1 ; half unit Cu, same as the rest for ratio matching
XCup2 topp bp2 cap_cmim w=12.86u l=12.86u m=1 ; half unit Cu, same as the rest for ratio matching
XCup3 topp bp3 cap_cmim w=12.86u l=12.86u m=1 ; half unit Cu, same as the rest for ratio matching
XCup4 topp bp4 cap_cmim w=12.86u l=12.86u m=1 ; half unit Cu, same as the rest for ratio matching
XCup5 topp bp5 cap_cmim w=12.86u l=12.86u m=1 ; half unit Cu, same as the rest for ratio matching
XCup6 topp bp6 cap_cmim w=12.86u l=12.86u m=1 ; half unit Cu, same as the rest for ratio matching
XCup7 topp bp7 cap_cmim w=12.86u l=12.86u m=1 ; half unit Cu, same as the rest for ratio matching
XCun0 topn bn0 cap_cmim w=12.86u l=12.86u m=1 ; half unit Cu, 250 fF: kT/C and matching for 10 bits
XCun1 topn bn1 cap_cmim w=12.86u l=12.86u m=1 ; half unit Cu, same as the rest for ratio matching
XCun2 topn bn2 cap_cmim w=12.86u l=12.86u m=1 ; half unit Cu, same as the rest for ratio matching
XCun3 topn bn3 cap_cmim w=12.86u l=12.86u m=1 ; half unit Cu, same as the rest for ratio matching
XCun4 topn bn4 cap_cmim w=12.86u l=12.86u m=1 ; half unit Cu, same as the rest for ratio matching
XCun5 topn bn5 cap_cmim w=12.86u l=12.86u m=1 ; half unit Cu, same as the rest for ratio matching
XCun6 topn bn6 cap_cmim w=12.86u l=12.86u m=1 ; half unit Cu, same as the rest for ratio matching
XCun7 topn bn7 cap_cmim w=12.86u l=12.86u m=1 ; half unit Cu, same as the rest for ratio matching
* DUMMY RING
XCd0 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy, keeps every unit inside the array
XCd1 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
XCd2 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
XCd3 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
XCd4 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
XCd5 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
XCd6 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
XCd7 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
XCd8 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
XCd9 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
XCd10 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
XCd11 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
XCd12 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
XCd13 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
XCd14 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
XCd15 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
XCd16 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
XCd17 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
XCd18 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
XCd19 vss vss cap_cmim w=12.86u l=12.86u m=1 ; edge dummy
* WIRING
Ccw_topp topp vss 24f ; shielded top-plate route to the OTA, 8 terminals
Ccw_bp0 bp0 vss 3f ; bottom-plate route
Ccw_bp1 bp1 vss 3f ; bottom-plate route
Ccw_bp2 bp2 vss 3f ; bottom-plate route
Ccw_bp3 bp3 vss 3f ; bottom-plate route
Ccw_bp4 bp4 vss 3f ; bottom-plate route
Ccw_bp5 bp5 vss 3f ; bottom-plate route
Ccw_bp6 bp6 vss 3f ; bottom-plate route
Ccw_bp7 bp7 vss 3f ; bottom-plate route
Ccw_topn topn vss 24f ; shielded top-plate route to the OTA, 8 terminals
Ccw_bn0 bn0 vss 3f ; bottom-plate route
Ccw_bn1 bn1 vss 3f ; bottom-plate route
Ccw_bn2 bn2 vss 3f ; bottom-plate route
Ccw_bn3 bn3 vss 3f ; bottom-plate route
Ccw_bn4 bn4 vss 3f ; bottom-plate route
Ccw_bn5 bn5 vss 3f ; bottom-plate route
Ccw_bn6 bn6 vss 3f ; bottom-plate route
Ccw_bn7 bn7 vss 3f ; bottom-plate route
.ends
