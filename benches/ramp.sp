ambef ramp: sinc3-weighted means against the ramp delayed by 63 cycles
.csparam vdd_run = {vdd}
.param tramp = 3.55u
.include $ROOT/benches/harness.spice

* -0.7 to +0.7 FS over 192 cycles, from about the first counted cycle
vsrcp srcp 0 pwl(0 0 1u {vdd/2-0.21} {tramp} {vdd/2-0.21} {tramp+192*tper} {vdd/2+0.21})
vsrcn srcn 0 pwl(0 0 1u {vdd/2+0.21} {tramp} {vdd/2+0.21} {tramp+192*tper} {vdd/2-0.21})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* KLU, device bypass and a looser truncation-error limit cut the modulator's CPU time by a
* third, and kept the dc bench's weighted mean to five digits (design notes)
option klu
option bypass=1 trtol=10
save v(bit_out) v(srcp) v(srcn) v(xdut.outp) v(xdut.outn) v(xdut.inj1)
tran 10n 80u

let vhalf = vdd_run/2
meas tran cycle0 when v(xdut.inj1)=$&vhalf rise=1
let period = 390.625e-9
let bit_first = cycle0 + 0.75*period
let input_first = cycle0 - 6e-9
let bit_count = 192
let bit = v(bit_out)
let srcp = v(srcp)
let srcn = v(srcn)
let held = v(xdut.outp) - v(xdut.outn)
wrdata run.dat bit srcp srcn held
echo "period = $&period" > meta.txt
echo "bit_first = $&bit_first" >> meta.txt
echo "bit_count = $&bit_count" >> meta.txt
echo "input_first = $&input_first" >> meta.txt
echo "vdd = $&vdd_run" >> meta.txt
echo "cycle0_s = $&cycle0"
.endc
.end
