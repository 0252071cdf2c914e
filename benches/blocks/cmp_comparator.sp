strongarm comparator: decision time, kickback and offset

* supply and common mode
vsup vdd 0 pwl(0 0 1u {vdd})
vcmsrc vcmi 0 {vdd/2}
rcm vcmi vcmn 100

* differential input, half on each side
vsp psrc vcmn pwl(
+ 0.000n 0.0005 202.625n 0.0005 203.625n -0.0005 593.250n -0.0005 594.250n 0.0005 983.875n 0.0005 984.875n -0.0005 1374.500n -0.0005
+ 1375.500n 0.0005 1765.125n 0.0005 1766.125n -0.0005 2155.750n -0.0005 2156.750n 0.0005 2546.375n 0.0005 2547.375n -0.0005 2937.000n -0.0005
+ 2938.000n 0.0005 3327.625n 0.0005 3328.625n -0.0005 3718.250n -0.0005 3719.250n 0.0005 4108.875n 0.0005 4109.875n -0.0005 4499.500n -0.0005
+ 4500.500n -0.005 4890.125n -0.005 4891.125n -0.0048 5280.750n -0.0048 5281.750n -0.0046 5671.375n -0.0046 5672.375n -0.0044 6062.000n -0.0044
+ 6063.000n -0.0042 6452.625n -0.0042 6453.625n -0.004 6843.250n -0.004 6844.250n -0.0038 7233.875n -0.0038 7234.875n -0.0036 7624.500n -0.0036
+ 7625.500n -0.0034 8015.125n -0.0034 8016.125n -0.0032 8405.750n -0.0032 8406.750n -0.003 8796.375n -0.003 8797.375n -0.0028 9187.000n -0.0028
+ 9188.000n -0.0026 9577.625n -0.0026 9578.625n -0.0024 9968.250n -0.0024 9969.250n -0.0022 10358.875n -0.0022 10359.875n -0.002 10749.500n -0.002
+ 10750.500n -0.0018 11140.125n -0.0018 11141.125n -0.0016 11530.750n -0.0016 11531.750n -0.0014 11921.375n -0.0014 11922.375n -0.0012 12312.000n -0.0012
+ 12313.000n -0.001 12702.625n -0.001 12703.625n -0.0008 13093.250n -0.0008 13094.250n -0.0006 13483.875n -0.0006 13484.875n -0.0004 13874.500n -0.0004
+ 13875.500n -0.0002 14265.125n -0.0002 14266.125n 0 14655.750n 0 14656.750n 0.0002 15046.375n 0.0002 15047.375n 0.0004 15437.000n 0.0004
+ 15438.000n 0.0006 15827.625n 0.0006 15828.625n 0.0008 16218.250n 0.0008 16219.250n 0.001 16608.875n 0.001 16609.875n 0.0012 16999.500n 0.0012
+ 17000.500n 0.0014 17390.125n 0.0014 17391.125n 0.0016 17780.750n 0.0016 17781.750n 0.0018 18171.375n 0.0018 18172.375n 0.002 18562.000n 0.002
+ 18563.000n 0.0022 18952.625n 0.0022 18953.625n 0.0024 19343.250n 0.0024 19344.250n 0.0026 19733.875n 0.0026 19734.875n 0.0028 20124.500n 0.0028
+ 20125.500n 0.003 20515.125n 0.003 20516.125n 0.0032 20905.750n 0.0032 20906.750n 0.0034 21296.375n 0.0034 21297.375n 0.0036 21687.000n 0.0036
+ 21688.000n 0.0038 22077.625n 0.0038 22078.625n 0.004 22468.250n 0.004 22469.250n 0.0042 22858.875n 0.0042 22859.875n 0.0044 23249.500n 0.0044
+ 23250.500n 0.0046 23640.125n 0.0046 23641.125n 0.0048 24030.750n 0.0048 24031.750n 0.005 24421.375n 0.005 24422.375n 0.005 24812.000n 0.005
+ 24813.000n 0.0048 25202.625n 0.0048 25203.625n 0.0046 25593.250n 0.0046 25594.250n 0.0044 25983.875n 0.0044 25984.875n 0.0042 26374.500n 0.0042
+ 26375.500n 0.004 26765.125n 0.004 26766.125n 0.0038 27155.750n 0.0038 27156.750n 0.0036 27546.375n 0.0036 27547.375n 0.0034 27937.000n 0.0034
+ 27938.000n 0.0032 28327.625n 0.0032 28328.625n 0.003 28718.250n 0.003 28719.250n 0.0028 29108.875n 0.0028 29109.875n 0.0026 29499.500n 0.0026
+ 29500.500n 0.0024 29890.125n 0.0024 29891.125n 0.0022 30280.750n 0.0022 30281.750n 0.002 30671.375n 0.002 30672.375n 0.0018 31062.000n 0.0018
+ 31063.000n 0.0016 31452.625n 0.0016 31453.625n 0.0014 31843.250n 0.0014 31844.250n 0.0012 32233.875n 0.0012 32234.875n 0.001 32624.500n 0.001
+ 32625.500n 0.0008 33015.125n 0.0008 33016.125n 0.0006 33405.750n 0.0006 33406.750n 0.0004 33796.375n 0.0004 33797.375n 0.0002 34187.000n 0.0002
+ 34188.000n 0 34577.625n 0 34578.625n -0.0002 34968.250n -0.0002 34969.250n -0.0004 35358.875n -0.0004 35359.875n -0.0006 35749.500n -0.0006
+ 35750.500n -0.0008 36140.125n -0.0008 36141.125n -0.001 36530.750n -0.001 36531.750n -0.0012 36921.375n -0.0012 36922.375n -0.0014 37312.000n -0.0014
+ 37313.000n -0.0016 37702.625n -0.0016 37703.625n -0.0018 38093.250n -0.0018 38094.250n -0.002 38483.875n -0.002 38484.875n -0.0022 38874.500n -0.0022
+ 38875.500n -0.0024 39265.125n -0.0024 39266.125n -0.0026 39655.750n -0.0026 39656.750n -0.0028 40046.375n -0.0028 40047.375n -0.003 40437.000n -0.003
+ 40438.000n -0.0032 40827.625n -0.0032 40828.625n -0.0034 41218.250n -0.0034 41219.250n -0.0036 41608.875n -0.0036 41609.875n -0.0038 41999.500n -0.0038
+ 42000.500n -0.004 42390.125n -0.004 42391.125n -0.0042 42780.750n -0.0042 42781.750n -0.0044 43171.375n -0.0044 43172.375n -0.0046 43562.000n -0.0046
+ 43563.000n -0.0048 43952.625n -0.0048 43953.625n -0.005
+ )
vsn nsrc vcmn pwl(
+ 0.000n -0.0005 202.625n -0.0005 203.625n 0.0005 593.250n 0.0005 594.250n -0.0005 983.875n -0.0005 984.875n 0.0005 1374.500n 0.0005
+ 1375.500n -0.0005 1765.125n -0.0005 1766.125n 0.0005 2155.750n 0.0005 2156.750n -0.0005 2546.375n -0.0005 2547.375n 0.0005 2937.000n 0.0005
+ 2938.000n -0.0005 3327.625n -0.0005 3328.625n 0.0005 3718.250n 0.0005 3719.250n -0.0005 4108.875n -0.0005 4109.875n 0.0005 4499.500n 0.0005
+ 4500.500n 0.005 4890.125n 0.005 4891.125n 0.0048 5280.750n 0.0048 5281.750n 0.0046 5671.375n 0.0046 5672.375n 0.0044 6062.000n 0.0044
+ 6063.000n 0.0042 6452.625n 0.0042 6453.625n 0.004 6843.250n 0.004 6844.250n 0.0038 7233.875n 0.0038 7234.875n 0.0036 7624.500n 0.0036
+ 7625.500n 0.0034 8015.125n 0.0034 8016.125n 0.0032 8405.750n 0.0032 8406.750n 0.003 8796.375n 0.003 8797.375n 0.0028 9187.000n 0.0028
+ 9188.000n 0.0026 9577.625n 0.0026 9578.625n 0.0024 9968.250n 0.0024 9969.250n 0.0022 10358.875n 0.0022 10359.875n 0.002 10749.500n 0.002
+ 10750.500n 0.0018 11140.125n 0.0018 11141.125n 0.0016 11530.750n 0.0016 11531.750n 0.0014 11921.375n 0.0014 11922.375n 0.0012 12312.000n 0.0012
+ 12313.000n 0.001 12702.625n 0.001 12703.625n 0.0008 13093.250n 0.0008 13094.250n 0.0006 13483.875n 0.0006 13484.875n 0.0004 13874.500n 0.0004
+ 13875.500n 0.0002 14265.125n 0.0002 14266.125n -0 14655.750n -0 14656.750n -0.0002 15046.375n -0.0002 15047.375n -0.0004 15437.000n -0.0004
+ 15438.000n -0.0006 15827.625n -0.0006 15828.625n -0.0008 16218.250n -0.0008 16219.250n -0.001 16608.875n -0.001 16609.875n -0.0012 16999.500n -0.0012
+ 17000.500n -0.0014 17390.125n -0.0014 17391.125n -0.0016 17780.750n -0.0016 17781.750n -0.0018 18171.375n -0.0018 18172.375n -0.002 18562.000n -0.002
+ 18563.000n -0.0022 18952.625n -0.0022 18953.625n -0.0024 19343.250n -0.0024 19344.250n -0.0026 19733.875n -0.0026 19734.875n -0.0028 20124.500n -0.0028
+ 20125.500n -0.003 20515.125n -0.003 20516.125n -0.0032 20905.750n -0.0032 20906.750n -0.0034 21296.375n -0.0034 21297.375n -0.0036 21687.000n -0.0036
+ 21688.000n -0.0038 22077.625n -0.0038 22078.625n -0.004 22468.250n -0.004 22469.250n -0.0042 22858.875n -0.0042 22859.875n -0.0044 23249.500n -0.0044
+ 23250.500n -0.0046 23640.125n -0.0046 23641.125n -0.0048 24030.750n -0.0048 24031.750n -0.005 24421.375n -0.005 24422.375n -0.005 24812.000n -0.005
+ 24813.000n -0.0048 25202.625n -0.0048 25203.625n -0.0046 25593.250n -0.0046 25594.250n -0.0044 25983.875n -0.0044 25984.875n -0.0042 26374.500n -0.0042
+ 26375.500n -0.004 26765.125n -0.004 26766.125n -0.0038 27155.750n -0.0038 27156.750n -0.0036 27546.375n -0.0036 27547.375n -0.0034 27937.000n -0.0034
+ 27938.000n -0.0032 28327.625n -0.0032 28328.625n -0.003 28718.250n -0.003 28719.250n -0.0028 29108.875n -0.0028 29109.875n -0.0026 29499.500n -0.0026
+ 29500.500n -0.0024 29890.125n -0.0024 29891.125n -0.0022 30280.750n -0.0022 30281.750n -0.002 30671.375n -0.002 30672.375n -0.0018 31062.000n -0.0018
+ 31063.000n -0.0016 31452.625n -0.0016 31453.625n -0.0014 31843.250n -0.0014 31844.250n -0.0012 32233.875n -0.0012 32234.875n -0.001 32624.500n -0.001
+ 32625.500n -0.0008 33015.125n -0.0008 33016.125n -0.0006 33405.750n -0.0006 33406.750n -0.0004 33796.375n -0.0004 33797.375n -0.0002 34187.000n -0.0002
+ 34188.000n -0 34577.625n -0 34578.625n 0.0002 34968.250n 0.0002 34969.250n 0.0004 35358.875n 0.0004 35359.875n 0.0006 35749.500n 0.0006
+ 35750.500n 0.0008 36140.125n 0.0008 36141.125n 0.001 36530.750n 0.001 36531.750n 0.0012 36921.375n 0.0012 36922.375n 0.0014 37312.000n 0.0014
+ 37313.000n 0.0016 37702.625n 0.0016 37703.625n 0.0018 38093.250n 0.0018 38094.250n 0.002 38483.875n 0.002 38484.875n 0.0022 38874.500n 0.0022
+ 38875.500n 0.0024 39265.125n 0.0024 39266.125n 0.0026 39655.750n 0.0026 39656.750n 0.0028 40046.375n 0.0028 40047.375n 0.003 40437.000n 0.003
+ 40438.000n 0.0032 40827.625n 0.0032 40828.625n 0.0034 41218.250n 0.0034 41219.250n 0.0036 41608.875n 0.0036 41609.875n 0.0038 41999.500n 0.0038
+ 42000.500n 0.004 42390.125n 0.004 42391.125n 0.0042 42780.750n 0.0042 42781.750n 0.0044 43171.375n 0.0044 43172.375n 0.0046 43562.000n 0.0046
+ 43563.000n 0.0048 43952.625n 0.0048 43953.625n 0.005
+ )

