* ambef_errnet: error sample-and-hold and summing network
.subckt ambef_errnet vdd vss vcm inp inn vrefp vrefn sump sumn outp outn
+ p1 p1_b p1e p1e_b p2 p2_b gap gap_b insp insp_b insn insn_b dacp dacp_b dacn dacn_b
+ fb0 fb0_b fb1 fb1_b fb2 fb2_b fx0 fx0_b fx1 fx1_b fx2 fx2_b inj0 inj0_b inj1 inj1_b inj2 inj2_b
+ rs0 rs0_b rs1 rs1_b rs2 rs2_b yv0 yv0_b yv1 yv1_b yv2 yv2_b

* capacitor units are cap_mim_m3_1 19.95 x 19.95 um (0.808 pF at tt), top plate (c0) on the
* summing side
* because the bottom plate carries the substrate parasitic

* input cap cu, 1 unit, chopped at the input side
* pmos widths of 1.68 um: with one side at vcm or a summing node the lvt nmos conducts alone at ss, cold
xcup  cubp cuap sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcun  cubn cuan sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
* input side, 16/16 um; it opens after the bottom plate, so its own charge does not reach cu, but its
* resistance sets how the bottom-plate switch's charge divides between vcm and cu: at 3/3 um (12.5 kohm at
* vcm + 0.21 V, ss) that division followed the input, which gave a third harmonic of -78.5 dBc on the
* 0.6 FS sine at ss, and the loop fit's residual at ss fell from 155 to 87 uV rms at 16 um (74 uV ideal)
xsuip  cuap inp  insp insp_b vdd vss ambef_tgate wn=16 wp=16
xsuxp  cuap inn  insn insn_b vdd vss ambef_tgate wn=16 wp=16
xsuin  cuan inn  insp insp_b vdd vss ambef_tgate wn=16 wp=16
xsuxn  cuan inp  insn insn_b vdd vss ambef_tgate wn=16 wp=16
* compute path, 8 um: 1.35 kohm each at ss, 2 ns on 0.75 pF, well inside the loop's 20 ns
xsuvp  cuap vcm  p2   p2_b   vdd vss ambef_tgate wn=8 wp=1.68
xsusp  cubp sump p2   p2_b   vdd vss ambef_tgate wn=8 wp=1.68
xsuvn  cuan vcm  p2   p2_b   vdd vss ambef_tgate wn=8 wp=1.68
xsusn  cubn sumn p2   p2_b   vdd vss ambef_tgate wn=8 wp=1.68
* bottom plate, 3 um: 7.8 kohm at ss, sampling only; it opens first and at vcm, so its charge is constant
xsubp  cubp vcm  p1e  p1e_b  vdd vss ambef_tgate wn=3 wp=1.68
xsubn  cubn vcm  p1e  p1e_b  vdd vss ambef_tgate wn=3 wp=1.68

* dac cap cr, 1 unit; its far plate floats until dacp or dacn closes
xcrp  crbp crap sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcrn  crbn cran sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
* reset to vcm on both plates in phi1, 3 um: 12 ns on 0.75 pF
xsrvp  crap vcm   p1   p1_b   vdd vss ambef_tgate wn=3 wp=1.68
xsrbp  crbp vcm   p1   p1_b   vdd vss ambef_tgate wn=3 wp=1.68
xsrvn  cran vcm   p1   p1_b   vdd vss ambef_tgate wn=3 wp=1.68
xsrbn  crbn vcm   p1   p1_b   vdd vss ambef_tgate wn=3 wp=1.68
* compute path, 8 um; the pmos is kept only on the vrefp side, where the nmos is off at ss (2.3 kohm)
xsrpp  crap vrefp dacp dacp_b vdd vss ambef_tgate wn=8 wp=8
xsrnp  crap vrefn dacn dacn_b vdd vss ambef_tgate wn=8 wp=1.68
xsrpn  cran vrefn dacp dacp_b vdd vss ambef_tgate wn=8 wp=1.68
xsrnn  cran vrefp dacn dacn_b vdd vss ambef_tgate wn=8 wp=8
xsrsp  crbp sump  p2   p2_b   vdd vss ambef_tgate wn=8 wp=1.68
xsrsn  crbn sumn  p2   p2_b   vdd vss ambef_tgate wn=8 wp=1.68

