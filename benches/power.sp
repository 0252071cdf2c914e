ambef power: supply and reference power over 32 cycles after reset
.param u_fs = 0.5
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
save v(vdd) i(vsupply) v(vrefp) v(rps) v(vrefn) v(rns) v(vcm) v(cms) v(xdut.inj1)
tran 10n 17u

let vhalf = vdd_run/2
meas tran cycle0 when v(xdut.inj1)=$&vhalf rise=1
let start = cycle0
let end = cycle0 + 32*390.625e-9

* currents into the modulator's pins
let v_vdd = v(vdd)
let i_vdd = -i(vsupply)
let v_refp = v(vrefp)
let i_refp = (v(rps) - v(vrefp))/100
let v_refn = v(vrefn)
let i_refn = (v(rns) - v(vrefn))/100
let v_cm = v(vcm)
let i_cm = (v(cms) - v(vcm))/100
wrdata power.dat v_vdd i_vdd v_refp i_refp v_refn i_refn v_cm i_cm
echo "start = $&start" > meta.txt
echo "end = $&end" >> meta.txt
.endc
.end
