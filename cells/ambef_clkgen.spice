* ambef_clkgen: clock buffers, gap pulse, ring of three with chop, switch drivers

.subckt ambef_clkgen_inv a y vdd vss wn=0.42 wp=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ambef_clkgen_inv

.subckt ambef_clkgen_nand2 a b y vdd vss wn=0.42 wp=0.84 l=0.15
xn1 y a m vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ambef_clkgen_nand2

.subckt ambef_clkgen_nand3 a b c y vdd vss wn=0.42 wp=0.84 l=0.15
xn1 y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn3 m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ambef_clkgen_nand3

.subckt ambef_clkgen_nor2 a b y vdd vss wn=0.42 wp=0.84 l=0.15
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 y b m vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ambef_clkgen_nor2

.subckt ambef_clkgen_aoi21 a1 a2 b y vdd vss wn=0.42 wp=0.84 l=0.15
* y = not(a1 and a2 or b)
xn1 y a1 m vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 m a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn3 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 k a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 k a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp3 y b k vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ambef_clkgen_aoi21

.subckt ambef_clkgen_aoi22 a1 a2 b1 b2 y vdd vss wn=0.42 wp=0.84 l=0.15
* y = not(a1 and a2 or b1 and b2)
xn1 y a1 m1 vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 m1 a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn3 y b1 m2 vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn4 m2 b2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 k a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 k a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp3 y b1 k vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp4 y b2 k vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ambef_clkgen_aoi22

.subckt ambef_clkgen_aoi_or3 a b c d e y vdd vss wn=0.42 wp=0.84 l=0.15
* y = not(a and (b or c or d) or e)
xn1 y e vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 y a m vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn3 m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn4 m c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn5 m d vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 k e vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 y a k vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp3 k1 b k vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp4 k2 c k1 vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp5 y d k2 vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ambef_clkgen_aoi_or3

.subckt ambef_clkgen_aoi_or2 a b c e y vdd vss wn=0.42 wp=0.84 l=0.15
* y = not(a and (b or c) or e)
xn1 y e vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 y a m vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn3 m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn4 m c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 k e vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 y a k vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp3 k1 b k vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp4 y c k1 vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ambef_clkgen_aoi_or2

.subckt ambef_clkgen_oai21 a b c y vdd vss wn=0.42 wp=0.84 l=0.15
* y = not((a or b) and c)
xn1 y a m vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 y b m vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn3 m c vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 k a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 y b k vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ambef_clkgen_oai21

.subckt ambef_clkgen_latch d s sb en enb vdd vss wn=0.42 wp=0.84 l=0.15
* static latch: the input gate overdrives a 3 um long keeper, which a minimum nor through the gate must beat
xtn d en s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtp d enb s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfn sb s vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xfp sb s vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xkn s sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp s sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ambef_clkgen_latch

.subckt ambef_clkgen_driver a x xb mid vdd vss wn=3 wp=6 wns=0.84 wps=1.68 l=0.15
* x = not a after one stage, xb = a after two, skew is one small stage
xsn mid a vss vss sky130_fd_pr__nfet_01v8 w={wns} l={l} ad={0.29*wns} as={0.29*wns} pd={2*wns+0.58} ps={2*wns+0.58}
xsp mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wps} l={l} ad={0.29*wps} as={0.29*wps} pd={2*wps+0.58} ps={2*wps+0.58}
xxn x a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xxp x a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xbn xb mid vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xbp xb mid vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ambef_clkgen_driver

.subckt ambef_clkgen vdd vss phi1 phi2 rst_n d bit_out stb p1 p1_b p1e p1e_b p2 p2_b gap gap_b insp insp_b insn insn_b dacp dacp_b dacn dacn_b fb0 fb0_b fb1 fb1_b fb2 fb2_b inj0 inj0_b inj1 inj1_b inj2 inj2_b rs0 rs0_b rs1 rs1_b rs2 rs2_b yv0 yv0_b yv1 yv1_b yv2 yv2_b share0 share0_b share1 share1_b

