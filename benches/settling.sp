ambef ota: compute-phase settling from the output short, and hold-phase settling

* supply, references and clocks
vsup vdd 0 pwl(0 0 1u {vdd})
vcmsrc vcmr 0 {vdd/2}
rcm vcmr vcm 100
vhi hir 0 {vdd}
rhi hir hi 50
vlo lor 0 0
rlo lor lo 50

* phases: p2 computes, p1 holds
vp2 p2r 0 pulse(0 {vdd} 2000.0000n 1n 1n 188.3125n 390.6250n)
rp2 p2r p2 50
vp2b p2br 0 pulse({vdd} 0 2000.0000n 1n 1n 188.3125n 390.6250n)
rp2b p2br p2b 50
vp1 p1r 0 pulse(0 {vdd} 1804.6875n 1n 1n 188.3125n 390.6250n)
rp1 p1r p1 50
vp1b p1br 0 pulse({vdd} 0 1804.6875n 1n 1n 188.3125n 390.6250n)
rp1b p1br p1b 50

* output short in the gap before each compute
vsh shr 0 pulse(0 {vdd} 1995.5000n 1n 1n 2.0000n 390.6250n)
rsh shr sh 50
vshb shbr 0 pulse({vdd} 0 1995.5000n 1n 1n 2.0000n 390.6250n)
rshb shbr shb 50

* ring of three feedback caps: each is in the loop for one compute and the hold after it,
* and is emptied in the hold before
vfb0 fb0r 0 pulse(0 {vdd} 2000.0000n 1n 1n 383.6250n 1171.8750n)
rfb0 fb0r fb0 50
vfb0b fb0br 0 pulse({vdd} 0 2000.0000n 1n 1n 383.6250n 1171.8750n)
rfb0b fb0br fb0b 50
vrs0 rs0r 0 pulse(0 {vdd} 2976.5625n 1n 1n 188.3125n 1171.8750n)
rrs0 rs0r rs0 50
vrs0b rs0br 0 pulse({vdd} 0 2976.5625n 1n 1n 188.3125n 1171.8750n)
rrs0b rs0br rs0b 50
vfb1 fb1r 0 pulse(0 {vdd} 2390.6250n 1n 1n 383.6250n 1171.8750n)
rfb1 fb1r fb1 50
vfb1b fb1br 0 pulse({vdd} 0 2390.6250n 1n 1n 383.6250n 1171.8750n)
rfb1b fb1br fb1b 50
vrs1 rs1r 0 pulse(0 {vdd} 2195.3125n 1n 1n 188.3125n 1171.8750n)
rrs1 rs1r rs1 50
vrs1b rs1br 0 pulse({vdd} 0 2195.3125n 1n 1n 188.3125n 1171.8750n)
rrs1b rs1br rs1b 50
vfb2 fb2r 0 pulse(0 {vdd} 2781.2500n 1n 1n 383.6250n 1171.8750n)
rfb2 fb2r fb2 50
vfb2b fb2br 0 pulse({vdd} 0 2781.2500n 1n 1n 383.6250n 1171.8750n)
rfb2b fb2br fb2b 50
vrs2 rs2r 0 pulse(0 {vdd} 2585.9375n 1n 1n 188.3125n 1171.8750n)
rrs2 rs2r rs2 50
vrs2b rs2br 0 pulse({vdd} 0 2585.9375n 1n 1n 188.3125n 1171.8750n)
rrs2b rs2br rs2b 50

* cb precharge offsets: +0.2375 V, -0.2375 V and +0.22 V before cycles 3, 4 and 5
vdp prer vcmr pwl(0.0000n 0 2791.2500n 0 2793.2500n 0.2375 3181.8750n 0.2375 3183.8750n -0.2375 3572.5000n -0.2375 3574.5000n 0.22 3963.1250n 0.22 3965.1250n 0)
rdp prer pre 100
vdn prenr vcmr pwl(0.0000n 0 2791.2500n 0 2793.2500n -0.2375 3181.8750n -0.2375 3183.8750n 0.2375 3572.5000n 0.2375 3574.5000n -0.22 3963.1250n -0.22 3965.1250n 0)
rdn prenr pren 100

