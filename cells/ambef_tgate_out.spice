* ambef_tgate_out: transmission gate for voltages on the output side of the error network
.subckt ambef_tgate_out a b en enb vdd vss wn=24 wp=48
* the lvt pmos takes over from the lvt nmos near vcm + 0.2 V, where a standard pmos is still off at
* ss, 1.62 V, 0 C; 24/48 reads 370 ohm at worst over vcm +- 0.55 V there
* l = 0.35 is the lvt pmos' shortest bin
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 nf=4 ad={0.29*wn*3/4} as={0.29*wn*3/4} pd={1.5*wn+1.2} ps={1.5*wn+1.2}
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf=4 ad={0.29*wp*3/4} as={0.29*wp*3/4} pd={1.5*wp+1.2} ps={1.5*wp+1.2}
.ends ambef_tgate_out