* input buffers
* minimum first stage, second stage fans out to about eight gates
xbuf1a phi1 phase1_n vdd vss ambef_clkgen_inv
xbuf1b phase1_n phase1 vdd vss ambef_clkgen_inv wn=0.84 wp=1.68
xbuf2a phi2 phase2_n vdd vss ambef_clkgen_inv
xbuf2b phase2_n phase2 vdd vss ambef_clkgen_inv wn=0.84 wp=1.68

* phase1 delayed by about 1 ns for the early p1e edge
* the long channel sets the delay, the second stage restores a sharp edge for ten gate inputs
xdel1a phase1 phase1_late_n vdd vss ambef_clkgen_inv wn=0.42 wp=0.42 l=1.2
xdel1b phase1_late_n phase1_late vdd vss ambef_clkgen_inv wn=0.84 wp=1.68

* p1 rises with phase1 and falls with the delayed copy, p1e the reverse
* gates sized up to drive the big driver inputs with sharp edges
* default drivers (3 um nmos, 6 um pmos) carry ten 24 um switches with sub-ns edges
xp1g phase1 phase1_late p1_pre_n vdd vss ambef_clkgen_nor2 wn=0.84 wp=3.36
xp1d p1_pre_n p1 p1_b p1_mid vdd vss ambef_clkgen_driver
xp1eg phase1 phase1_late p1e_pre_n vdd vss ambef_clkgen_nand2 wn=1.68 wp=1.68
xp1ed p1e_pre_n p1e p1e_b p1e_mid vdd vss ambef_clkgen_driver

* p2, one stage more than phase2 so it lines up with p1
xp2g phase2 p2_pre_n vdd vss ambef_clkgen_inv wn=0.84 wp=1.68
xp2d p2_pre_n p2 p2_b p2_mid vdd vss ambef_clkgen_driver

* gap pulse
* p1 is sensed at the driver output, and a long-channel inverter keeps gap at least 0.5 ns after the switches open
xp1off p1 p1_off vdd vss ambef_clkgen_inv wn=0.42 wp=0.84 l=0.8
xp1on p1_off p1_on vdd vss ambef_clkgen_inv
* set once p1_off has fallen, cleared by phi2, so the pulse comes only before phi2
* setting it from phi1 itself would race p1_off and fire a pulse at phi1 rising
xhold1 phase2 hold_n hold vdd vss ambef_clkgen_nor2
xhold2 p1_on hold hold_n vdd vss ambef_clkgen_nor2
* nophase drops at phi1 rising before hold can set, which removed a pulse there at ff
xnophase phi1 phi2 nophase vdd vss ambef_clkgen_nor2 wn=0.84 wp=1.68
xgapg hold p1_off nophase gap_pre_n vdd vss ambef_clkgen_nand3 wn=0.84 wp=0.84
* medium driver, 2 to 4 switches
xgapd gap_pre_n gap gap_b gap_int vdd vss ambef_clkgen_driver wn=1.2 wp=2.4 wns=1.68 wps=3.36

* reset synchronizer
* master captures rst_n in phi1, slave releases the reset inside the gap
xrstb rst_n rst_b vdd vss ambef_clkgen_inv
xrsm rst_n run_master reset_master phase1 phase1_n vdd vss ambef_clkgen_latch
xrsmc run_master rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrss reset_master reset reset_n gap_int gap_pre_n vdd vss ambef_clkgen_latch wn=0.84 wp=1.68
xrssc reset rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ring of three and chop, master in phi1, slave in the gap
* the reset is synchronous through the next-state gates
xnext0 ring2_n reset_master next0 vdd vss ambef_clkgen_nor2
xnext1 ring0_n reset_master next1 vdd vss ambef_clkgen_nor2
xnext2 ring1_n run_master next2 vdd vss ambef_clkgen_nand2
xnextc chop reset_master chop_next vdd vss ambef_clkgen_nor2
xr0m next0 ring0_m ring0_m_n phase1 phase1_n vdd vss ambef_clkgen_latch
xr0s ring0_m_n ring0_n ring0 gap_int gap_pre_n vdd vss ambef_clkgen_latch wn=0.84 wp=1.68
xr1m next1 ring1_m ring1_m_n phase1 phase1_n vdd vss ambef_clkgen_latch
xr1s ring1_m_n ring1_n ring1 gap_int gap_pre_n vdd vss ambef_clkgen_latch wn=0.84 wp=1.68
xr2m next2 ring2_m ring2_m_n phase1 phase1_n vdd vss ambef_clkgen_latch
xr2s ring2_m_n ring2_n ring2 gap_int gap_pre_n vdd vss ambef_clkgen_latch wn=0.84 wp=1.68
xcm chop_next chop_m chop_m_n phase1 phase1_n vdd vss ambef_clkgen_latch
xcs chop_m_n chop_weak chop gap_int gap_pre_n vdd vss ambef_clkgen_latch wn=0.84 wp=1.68
* buffered complement, the latch node itself is held only by the keeper
xchopn chop chop_n vdd vss ambef_clkgen_inv wn=0.84 wp=1.68