* ota and bias; switches sized as in the error network
xbias vdd 0 ib ambef_bias
xdut vdd 0 sump sumn outp outn vcm ib p1 p1b p2 p2b ambef_ota
xshort outp outn sh shb vdd 0 ambef_tgate wn=8 wp=8

* p side
* feedback caps, 4 units each
xsf0p1 sump cf0pa fb0 fb0b vdd 0 ambef_tgate wn=24 wp=1.68
xcf0p0 cf0pa cf0pb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcf0p1 cf0pa cf0pb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcf0p2 cf0pa cf0pb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcf0p3 cf0pa cf0pb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xsf0p2 cf0pb outn fb0 fb0b vdd 0 ambef_tgate wn=24 wp=24
xsr0p1 cf0pa vcm rs0 rs0b vdd 0 ambef_tgate wn=3 wp=1.68
xsr0p2 cf0pb vcm rs0 rs0b vdd 0 ambef_tgate wn=24 wp=1.68
xsf1p1 sump cf1pa fb1 fb1b vdd 0 ambef_tgate wn=24 wp=1.68
xcf1p0 cf1pa cf1pb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcf1p1 cf1pa cf1pb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcf1p2 cf1pa cf1pb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcf1p3 cf1pa cf1pb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xsf1p2 cf1pb outn fb1 fb1b vdd 0 ambef_tgate wn=24 wp=24
xsr1p1 cf1pa vcm rs1 rs1b vdd 0 ambef_tgate wn=3 wp=1.68
xsr1p2 cf1pb vcm rs1 rs1b vdd 0 ambef_tgate wn=24 wp=1.68
xsf2p1 sump cf2pa fb2 fb2b vdd 0 ambef_tgate wn=24 wp=1.68
xcf2p0 cf2pa cf2pb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcf2p1 cf2pa cf2pb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcf2p2 cf2pa cf2pb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcf2p3 cf2pa cf2pb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xsf2p2 cf2pb outn fb2 fb2b vdd 0 ambef_tgate wn=24 wp=24
xsr2p1 cf2pa vcm rs2 rs2b vdd 0 ambef_tgate wn=3 wp=1.68
xsr2p2 cf2pb vcm rs2 rs2b vdd 0 ambef_tgate wn=24 wp=1.68
* cb, precharged in hold and joined to the opposite summing node in compute
xsbip1 cbip sumn p2 p2b vdd 0 ambef_tgate wn=24 wp=1.68
xsbip2 cbip vcm p1 p1b vdd 0 ambef_tgate wn=24 wp=1.68
xcbip0 cbip cbipf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbip1 cbip cbipf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbip2 cbip cbipf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbip3 cbip cbipf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbip4 cbip cbipf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbip5 cbip cbipf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbip6 cbip cbipf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbip7 cbip cbipf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xsbip3 cbipf vcm p2 p2b vdd 0 ambef_tgate wn=24 wp=1.68
xsbip4 cbipf pre p1 p1b vdd 0 ambef_tgate wn=24 wp=24
* cu, cr and cf(n-2), empty
xscup1 cup sump p2 p2b vdd 0 ambef_tgate wn=8 wp=1.68
xscup2 cup vcm p1 p1b vdd 0 ambef_tgate wn=3 wp=1.68
xccup0 cup cupf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xscup3 cupf vcm hi lo vdd 0 ambef_tgate wn=8 wp=1.68
xscrp1 crp sump p2 p2b vdd 0 ambef_tgate wn=8 wp=1.68
xscrp2 crp vcm p1 p1b vdd 0 ambef_tgate wn=3 wp=1.68
xccrp0 crp crpf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xscrp3 crpf vcm hi lo vdd 0 ambef_tgate wn=8 wp=1.68
xscop1 cop sumn p2 p2b vdd 0 ambef_tgate wn=24 wp=1.68
xscop2 cop vcm p1 p1b vdd 0 ambef_tgate wn=3 wp=1.68
xccop0 cop copf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xccop1 cop copf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xccop2 cop copf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xccop3 cop copf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xscop3 copf vcm hi lo vdd 0 ambef_tgate wn=24 wp=1.68
* sampling cb and comparator network, joined empty in hold
xsbsp1 outn cbsp p1 p1b vdd 0 ambef_tgate wn=24 wp=24
xsbsp2 cbsp vcm p2 p2b vdd 0 ambef_tgate wn=24 wp=1.68
xcbsp0 cbsp vcm sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbsp1 cbsp vcm sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbsp2 cbsp vcm sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbsp3 cbsp vcm sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbsp4 cbsp vcm sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbsp5 cbsp vcm sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbsp6 cbsp vcm sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbsp7 cbsp vcm sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xccmpp cbsp vcm sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
* wiring, switch junctions and the next stage
cwoutp outn vcm 0.4p

