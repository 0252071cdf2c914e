ambef ota: loop gain, dc gain and noise in the hold and compute configurations

* the error network's switches as a load, on the kit's devices, so that the drawn ota's configuration holds no undrawn cell
.subckt load_switch a b en enb vdd vss wn=24 wp=24
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=4 ad={0.29*wn*3/4} as={0.29*wn*3/4} pd={1.5*wn+1.2} ps={1.5*wn+1.2}
xp a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=4 ad={0.29*wp*3/4} as={0.29*wp*3/4} pd={1.5*wp+1.2} ps={1.5*wp+1.2}
.ends load_switch

* supplies and references
* the supply is a plain dc level here, because every analysis starts from an operating point
vsup vdd 0 {vdd}
vcmsrc vcmr 0 {vdd/2}
rcm vcmr vcm 100

* clock levels for hold (p1 high) and compute (p2 high)
vhi hir 0 {vdd}
rhi hir hi 50
vlo lor 0 0
rlo lor lo 50

* hold configuration; switches sized as in the error network
xbh vdd 0 ibh ambef_bias
xh vdd 0 sump sumn outp outn vcm ibh hi lo lo hi ambef_ota

* feedback caps of 4 units through a switch at each plate
xsfhp1 sump cfhpa hi lo vdd 0 load_switch wn=24 wp=1.68
xcfhp1 cfhpa cfhpb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcfhp2 cfhpa cfhpb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcfhp3 cfhpa cfhpb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcfhp4 cfhpa cfhpb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsfhp2 cfhpb outn hi lo vdd 0 load_switch wn=24 wp=24
xsfhn1 sumn cfhna hi lo vdd 0 load_switch wn=24 wp=1.68
xcfhn1 cfhna cfhnb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcfhn2 cfhna cfhnb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcfhn3 cfhna cfhnb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcfhn4 cfhna cfhnb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsfhn2 cfhnb outp hi lo vdd 0 load_switch wn=24 wp=24

* open switches of cu, cb, cf(n-2) and cr on the summing nodes
xsohp1 sump vcm lo hi vdd 0 load_switch wn=8 wp=1.68
xsohp2 sump vcm lo hi vdd 0 load_switch wn=24 wp=1.68
xsohp3 sump vcm lo hi vdd 0 load_switch wn=24 wp=1.68
xsohp4 sump vcm lo hi vdd 0 load_switch wn=8 wp=1.68
xsohn1 sumn vcm lo hi vdd 0 load_switch wn=8 wp=1.68
xsohn2 sumn vcm lo hi vdd 0 load_switch wn=24 wp=1.68
xsohn3 sumn vcm lo hi vdd 0 load_switch wn=24 wp=1.68
xsohn4 sumn vcm lo hi vdd 0 load_switch wn=8 wp=1.68

* output short, open in hold
xshort outp outn lo hi vdd 0 load_switch wn=8 wp=8

* cb of 8 units on each output, far plate to vcm through its bottom-plate switch
xsbhp outp cbhp hi lo vdd 0 load_switch wn=24 wp=24
xcbhp1 cbhp cbhpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbhp2 cbhp cbhpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbhp3 cbhp cbhpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbhp4 cbhp cbhpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbhp5 cbhp cbhpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbhp6 cbhp cbhpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbhp7 cbhp cbhpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbhp8 cbhp cbhpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsbhpf cbhpf vcm hi lo vdd 0 load_switch wn=24 wp=1.68
xsbhn outn cbhn hi lo vdd 0 load_switch wn=24 wp=24
xcbhn1 cbhn cbhnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbhn2 cbhn cbhnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbhn3 cbhn cbhnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbhn4 cbhn cbhnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbhn5 cbhn cbhnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbhn6 cbhn cbhnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbhn7 cbhn cbhnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbhn8 cbhn cbhnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsbhnf cbhnf vcm hi lo vdd 0 load_switch wn=24 wp=1.68
* voltage held across cb, for its noise
bcbd cbd 0 v = v(cbhp) - v(cbhpf) - v(cbhn) + v(cbhnf)

* comparator network and wiring with the next stage
cwcmphp outp vcm 0.6p
cwcmphn outn vcm 0.6p
cwouthp outp vcm 0.4p
cwouthn outn vcm 0.4p

