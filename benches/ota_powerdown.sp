ota, cmfb and bias in power-down

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvss vss 0 0
* ibias is off for the current; ibias_pin_mv is read with the bias left on
.param ion=0
iibias 0 ibias {ion*10u}
ribias ibias 0 1meg
cibias ibias 0 2p
vvcm vcmsrc 0 0.55
rvcm vcmsrc vcm 10
vpd pd 0 {vdd}
vpdb pdb 0 0
vpre pre 0 {vdd}
vpreb preb 0 0

* PARKED PHASES
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 0
vphi2b phi2b 0 {vdd}

* DEVICE UNDER TEST
xbias ibias vbp vbnc vbpc vlo vhi vcmref vx pd pdb vdd vss bias
xota sump sumn outp outn vcm phi1 phi1b pd pdb vdd vss vbp ibias vbnc vbpc vlo vhi cmc
+ foldp foldn loadp loadn foldp foldn loadp loadn ota
xcmfb outp outn cmc vcm vcmref phi1 phi1b phi2 phi2b pre preb vdd vss cmfb

* CAPACITOR NETWORK
xcfp outp sump cap_cmim w=12.9u l=12.9u m=2
xcfn outn sumn cap_cmim w=12.9u l=12.9u m=2
xcsp vcm sump cap_cmim w=12.9u l=12.9u m=6
xcsn vcm sumn cap_cmim w=12.9u l=12.9u m=6
xclp outp vss cap_cmim w=18.2u l=18.2u m=1
xcln outn vss cap_cmim w=18.2u l=18.2u m=1

.control
set num_threads=1
save vvdd#branch ibias outp outn sump cmc
tran 1n 1.2u
meas tran iavg avg vvdd#branch from=0.2u to=1.2u
meas tran outp_v find v(outp) at=1.2u
meas tran sump_v find v(sump) at=1.2u
let idd = -iavg * 1e6
echo "idd_pd_ua = $&idd"
echo "outp_pd_v = $&outp_v"
echo "sump_pd_v = $&sump_v"
alterparam ion=1
reset
save ibias
tran 1n 1.2u
meas tran pin find v(ibias) at=1.2u
let pinmv = pin * 1000
echo "ibias_pin_mv = $&pinmv"
.endc
.end
