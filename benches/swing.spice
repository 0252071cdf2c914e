* ota in an ideal unity loop whose output follows vt, for the linear swing
* vt ramps slowly during a transient and the post reads the loop at 10 mV steps of vt, as a dc
* sweep would; a dc sweep of this loop needed gmin stepping at most points, and in the
* mismatch bench every such point solved the whole modulator again
* the ramp's 46 mV/us puts a constant lag of about 40 uV on vid, which the incremental gain
* does not see
* the sc common-mode loop is replaced by its steady state, which reaches the ota's own cmc node
* through rscm and settles there against cc, cs and the sink gates
* the steady state must not be forced on cmc directly, because that source, with cc and cs
* across it from the outputs, stopped a mismatch run on timestep too small at a switch edge
* vid is carried 1000 times larger on svid, so that the solver's tolerances resolve it
* the ramp ends with the transient, since a mismatch run once stopped on timestep too small
* 0.43 us after its corner, with this loop saturated
* the post reads the ramp from 1 us after its first corner: at ff and 0 C the whole range is
* linear, and the solver's first steps after the corner moved vid by 40 uV, as much as the
* ramp's lag, so that vid fell between the first two read points
vsws swvdd 0 {vdd}
vswhi swhi 0 {vdd}
vswcm swcm 0 {vdd/2}
xbs swvdd 0 ibs ambef_bias
xs swvdd 0 sip sin sop son swcm ibs swhi 0 0 swhi ambef_ota
.param swing_corner = 4u
.param swing_start = 5u
.param swing_end = 60u
vt vt 0 pwl(0 -1.3 {swing_corner} -1.3 {swing_end} 1.3)
bsvid svid 0 v = 1000*(v(vt) - (v(sop) - v(son)))
bsip sip 0 v = v(swcm) + v(svid)/2000
bsin sin 0 v = v(swcm) - v(svid)/2000
bscm swcmc 0 v = v(xs.cmref) + 0.5*(v(sop) + v(son)) - v(swcm)
rscm swcmc xs.cmc 1meg
cwsp sop swcm 1p
cwsn son swcm 1p
