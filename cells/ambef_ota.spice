.subckt ambef_ota vdd vss inp inn outp outn vcm ib p1 p1_b p2 p2_b

* every transistor but the common-mode switches is about 1.94 times as wide as in the first
* sizing, at about 1.08 times its currents: lower saturation voltages for swing at ss and 70 C,
* more hold gain at 70 C, less mismatch for compute settling among the slow corner's samples,
* and the current for error-network units of 0.81 pF rather than 0.75 pF (design notes)

* input pair, each half split for recycling
* lvt, 77.6/0.5 per half: weak inversion for gm/id near 25 at vcm, l=0.5 for offset
xm1ap fp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=77.6 l=0.5 nf=8 ad=14.065 as=14.065 pd=102.626 ps=102.626
xm1bp dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=77.6 l=0.5 nf=8 ad=14.065 as=14.065 pd=102.626 ps=102.626
xm1an fn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=77.6 l=0.5 nf=8 ad=14.065 as=14.065 pd=102.626 ps=102.626
xm1bn dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=77.6 l=0.5 nf=8 ad=14.065 as=14.065 pd=102.626 ps=102.626

* tail, 36 units of the ib diode, for compute settling at ss, 0 C with the smaller recycling ratio
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=174.6 l=1 nf=36 ad=25.317 as=26.7332 pd=194.776 ps=205.64

* recycling mirrors 1:2, each crossed to the opposite fold
* a ratio of 2 rather than 3 cuts the mirrored half's noise gain from 9 to 4
* l=0.75 trims the vds mismatch between diode and output, w keeps vsg near 1.1 V at ss
xm3ap dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=46.65 l=0.75 nf=3 ad=9.019 as=9.019 pd=64.4547 ps=64.4547
xm3an dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=46.65 l=0.75 nf=3 ad=9.019 as=9.019 pd=64.4547 ps=64.4547
xm3bp fp dn vdd vdd sky130_fd_pr__pfet_01v8 w=93.3 l=0.75 nf=6 ad=13.5285 as=18.038 pd=96.6821 ps=128.9095
xm3bn fn dp vdd vdd sky130_fd_pr__pfet_01v8 w=93.3 l=0.75 nf=6 ad=13.5285 as=18.038 pd=96.6821 ps=128.9095

* pmos cascodes, l=1 for output resistance, w for a low saturation voltage at ss
xm4p outn vbpc fp vdd sky130_fd_pr__pfet_01v8 w=77.6 l=1 nf=4 ad=16.878 as=16.878 pd=119.698 ps=119.698
xm4n outp vbpc fn vdd sky130_fd_pr__pfet_01v8 w=77.6 l=1 nf=4 ad=16.878 as=16.878 pd=119.698 ps=119.698

* nmos cascodes, l=1 for output resistance
xm5p outn vbnc sp vss sky130_fd_pr__nfet_01v8 w=38.8 l=1 nf=2 ad=11.252 as=11.252 pd=79.928 ps=79.928
xm5n outp vbnc sn vss sky130_fd_pr__nfet_01v8 w=38.8 l=1 nf=2 ad=11.252 as=11.252 pd=79.928 ps=79.928

* sinks, 2 fixed units and 4 under common-mode control
* the fixed part stays under the cascode current at ss, 0 C, so the common-mode loop keeps its range
xm6p sp ib vss vss sky130_fd_pr__nfet_01v8 w=9.7 l=1 nf=2 ad=1.4065 as=2.813 pd=10.8252 ps=21.6504
xm6n sn ib vss vss sky130_fd_pr__nfet_01v8 w=9.7 l=1 nf=2 ad=1.4065 as=2.813 pd=10.8252 ps=21.6504
xm7p sp cmc vss vss sky130_fd_pr__nfet_01v8 w=19.4 l=1 nf=4 ad=2.813 as=4.2195 pd=21.6504 ps=32.4756
xm7n sn cmc vss vss sky130_fd_pr__nfet_01v8 w=19.4 l=1 nf=4 ad=2.813 as=4.2195 pd=21.6504 ps=32.4756

* bias from ib, the 4.85/1 unit sets every nmos current density
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4.85 l=1 ad=1.4065 as=1.4065 pd=10.8252 ps=10.8252

* half units, to save current
xmb1 pd ib vss vss sky130_fd_pr__nfet_01v8 w=2.42 l=1 ad=0.7024 as=0.7024 pd=5.977 ps=5.977
xmb2 vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=2.42 l=1 ad=0.7024 as=0.7024 pd=5.977 ps=5.977
xmb3 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=3.88 l=1 ad=1.1252 as=1.1252 pd=8.8852 ps=8.8852
xmb4 vbnc pd vdd vdd sky130_fd_pr__pfet_01v8 w=3.88 l=1 ad=1.1252 as=1.1252 pd=8.8852 ps=8.8852
xmb5 cmref pd vdd vdd sky130_fd_pr__pfet_01v8 w=3.88 l=1 ad=1.1252 as=1.1252 pd=8.8852 ps=8.8852

* narrow and long diodes put about 0.18 V across the mirrors and 0.16 V across the sinks
* (ss, 0 C)
xmb6 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.82 l=2.4 ad=0.2381 as=0.2381 pd=2.7724 ps=2.7724
xmb7 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.82 l=3.5 ad=0.2381 as=0.2381 pd=2.7724 ps=2.7724

* common-mode reference, a half unit like the sinks' density
xmb8 cmref cmref vss vss sky130_fd_pr__nfet_01v8 w=2.42 l=1 ad=0.7024 as=0.7024 pd=5.977 ps=5.977

* switched-capacitor common-mode feedback
* cs is charged to vcm - cmref in compute and joins cc in hold, which keeps it off the compute load
* cc 9x9 (about 0.17 pF) against the sink gates, cs 6x6, switches at the smallest lvt bin
* each switch is a transmission gate, lvt nmos and pmos of 2 um in four fingers, written out here
* so that the OTA's netlist stands alone
xccp outp cmc sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcsp cap cbp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xsapn cap p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.2 ps=4.2
xsapp cap p2_b vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.2 ps=4.2
xsbpn cbp p2 cmref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.2 ps=4.2
xsbpp cbp p2_b cmref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.2 ps=4.2
xscpn cap p1 outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.2 ps=4.2
xscpp cap p1_b outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.2 ps=4.2
xsdpn cbp p1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.2 ps=4.2
xsdpp cbp p1_b cmc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.2 ps=4.2
xccn outn cmc sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xcsn can cbn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xsann can p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.2 ps=4.2
xsanp can p2_b vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.2 ps=4.2
xsbnn cbn p2 cmref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.2 ps=4.2
xsbnp cbn p2_b cmref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.2 ps=4.2
xscnn can p1 outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.2 ps=4.2
xscnp can p1_b outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.2 ps=4.2
xsdnn cbn p1 cmc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.2 ps=4.2
xsdnp cbn p1_b cmc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=4 ad=0.435 as=0.435 pd=4.2 ps=4.2
.ends ambef_ota
