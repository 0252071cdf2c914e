.subckt ambef_bias vdd vss ib

* constant-gm core, lvt 1:4 in weak inversion to track the ota input pair
* 20/2 and 4 x 20/2 for weak inversion at about 3 uA; four times the area of 10/1 halves the
* core's mismatch, for the slowest of the slow corner's mismatch samples (design notes)
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
xmn2 vbp vbn vr vss sky130_fd_pr__nfet_01v8_lvt w=80 l=2 nf=4 ad=17.4 as=17.4 pd=123.4 ps=123.4
* about 16 kohm sets about 3.2 uA a branch at tt, enough gm for compute settling at ss, 0 C
* with the error network's 0.81 pF units; 2 um wide for four times the area of the first 1/52
xr vr vss vss sky130_fd_pr__res_high_po w=2 l=96.5

* pmos mirror, 16/2 for matching and headroom at ss
xmp1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xmp2 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
* output, sourced into the ota ib diode
xmp3 ib vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=33.2 ps=33.2

* start-up
* 0.42/20 pull-up, well under 1 uA at ff
xms1 st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* copy of xmn1, strong enough to hold st near ground once the core runs
xms2 st vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
* 1/1 standard vt, so it stays off with st at a few mV
xms3 vbp st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ambef_bias
