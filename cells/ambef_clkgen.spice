* ambef_clkgen: phase buffers, gap pulse, late dac phase, ring of three, chop and switch drivers

.subckt ambef_clkgen_inv a y vdd vss wn=0.42 wp=0.84 lenn=0.15 lenp=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lenp} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ambef_clkgen_inv

.subckt ambef_clkgen_nand2 a b y vdd vss wn=0.42 wp=0.84
xn1 y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ambef_clkgen_nand2

.subckt ambef_clkgen_nand3 a b c y vdd vss wn=0.42 wp=0.84
xn1 y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn3 m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ambef_clkgen_nand3

.subckt ambef_clkgen_nand4 a b c d y vdd vss wn=0.42 wp=0.84
xn1 y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn3 m2 c m3 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn4 m3 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp4 y d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ambef_clkgen_nand4

.subckt ambef_clkgen_nor2 a b y vdd vss wn=0.42 wp=1.68
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 y b m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ambef_clkgen_nor2

.subckt ambef_clkgen_nor4 a b c d y vdd vss wn=0.42 wp=1.68
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn3 y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn4 y d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 m1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 m2 b m1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp3 m3 c m2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp4 y d m3 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ambef_clkgen_nor4

.subckt ambef_clkgen_aoi21 a1 a2 b y vdd vss wn=0.42 wp=0.84
* y = not(a1 and a2 or b)
xn1 y a1 m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 m a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn3 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 k a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 k a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp3 y b k vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ambef_clkgen_aoi21

.subckt ambef_clkgen_tgate a y en enb vdd vss
xn a en y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp a enb y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ambef_clkgen_tgate

.subckt ambef_clkgen_latch d s sb en enb vdd vss wn=0.42 wp=0.84
* static latch: the input gate overdrives a 3 um long keeper
xt d s en enb vdd vss ambef_clkgen_tgate
xf s sb vdd vss ambef_clkgen_inv wn={wn} wp={wp}
xkn s sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp s sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ambef_clkgen_latch

.subckt ambef_clkgen vdd vss phi1 phi2 rst_n d bit_out stb p1 p1_b p1e p1e_b p2 p2_b gap gap_b insp insp_b insn insn_b dacp dacp_b dacn dacn_b fb0 fb0_b fb1 fb1_b fb2 fb2_b fx0 fx0_b fx1 fx1_b fx2 fx2_b inj0 inj0_b inj1 inj1_b inj2 inj2_b rs0 rs0_b rs1 rs1_b rs2 rs2_b yv0 yv0_b yv1 yv1_b yv2 yv2_b share0 share0_b share1 share1_b

* phase buffers
xa1 phi1 phase1_n vdd vss ambef_clkgen_inv wn=0.84 wp=1.68
xb1 phase1_n phase1 vdd vss ambef_clkgen_inv wn=0.84 wp=1.68
xa2 phi2 phase2_n vdd vss ambef_clkgen_inv wn=0.84 wp=1.68
xb2 phase2_n phase2 vdd vss ambef_clkgen_inv wn=0.84 wp=1.68

* early phase for the bottom plates, straight from the pin
xp1eb phi1 p1e_b vdd vss ambef_clkgen_inv wn=0.42 wp=0.84
xp1ed p1e_b p1e vdd vss ambef_clkgen_inv wn=1.2 wp=2.4

* p1 falls four stages after p1e, sensed at the p1e pin
xp1es p1e p1e_late_n vdd vss ambef_clkgen_inv
xp1g phase1_n p1e_late_n p1_pre vdd vss ambef_clkgen_nand2 wn=0.84 wp=1.68
xp1b p1_pre p1_b vdd vss ambef_clkgen_inv wn=1.2 wp=2.4
xp1d p1_b p1 vdd vss ambef_clkgen_inv wn=1.5 wp=3


* compute phase
xp2b phase2 p2_b vdd vss ambef_clkgen_inv wn=0.84 wp=1.68
xp2d p2_b p2 vdd vss ambef_clkgen_inv wn=3 wp=6

* comparator strobe, about 2.5 ns after phi2 rises and over before phi1, so the comparator has
* precharged before its network resets
* phase2_late rises with the strobe but falls only well after phi1 has risen, and marks the half
* cycle in which no gap pulse may come; the long pmos of the first stage sets that late fall
xst1 phase2 strobe_a vdd vss ambef_clkgen_inv wn=0.84 wp=0.42 lenp=4
xst1c strobe_a vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xst2 strobe_a phase2_late vdd vss ambef_clkgen_inv wn=0.42 wp=0.42 lenp=1
xst2c phase2_late vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xst3 phase2 phase2_late stb_n vdd vss ambef_clkgen_nand2
xst4 stb_n stb vdd vss ambef_clkgen_inv wn=0.84 wp=1.68

