.subckt ambef_bias vdd vss ib

* constant-gm core, lvt 1:4 in weak inversion to track the ota input pair
* 10/1 and 4 x 10/1 for weak inversion at 3 uA
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmn2 vbp vbn vr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=8.7 as=8.7 pd=61.7 ps=61.7
* about 17 kohm sets 3 uA a branch at tt, enough gm for compute settling at ss, 0 C
xr vr vss vss sky130_fd_pr__res_high_po w=1 l=52

* pmos mirror, 8/1 for matching and headroom at ss
xmp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmp2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* output, sourced into the ota ib diode
xmp3 ib vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* start-up
* 0.42/20 pull-up, well under 1 uA at ff
xms1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* copy of xmn1, strong enough to hold st near ground once the core runs
xms2 st vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* 1/1 standard vt, so it stays off with st at a few mV
xms3 vbp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ambef_bias