* dc paths that vanish above 10 Hz
* the inputs get differential feedback only, since a dc path from output to input common mode
* is positive feedback and can hold the whole amplifier off
bhfp hfp 0 v = v(vcm) - 0.5*(v(outp) - v(outn))
bhfn hfn 0 v = v(vcm) + 0.5*(v(outp) - v(outn))
lhfp hfp sump 1e9
lhfn hfn sumn 1e9
* the sc common-mode loop has no dc solution of its own, so its steady state is imposed through an inductor
bhcm hcm 0 v = v(xh.cmref) + 0.5*(v(outp) + v(outn)) - v(vcm)
lhcm hcm xh.cmc 1e9

* current injections: outputs in the first run, inputs and cmc in the second
ihop 0 outp dc 0 ac 1
ihon 0 outn dc 0 ac 1 180
ihcp 0 outp dc 0 ac 1
ihcn 0 outn dc 0 ac 1
ihip 0 sump dc 0 ac 0
ihin 0 sumn dc 0 ac 0
ihcc 0 xh.cmc dc 0 ac 0

* compute configuration, with its own mid-rail source
* sharing vcm with the hold configuration made every operating point fall back to gmin stepping
vcmcsrc vcmcr 0 {vdd/2}
rcmc vcmcr vcmc 100
xbc vdd 0 ibc ambef_bias
xc vdd 0 scp scn cop con vcmc ibc lo hi hi lo ambef_ota
vnoise scp sumcp dc 0 ac 1

* feedback caps
xsfcp1 sumcp cfcpa hi lo vdd 0 load_switch wn=24 wp=1.68
xcfcp1 cfcpa cfcpb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcfcp2 cfcpa cfcpb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcfcp3 cfcpa cfcpb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcfcp4 cfcpa cfcpb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsfcp2 cfcpb con hi lo vdd 0 load_switch wn=24 wp=24
xsfcn1 scn cfcna hi lo vdd 0 load_switch wn=24 wp=1.68
xcfcn1 cfcna cfcnb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcfcn2 cfcna cfcnb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcfcn3 cfcna cfcnb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcfcn4 cfcna cfcnb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsfcn2 cfcnb cop hi lo vdd 0 load_switch wn=24 wp=24

* cu, cb, cf(n-2) and cr joined, far plates switched to vcmc
xsucp sumcp cucp hi lo vdd 0 load_switch wn=8 wp=1.68
xcucp cucp cucpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsucpf cucpf vcmc hi lo vdd 0 load_switch wn=8 wp=1.68
xsucn scn cucn hi lo vdd 0 load_switch wn=8 wp=1.68
xcucn cucn cucnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsucnf cucnf vcmc hi lo vdd 0 load_switch wn=8 wp=1.68
xsrcp sumcp crcp hi lo vdd 0 load_switch wn=8 wp=1.68
xcrcp crcp crcpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsrcpf crcpf vcmc hi lo vdd 0 load_switch wn=8 wp=1.68
xsrcn scn crcn hi lo vdd 0 load_switch wn=8 wp=1.68
xcrcn crcn crcnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsrcnf crcnf vcmc hi lo vdd 0 load_switch wn=8 wp=1.68
xsbcp sumcp cbcp hi lo vdd 0 load_switch wn=24 wp=1.68
xcbcp1 cbcp cbcpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbcp2 cbcp cbcpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbcp3 cbcp cbcpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbcp4 cbcp cbcpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbcp5 cbcp cbcpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbcp6 cbcp cbcpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbcp7 cbcp cbcpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbcp8 cbcp cbcpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsbcpf cbcpf vcmc hi lo vdd 0 load_switch wn=24 wp=1.68
xsbcn scn cbcn hi lo vdd 0 load_switch wn=24 wp=1.68
xcbcn1 cbcn cbcnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbcn2 cbcn cbcnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbcn3 cbcn cbcnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbcn4 cbcn cbcnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbcn5 cbcn cbcnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbcn6 cbcn cbcnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbcn7 cbcn cbcnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbcn8 cbcn cbcnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsbcnf cbcnf vcmc hi lo vdd 0 load_switch wn=24 wp=1.68
xspcp sumcp cpcp hi lo vdd 0 load_switch wn=24 wp=1.68
xcpcp1 cpcp cpcpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcpcp2 cpcp cpcpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcpcp3 cpcp cpcpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcpcp4 cpcp cpcpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xspcpf cpcpf vcmc hi lo vdd 0 load_switch wn=24 wp=1.68
xspcn scn cpcn hi lo vdd 0 load_switch wn=24 wp=1.68
xcpcn1 cpcn cpcnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcpcn2 cpcn cpcnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcpcn3 cpcn cpcnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcpcn4 cpcn cpcnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xspcnf cpcnf vcmc hi lo vdd 0 load_switch wn=24 wp=1.68

