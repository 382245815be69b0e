ota, cmfb and bias in a hold configuration

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvss vss 0 0
iibias 0 ibias 10u
ribias ibias 0 1meg
cibias ibias 0 2p
vvcm vcmsrc 0 0.55
rvcm vcmsrc vcm 10
vpd pd 0 0
vpdb pdb 0 {vdd}

* PHASES
* track 0 to 96 ns, hold 98 to 194 ns; pre holds the CMFB for the first cycle
vphi1 phi1 0 pulse({vdd} 0 96n 0.3n 0.3n 103.4n 200n)
vphi1b phi1b 0 pulse(0 {vdd} 96n 0.3n 0.3n 103.4n 200n)
vphi2 phi2 0 pulse(0 {vdd} 98n 0.3n 0.3n 95.4n 200n)
vphi2b phi2b 0 pulse({vdd} 0 98n 0.3n 0.3n 95.4n 200n)
vpre pre 0 pwl(0 {vdd} 196n {vdd} 196.3n 0)
vpreb preb 0 pwl(0 0 196n 0 196.3n {vdd})

* DAC STEP
* 6 Cu against 2 Cu: a bottom-plate step of 66.7 mV per side gives 0.2 V per side
.param dstep=0.2/3
vdacp dacpsrc 0 pulse(0.55 {0.55-dstep} 98n 0.3n 0.3n 95.4n 200n)
vdacn dacnsrc 0 pulse(0.55 {0.55+dstep} 98n 0.3n 0.3n 95.4n 200n)
rdacp dacpsrc dacp 10
rdacn dacnsrc dacn 10

* DEVICE UNDER TEST
xbias ibias vbp vbnc vbpc vlo vhi vcmref vx pd pdb vdd vss bias
xota sump sumn outp outn vcm phi1 phi1b pd pdb vdd vss vbp ibias vbnc vbpc vlo vhi cmc
+ foldp foldn loadp loadn foldp foldn loadp loadn ota
xcmfb outp outn cmc vcm vcmref phi1 phi1b phi2 phi2b pre preb vdd vss cmfb

* CAPACITOR NETWORK
xcfp outp sump cap_cmim w=12.9u l=12.9u m=2
xcfn outn sumn cap_cmim w=12.9u l=12.9u m=2
xcsp dacp sump cap_cmim w=12.9u l=12.9u m=6
xcsn dacn sumn cap_cmim w=12.9u l=12.9u m=6
xcpp sump vss cap_cmim w=14.1u l=14.1u m=1
xcpn sumn vss cap_cmim w=14.1u l=14.1u m=1
xclp outp vss cap_cmim w=18.2u l=18.2u m=1
xcln outn vss cap_cmim w=18.2u l=18.2u m=1

* TOP-PLATE SWITCHES
stopp sump vx phi1 0 topswitch
stopn sumn vx phi1 0 topswitch
.model topswitch sw vt=0.5 vh=0.05 ron=200 roff=1e12

.option method=gear reltol=1e-4
.control
set num_threads=1
save outp outn sump sumn vcm vx cmc vcmref vlo vhi vbnc vbpc vbp ibias vvdd#branch
+ foldp foldn loadp loadn xota.gatenp xota.gatepp xota.tail
tran 0.1n 1000n
let tstart = 898.3n
let vod = v(outp) - v(outn)
let vsd = v(sump) - v(sumn)
let ideal = 0.4
meas tran vod80 find vod at=978.3n
meas tran vodend find vod at=993n
meas tran vsdend find vsd at=993n
meas tran vocm80 find v(outp) at=978.3n
meas tran vocm80n find v(outn) at=978.3n
meas tran vcm80 find v(vcm) at=978.3n
meas tran iavg avg vvdd#branch from=800n to=1000n
let settle = abs(vod80 - ideal) * 1000
let staticerr = abs(vodend - ideal) * 1000
let gain = 20 * log10(abs(vodend / vsdend))
let vocmerr = ((vocm80 + vocm80n) / 2 - vcm80) * 1000
let idd = -iavg * 1e6
echo "settle_error_mv = $&settle"
echo "static_error_mv = $&staticerr"
echo "dc_gain_db = $&gain"
echo "vocm_error_mv = $&vocmerr"
echo "idd_ua = $&idd"
meas tran sump_v find v(sump) at=978.3n
meas tran outp_track find v(outp) at=950n
meas tran vx_v find v(vx) at=978.3n
meas tran cmc_v find v(cmc) at=978.3n
meas tran vcmref_v find v(vcmref) at=978.3n
meas tran vlo_v find v(vlo) at=978.3n
meas tran vhi_v find v(vhi) at=978.3n
meas tran foldp_v find v(foldp) at=978.3n
meas tran loadp_v find v(loadp) at=978.3n
meas tran gatenp_v find v(xota.gatenp) at=978.3n
meas tran gatepp_v find v(xota.gatepp) at=978.3n
meas tran tail_v find v(xota.tail) at=978.3n
meas tran vbnc_v find v(vbnc) at=978.3n
meas tran vbpc_v find v(vbpc) at=978.3n
meas tran vbp_v find v(vbp) at=978.3n
meas tran vbn_v find v(ibias) at=978.3n
meas tran outp_trk find v(outp) at=890n
meas tran sump_trk find v(sump) at=890n
.endc
.end
