Dump buffer loop gain with the pump dump node as its load

vdd vdd 0 {vdd}

* PUMP STATE
* Both currents are steered to the dump node, as between reference edges.
* The levels reach the switch gates through kit inverters.
vhigh hi 0 {vdd}
vlow lo 0 0
xdrvh on lo vdd 0 sg13g2_inv_1
xdrvl off hi vdd 0 sg13g2_inv_1

* FILTER NODE LEVELS
vlo lo_out 0 0.2
vmid mid_out 0 {vdd/2}
vhi hi_out 0 {vdd-0.2}

* PUMPS AS THE LOAD
* Loop break: 1 GH from the buffer output to its inverting input closes the loop at DC only,
* and 1 F couples the test source in. Both are test equipment.
.subckt cpbuf_loop level vtest vdd vss on off icp=20u
xcore off on off on level dump ibias vdd vss pescal_cp_core icp={icp}
xota level inn dump ibias vdd vss pescal_cpbuf_ota
lbreak dump inn 1e9
cbreak inn vtest 1
.ends

vtest vtest 0 dc 0 ac 1
x20lo lo_out vtest vdd 0 on off cpbuf_loop icp=20u
x20mid mid_out vtest vdd 0 on off cpbuf_loop icp=20u
x20hi hi_out vtest vdd 0 on off cpbuf_loop icp=20u
x40lo lo_out vtest vdd 0 on off cpbuf_loop icp=40u
x40mid mid_out vtest vdd 0 on off cpbuf_loop icp=40u
x40hi hi_out vtest vdd 0 on off cpbuf_loop icp=40u

* CLOSED-LOOP PUMPS
* The same pumps with their own buffer, for the dump node offset
xfull20lo off on off on lo_out fbias1 vdd 0 pescal_cp icp=20u
xfull20mid off on off on mid_out fbias2 vdd 0 pescal_cp icp=20u
xfull20hi off on off on hi_out fbias3 vdd 0 pescal_cp icp=20u
xfull40lo off on off on lo_out fbias4 vdd 0 pescal_cp icp=40u
xfull40mid off on off on mid_out fbias5 vdd 0 pescal_cp icp=40u
xfull40hi off on off on hi_out fbias6 vdd 0 pescal_cp icp=40u

.control
set num_threads=1
save lo_out mid_out hi_out xfull20lo.dump xfull20mid.dump xfull20hi.dump xfull40lo.dump xfull40mid.dump xfull40hi.dump x20lo.dump x20lo.inn x20mid.dump x20mid.inn x20hi.dump x20hi.inn x40lo.dump x40lo.inn x40mid.dump x40mid.inn x40hi.dump x40hi.inn
ac dec 40 1 10g

let pms = unitvec(6)
let ugfs = unitvec(6)
let gains = unitvec(6)

let lg = -v(x20lo.dump)/v(x20lo.inn)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac ugf_20lo when lgdb=0 fall=1
meas ac phu_20lo find lgph at=ugf_20lo
meas ac g0_20lo find lgdb at=10
let pms[0] = 180 + phu_20lo
let ugfs[0] = ugf_20lo/1e6
let gains[0] = g0_20lo

let lg = -v(x20mid.dump)/v(x20mid.inn)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac ugf_20mid when lgdb=0 fall=1
meas ac phu_20mid find lgph at=ugf_20mid
meas ac g0_20mid find lgdb at=10
let pms[1] = 180 + phu_20mid
let ugfs[1] = ugf_20mid/1e6
let gains[1] = g0_20mid

let lg = -v(x20hi.dump)/v(x20hi.inn)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac ugf_20hi when lgdb=0 fall=1
meas ac phu_20hi find lgph at=ugf_20hi
meas ac g0_20hi find lgdb at=10
let pms[2] = 180 + phu_20hi
let ugfs[2] = ugf_20hi/1e6
let gains[2] = g0_20hi

let lg = -v(x40lo.dump)/v(x40lo.inn)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac ugf_40lo when lgdb=0 fall=1
meas ac phu_40lo find lgph at=ugf_40lo
meas ac g0_40lo find lgdb at=10
let pms[3] = 180 + phu_40lo
let ugfs[3] = ugf_40lo/1e6
let gains[3] = g0_40lo

let lg = -v(x40mid.dump)/v(x40mid.inn)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac ugf_40mid when lgdb=0 fall=1
meas ac phu_40mid find lgph at=ugf_40mid
meas ac g0_40mid find lgdb at=10
let pms[4] = 180 + phu_40mid
let ugfs[4] = ugf_40mid/1e6
let gains[4] = g0_40mid

let lg = -v(x40hi.dump)/v(x40hi.inn)
let lgdb = db(lg)
let lgph = 180/pi*cph(lg)
meas ac ugf_40hi when lgdb=0 fall=1
meas ac phu_40hi find lgph at=ugf_40hi
meas ac g0_40hi find lgdb at=10
let pms[5] = 180 + phu_40hi
let ugfs[5] = ugf_40hi/1e6
let gains[5] = g0_40hi

let pm_deg = vecmin(pms)
let ugf_mhz = vecmax(ugfs)
let dc_gain_db = vecmin(gains)
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"

op
let off20lo = 1000*(v(xfull20lo.dump)-v(lo_out))
let off20mid = 1000*(v(xfull20mid.dump)-v(mid_out))
let off20hi = 1000*(v(xfull20hi.dump)-v(hi_out))
let off40lo = 1000*(v(xfull40lo.dump)-v(lo_out))
let off40mid = 1000*(v(xfull40mid.dump)-v(mid_out))
let off40hi = 1000*(v(xfull40hi.dump)-v(hi_out))
echo "offset_mv_20u_lo = $&off20lo"
echo "offset_mv_20u_mid = $&off20mid"
echo "offset_mv_20u_hi = $&off20hi"
echo "offset_mv_40u_lo = $&off40lo"
echo "offset_mv_40u_mid = $&off40mid"
echo "offset_mv_40u_hi = $&off40hi"
.endc
.end
