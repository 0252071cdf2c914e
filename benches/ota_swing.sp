ambef ota: linear swing of the hold configuration from a slow ramp of the follower's target
.include $ROOT/benches/swing.spice
.csparam t_swing_start = {swing_start}
.csparam t_swing_end = {swing_end}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sop) v(son) v(svid) v(vt)
* gear: with trapezoidal steps vid rang by about 5 uV from point to point, which the 10 mV
* read steps alias, where at 89 dB of gain a read step moves vid by 0.35 uV
option method=gear
tran 10n 60u
let vod = v(sop) - v(son)
let vid = v(svid)/1000
let vt = v(vt)
wrdata swing.dat vt vod vid
echo "swing_start = $&t_swing_start" > meta.txt
echo "swing_end = $&t_swing_end" >> meta.txt
.endc
.end
