selection change of the whole macro, sel falling at 600 us and rising at 640 us, {iload}
.include ../ip/bgr.sp
.include ../ip/regulator.sp
.include ../ip/cruxquiet_ldo.sp

* SUPPLY
* The run starts from VIN = 0, because the whole macro's DC operating point does not converge.
vsupply supply 0 pwl(0 0 10u {vdd})

* CONTROL PINS
* sel falls at 600 us, after the reference filter has settled, and rises again at 640 us, each with a 1 ns edge.
vselect sel_drive 0 pwl(0 0 10u {vdd} 600u {vdd} 600.001u 0 640u 0 640.001u {vdd})
vtest_en test_en_drive 0 0
vtest_sel1 test_sel1_drive 0 0
vtest_sel0 test_sel0_drive 0 0
vforce tester_force 0 0
.include fixture.inc

* LOAD
* The sink ramps to its level during power-up, well before the first edge.
iload vout 0 pwl(0 0 550u 0 560u {iload})
cload vout 0 {cload}

xdut vin 0 vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest cruxquiet_ldo

.control
save v(vout) v(xdut.xbgr.xcore.nb) v(xdut.xbgr.xcore.nr)
tran 20n 680u 0 50n
meas tran high_v avg v(vout) from=590u to=599u
meas tran low_v avg v(vout) from=630u to=639u
meas tran back_v avg v(vout) from=670u to=679u
meas tran ptat_v avg v(xdut.xbgr.xcore.nb) from=590u to=599u
meas tran array_v avg v(xdut.xbgr.xcore.nr) from=590u to=599u
let ptat = ptat_v - array_v

* FALL AND RISE
* Each settling time counts from the edge to the last sample more than 1% from the level that VOUT
* settles to before the next edge, so the untrimmed error of the corner does not count as settling.
let fall = (time ge 600u) and (time lt 640u)
let rise = time ge 640u
let fall_min_v = vecmin(v(vout)*fall + 10*(1 - fall))
let rise_max_v = vecmax(v(vout)*rise)
let fall_out = fall*(abs(v(vout)/low_v - 1) gt 0.01)
let rise_out = rise*(abs(v(vout)/back_v - 1) gt 0.01)
let fall_settle_us = (vecmax(time*fall_out) - 600u)*1e6
let rise_settle_us = (vecmax(time*rise_out) - 640u)*1e6
if fall_settle_us lt 0
  let fall_settle_us = 0
end
if rise_settle_us lt 0
  let rise_settle_us = 0
end

* ALIVE CHECK
* The levels before each edge and at the end must be within 6% of their targets and the bandgap's PTAT voltage in range.
if abs(high_v/1.2 - 1) lt 0.06 and abs(low_v/1.0 - 1) lt 0.06 and abs(back_v/1.2 - 1) lt 0.06 and ptat gt 0.03 and ptat lt 0.08
  print fall_min_v rise_max_v fall_settle_us rise_settle_us
end
.endc
.end
