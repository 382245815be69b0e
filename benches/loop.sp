loop gains of the MDAC in hold and track, broken by double injection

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

* CASE
* tr = 1 for track, lev = output offset per side in hold; v* and i* select the injection
.param tr=0 lev=0
.param v5=0 i5=0 v6=0 i6=0 v1=0 i1=0 v2=0 i2=0 v3=0 i3=0 v4=0 i4=0

* PHASES
* DC and AC take the first level; the transient leaves hold at 18 ns, tracks, and holds again from 118 ns
vphi1 phi1 0 pulse({tr*vdd} {vdd} 20n 0.3n 0.3n 95.7n 1)
vphi1b phi1b 0 pulse({(1-tr)*vdd} 0 20n 0.3n 0.3n 95.7n 1)
vphi2 phi2 0 pulse({(1-tr)*vdd} 0 18n 0.3n 0.3n 99.7n 1)
vphi2b phi2b 0 pulse({tr*vdd} {vdd} 18n 0.3n 0.3n 99.7n 1)

* DEVICE UNDER TEST
xbias ibias vbp vbnc vbpc vlo vhi vcmref vx pd pdb vdd vss bias
xota sump sumn outp outn vcm phi1 phi1b pd pdb vdd vss vbp ibias vbnc vbpc vlo vhi cmc
+ foldp foldn loadp loadn sensefoldp sensefoldn senseloadp senseloadn ota
xcmfb outp outn cmcnet vcm vcmref phi1 phi1b phi2 phi2b pre preb vdd vss cmfb

* LOOP BREAKS
vprbdp sump netp dc 0 ac {v5/2}
vprbdn sumn netn dc 0 ac {-v5/2}
iinjdp 0 netp dc 0 ac {i5/2}
iinjdn 0 netn dc 0 ac {-i5/2}
vprbc cmc cmcnet dc 0 ac {v6}
iinjc 0 cmcnet dc 0 ac {i6}
vprb1 sensefoldp foldp dc 0 ac {v1}
iinj1 0 foldp dc 0 ac {i1}
vprb2 sensefoldn foldn dc 0 ac {v2}
iinj2 0 foldn dc 0 ac {i2}
vprb3 senseloadp loadp dc 0 ac {v3}
iinj3 0 loadp dc 0 ac {i3}
vprb4 senseloadn loadn dc 0 ac {v4}
iinj4 0 loadn dc 0 ac {i4}

* CAPACITOR NETWORK
* Each capacitor has a resistor in the same ratio so that the references set the hold level at DC.
xcfp outpf netp cap_cmim w=12.9u l=12.9u m=2
xcfn outnf netn cap_cmim w=12.9u l=12.9u m=2
rfp outpf netp 100meg
rfn outnf netn 100meg
xcsp dacp netp cap_cmim w=12.9u l=12.9u m=6
xcsn dacn netn cap_cmim w=12.9u l=12.9u m=6
rsp dacp netp 33.3meg
rsn dacn netn 33.3meg
xcpp netp vss cap_cmim w=14.1u l=14.1u m=1
xcpn netn vss cap_cmim w=14.1u l=14.1u m=1
rtiep netp vx 1g
rtien netn vx 1g
xclp outpl vss cap_cmim w=18.2u l=18.2u m=1
xcln outnl vss cap_cmim w=18.2u l=18.2u m=1
bdacp dacpsrc 0 v=v(vx)-(v(vcm)+{lev}-v(vx))/3
bdacn dacnsrc 0 v=v(vx)-(v(vcm)-{lev}-v(vx))/3
rdacp dacpsrc dacp 10
rdacn dacnsrc dacn 10

* TRACK SWITCHES
* ngspice keeps a sw element off in .ac after a reset, so the static cases use resistors set by tr, and the
* switch on phi1 serves the transient alone.
stopp netp vx phi1 0 benchswitch
stopn netn vx phi1 0 benchswitch
.model benchswitch sw vt=0.5 vh=0.05 ron=10 roff=1e12
rtopp netp vx {10+1e12*(1-tr)}
rtopn netn vx {10+1e12*(1-tr)}
rflipp outp outpf {10+1e12*tr}
rflipn outn outnf {10+1e12*tr}
rloadp outp outpl {10+1e12*tr}
rloadn outn outnl {10+1e12*tr}

