* the modulator's own ota in an ideal unity loop whose output follows vt, for the linear swing,
* once the conversion has ended
* the deck stops the harness's clock sources after their last pulses before swing_park, and
* from swing_park on holds phi1 high and phi2 low through 1 ohm switches against their 50 ohm
* sources: the clocks are parked in phi1, the hold, and the ota keeps the hold's load (cb on the
* outputs, cf, the comparator network) with its common-mode feedback's cs on cc
* the loop then takes the ota's inputs (sumn faces its non-inverting input) and its cmc node
* through switches, and vt ramps as in the ota bench's fixture (benches/swing.spice), at
* 200 mV/us: a 46 mV/us ramp took the run past its time-out, since each ramp point costs more
* than a conversion point, and 200 mV/us reads within one 10 mV step of 100 mV/us (design notes)
* the ramp puts a lag on vid that is constant while the ota's bandwidth is; the incremental
* gain does not see a constant lag
* the sc common-mode loop is replaced by its steady state through rscm, as in the ota bench
* vid is carried 1000 times larger on svid, so that the solver's tolerances resolve it
* the ramp ends with the transient, and the post reads it from 0.5 us after its first corner
.param swing_park = 60.05u
.param swing_take = 60.1u
.param swing_corner = 61u
.param swing_start = 61.5u
.param swing_end = 74u
.model swfix sw vt=0.5 vh=0.1 ron=1 roff=1e12
vpark park 0 pwl(0 0 {swing_park} 0 {swing_park+1n} 1)
vtake take 0 pwl(0 0 {swing_take} 0 {swing_take+1n} 1)
vswhi swhi 0 {vdd}
spark1 phi1 swhi park 0 swfix
spark2 phi2 0 park 0 swfix
vt vt 0 pwl(0 -1.3 {swing_corner} -1.3 {swing_end} 1.3)
bsvid svid 0 v = 1000*(v(vt) - (v(xdut.outp) - v(xdut.outn)))
bsip sip 0 v = v(vcm) + v(svid)/2000
bsin sin 0 v = v(vcm) - v(svid)/2000
stakep xdut.sumn sip take 0 swfix
staken xdut.sump sin take 0 swfix
bscm swcmc 0 v = v(xdut.xota.cmref) + 0.5*(v(xdut.outp) + v(xdut.outn)) - v(vcm)
rscm swcmc swcmr 1meg
stakec swcmr xdut.xota.cmc take 0 swfix
