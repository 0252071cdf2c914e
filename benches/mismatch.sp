ambef mismatch: held error against the ota's linear swing, and the weighted mean, at 0.7 FS
.param u_fs = 0.7
.csparam u_dc = {u_fs}
.csparam vdd_run = {vdd}
.include $ROOT/benches/harness.spice

* swing sweep after the counted cycles: a second reset, then one input sample at u_kick and
* the rest at 1 FS, so the held error grows by about 0.15*(u_kick - 1) V a cycle with alternating sign
.param u_kick = 1.18
.param sweep_cycles = 56
.param t_reset_low = {tclk + 149.25*tper}
.param t_reset_high = {tclk + 152.74*tper}
.param t_kick_end = {tclk + 153.25*tper}
.csparam reset_low = {t_reset_low}
.csparam reset_high = {t_reset_high}
.csparam sweep_count = {sweep_cycles}
.csparam t_stop = {tclk + (154 + sweep_cycles)*tper}

vsrcp srcp 0 pwl(0 0 1u {vdd/2+0.3*u_fs} {t_reset_low} {vdd/2+0.3*u_fs}
+ {t_reset_low+100n} {vdd/2+0.3*u_kick} {t_kick_end} {vdd/2+0.3*u_kick} {t_kick_end+20n} {vdd/2+0.3})
vsrcn srcn 0 pwl(0 0 1u {vdd/2-0.3*u_fs} {t_reset_low} {vdd/2-0.3*u_fs}
+ {t_reset_low+100n} {vdd/2-0.3*u_kick} {t_kick_end} {vdd/2-0.3*u_kick} {t_kick_end+20n} {vdd/2-0.3})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* second reset pulse on the harness's own reset source
let trst_end = 3.001e-6
let low_end = reset_low + 1e-9
let high_end = reset_high + 1e-9
alter @vrst[pwl] = [ 0 0 3e-6 0 $&trst_end $&vdd_run $&reset_low $&vdd_run $&low_end 0 $&reset_high 0 $&high_end $&vdd_run ]

save v(bit_out) v(srcp) v(srcn) v(xdut.outp) v(xdut.outn) v(xdut.inj1) v(xdut.sump) v(xdut.sumn)
tran 10n $&t_stop

* cycle 0 starts with the first injection by cf1 after reset, and so does the sweep
let vhalf = vdd_run/2
meas tran cycle0 when v(xdut.inj1)=$&vhalf rise=1
meas tran sweep0 when v(xdut.inj1)=$&vhalf rise=1 from=$&reset_high
let period = 390.625e-9
let bit_first = cycle0 + 0.75*period
let held_first = cycle0 + period - 8e-9
let input_first = cycle0 - 6e-9
let sweep_first = sweep0 + period - 8e-9
let bit = v(bit_out)
let srcp = v(srcp)
let srcn = v(srcn)
let held = v(xdut.outp) - v(xdut.outn)
let vid = v(xdut.sump) - v(xdut.sumn)
wrdata run.dat bit srcp srcn held vid
echo "period = $&period" > meta.txt
echo "bit_first = $&bit_first" >> meta.txt
echo "held_first = $&held_first" >> meta.txt
echo "input_first = $&input_first" >> meta.txt
echo "sweep_first = $&sweep_first" >> meta.txt
echo "sweep_count = $&sweep_count" >> meta.txt
echo "vdd = $&vdd_run" >> meta.txt
echo "u_fs = $&u_dc" >> meta.txt
echo "cycle0_s = $&cycle0"
echo "sweep0_s = $&sweep0"
.endc
.end
