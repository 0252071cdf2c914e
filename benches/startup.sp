ambef bias with ota: start-up from a slow supply ramp

* supply and vcm ramp together over 100 us
vsup vddr 0 pwl(0 0 100u {vdd})
vmota vddr vdd 0
vmbias vddr vddb 0
bcm vcmr 0 v = 0.5*v(vddr)
rcm vcmr vcm 100

* clocks follow the supply so that no gate is driven above it
vu2 u2 0 pulse(0 1 2000n 1n 1n 188.3125n 390.625n)
vu1 u1 0 pulse(0 1 1804.6875n 1n 1n 188.3125n 390.625n)
bp2 p2r 0 v = v(vddr)*v(u2)
bp2b p2br 0 v = v(vddr)*(1 - v(u2))
bp1 p1r 0 v = v(vddr)*v(u1)
bp1b p1br 0 v = v(vddr)*(1 - v(u1))
rp2 p2r p2 50
rp2b p2br p2b 50
rp1 p1r p1 50
rp1b p1br p1b 50

* ota with its inputs at vcm and its outputs loaded
* the tail mirrors ib 36:1, so ib is timed; device currents of a drawn block are not probed
xbias vddb 0 ibs ambef_bias
vmib ibs ib 0
xdut vdd 0 inp inn outp outn vcm ib p1 p1b p2 p2b ambef_ota
rinp vcm inp 1k
rinn vcm inn 1k
cwoutp outp 0 2p
cwoutn outn 0 2p

.save i(vmib) i(vmota) i(vmbias)

.control
set num_threads=1
tran 5n 200u 0 5n
let itail = i(vmib)
set wr_singlescale
set wr_vecnames
wrdata startup.dat itail
let start_1 = 100e-6
let end_1 = 200e-6
echo "start_1 = $&start_1" > meta.txt
echo "end_1 = $&end_1" >> meta.txt

* own estimate: last exit from the 2 % band after the ramp
meas tran itail_final avg itail from=190u to=200u
let n = length(time)
let k = n - 1
while time[k] gt start_1
  if abs(itail[k] - itail_final) gt 0.02*abs(itail_final)
    break
  end
  let k = k - 1
end
let startup_est_us = (time[k] - start_1)*1e6
if startup_est_us lt 0
  let startup_est_us = 0
end
meas tran ota_current avg i(vmota) from=190u to=200u
meas tran bias_current avg i(vmbias) from=190u to=200u
let ib_ua = itail_final*1e6
let ota_ua = ota_current*1e6
let bias_ua = bias_current*1e6
echo "startup_est_us = $&startup_est_us"
echo "ib_ua = $&ib_ua"
echo "ota_ua = $&ota_ua"
echo "bias_ua = $&bias_ua"
.endc
.end