* input sampling polarity
* every p1 decode takes phase1 and its delayed copy directly, so its output moves with p1
xinspg phase1 phase1_late chop_n insp_pre_n vdd vss ambef_clkgen_oai21 wn=1.68 wp=3.36
xinspd insp_pre_n insp insp_b insp_mid vdd vss ambef_clkgen_driver wn=1.2 wp=2.4 wns=1.68 wps=3.36
xinsng phase1 phase1_late chop insn_pre_n vdd vss ambef_clkgen_oai21 wn=1.68 wp=3.36
xinsnd insn_pre_n insn insn_b insn_mid vdd vss ambef_clkgen_driver wn=1.2 wp=2.4 wns=1.68 wps=3.36

* comparator strobe, phi2 delayed by about 2 ns
xstb1 phase2 strobe_a vdd vss ambef_clkgen_inv wn=0.42 wp=0.42 l=1
xstb2 strobe_a strobe_b vdd vss ambef_clkgen_inv wn=0.42 wp=0.42 l=1
xstb3 strobe_b strobe_c vdd vss ambef_clkgen_inv
xstb4 strobe_c stb vdd vss ambef_clkgen_inv wn=0.84 wp=1.68

* late phase, a further delay after the strobe so the comparator has decided
* one long stage for the delay, then a short one so the dac drivers see a sharp edge and keep their pairs aligned
xlate1 strobe_b late_a vdd vss ambef_clkgen_inv wn=0.42 wp=0.42 l=5
xlate2 late_a late_b vdd vss ambef_clkgen_inv
xlateg phase2 late_b late_n vdd vss ambef_clkgen_nand2 wn=0.84 wp=1.68

* dac polarity, chop xnor d
xdn d d_n vdd vss ambef_clkgen_inv
xxnor chop d_n chop_n d xnor vdd vss ambef_clkgen_aoi22
xxor xnor xor vdd vss ambef_clkgen_inv
xdacpg late_n xor dacp_pre vdd vss ambef_clkgen_nor2 wn=0.84 wp=3.36
xdacpd dacp_pre dacp_b dacp dacp_mid vdd vss ambef_clkgen_driver wn=1.2 wp=2.4 wns=1.68 wps=3.36
xdacng late_n xnor dacn_pre vdd vss ambef_clkgen_nor2 wn=0.84 wp=3.36
xdacnd dacn_pre dacn_b dacn dacn_mid vdd vss ambef_clkgen_driver wn=1.2 wp=2.4 wns=1.68 wps=3.36

* feedback caps, fb_i = ring_i and (p1 or p2), or reset
* gates sized for the big driver inputs, wider pmos for the stack of four
xfb0g ring0 phase1 phase1_late phase2 reset fb0_pre_n vdd vss ambef_clkgen_aoi_or3 wn=0.84 wp=2.52
xfb0d fb0_pre_n fb0 fb0_b fb0_mid vdd vss ambef_clkgen_driver
xfb1g ring1 phase1 phase1_late phase2 reset fb1_pre_n vdd vss ambef_clkgen_aoi_or3 wn=0.84 wp=2.52
xfb1d fb1_pre_n fb1 fb1_b fb1_mid vdd vss ambef_clkgen_driver
xfb2g ring2 phase1 phase1_late phase2 reset fb2_pre_n vdd vss ambef_clkgen_aoi_or3 wn=0.84 wp=2.52
xfb2d fb2_pre_n fb2 fb2_b fb2_mid vdd vss ambef_clkgen_driver

