ambef sine: bitstream of a 0.6 FS tone in bin 5 of the counted cycles
.param cycles = 4096
.param amplitude = 0.6
.csparam cycles_run = {cycles}
.csparam vdd_run = {vdd}
.include $ROOT/benches/harness.spice

.csparam tstop = {tclk+(5+16+1)*tper+cycles*tper}

* the tone starts from zero phase at cycle 0's input read, the sixth phi2 after the clock
* starts, and the post step checks every cycle's input against the model's
vsrcc srcc 0 pwl(0 0 1u {vdd/2})
vsrcp srcp srcc sin(0 {0.3*amplitude} {5/(cycles*tper)} {tclk+5*tper-6n})
vsrcn srcn srcc sin(0 {-0.3*amplitude} {5/(cycles*tper)} {tclk+5*tper-6n})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* KLU, bypass and trtol=10 as in the dc bench, whose weighted mean they kept to five digits
option klu
option bypass=1 trtol=10
save v(bit_out) v(srcp) v(srcn) v(xdut.inj1)
tran 10n $&tstop

* cycle 0 starts with the first injection by cf1 after reset
let vhalf = vdd_run/2
meas tran cycle0 when v(xdut.inj1)=$&vhalf rise=1
let period = 390.625e-9
let bit_first = cycle0 + 0.75*period
let input_first = cycle0 - 6e-9
let bit = v(bit_out)
let srcp = v(srcp)
let srcn = v(srcn)
wrdata run.dat bit srcp srcn
echo "period = $&period" > meta.txt
echo "bit_first = $&bit_first" >> meta.txt
echo "input_first = $&input_first" >> meta.txt
echo "vdd = $&vdd_run" >> meta.txt
echo "cycles = $&cycles_run" >> meta.txt
echo "cycle0_s = $&cycle0"
.endc
.end