* history cap cb = 2 cf, 8 units a side; injects into the opposite summing node for -2 s[n-1]
xcb0p cbbp cbap sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcb1p cbbp cbap sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcb2p cbbp cbap sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcb3p cbbp cbap sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcb4p cbbp cbap sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcb5p cbbp cbap sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcb6p cbbp cbap sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcb7p cbbp cbap sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcb0n cbbn cban sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcb1n cbbn cban sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcb2n cbbn cban sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcb3n cbbn cban sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcb4n cbbn cban sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcb5n cbbn cban sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcb6n cbbn cban sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcb7n cbbn cban sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
* sampling in phi1: the output side takes the lvt pmos, 370 ohm at worst over the swing at ss, 1.62 V, 0 C
xsbop  cbap outp p1   p1_b   vdd vss ambef_tgate_out wn=24 wp=48
xsbon  cban outn p1   p1_b   vdd vss ambef_tgate_out wn=24 wp=48
* the bottom plates are joined to each other, not each to vcm: the outputs' common mode still drifts at the
* end of the hold at ss, and through plates held at vcm that drift drove a current through the output-side
* switches, whose resistance differs between the high and the low output, so it left a difference on the
* held charge (the 2 s[n-1] path 0.06% strong at ss); joined plates carry only the differential current
* 8 um, 1.35 kohm at vcm, ss: 7 ns with both output-side switches on the two Cb in series; 3 um let the
* loop's NTF(1) at ss run off to 1.7e-3, and 24 and 48 um took the 2 s[n-1] path weak at ff
* pmos 8 um: its channel charge offsets the nmos's, which the two plates share unequally through the
* output-side switches; with 1.68 um NTF(1) at ff read 6.3e-4, with 8 um 4.7e-4
xsbbj  cbbp cbbn p1e  p1e_b  vdd vss ambef_tgate wn=8 wp=8
* weak common-mode pins, lvt 0.42/8 (estimated 0.2 Mohm each at ss): the joined plates follow the outputs'
* common mode within one hold (1.2 us on the two Cb) and sit near vcm over many cycles
xmbcp  cbbp p1e  vcm  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbcn  cbbn p1e  vcm  vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* compute path, 24 um: 414 ohm at vcm, ss (500 ohm limit)
xsbvp  cbap vcm  p2   p2_b   vdd vss ambef_tgate wn=24 wp=1.68
xsbsp  cbbp sumn p2   p2_b   vdd vss ambef_tgate wn=24 wp=1.68
xsbvn  cban vcm  p2   p2_b   vdd vss ambef_tgate wn=24 wp=1.68
xsbsn  cbbn sump p2   p2_b   vdd vss ambef_tgate wn=24 wp=1.68

* three rotating feedback caps, 4 units a side: feedback, idle, then inject and reset
xcf00p cfx0p cfy0p sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf01p cfx0p cfy0p sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf02p cfx0p cfy0p sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf03p cfx0p cfy0p sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf00n cfx0n cfy0n sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf01n cfx0n cfy0n sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf02n cfx0n cfy0n sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf03n cfx0n cfy0n sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf10p cfx1p cfy1p sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf11p cfx1p cfy1p sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf12p cfx1p cfy1p sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf13p cfx1p cfy1p sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf10n cfx1n cfy1n sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf11n cfx1n cfy1n sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf12n cfx1n cfy1n sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf13n cfx1n cfy1n sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf20p cfx2p cfy2p sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf21p cfx2p cfy2p sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf22p cfx2p cfy2p sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf23p cfx2p cfy2p sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf20n cfx2n cfy2n sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf21n cfx2n cfy2n sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf22n cfx2n cfy2n sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95
xcf23n cfx2n cfy2n sky130_fd_pr__cap_mim_m3_1 w=19.95 l=19.95

* cf0 switches
* summing side, output side, injection and far plate carry the compute charge: 24 um (414 ohm at vcm, ss)
* the summing side opens first, so the output side's channel charge stays off the held charge
xsf0sp cfx0p sump fx0  fx0_b  vdd vss ambef_tgate wn=24 wp=1.68
xsf0op cfy0p outp fb0  fb0_b  vdd vss ambef_tgate_out wn=24 wp=48
xsf0ip cfx0p sumn inj0 inj0_b vdd vss ambef_tgate wn=24 wp=1.68
xsf0yp cfy0p vcm  yv0  yv0_b  vdd vss ambef_tgate wn=24 wp=1.68
xsf0sn cfx0n sumn fx0  fx0_b  vdd vss ambef_tgate wn=24 wp=1.68
xsf0on cfy0n outn fb0  fb0_b  vdd vss ambef_tgate_out wn=24 wp=48
xsf0in cfx0n sump inj0 inj0_b vdd vss ambef_tgate wn=24 wp=1.68
xsf0yn cfy0n vcm  yv0  yv0_b  vdd vss ambef_tgate wn=24 wp=1.68
* reset of the summing plate in phi1, 3 um: 25 ns with the far plate switch, on a residual that the
* injection has already brought near zero
xsf0xp cfx0p vcm  rs0  rs0_b  vdd vss ambef_tgate wn=3 wp=1.68
xsf0xn cfx0n vcm  rs0  rs0_b  vdd vss ambef_tgate wn=3 wp=1.68