* CMFB REFRESH
* The refresh capacitors, 97 fF per side at 5 MHz, act as 1 MOhm from cmc to vcmref shifted by the
* output common-mode error.
brefresh refresh 0 v=v(vcmref)+(v(outp)+v(outn))/2-v(vcm)
rrefresh refresh cmcnet 1.03meg

.control
set num_threads=1
let worst = vector(3)
let worst[0] = 999
let worst[1] = 999
let worst[2] = 999

* OPERATING POINT AGAINST THE TRANSIENT
op
let opcm = (v(outp) + v(outn)) / 2
let opsp = v(sump)
let opsn = v(sumn)
tran 0.1n 216n
meas tran trp find v(outp) at=212n
meas tran trn find v(outn) at=212n
meas tran trsp find v(sump) at=212n
meas tran trsn find v(sumn) at=212n
let e1 = abs((trp + trn) / 2 - op1.opcm)
let e2 = abs(trsp - op1.opsp)
let e3 = abs(trsn - op1.opsn)
let operr = 1000 * e1
if e2 > e1
  let operr = 1000 * e2
end
if (e3 > e1) & (e3 > e2)
  let operr = 1000 * e3
end
echo "op_error_mv = $&operr"
echo "op_sum_v = $&op1.opsp"
echo "op_out_cm_v = $&op1.opcm"

* LOOPS
* 5 the differential loop, 6 the common-mode loop, 1 to 4 the boosters; hold at three levels, then
* track (case 9) without the differential loop
foreach case 0 0.2 -0.2 9
  if $case eq 9
    alterparam tr=1
    alterparam lev=0
    set loops = ( 6 1 2 3 4 )
  else
    alterparam tr=0
    alterparam lev=$case
    set loops = ( 5 6 1 2 3 4 )
  end
  foreach loop $loops
    alterparam v$loop=1
    reset
    ac dec 20 1k 10g
    set vplot = $curplot
    alterparam v$loop=0
    alterparam i$loop=1
    reset
    ac dec 20 1k 10g
    set iplot = $curplot
    alterparam i$loop=0
    if $loop eq 5
      let tv = ({$vplot}.v(netn) - {$vplot}.v(netp)) / ({$vplot}.v(sump) - {$vplot}.v(sumn))
      let ip = {$iplot}.i(vprbdp) - {$iplot}.i(vprbdn)
      let slot = 0
    end
    if $loop eq 6
      let tv = -{$vplot}.v(cmcnet) / {$vplot}.v(cmc)
      let ip = {$iplot}.i(vprbc)
      let slot = 1
    end
    if $loop eq 1
      let tv = -{$vplot}.v(foldp) / {$vplot}.v(sensefoldp)
      let ip = {$iplot}.i(vprb1)
      let slot = 2
    end
    if $loop eq 2
      let tv = -{$vplot}.v(foldn) / {$vplot}.v(sensefoldn)
      let ip = {$iplot}.i(vprb2)
      let slot = 2
    end
    if $loop eq 3
      let tv = -{$vplot}.v(loadp) / {$vplot}.v(senseloadp)
      let ip = {$iplot}.i(vprb3)
      let slot = 2
    end
    if $loop eq 4
      let tv = -{$vplot}.v(loadn) / {$vplot}.v(senseloadn)
      let ip = {$iplot}.i(vprb4)
      let slot = 2
    end
    let ti = -(1 + ip) / ip
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tdb = db(t)
    let tph = 180 / pi * cph(t)
    let ph0 = tph[0]
    let wrap = 360 * floor((ph0 + 180) / 360)
    meas ac fu when tdb=0 fall=1
    meas ac phu find tph at=fu
    let pm = 180 + phu - wrap
    let dcdb = tdb[0]
    echo "case $case loop $loop: dc $&dcdb dB, unity $&fu Hz, margin $&pm deg"
    if pm < worst[slot]
      let worst[slot] = pm
    end
  end
end
let pmd = worst[0]
let pmc = worst[1]
let pmb = worst[2]
echo "phase_margin_deg = $&pmd"
echo "cm_phase_margin_deg = $&pmc"
echo "booster_phase_margin_deg = $&pmb"
.endc
.end