* feedback cap in the loop from p2 until the end of phi1, across the gap after phi2, where an open
* cap would share its output plate's channel charge with the summing node
* the summing side (fx) opens with p1e_late and the output side (fb) after p1, so the output
* plate's signal charge never reaches the held charge
xl2n phase2_late phase2_late_n vdd vss ambef_clkgen_inv
xpxg phase1_n p1e_late_n p2_b phase2_late_n p12x vdd vss ambef_clkgen_nand4 wn=1.26 wp=0.84
xpyg p1_b p2_b phase2_late_n p12 vdd vss ambef_clkgen_nand3 wn=1.26 wp=1.26

* gap pulse, only between p1 falling and phi2 rising, never before phi1
* p1 is taken late through a slow pmos, so the short waits for every p1 and fb switch to open
xgd1 p1 p1_off vdd vss ambef_clkgen_inv wn=0.84 wp=0.42 lenp=0.5
xgd2 p1_off p1_held vdd vss ambef_clkgen_inv
xgapg phi1 phi2 p1_held phase2_late gap vdd vss ambef_clkgen_nor4 wn=1.68 wp=2.4
xgapb gap gap_b vdd vss ambef_clkgen_inv wn=0.84 wp=1.68

* reset: asserted at once, released inside a gap
xrstn rst_n rst_b vdd vss ambef_clkgen_inv
xrsl rst_b reset_weak reset_n gap gap_b vdd vss ambef_clkgen_latch wn=0.84 wp=1.68
xrsf reset_weak rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xrsb reset_n reset vdd vss ambef_clkgen_inv wn=0.84 wp=1.68

* ring of three in two bits (ring1 = a, ring2 = b, ring0 = neither), masters in phi1, slaves in the gap
* reset holds the slaves at ring2 and chop 0, so the first cycle after release has ring0 and chop 1
xr0 ring1 ring2 ring0 vdd vss ambef_clkgen_nor2 wn=0.42 wp=1.26
xam ring0 a_m a_m_n phase1 phase1_n vdd vss ambef_clkgen_latch
xas a_m_n ring1_n ring1 gap gap_b vdd vss ambef_clkgen_latch wn=0.84 wp=1.68
xaf ring1_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xbm ring1 b_m b_m_n phase1 phase1_n vdd vss ambef_clkgen_latch
xbs b_m_n ring2_n ring2 gap gap_b vdd vss ambef_clkgen_latch wn=0.84 wp=1.68
xbf ring2_n reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm chop_n c_m c_m_n phase1 phase1_n vdd vss ambef_clkgen_latch
xcs c_m_n chop_weak chop gap gap_b vdd vss ambef_clkgen_latch wn=0.84 wp=1.68
xcf chop_weak reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xchn chop chop_n vdd vss ambef_clkgen_inv wn=0.84 wp=1.68

* input sampling polarity for the next cycle; the inverted phase drives the 32 um of pmos of the input
* switches
xinspg p1_b chop insp vdd vss ambef_clkgen_nor2 wn=0.84 wp=2.52
xinspb insp insp_b vdd vss ambef_clkgen_inv wn=0.84 wp=2.52
xinsng p1_b chop_n insn vdd vss ambef_clkgen_nor2 wn=0.84 wp=2.52
xinsnb insn insn_b vdd vss ambef_clkgen_inv wn=0.84 wp=2.52

* comparator network share of the four-unit caps
xsh0g phase2_n chop share0 vdd vss ambef_clkgen_nor2
xsh0b share0 share0_b vdd vss ambef_clkgen_inv
xsh1g phase2_n chop_n share1 vdd vss ambef_clkgen_nor2
xsh1b share1 share1_b vdd vss ambef_clkgen_inv

* late dac phase, about 2.5 ns after the strobe
xlt1 stb late_a vdd vss ambef_clkgen_inv wn=0.42 wp=0.84 lenn=2
xlt1c late_a vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xlt2 late_a late vdd vss ambef_clkgen_inv

