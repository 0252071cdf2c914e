* ota in the error path's compute and hold load: ring of three cf, cb precharged from pre/pren,
* cu, cr and cf(n-2) empty, the sampling cb and the comparator network joined empty in hold
* the deck drives p1, p2, sh, fb0..fb2, rs0..rs2 (with their _b nets named ...b), hi, lo, pre and pren

* ota and bias; switches sized and of the kinds of the error network
xbias vdd 0 ib ambef_bias
xdut vdd 0 sump sumn outp outn vcm ib p1 p1b p2 p2b ambef_ota
xshort outp outn sh shb vdd 0 ambef_tgate wn=8 wp=8

* p side
* feedback caps, 4 units each
xsf0p1 sump cf0pa fb0 fb0b vdd 0 ambef_tgate wn=24 wp=1.68
xcf0p0 cf0pa cf0pb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf0p1 cf0pa cf0pb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf0p2 cf0pa cf0pb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf0p3 cf0pa cf0pb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsf0p2 cf0pb outn fb0 fb0b vdd 0 ambef_tgate_out wn=24 wp=48
xsr0p1 cf0pa vcm rs0 rs0b vdd 0 ambef_tgate wn=3 wp=1.68
xsr0p2 cf0pb vcm rs0 rs0b vdd 0 ambef_tgate wn=24 wp=1.68
xsf1p1 sump cf1pa fb1 fb1b vdd 0 ambef_tgate wn=24 wp=1.68
xcf1p0 cf1pa cf1pb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf1p1 cf1pa cf1pb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf1p2 cf1pa cf1pb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf1p3 cf1pa cf1pb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsf1p2 cf1pb outn fb1 fb1b vdd 0 ambef_tgate_out wn=24 wp=48
xsr1p1 cf1pa vcm rs1 rs1b vdd 0 ambef_tgate wn=3 wp=1.68
xsr1p2 cf1pb vcm rs1 rs1b vdd 0 ambef_tgate wn=24 wp=1.68
xsf2p1 sump cf2pa fb2 fb2b vdd 0 ambef_tgate wn=24 wp=1.68
xcf2p0 cf2pa cf2pb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf2p1 cf2pa cf2pb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf2p2 cf2pa cf2pb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf2p3 cf2pa cf2pb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsf2p2 cf2pb outn fb2 fb2b vdd 0 ambef_tgate_out wn=24 wp=48
xsr2p1 cf2pa vcm rs2 rs2b vdd 0 ambef_tgate wn=3 wp=1.68
xsr2p2 cf2pb vcm rs2 rs2b vdd 0 ambef_tgate wn=24 wp=1.68
* cb, precharged in hold and joined to the opposite summing node in compute
xsbip1 cbip sumn p2 p2b vdd 0 ambef_tgate wn=24 wp=1.68
xsbip2 cbip vcm p1 p1b vdd 0 ambef_tgate wn=24 wp=1.68
xcbip0 cbip cbipf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbip1 cbip cbipf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbip2 cbip cbipf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbip3 cbip cbipf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbip4 cbip cbipf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbip5 cbip cbipf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbip6 cbip cbipf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbip7 cbip cbipf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsbip3 cbipf vcm p2 p2b vdd 0 ambef_tgate wn=24 wp=1.68
xsbip4 cbipf pre p1 p1b vdd 0 ambef_tgate_out wn=24 wp=48
* cu, cr and cf(n-2), empty
xscup1 cup sump p2 p2b vdd 0 ambef_tgate wn=8 wp=1.68
xscup2 cup vcm p1 p1b vdd 0 ambef_tgate wn=3 wp=1.68
xccup0 cup cupf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xscup3 cupf vcm hi lo vdd 0 ambef_tgate wn=8 wp=1.68
xscrp1 crp sump p2 p2b vdd 0 ambef_tgate wn=8 wp=1.68
xscrp2 crp vcm p1 p1b vdd 0 ambef_tgate wn=3 wp=1.68
xccrp0 crp crpf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xscrp3 crpf vcm hi lo vdd 0 ambef_tgate wn=8 wp=1.68
xscop1 cop sumn p2 p2b vdd 0 ambef_tgate wn=24 wp=1.68
xscop2 cop vcm p1 p1b vdd 0 ambef_tgate wn=3 wp=1.68
xccop0 cop copf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xccop1 cop copf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xccop2 cop copf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xccop3 cop copf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xscop3 copf vcm hi lo vdd 0 ambef_tgate wn=24 wp=1.68
* sampling cb and comparator network, joined empty in hold
xsbsp1 outn cbsp p1 p1b vdd 0 ambef_tgate_out wn=24 wp=48
xsbsp2 cbsp vcm p2 p2b vdd 0 ambef_tgate wn=24 wp=1.68
xcbsp0 cbsp vcm sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbsp1 cbsp vcm sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbsp2 cbsp vcm sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbsp3 cbsp vcm sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbsp4 cbsp vcm sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbsp5 cbsp vcm sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbsp6 cbsp vcm sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbsp7 cbsp vcm sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xccmpp cbsp vcm sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
* wiring, switch junctions and the next stage
cwoutp outn vcm 0.4p

