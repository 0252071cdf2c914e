ambef model: comparator offset by bisection of single decisions

* supply and common mode
vsup vdd 0 {vdd}
vcmsrc vcmi 0 {vdd/2}
rcm vcmi vcmn 100

* differential input, half on each side, set by the search below
vsp psrc vcmn dc 0
vsn nsrc vcmn dc 0

* comparator network stand-in and next stage as in the comparator's own bench
rinp psrc inp 30k
rinn nsrc inn 30k
cwp inp 0 650f
cwn inn 0 650f
vclk clki 0 pulse(0 {vdd} 7n 1n 1n 20n 60n)
rclk clki clk 50
xdut vdd 0 inp inn clk q qb ambef_comparator
cq q 0 5f
cqb qb 0 5f

.csparam vdd_run = {vdd}

.control
set num_threads=1
save v(q)
let vhalf = vdd_run/2
let low = -0.02
let high = 0.02
let step = 0
* each decision starts from the operating point with the strobe low, so none remembers the last
while step lt 14
  let middle = (low + high)/2
  let half = middle/2
  alter vsp dc = $&half
  alter vsn dc = -$&half
  tran 0.01n 22n 0 0.05n
  meas tran qend find v(q) at=21n
  if qend gt vhalf
    let high = middle
  else
    let low = middle
  end
  destroy
  let step = step + 1
end
let offset = 500*(low + high)
echo "offset_mv = $&offset"
.endc
.end
