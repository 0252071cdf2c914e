ambef dc input: sinc3-weighted mean of the bitstream
.param u_fs = 0.5
.csparam u_dc = {u_fs}
.csparam vdd_run = {vdd}
.include $ROOT/benches/harness.spice

vsrcp srcp 0 pwl(0 0 1u {vdd/2+0.3*u_fs})
vsrcn srcn 0 pwl(0 0 1u {vdd/2-0.3*u_fs})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* KLU, device bypass and a looser truncation-error limit cut the modulator's CPU time by a
* third, and kept the dc bench's weighted mean to five digits (design notes)
option klu
option bypass=1 trtol=10
save v(bit_out) v(srcp) v(srcn) v(xdut.outp) v(xdut.outn) v(xdut.inj1) v(vcm)
tran 10n 60u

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
let outp = v(xdut.outp)
let outn = v(xdut.outn)
wrdata run.dat bit srcp srcn held outp outn vcm
echo "period = $&period" > meta.txt
echo "bit_first = $&bit_first" >> meta.txt
echo "held_first = $&held_first" >> meta.txt
echo "input_first = $&input_first" >> meta.txt
echo "vdd = $&vdd_run" >> meta.txt
echo "u_fs = $&u_dc" >> meta.txt
echo "cycle0_s = $&cycle0"
.endc
.end