* cf1 switches
* summing side, output side, injection and far plate carry the compute charge: 24 um (414 ohm at vcm, ss)
* the summing side opens first, so the output side's channel charge stays off the held charge
xsf1sp cfx1p sump fx1  fx1_b  vdd vss ambef_tgate wn=24 wp=1.68
xsf1op cfy1p outp fb1  fb1_b  vdd vss ambef_tgate_out wn=24 wp=48
xsf1ip cfx1p sumn inj1 inj1_b vdd vss ambef_tgate wn=24 wp=1.68
xsf1yp cfy1p vcm  yv1  yv1_b  vdd vss ambef_tgate wn=24 wp=1.68
xsf1sn cfx1n sumn fx1  fx1_b  vdd vss ambef_tgate wn=24 wp=1.68
xsf1on cfy1n outn fb1  fb1_b  vdd vss ambef_tgate_out wn=24 wp=48
xsf1in cfx1n sump inj1 inj1_b vdd vss ambef_tgate wn=24 wp=1.68
xsf1yn cfy1n vcm  yv1  yv1_b  vdd vss ambef_tgate wn=24 wp=1.68
* reset of the summing plate in phi1, 3 um: 25 ns with the far plate switch, on a residual that the
* injection has already brought near zero
xsf1xp cfx1p vcm  rs1  rs1_b  vdd vss ambef_tgate wn=3 wp=1.68
xsf1xn cfx1n vcm  rs1  rs1_b  vdd vss ambef_tgate wn=3 wp=1.68

* cf2 switches
* summing side, output side, injection and far plate carry the compute charge: 24 um (414 ohm at vcm, ss)
* the summing side opens first, so the output side's channel charge stays off the held charge
xsf2sp cfx2p sump fx2  fx2_b  vdd vss ambef_tgate wn=24 wp=1.68
xsf2op cfy2p outp fb2  fb2_b  vdd vss ambef_tgate_out wn=24 wp=48
xsf2ip cfx2p sumn inj2 inj2_b vdd vss ambef_tgate wn=24 wp=1.68
xsf2yp cfy2p vcm  yv2  yv2_b  vdd vss ambef_tgate wn=24 wp=1.68
xsf2sn cfx2n sumn fx2  fx2_b  vdd vss ambef_tgate wn=24 wp=1.68
xsf2on cfy2n outn fb2  fb2_b  vdd vss ambef_tgate_out wn=24 wp=48
xsf2in cfx2n sump inj2 inj2_b vdd vss ambef_tgate wn=24 wp=1.68
xsf2yn cfy2n vcm  yv2  yv2_b  vdd vss ambef_tgate wn=24 wp=1.68
* reset of the summing plate in phi1, 3 um: 25 ns with the far plate switch, on a residual that the
* injection has already brought near zero
xsf2xp cfx2p vcm  rs2  rs2_b  vdd vss ambef_tgate wn=3 wp=1.68
xsf2xn cfx2n vcm  rs2  rs2_b  vdd vss ambef_tgate wn=3 wp=1.68

* output short in the gap before each compute, 8 um: 0.4 ns on the bare outputs, and any residual only
* changes where the compute starts
xsshort outp outn gap gap_b vdd vss ambef_tgate wn=8 wp=8

* wire estimates: m3 bottom plates at about 0.03 fF/um2 plus routing, summing and output buses
cwcuap cuap vss 15f
cwcuan cuan vss 15f
cwcrap crap vss 15f
cwcran cran vss 15f
cwcbap cbap vss 100f
cwcban cban vss 100f
cwcfy0p cfy0p vss 50f
cwcfy0n cfy0n vss 50f
cwcfy1p cfy1p vss 50f
cwcfy1n cfy1n vss 50f
cwcfy2p cfy2p vss 50f
cwcfy2n cfy2n vss 50f
cwsump sump vss 40f
cwsumn sumn vss 40f
cwoutp outp vss 100f
cwoutn outn vss 100f
.ends ambef_errnet
