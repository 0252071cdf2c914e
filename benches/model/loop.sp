ambef model: loop coefficients of the modulator on a slow input sweep
.param u_peak = 0.8
.csparam vdd_run = {vdd}
.csparam cycles = 48
.include $ROOT/benches/harness.spice

* input at -u_peak for the first 11 cycles after reset, then a ramp to +u_peak over 28 cycles
* A held 0.8 FS input swings the held error to about 0.75 V, while a plain ramp keeps it
* under 0.4 V.
vsrcp srcp 0 pwl(0 0 1u {vdd/2-0.3*u_peak} 7.4u {vdd/2-0.3*u_peak} 18.4u {vdd/2+0.3*u_peak})
vsrcn srcn 0 pwl(0 0 1u {vdd/2+0.3*u_peak} 7.4u {vdd/2+0.3*u_peak} 18.4u {vdd/2-0.3*u_peak})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* KLU and the looser truncation-error limit of the dc bench. Device bypass is left off, because at
* tt it raised the fit's residual from 38 to 58 uV rms and moved a1 and a2 by about 1e-4.
option klu
option trtol=10
save v(bit_out) v(srcp) v(srcn) v(xdut.outp) v(xdut.outn) v(xdut.inj1)
tran 10n 22.4u

* cycle 0 starts with the first injection by cf1 after reset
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
echo "bit_count = $&cycles" >> meta.txt
echo "cycle0_s = $&cycle0"
.endc
.end
