ambef mismatch: held error against the ota's linear swing, and the weighted mean, at 0.7 FS
.param u_fs = 0.7
.csparam u_dc = {u_fs}
.csparam vdd_run = {vdd}
.include $ROOT/benches/harness.spice
.include $ROOT/benches/swing_own.spice
.csparam t_swing_start = {swing_start}
.csparam t_swing_end = {swing_end}
.csparam t_clk = {tclk}
.csparam t_per = {tper}
.csparam t_phase = {tphase}
.csparam t_park = {swing_park}

vsrcp srcp 0 pwl(0 0 1u {vdd/2+0.3*u_fs})
vsrcn srcn 0 pwl(0 0 1u {vdd/2-0.3*u_fs})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* KLU and a looser truncation-error limit cut the modulator's CPU time; device bypass is left
* out here, because it breaks the swing ramp's microvolt steps of vid (design notes)
option klu
option trtol=10

* the swing is read on the modulator's own ota, after the conversion, in the same transient;
* the clock sources give their last pulses before the clocks are parked, since each later edge
* of theirs would still set a breakpoint and shorten the steps along the ramp
let n_phi2 = floor((t_park - t_clk)/t_per) + 1
let t_phi1 = t_clk + t_per/2
let n_phi1 = floor((t_park - t_phi1)/t_per) + 1
alter @vphi2[pulse] = [ 0 $&vdd_run $&t_clk 1n 1n $&t_phase $&t_per $&n_phi2 ]
alter @vphi1[pulse] = [ 0 $&vdd_run $&t_phi1 1n 1n $&t_phase $&t_per $&n_phi1 ]
save v(bit_out) v(srcp) v(srcn) v(xdut.outp) v(xdut.outn) v(xdut.inj1) v(svid) v(vt)
tran 10n 74u
let vod = v(xdut.outp) - v(xdut.outn)
let vid = v(svid)/1000
let vt = v(vt)
wrdata swing.dat vt vod vid
let vhalf = vdd_run/2
meas tran cycle0 when v(xdut.inj1)=$&vhalf rise=1
let period = 390.625e-9
let bit_first = cycle0 + 0.75*period
let held_first = cycle0 + period - 8e-9
let input_first = cycle0 - 6e-9
let bit = v(bit_out)
let srcp = v(srcp)
let srcn = v(srcn)
let held = v(xdut.outp) - v(xdut.outn)
wrdata run.dat bit srcp srcn held
echo "period = $&period" > meta.txt
echo "bit_first = $&bit_first" >> meta.txt
echo "held_first = $&held_first" >> meta.txt
echo "input_first = $&input_first" >> meta.txt
echo "vdd = $&vdd_run" >> meta.txt
echo "u_fs = $&u_dc" >> meta.txt
echo "swing_start = $&t_swing_start" >> meta.txt
echo "swing_end = $&t_swing_end" >> meta.txt
echo "cycle0_s = $&cycle0"
.endc
.end