* yv_i = inj_i or rs_i, which is fb of the previous ring slot
* medium inverters, 2 to 4 switches
xyv1 fb0_pre_n yv1 vdd vss ambef_clkgen_inv wn=1.2 wp=2.4
xyv1b fb0_mid yv1_b vdd vss ambef_clkgen_inv wn=1.2 wp=2.4
xyv2 fb1_pre_n yv2 vdd vss ambef_clkgen_inv wn=1.2 wp=2.4
xyv2b fb1_mid yv2_b vdd vss ambef_clkgen_inv wn=1.2 wp=2.4
xyv0 fb2_pre_n yv0 vdd vss ambef_clkgen_inv wn=1.2 wp=2.4
xyv0b fb2_mid yv0_b vdd vss ambef_clkgen_inv wn=1.2 wp=2.4

* reset of the idle cap, rs_i = ring_(i-1) and p1, or reset
xrs0g ring2 phase1 phase1_late reset rs0_pre_n vdd vss ambef_clkgen_aoi_or2 wn=0.42 wp=1.26
xrs0d rs0_pre_n rs0 rs0_b rs0_mid vdd vss ambef_clkgen_driver wn=1.2 wp=2.4 wns=1.68 wps=3.36
xrs1g ring0 phase1 phase1_late reset rs1_pre_n vdd vss ambef_clkgen_aoi_or2 wn=0.42 wp=1.26
xrs1d rs1_pre_n rs1 rs1_b rs1_mid vdd vss ambef_clkgen_driver wn=1.2 wp=2.4 wns=1.68 wps=3.36
xrs2g ring1 phase1 phase1_late reset rs2_pre_n vdd vss ambef_clkgen_aoi_or2 wn=0.42 wp=1.26
xrs2d rs2_pre_n rs2 rs2_b rs2_mid vdd vss ambef_clkgen_driver wn=1.2 wp=2.4 wns=1.68 wps=3.36

* injection, inj_i = ring_(i-1) and p2, not in reset
xinj0g ring2 phase2 reset_n inj0_pre_n vdd vss ambef_clkgen_nand3
xinj0d inj0_pre_n inj0 inj0_b inj0_mid vdd vss ambef_clkgen_driver wn=1.2 wp=2.4 wns=1.68 wps=3.36
xinj1g ring0 phase2 reset_n inj1_pre_n vdd vss ambef_clkgen_nand3
xinj1d inj1_pre_n inj1 inj1_b inj1_mid vdd vss ambef_clkgen_driver wn=1.2 wp=2.4 wns=1.68 wps=3.36
xinj2g ring1 phase2 reset_n inj2_pre_n vdd vss ambef_clkgen_nand3
xinj2d inj2_pre_n inj2 inj2_b inj2_mid vdd vss ambef_clkgen_driver wn=1.2 wp=2.4 wns=1.68 wps=3.36

* comparator network share of the four-unit caps
* light load, the gate output is the complement directly
xsh0g phase2 chop_n share0_b vdd vss ambef_clkgen_nand2
xsh0 share0_b share0 vdd vss ambef_clkgen_inv wn=0.84 wp=1.68
xsh1g phase2 chop share1_b vdd vss ambef_clkgen_nand2
xsh1 share1_b share1 vdd vss ambef_clkgen_inv wn=0.84 wp=1.68

* output bit, d taken at phi1 rising
xbitm d bit_m bit_m_n phase1_n phase1 vdd vss ambef_clkgen_latch
xbits bit_m_n bit_out_n bit_out phase1 phase1_n vdd vss ambef_clkgen_latch wn=0.84 wp=1.68

.ends ambef_clkgen
