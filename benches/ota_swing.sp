ambef ota: linear swing of the hold configuration from a dc sweep
.include $ROOT/benches/swing.spice

.control
set num_threads=1
save v(sop) v(son) v(svid)
dc vt -1.25 1.25 0.01
let vod = v(sop) - v(son)
let vid = v(svid)/1000
set wr_singlescale
set wr_vecnames
wrdata swing.dat vod vid
.endc
.end
