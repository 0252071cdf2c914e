* ambef_cmpnet: coarse copy of the summing network for the comparator
.subckt ambef_cmpnet vdd vss vcm inp inn outp outn wp wn p1 p1_b p2 p2_b insp insp_b insn insn_b share0 share0_b share1 share1_b

* positive side

* cu', one unit, never chopped
* 4.84 um square: one unit less the junctions of its two switches
xcup0 cup vcm sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
* smallest lvt tgate, its junctions are a few percent of one unit
xsup inp cup p1 p1_b vdd vss ambef_tgate wn=1.68 wp=1.68
xhup cup wp p2 p2_b vdd vss ambef_tgate wn=1.68 wp=1.68

* cb', eight units, polarity of the next cycle
* 5.02 um squares, 0.8% over a unit to make up for the channel of its share switch
xcbp0 cbp vcm sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
xcbp1 cbp vcm sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
xcbp2 cbp vcm sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
xcbp3 cbp vcm sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
xcbp4 cbp vcm sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
xcbp5 cbp vcm sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
xcbp6 cbp vcm sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
xcbp7 cbp vcm sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
* 5.4 kohm at worst over the swing (ss, 1.62 V, 0 C) against 0.38 pF settles in the 188 ns hold phase
xsbp0 outn cbp insp insp_b vdd vss ambef_tgate_out wn=2 wp=4
xsbp1 outp cbp insn insn_b vdd vss ambef_tgate_out wn=2 wp=4
* 3.5 kohm settles the share before the strobe, while its channel adds only about 1% to wp
xhbp cbp wp p2 p2_b vdd vss ambef_tgate wn=3 wp=3

* four-unit cap a, index 0: samples when chop = 0, shares when chop = 0
* 5 um squares of about 50 fF, which keeps each ota output within 0.6 pF in hold
xcap0 cap vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcap1 cap vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcap2 cap vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcap3 cap vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* share switch kept small, its channel loads wp
xsap outp cap insp insp_b vdd vss ambef_tgate_out wn=2 wp=4
xhap cap wp share0 share0_b vdd vss ambef_tgate wn=1.68 wp=1.68

* four-unit cap b, index 1: samples when chop = 1, shares when chop = 1
xccp0 ccp vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccp1 ccp vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccp2 ccp vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccp3 ccp vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xscp outn ccp insn insn_b vdd vss ambef_tgate_out wn=2 wp=4
xhcp ccp wp share1 share1_b vdd vss ambef_tgate wn=1.68 wp=1.68

* summing node reset
xrp wp vcm p1 p1_b vdd vss ambef_tgate wn=1.68 wp=1.68

* negative side

* cu', one unit, never chopped
* 4.84 um square: one unit less the junctions of its two switches
xcun0 cun vcm sky130_fd_pr__cap_mim_m3_1 w=4.84 l=4.84
* smallest lvt tgate, its junctions are a few percent of one unit
xsun inn cun p1 p1_b vdd vss ambef_tgate wn=1.68 wp=1.68
xhun cun wn p2 p2_b vdd vss ambef_tgate wn=1.68 wp=1.68

* cb', eight units, polarity of the next cycle
* 5.02 um squares, 0.8% over a unit to make up for the channel of its share switch
xcbn0 cbn vcm sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
xcbn1 cbn vcm sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
xcbn2 cbn vcm sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
xcbn3 cbn vcm sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
xcbn4 cbn vcm sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
xcbn5 cbn vcm sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
xcbn6 cbn vcm sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
xcbn7 cbn vcm sky130_fd_pr__cap_mim_m3_1 w=5.02 l=5.02
* 5.4 kohm at worst over the swing (ss, 1.62 V, 0 C) against 0.38 pF settles in the 188 ns hold phase
xsbn0 outp cbn insp insp_b vdd vss ambef_tgate_out wn=2 wp=4
xsbn1 outn cbn insn insn_b vdd vss ambef_tgate_out wn=2 wp=4
* 3.5 kohm settles the share before the strobe, while its channel adds only about 1% to wp
xhbn cbn wn p2 p2_b vdd vss ambef_tgate wn=3 wp=3

* four-unit cap a, index 0: samples when chop = 0, shares when chop = 0
* 5 um squares of about 50 fF, which keeps each ota output within 0.6 pF in hold
xcan0 can vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcan1 can vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcan2 can vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcan3 can vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* share switch kept small, its channel loads wp
xsan outn can insp insp_b vdd vss ambef_tgate_out wn=2 wp=4
xhan can wn share0 share0_b vdd vss ambef_tgate wn=1.68 wp=1.68

* four-unit cap b, index 1: samples when chop = 1, shares when chop = 1
xccn0 ccn vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccn1 ccn vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccn2 ccn vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccn3 ccn vcm sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xscn outp ccn insn insn_b vdd vss ambef_tgate_out wn=2 wp=4
xhcn ccn wn share1 share1_b vdd vss ambef_tgate wn=1.68 wp=1.68

* summing node reset
xrn wn vcm p1 p1_b vdd vss ambef_tgate wn=1.68 wp=1.68

.ends ambef_cmpnet
