clamp sinking a steady current pushed into VOUT, 100 uA load, push of {ipush} from 560 us
.include ../ip/bgr.sp
.include ../ip/regulator.sp
.include ../ip/cruxquiet_ldo.sp

* SUPPLY
* The run starts from VIN = 0, because the whole macro's DC operating point does not converge.
vsupply supply 0 pwl(0 0 10u {vdd})

* CONTROL PINS
vselect sel_drive 0 pwl(0 0 10u {vdd})
vtest_en test_en_drive 0 0
vtest_sel1 test_sel1_drive 0 0
vtest_sel0 test_sel0_drive 0 0
vforce tester_force 0 0
.include fixture.inc

* LOAD AND PUSH
* The push rises in 100 ns at 560 us, after the reference filter has settled, and stays on.
iload vout 0 100u
ipush 0 vout pwl(0 0 560u 0 560.1u {ipush})
cload vout 0 {cload}

xdut vin 0 vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest cruxquiet_ldo

.control
save v(vout) v(xdut.xbgr.xcore.nb) v(xdut.xbgr.xcore.nr)
tran 10n 600u 0 50n
meas tran before_v avg v(vout) from=550u to=559u
meas tran sinking_v avg v(vout) from=580u to=600u
meas tran ptat_v avg v(xdut.xbgr.xcore.nb) from=550u to=559u
meas tran array_v avg v(xdut.xbgr.xcore.nr) from=550u to=559u
let ptat = ptat_v - array_v

* RIPPLE, PEAK AND DIP
* ripple_mv counts over the last 20 us, after the fast path has disarmed and the slow amplifier holds
* VOUT. push_ripple_mv counts from 1 us after the push starts, so it covers the armed fast path, its
* hand-over to the slow amplifier and any oscillation on the way. push_min_v counts from the push's start.
let push = time ge 560u
let armed = time ge 561u
let settled = time ge 580u
let push_peak_v = vecmax(v(vout)*push)
let push_min_v = vecmin(v(vout)*push + 10*(1 - push))
let push_ripple_mv = (vecmax(v(vout)*armed) + vecmax(-v(vout)*armed - 10*(1 - armed)))*1e3
let ripple_mv = (vecmax(v(vout)*settled) + vecmax(-v(vout)*settled - 10*(1 - settled)))*1e3

* ALIVE CHECK
* VOUT must sit within 6% of 1.2 V before the push and within 3% of the clamp's 1.26 V during it, and the bandgap's PTAT voltage in range.
if abs(before_v/1.2 - 1) lt 0.06 and abs(sinking_v/1.26 - 1) lt 0.03 and ptat gt 0.03 and ptat lt 0.08
  print push_peak_v push_min_v push_ripple_mv ripple_mv
end
.endc
.end