* cmpnet stand-in: 30 kohm keeps the node floating over a decision
rinp psrc inp 30k
rinn nsrc inn 30k
cwp inp 0 650f
cwn inn 0 650f

* strobe with phi2 timing plus 2 ns; decision times hold only where decision_errors is 0
vclk clki 0 pulse(0 {vdd} 7n 1n 1n 188.3125n 390.625n)
rclk clki clk 50

xdut vdd 0 inp inn clk q qb ambef_comparator

* next stage: clkgen's d input
cq q 0 5f
cqb qb 0 5f

* kickback seen at the comparator inputs
bkd kd 0 v=v(inp)-v(psrc)-v(inn)+v(nsrc)
bkc kc 0 v=(v(inp)-v(psrc)+v(inn)-v(nsrc))/2
bvd vd 0 v=v(psrc)-v(nsrc)

.control
set num_threads=1
save v(clk) v(q) v(qb) v(vd) v(kd) v(kc) v(vdd)
tran 0.01n 44538.2n 0 0.05n
meas tran vsupply find v(vdd) at=2u
let vh = vsupply/2
let qerr = 0

meas tran td4 trig v(clk) val=$&vh rise=1 td=1569.5n targ v(q) val=$&vh cross=1 td=1569.5n
meas tran qk4 find v(q) at=1589.5n
let qbad = (qk4 gt vh) ne 1
let qerr = qerr + qbad
meas tran kdmax4 max v(kd) from=1569.5n to=1579.5n
meas tran kdmin4 min v(kd) from=1569.5n to=1579.5n
meas tran kcmax4 max v(kc) from=1569.5n to=1579.5n
meas tran kcmin4 min v(kc) from=1569.5n to=1579.5n
meas tran td5 trig v(clk) val=$&vh rise=1 td=1960.12n targ v(q) val=$&vh cross=1 td=1960.12n
meas tran qk5 find v(q) at=1980.12n
let qbad = (qk5 gt vh) ne 0
let qerr = qerr + qbad
meas tran kdmax5 max v(kd) from=1960.12n to=1970.12n
meas tran kdmin5 min v(kd) from=1960.12n to=1970.12n
meas tran kcmax5 max v(kc) from=1960.12n to=1970.12n
meas tran kcmin5 min v(kc) from=1960.12n to=1970.12n
meas tran td6 trig v(clk) val=$&vh rise=1 td=2350.75n targ v(q) val=$&vh cross=1 td=2350.75n
meas tran qk6 find v(q) at=2370.75n
let qbad = (qk6 gt vh) ne 1
let qerr = qerr + qbad
meas tran kdmax6 max v(kd) from=2350.75n to=2360.75n
meas tran kdmin6 min v(kd) from=2350.75n to=2360.75n
meas tran kcmax6 max v(kc) from=2350.75n to=2360.75n
meas tran kcmin6 min v(kc) from=2350.75n to=2360.75n
meas tran td7 trig v(clk) val=$&vh rise=1 td=2741.38n targ v(q) val=$&vh cross=1 td=2741.38n
meas tran qk7 find v(q) at=2761.38n
let qbad = (qk7 gt vh) ne 0
let qerr = qerr + qbad
meas tran kdmax7 max v(kd) from=2741.38n to=2751.38n
meas tran kdmin7 min v(kd) from=2741.38n to=2751.38n
meas tran kcmax7 max v(kc) from=2741.38n to=2751.38n
meas tran kcmin7 min v(kc) from=2741.38n to=2751.38n
meas tran td8 trig v(clk) val=$&vh rise=1 td=3132n targ v(q) val=$&vh cross=1 td=3132n
meas tran qk8 find v(q) at=3152n
let qbad = (qk8 gt vh) ne 1
let qerr = qerr + qbad
meas tran kdmax8 max v(kd) from=3132n to=3142n
meas tran kdmin8 min v(kd) from=3132n to=3142n
meas tran kcmax8 max v(kc) from=3132n to=3142n
meas tran kcmin8 min v(kc) from=3132n to=3142n
meas tran td9 trig v(clk) val=$&vh rise=1 td=3522.62n targ v(q) val=$&vh cross=1 td=3522.62n
meas tran qk9 find v(q) at=3542.62n
let qbad = (qk9 gt vh) ne 0
let qerr = qerr + qbad
meas tran kdmax9 max v(kd) from=3522.62n to=3532.62n
meas tran kdmin9 min v(kd) from=3522.62n to=3532.62n
meas tran kcmax9 max v(kc) from=3522.62n to=3532.62n
meas tran kcmin9 min v(kc) from=3522.62n to=3532.62n
meas tran td10 trig v(clk) val=$&vh rise=1 td=3913.25n targ v(q) val=$&vh cross=1 td=3913.25n
meas tran qk10 find v(q) at=3933.25n
let qbad = (qk10 gt vh) ne 1
let qerr = qerr + qbad
meas tran kdmax10 max v(kd) from=3913.25n to=3923.25n
meas tran kdmin10 min v(kd) from=3913.25n to=3923.25n
meas tran kcmax10 max v(kc) from=3913.25n to=3923.25n
meas tran kcmin10 min v(kc) from=3913.25n to=3923.25n
meas tran td11 trig v(clk) val=$&vh rise=1 td=4303.88n targ v(q) val=$&vh cross=1 td=4303.88n
meas tran qk11 find v(q) at=4323.88n
let qbad = (qk11 gt vh) ne 0
let qerr = qerr + qbad
meas tran kdmax11 max v(kd) from=4303.88n to=4313.88n
meas tran kdmin11 min v(kd) from=4303.88n to=4313.88n
meas tran kcmax11 max v(kc) from=4303.88n to=4313.88n
meas tran kcmin11 min v(kc) from=4303.88n to=4313.88n
let tpos = vector(4)
let tpos[0] = td4
let tpos[1] = td6
let tpos[2] = td8
let tpos[3] = td10
let tneg = vector(4)
let tneg[0] = td5
let tneg[1] = td7
let tneg[2] = td9
let tneg[3] = td11
let kd = vector(16)
let kc = vector(16)
let kd[0] = abs(kdmax4)
let kd[1] = abs(kdmin4)
let kc[0] = abs(kcmax4)
let kc[1] = abs(kcmin4)
let kd[2] = abs(kdmax5)
let kd[3] = abs(kdmin5)
let kc[2] = abs(kcmax5)
let kc[3] = abs(kcmin5)
let kd[4] = abs(kdmax6)
let kd[5] = abs(kdmin6)
let kc[4] = abs(kcmax6)
let kc[5] = abs(kcmin6)
let kd[6] = abs(kdmax7)
let kd[7] = abs(kdmin7)
let kc[6] = abs(kcmax7)
let kc[7] = abs(kcmin7)
let kd[8] = abs(kdmax8)
let kd[9] = abs(kdmin8)
let kc[8] = abs(kcmax8)
let kc[9] = abs(kcmin8)
let kd[10] = abs(kdmax9)
let kd[11] = abs(kdmin9)
let kc[10] = abs(kcmax9)
let kc[11] = abs(kcmin9)
let kd[12] = abs(kdmax10)
let kd[13] = abs(kdmin10)
let kc[12] = abs(kcmax10)
let kc[13] = abs(kcmin10)
let kd[14] = abs(kdmax11)
let kd[15] = abs(kdmin11)
let kc[14] = abs(kcmax11)
let kc[15] = abs(kcmin11)
let t_dec_pos = vecmax(tpos)*1e9
let t_dec_neg = vecmax(tneg)*1e9
let t_decide = max(t_dec_pos, t_dec_neg)
let kick_diff = vecmax(kd)*1e3
let kick_cm = vecmax(kc)*1e3
echo "t_decide_pos_ns = $&t_dec_pos"
echo "t_decide_neg_ns = $&t_dec_neg"
echo "t_decide_ns = $&t_decide"
echo "decision_errors = $&qerr"
echo "kick_diff_mv = $&kick_diff"
echo "kick_cm_mv = $&kick_cm"

* offset from the trip points of a rising and a falling ramp, 0.4 mV a strobe
meas tran tup when v(q)=$&vh rise=1 td=4694.5n
meas tran tdn when v(q)=$&vh fall=1 td=24616.4n
let tupm = tup - 3e-9
let tdnm = tdn - 3e-9
meas tran vup find v(vd) at=$&tupm
meas tran vdn find v(vd) at=$&tdnm
let offset = (vup + vdn)/2*1e3
let hysteresis = (vup - vdn)*1e3 - 0.4
let offset_abs = abs(offset)
echo "offset_mv = $&offset"
echo "offset_abs_mv = $&offset_abs"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
