noise of the MDAC in hold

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

* CAPACITOR NETWORK
* The DC resistors are noiseless: in hold these capacitors carry charge only.
xcfp outp sump cap_cmim w=12.9u l=12.9u m=2
xcfn outn sumn cap_cmim w=12.9u l=12.9u m=2
rfp outp sump 100meg noisy=0
rfn outn sumn 100meg noisy=0
xcsp dacp sump cap_cmim w=12.9u l=12.9u m=6
xcsn dacn sumn cap_cmim w=12.9u l=12.9u m=6
rsp dacp sump 33.3meg noisy=0
rsn dacn sumn 33.3meg noisy=0
xcpp sump vss cap_cmim w=14.1u l=14.1u m=1
xcpn sumn vss cap_cmim w=14.1u l=14.1u m=1
rtiep sump vx 1g noisy=0
rtien sumn vx 1g noisy=0
xclp outp vss cap_cmim w=18.2u l=18.2u m=1
xcln outn vss cap_cmim w=18.2u l=18.2u m=1
bdacp dacpsrc 0 v=v(vx)-(v(vcm)-v(vx))/3
bdacn dacnsrc 0 v=v(vx)-(v(vcm)-v(vx))/3
vnoisein dacpin dacpsrc dc 0 ac 1
rdacp dacpin dacp 10
rdacn dacnsrc dacn 10

* CMFB REFRESH
brefresh refresh 0 v=v(vcmref)+(v(outp)+v(outn))/2-v(vcm)
rrefresh refresh cmc 1.03meg noisy=0

* RPPD NOISE CHECK
* One poly resistor alone on a 97 fF capacitor must show kT/C.
vrppd rppdin 0 dc 0.1 ac 1
xrppd rppdin rppdout vss rppd w=2u l=20u b=0 m=1
xcrppd rppdout vss cap_cmim w=8u l=8u m=1

* TEMPERATURE
btemp celsius 0 v=temper

.control
set num_threads=1
op
let tk = 273.15 + v(celsius)
let opcm = (v(outp) + v(outn)) / 2
echo "op_out_cm_v = $&opcm"
noise v(outp,outn) vnoisein dec 20 1k 10g
setplot noise2
* ngspice integrates to volts rms unless sqrnoise is set
let out = onoise_total * 1e6
let sampling = 2 * 1.380649e-23 * op1.tk / 1.8e-12
let total = sqrt((onoise_total / 4) ^ 2 + sampling) * 1e6
let ota = out / 4
echo "output_noise_uv = $&out"
echo "ota_input_noise_uv = $&ota"
echo "input_noise_uv = $&total"

noise v(rppdout) vrppd dec 20 1 100g
setplot noise4
let ratio = onoise_total / sqrt(1.380649e-23 * op1.tk / 97.3e-15)
echo "rppd_kt_ratio = $&ratio"
.endc
.end