* n side
* feedback caps, 4 units each
xsf0n1 sumn cf0na fb0 fb0b vdd 0 ambef_tgate wn=24 wp=1.68
xcf0n0 cf0na cf0nb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf0n1 cf0na cf0nb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf0n2 cf0na cf0nb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf0n3 cf0na cf0nb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsf0n2 cf0nb outp fb0 fb0b vdd 0 ambef_tgate_out wn=24 wp=48
xsr0n1 cf0na vcm rs0 rs0b vdd 0 ambef_tgate wn=3 wp=1.68
xsr0n2 cf0nb vcm rs0 rs0b vdd 0 ambef_tgate wn=24 wp=1.68
xsf1n1 sumn cf1na fb1 fb1b vdd 0 ambef_tgate wn=24 wp=1.68
xcf1n0 cf1na cf1nb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf1n1 cf1na cf1nb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf1n2 cf1na cf1nb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf1n3 cf1na cf1nb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsf1n2 cf1nb outp fb1 fb1b vdd 0 ambef_tgate_out wn=24 wp=48
xsr1n1 cf1na vcm rs1 rs1b vdd 0 ambef_tgate wn=3 wp=1.68
xsr1n2 cf1nb vcm rs1 rs1b vdd 0 ambef_tgate wn=24 wp=1.68
xsf2n1 sumn cf2na fb2 fb2b vdd 0 ambef_tgate wn=24 wp=1.68
xcf2n0 cf2na cf2nb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf2n1 cf2na cf2nb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf2n2 cf2na cf2nb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf2n3 cf2na cf2nb sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsf2n2 cf2nb outp fb2 fb2b vdd 0 ambef_tgate_out wn=24 wp=48
xsr2n1 cf2na vcm rs2 rs2b vdd 0 ambef_tgate wn=3 wp=1.68
xsr2n2 cf2nb vcm rs2 rs2b vdd 0 ambef_tgate wn=24 wp=1.68
* cb, precharged in hold and joined to the opposite summing node in compute
xsbin1 cbin sump p2 p2b vdd 0 ambef_tgate wn=24 wp=1.68
xsbin2 cbin vcm p1 p1b vdd 0 ambef_tgate wn=24 wp=1.68
xcbin0 cbin cbinf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbin1 cbin cbinf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbin2 cbin cbinf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbin3 cbin cbinf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbin4 cbin cbinf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbin5 cbin cbinf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbin6 cbin cbinf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbin7 cbin cbinf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xsbin3 cbinf vcm p2 p2b vdd 0 ambef_tgate wn=24 wp=1.68
xsbin4 cbinf pren p1 p1b vdd 0 ambef_tgate_out wn=24 wp=48
* cu, cr and cf(n-2), empty
xscun1 cun sumn p2 p2b vdd 0 ambef_tgate wn=8 wp=1.68
xscun2 cun vcm p1 p1b vdd 0 ambef_tgate wn=3 wp=1.68
xccun0 cun cunf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xscun3 cunf vcm hi lo vdd 0 ambef_tgate wn=8 wp=1.68
xscrn1 crn sumn p2 p2b vdd 0 ambef_tgate wn=8 wp=1.68
xscrn2 crn vcm p1 p1b vdd 0 ambef_tgate wn=3 wp=1.68
xccrn0 crn crnf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xscrn3 crnf vcm hi lo vdd 0 ambef_tgate wn=8 wp=1.68
xscon1 con sump p2 p2b vdd 0 ambef_tgate wn=24 wp=1.68
xscon2 con vcm p1 p1b vdd 0 ambef_tgate wn=3 wp=1.68
xccon0 con conf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xccon1 con conf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xccon2 con conf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xccon3 con conf sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xscon3 conf vcm hi lo vdd 0 ambef_tgate wn=24 wp=1.68
* sampling cb and comparator network, joined empty in hold
xsbsn1 outp cbsn p1 p1b vdd 0 ambef_tgate_out wn=24 wp=48
xsbsn2 cbsn vcm p2 p2b vdd 0 ambef_tgate wn=24 wp=1.68
xcbsn0 cbsn vcm sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbsn1 cbsn vcm sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbsn2 cbsn vcm sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbsn3 cbsn vcm sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbsn4 cbsn vcm sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbsn5 cbsn vcm sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbsn6 cbsn vcm sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcbsn7 cbsn vcm sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xccmpn cbsn vcm sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
* wiring, switch junctions and the next stage
cwoutn outp vcm 0.4p
