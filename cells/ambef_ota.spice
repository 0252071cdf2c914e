.subckt ambef_ota vdd vss inp inn outp outn vcm ib p1 p1_b p2 p2_b

* every transistor but the common-mode switches is about 1.7 times as wide as in the first
* sizing, at the same currents: lower saturation voltages for swing at ss and 70 C, more hold
* gain at 70 C, and less mismatch for compute settling among the slow corner's samples
* (design notes)

* input pair, each half split for recycling
* lvt, 68/0.5 per half: weak inversion for gm/id near 25 at vcm, l=0.5 for offset
xm1ap fp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=68 l=0.5 nf=8 ad=12.325 as=12.325 pd=89.93 ps=89.93
xm1bp dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=68 l=0.5 nf=8 ad=12.325 as=12.325 pd=89.93 ps=89.93
xm1an fn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=68 l=0.5 nf=8 ad=12.325 as=12.325 pd=89.93 ps=89.93
xm1bn dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=68 l=0.5 nf=8 ad=12.325 as=12.325 pd=89.93 ps=89.93

* tail, 36 units of the ib diode, for compute settling at ss, 0 C with the smaller recycling ratio
xmtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=153 l=1 nf=36 ad=22.185 as=23.426 pd=170.68 ps=180.2

* recycling mirrors 1:2, each crossed to the opposite fold
* a ratio of 2 rather than 3 cuts the mirrored half's noise gain from 9 to 4
* l=0.75 trims the vds mismatch between diode and output, w keeps vsg near 1.1 V at ss
xm3ap dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=40.8 l=0.75 nf=3 ad=7.888 as=7.888 pd=56.372 ps=56.372
xm3an dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=40.8 l=0.75 nf=3 ad=7.888 as=7.888 pd=56.372 ps=56.372
xm3bp fp dn vdd vdd sky130_fd_pr__pfet_01v8 w=81.6 l=0.75 nf=6 ad=11.832 as=15.776 pd=84.558 ps=112.744
xm3bn fn dp vdd vdd sky130_fd_pr__pfet_01v8 w=81.6 l=0.75 nf=6 ad=11.832 as=15.776 pd=84.558 ps=112.744

* pmos cascodes, l=1 for output resistance, w for a low saturation voltage at ss
xm4p outn vbpc fp vdd sky130_fd_pr__pfet_01v8 w=68 l=1 nf=4 ad=14.79 as=14.79 pd=104.89 ps=104.89
xm4n outp vbpc fn vdd sky130_fd_pr__pfet_01v8 w=68 l=1 nf=4 ad=14.79 as=14.79 pd=104.89 ps=104.89

* nmos cascodes, l=1 for output resistance
xm5p outn vbnc sp vss sky130_fd_pr__nfet_01v8 w=34 l=1 nf=2 ad=9.86 as=9.86 pd=70.04 ps=70.04
xm5n outp vbnc sn vss sky130_fd_pr__nfet_01v8 w=34 l=1 nf=2 ad=9.86 as=9.86 pd=70.04 ps=70.04

* sinks, 2 fixed units and 4 under common-mode control
* the fixed part stays under the cascode current at ss, 0 C, so the common-mode loop keeps its range
xm6p sp ib vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=1 nf=2 ad=1.2325 as=2.465 pd=9.486 ps=18.972
xm6n sn ib vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=1 nf=2 ad=1.2325 as=2.465 pd=9.486 ps=18.972
xm7p sp cmc vss vss sky130_fd_pr__nfet_01v8 w=17 l=1 nf=4 ad=2.465 as=3.6975 pd=18.972 ps=28.458
xm7n sn cmc vss vss sky130_fd_pr__nfet_01v8 w=17 l=1 nf=4 ad=2.465 as=3.6975 pd=18.972 ps=28.458

* bias from ib, the 4.25/1 unit sets every nmos current density
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=1 ad=1.2325 as=1.2325 pd=9.486 ps=9.486

* half units, to save current
xmb1 pd ib vss vss sky130_fd_pr__nfet_01v8 w=2.12 l=1 ad=0.6154 as=0.6154 pd=5.236 ps=5.236
xmb2 vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=2.12 l=1 ad=0.6154 as=0.6154 pd=5.236 ps=5.236
xmb3 pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=1 ad=0.986 as=0.986 pd=7.786 ps=7.786
xmb4 vbnc pd vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=1 ad=0.986 as=0.986 pd=7.786 ps=7.786
xmb5 cmref pd vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=1 ad=0.986 as=0.986 pd=7.786 ps=7.786

* narrow and long diodes put about 0.18 V across the mirrors and 0.16 V across the sinks
* (ss, 0 C)
xmb6 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.72 l=2.4 ad=0.2091 as=0.2091 pd=2.4343 ps=2.4343
xmb7 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=3.5 ad=0.2091 as=0.2091 pd=2.4343 ps=2.4343

* common-mode reference, a half unit like the sinks' density
xmb8 cmref cmref vss vss sky130_fd_pr__nfet_01v8 w=2.12 l=1 ad=0.6154 as=0.6154 pd=5.236 ps=5.236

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