* output short open, wiring and next stage
xshortc cop con lo hi vdd 0 load_switch wn=8 wp=8
cwoutcp cop vcmc 0.4p
cwoutcn con vcmc 0.4p

* dc paths and injections as in hold
bcfp cfp 0 v = v(vcmc) - 0.5*(v(cop) - v(con))
bcfn cfn 0 v = v(vcmc) + 0.5*(v(cop) - v(con))
lcfp cfp sumcp 1e9
lcfn cfn scn 1e9
bccm ccm 0 v = v(xc.cmref) + 0.5*(v(cop) + v(con)) - v(vcmc)
lccm ccm xc.cmc 1e9
icop 0 cop dc 0 ac 1
icon 0 con dc 0 ac 1 180
iccp 0 cop dc 0 ac 1
iccn 0 con dc 0 ac 1
icip 0 scp dc 0 ac 0
icin 0 scn dc 0 ac 0
iccc 0 xc.cmc dc 0 ac 0

* die temperature in celsius, for the noise factor
btemp tempc 0 v = temper

* one cf of 4 units alone, for its capacitance at this corner
vcfm cfm 0 dc 0 ac 1
xcfm1 cfm 0 sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcfm2 cfm 0 sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcfm3 cfm 0 sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcfm4 cfm 0 sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95

* transconductance, outputs held at vcm
xbg vdd 0 ibg ambef_bias
xg vdd 0 gip gin gop gon vcm ibg hi lo lo hi ambef_ota
vgip gip vcm dc 0 ac 0.5
vgin gin vcm dc 0 ac 0.5 180
vgop gop vcm 0
vgon gon vcm 0
bgcm gcm 0 v = v(xg.cmref)
lgcm gcm xg.cmc 1e9

.control
set num_threads=1

op

* input-referred noise, compute configuration, thermal part read at 1 MHz
noise v(cop, con) vnoise dec 20 1e3 1e8
let vn_1m = noise1.inoise_spectrum[60]
set noiseplot = $curplot

* output noise integrated from 10 kHz, where the polarity alternation already treats it as an offset, to 1 GHz
noise v(cop, con) vnoise dec 20 1e4 1e9 1
let noise_compute_v2 = onoise_total^2
set computeplot = $curplot
noise v(cbd) vnoise dec 20 1e4 1e9 1
let noise_hold_v2 = onoise_total^2
set holdplot = $curplot
alter vnoise acmag=0

* first run: feedback factors from output injection
ac dec 20 1 1e9
set firstplot = $curplot
let hd = (v(sump) - v(sumn))/(v(outp) - v(outn))
let hc = v(xh.cmc)/(0.5*(v(outp) + v(outn)))
let hdc = (v(scp) - v(scn))/(v(cop) - v(con))
let hcc = v(xc.cmc)/(0.5*(v(cop) + v(con)))
let gmd = i(vgop) - i(vgon)
let cfm = mag(i(vcfm))/(2*pi*frequency)

alter ihop acmag=0
alter ihon acmag=0
alter ihcp acmag=0
alter ihcn acmag=0
alter icop acmag=0
alter icon acmag=0
alter iccp acmag=0
alter iccn acmag=0
alter ihip acmag=1
alter ihin acmag=1
alter ihin acphase=180
alter ihcc acmag=1
alter icip acmag=1
alter icin acmag=1
alter icin acphase=180
alter iccc acmag=1