* n side
* feedback caps, 4 units each
xsf0n1 sumn cf0na fb0 fb0b vdd 0 ambef_tgate wn=24 wp=1.68
xcf0n0 cf0na cf0nb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcf0n1 cf0na cf0nb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcf0n2 cf0na cf0nb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcf0n3 cf0na cf0nb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xsf0n2 cf0nb outp fb0 fb0b vdd 0 ambef_tgate wn=24 wp=24
xsr0n1 cf0na vcm rs0 rs0b vdd 0 ambef_tgate wn=3 wp=1.68
xsr0n2 cf0nb vcm rs0 rs0b vdd 0 ambef_tgate wn=24 wp=1.68
xsf1n1 sumn cf1na fb1 fb1b vdd 0 ambef_tgate wn=24 wp=1.68
xcf1n0 cf1na cf1nb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcf1n1 cf1na cf1nb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcf1n2 cf1na cf1nb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcf1n3 cf1na cf1nb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xsf1n2 cf1nb outp fb1 fb1b vdd 0 ambef_tgate wn=24 wp=24
xsr1n1 cf1na vcm rs1 rs1b vdd 0 ambef_tgate wn=3 wp=1.68
xsr1n2 cf1nb vcm rs1 rs1b vdd 0 ambef_tgate wn=24 wp=1.68
xsf2n1 sumn cf2na fb2 fb2b vdd 0 ambef_tgate wn=24 wp=1.68
xcf2n0 cf2na cf2nb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcf2n1 cf2na cf2nb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcf2n2 cf2na cf2nb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcf2n3 cf2na cf2nb sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xsf2n2 cf2nb outp fb2 fb2b vdd 0 ambef_tgate wn=24 wp=24
xsr2n1 cf2na vcm rs2 rs2b vdd 0 ambef_tgate wn=3 wp=1.68
xsr2n2 cf2nb vcm rs2 rs2b vdd 0 ambef_tgate wn=24 wp=1.68
* cb, precharged in hold and joined to the opposite summing node in compute
xsbin1 cbin sump p2 p2b vdd 0 ambef_tgate wn=24 wp=1.68
xsbin2 cbin vcm p1 p1b vdd 0 ambef_tgate wn=24 wp=1.68
xcbin0 cbin cbinf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbin1 cbin cbinf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbin2 cbin cbinf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbin3 cbin cbinf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbin4 cbin cbinf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbin5 cbin cbinf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbin6 cbin cbinf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbin7 cbin cbinf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xsbin3 cbinf vcm p2 p2b vdd 0 ambef_tgate wn=24 wp=1.68
xsbin4 cbinf pren p1 p1b vdd 0 ambef_tgate wn=24 wp=24
* cu, cr and cf(n-2), empty
xscun1 cun sumn p2 p2b vdd 0 ambef_tgate wn=8 wp=1.68
xscun2 cun vcm p1 p1b vdd 0 ambef_tgate wn=3 wp=1.68
xccun0 cun cunf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xscun3 cunf vcm hi lo vdd 0 ambef_tgate wn=8 wp=1.68
xscrn1 crn sumn p2 p2b vdd 0 ambef_tgate wn=8 wp=1.68
xscrn2 crn vcm p1 p1b vdd 0 ambef_tgate wn=3 wp=1.68
xccrn0 crn crnf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xscrn3 crnf vcm hi lo vdd 0 ambef_tgate wn=8 wp=1.68
xscon1 con sump p2 p2b vdd 0 ambef_tgate wn=24 wp=1.68
xscon2 con vcm p1 p1b vdd 0 ambef_tgate wn=3 wp=1.68
xccon0 con conf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xccon1 con conf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xccon2 con conf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xccon3 con conf sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xscon3 conf vcm hi lo vdd 0 ambef_tgate wn=24 wp=1.68
* sampling cb and comparator network, joined empty in hold
xsbsn1 outp cbsn p1 p1b vdd 0 ambef_tgate wn=24 wp=24
xsbsn2 cbsn vcm p2 p2b vdd 0 ambef_tgate wn=24 wp=1.68
xcbsn0 cbsn vcm sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbsn1 cbsn vcm sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbsn2 cbsn vcm sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbsn3 cbsn vcm sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbsn4 cbsn vcm sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbsn5 cbsn vcm sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbsn6 cbsn vcm sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcbsn7 cbsn vcm sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xccmpn cbsn vcm sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
* wiring, switch junctions and the next stage
cwoutn outp vcm 0.4p

