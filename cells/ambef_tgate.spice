* ambef_tgate: transmission gate for the error network
.subckt ambef_tgate a b en enb vdd vss wn=24 wp=24
* wn, wp: 24 um each gives 435 ohm at vcm, ss, 1.62 V, 0 C (limit 500)
* lvt nmos carries mid-rail at low supply, pmos helps near the top
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=4 ad={0.29*wn*3/4} as={0.29*wn*3/4} pd={1.5*wn+1.2} ps={1.5*wn+1.2}
xp a enb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=4 ad={0.29*wp*3/4} as={0.29*wp*3/4} pd={1.5*wp+1.2} ps={1.5*wp+1.2}
.ends ambef_tgate