* dac polarity, chop xnor d; the gates take p2 itself so the dac opens after the summing switches
xdn d d_n vdd vss ambef_clkgen_inv
xsel1 d sel chop chop_n vdd vss ambef_clkgen_tgate
xsel0 d_n sel chop_n chop vdd vss ambef_clkgen_tgate
xseln sel sel_n vdd vss ambef_clkgen_inv
xdacpg p2 late sel dacp_b vdd vss ambef_clkgen_nand3 wn=0.84 wp=0.84
xdacpd dacp_b dacp vdd vss ambef_clkgen_inv wn=0.84 wp=1.68
xdacng p2 late sel_n dacn_b vdd vss ambef_clkgen_nand3 wn=0.84 wp=0.84
xdacnd dacn_b dacn vdd vss ambef_clkgen_inv wn=0.84 wp=1.68

* injection phase, off in reset
xp2r phase2_n reset p2_run vdd vss ambef_clkgen_nor2 wn=0.84 wp=2.52

* ring slot 0: fb0 = ring0 and (p1, p2 or the gap after phi2), or reset; fx0 = fb0 until p1e_late ends;
* yv1 = fb0; rs1 = ring0 and p1, or reset; inj1 = ring0 and p2
xfb0g ring0 p12 reset fb0_b vdd vss ambef_clkgen_aoi21 wn=1.5 wp=3
xfb0d fb0_b fb0 vdd vss ambef_clkgen_inv wn=2 wp=4
xfx0g fb0 p12x fx0_b vdd vss ambef_clkgen_nand2 wn=0.84 wp=0.84
xfx0d fx0_b fx0 vdd vss ambef_clkgen_inv wn=1 wp=2
xyv1d fb0_b yv1 vdd vss ambef_clkgen_inv wn=1 wp=2
xyv1b yv1 yv1_b vdd vss ambef_clkgen_inv
xrs1g ring0 p1_pre reset rs1_b vdd vss ambef_clkgen_aoi21
xrs1d rs1_b rs1 vdd vss ambef_clkgen_inv
xinj1g ring0 p2_run inj1_b vdd vss ambef_clkgen_nand2 wn=0.84 wp=0.84
xinj1d inj1_b inj1 vdd vss ambef_clkgen_inv wn=1 wp=2

* ring slot 1
xfb1g ring1 p12 reset fb1_b vdd vss ambef_clkgen_aoi21 wn=1.5 wp=3
xfb1d fb1_b fb1 vdd vss ambef_clkgen_inv wn=2 wp=4
xfx1g fb1 p12x fx1_b vdd vss ambef_clkgen_nand2 wn=0.84 wp=0.84
xfx1d fx1_b fx1 vdd vss ambef_clkgen_inv wn=1 wp=2
xyv2d fb1_b yv2 vdd vss ambef_clkgen_inv wn=1 wp=2
xyv2b yv2 yv2_b vdd vss ambef_clkgen_inv
xrs2g ring1 p1_pre reset rs2_b vdd vss ambef_clkgen_aoi21
xrs2d rs2_b rs2 vdd vss ambef_clkgen_inv
xinj2g ring1 p2_run inj2_b vdd vss ambef_clkgen_nand2 wn=0.84 wp=0.84
xinj2d inj2_b inj2 vdd vss ambef_clkgen_inv wn=1 wp=2

* ring slot 2
xfb2g ring2 p12 reset fb2_b vdd vss ambef_clkgen_aoi21 wn=1.5 wp=3
xfb2d fb2_b fb2 vdd vss ambef_clkgen_inv wn=2 wp=4
xfx2g fb2 p12x fx2_b vdd vss ambef_clkgen_nand2 wn=0.84 wp=0.84
xfx2d fx2_b fx2 vdd vss ambef_clkgen_inv wn=1 wp=2
xyv0d fb2_b yv0 vdd vss ambef_clkgen_inv wn=1 wp=2
xyv0b yv0 yv0_b vdd vss ambef_clkgen_inv
xrs0g ring2 p1_pre reset rs0_b vdd vss ambef_clkgen_aoi21
xrs0d rs0_b rs0 vdd vss ambef_clkgen_inv
xinj0g ring2 p2_run inj0_b vdd vss ambef_clkgen_nand2 wn=0.84 wp=0.84
xinj0d inj0_b inj0 vdd vss ambef_clkgen_inv wn=1 wp=2

* output bit, follows d while phi1 is high
xbit d_n bit_weak bit_out phase1 phase1_n vdd vss ambef_clkgen_latch wn=0.84 wp=1.68

.ends ambef_clkgen