.save v(outp) v(outn)

.control
set num_threads=1
* tolerances well under the 0.05 % band
option reltol=1e-4 vntol=1e-7
tran 0.1n 4.3438u 1.5u 0.5n
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat vod
* own estimate: last exit from the 0.05 % band before the end of each phase
linearize vod
let tstep = time[1] - time[0]
let start_1 = 3.171875e-06
let end_1 = 3.361188e-06
let start_2 = 3.562500e-06
let end_2 = 3.751813e-06
let start_h = 4.148438e-06
let end_h = 4.337750e-06
echo "start_1 = $&start_1" > meta.txt
echo "end_1 = $&end_1" >> meta.txt
echo "start_2 = $&start_2" >> meta.txt
echo "end_2 = $&end_2" >> meta.txt
echo "hold_start = $&start_h" >> meta.txt
echo "hold_end = $&end_h" >> meta.txt

let n = length(time)
let i0 = floor((start_1 - time[0])/tstep)
let k = floor((end_1 - time[0])/tstep)
let final = vod[k]
let band = 5e-4*abs(final)
while k gt i0
  if abs(vod[k] - final) gt band
    break
  end
  let k = k - 1
end
let settle_0 = (time[k] - start_1)*1e9

let i0 = floor((start_2 - time[0])/tstep)
let k = floor((end_2 - time[0])/tstep)
let final = vod[k]
let band = 5e-4*abs(final)
while k gt i0
  if abs(vod[k] - final) gt band
    break
  end
  let k = k - 1
end
let settle_1 = (time[k] - start_2)*1e9

let i0 = floor((start_h - time[0])/tstep)
let k = floor((end_h - time[0])/tstep)
let final = vod[k]
let band = 5e-4*abs(final)
while k gt i0
  if abs(vod[k] - final) gt band
    break
  end
  let k = k - 1
end
let settle_2 = (time[k] - start_h)*1e9
let settle_est_ns = max(settle_0, settle_1)
let hold_settle_est_ns = settle_2
let step_pos_v = vod[floor((end_1 - time[0])/tstep)]
let step_neg_v = vod[floor((end_2 - time[0])/tstep)]
let held_v = vod[floor((end_h - time[0])/tstep)]
echo "settle_est_ns = $&settle_est_ns"
echo "hold_settle_est_ns = $&hold_settle_est_ns"
echo "step_pos_v = $&step_pos_v"
echo "step_neg_v = $&step_neg_v"
echo "held_v = $&held_v"
.endc
.end
