ota open-loop gain and unity-gain frequency into 1.2 pF per side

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
vpre pre 0 0
vpreb preb 0 {vdd}

* HOLD PHASES
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0

* DEVICE UNDER TEST
xbias ibias vbp vbnc vbpc vlo vhi vcmref vx pd pdb vdd vss bias
xota sump sumn outp outn vcm phi1 phi1b pd pdb vdd vss vbp ibias vbnc vbpc vlo vhi cmc
+ foldp foldn loadp loadn foldp foldn loadp loadn ota
xcmfb outp outn cmc vcm vcmref phi1 phi1b phi2 phi2b pre preb vdd vss cmfb

* LOAD
xclp outp vss cap_cmim w=28.2u l=28.2u m=1
xcln outn vss cap_cmim w=28.2u l=28.2u m=1

* INPUT
* A weak DC path (beta 0.01) sets the operating point; the 1 F couplings carry the signal above 1 Hz.
rfbp outp sump 1g
rfbn outn sumn 1g
rgp sump vx 10meg
rgn sumn vx 10meg
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac -0.5
cinp inp sump 1
cinn inn sumn 1

* CMFB REFRESH
brefresh refresh 0 v=v(vcmref)+(v(outp)+v(outn))/2-v(vcm)
rrefresh refresh cmc 1.03meg

.control
set num_threads=1
ac dec 20 10 10g
let a = (v(outp) - v(outn)) / (v(sump) - v(sumn))
let adb = db(a)
meas ac a1k find adb at=1k
meas ac gbw when adb=0
let gbwmhz = gbw / 1e6
echo "open_loop_gain_db = $&a1k"
echo "gbw_mhz = $&gbwmhz"
.endc
.end