* second run: forward gains from input and cmc injection
ac dec 20 1 1e9
let gd = (v(outp) - v(outn))/(v(sump) - v(sumn))
let gc = 0.5*(v(outp) + v(outn))/v(xh.cmc)
let gdc = (v(cop) - v(con))/(v(scp) - v(scn))
let gcc = 0.5*(v(cop) + v(con))/v(xc.cmc)

* loop gains, positive at low frequency
* the unity crossing is the last falling one, because below about 10 Hz the dc paths of the fixture can take a loop gain through 0 dB too
let td = -gd*{$firstplot}.hd
let tc = -gc*{$firstplot}.hc
let tdc = -gdc*{$firstplot}.hdc
let tcc = -gcc*{$firstplot}.hcc
let td_db = db(td)
let tc_db = db(tc)
let tdc_db = db(tdc)
let tcc_db = db(tcc)
let td_ph = 180/pi*cph(td)
let tc_ph = 180/pi*cph(tc)
let tdc_ph = 180/pi*cph(tdc)
let tcc_ph = 180/pi*cph(tcc)
let a_db = db(gd)
let ac_db = db(gdc)

meas ac gain_hold find a_db at=10
meas ac gain_comp find ac_db at=10
meas ac fu_hold when td_db=0 fall=last
meas ac ph_hold find td_ph when td_db=0 fall=last
meas ac fu_cm when tc_db=0 fall=last
meas ac ph_cm find tc_ph when tc_db=0 fall=last
meas ac fu_comp when tdc_db=0 fall=last
meas ac ph_comp find tdc_ph when tdc_db=0 fall=last
meas ac fu_cmc when tcc_db=0 fall=last
meas ac ph_cmc find tcc_ph when tcc_db=0 fall=last
let gm_lin = mag({$firstplot}.gmd)
meas ac gm_s find gm_lin at=1000
let cf_lin = {$firstplot}.cfm
meas ac cf_f find cf_lin at=1000
* compute feedback factor, for the model's summing-node capacitance
let beta_lin = mag({$firstplot}.hdc)
meas ac beta_c find beta_lin at=1000

let gain_db = gain_hold
* margins folded into -180 to 180, since leakage at 1 Hz can start the unwrapped phase a turn away
let pm_deg = 180 + ph_hold - 360*floor((360 + ph_hold)/360)
let cm_pm_deg = 180 + ph_cm - 360*floor((360 + ph_cm)/360)
let gain_compute_db = gain_comp
let pm_compute_deg = 180 + ph_comp - 360*floor((360 + ph_comp)/360)
let cm_pm_compute_deg = 180 + ph_cmc - 360*floor((360 + ph_cmc)/360)
let ugf_hold_mhz = fu_hold/1e6
let ugf_compute_mhz = fu_comp/1e6
let ugf_cm_mhz = fu_cm/1e6
let gm_ms = gm_s*1e3

let noise_nv_rthz = {$noiseplot}.vn_1m*1e9
* noise factor against a differential pair of single transistors of the measured gm, gamma included
let noise_factor = {$noiseplot}.vn_1m^2*gm_s/(8*1.380649e-23*(273.15 + op1.v(tempc)))

echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "gain_compute_db = $&gain_compute_db"
echo "pm_compute_deg = $&pm_compute_deg"
echo "cm_pm_compute_deg = $&cm_pm_compute_deg"
echo "ugf_hold_mhz = $&ugf_hold_mhz"
echo "ugf_compute_mhz = $&ugf_compute_mhz"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "gm_ms = $&gm_ms"
echo "noise_nv_rthz = $&noise_nv_rthz"
echo "noise_factor = $&noise_factor"
let noise_compute = {$computeplot}.noise_compute_v2
let noise_hold = {$holdplot}.noise_hold_v2
let cf_pf = cf_f*1e12
let temp_c = op1.v(tempc)
echo "noise_compute_v2 = $&noise_compute" > noise.txt
echo "noise_hold_v2 = $&noise_hold" >> noise.txt
echo "cf_pf = $&cf_pf" >> noise.txt
echo "temp_c = $&temp_c" >> noise.txt
echo "beta_compute = $&beta_c" >> noise.txt

.endc
.end
