load-current monitor ratio against load, test mode 10, 1 to 20 mA in 13 steps
.include ../ip/bgr.sp
.include ../ip/regulator.sp
.include ../ip/cruxquiet_ldo.sp

* SUPPLY
vsupply supply 0 {vdd}

* CONTROL PINS
* test_en rises at 20 us into mode 10. sel is high for 1.2 V and low for 1.0 V.
vselect sel_drive 0 {vsel*vdd}
vtest_en test_en_drive 0 pwl(0 0 20u 0 20.001u {vdd})
vtest_sel1 test_sel1_drive supply 0
vtest_sel0 test_sel0_drive 0 0
vforce tester_force 0 0
.include ../benches/fixture.inc

* TESTER
* The tester holds atest at atest_level through its own source, which reads the pin current.
vatest atest atest_set 0
vatest_set atest_set 0 {atest_level}

* LOAD
* Window k runs from 20k to 20(k + 1) us. Window 0 is 1 mA with test mode off, windows 1 to 13
* step the load through the 13 currents below, each edge in 0.1 us.
iload vout 0 pwl(0 1m 40u 1m 40.1u 2m 60u 2m 60.1u 3m 80u 3m 80.1u 4m 100u 4m 100.1u 5m
+ 120u 5m 120.1u 6m 140u 6m 140.1u 8m 160u 8m 160.1u 10m 180u 10m 180.1u 12m
+ 200u 12m 200.1u 14m 220u 14m 220.1u 16m 240u 16m 240.1u 18m 260u 18m 260.1u 20m)
cload vout 0 40p

xdut vin 0 vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest cruxquiet_ldo

.tran 0.1u 280u
.control
save v(vout) v(vin) v(sel_drive) i(vatest) v(atest) v(xdut.xbgr.xcore.nb) v(xdut.xbgr.xcore.nr)
run
* The pin delivers the current into the tester source and its 1 GOhm.
let delivered = i(vatest) + v(atest)/1e9
let ptat = v(xdut.xbgr.xcore.nb) - v(xdut.xbgr.xcore.nr)
* Resampled at the 0.1 us step, so a window is a range of indices.
linearize v(vout) v(vin) v(sel_drive) delivered ptat
compose loads values 1m 2m 3m 4m 5m 6m 8m 10m 12m 14m 16m 18m 20m
let monitor = loads*0
let target = 1.0 + 0.2*(v(sel_drive)[0] gt 0.5*v(vin)[0])
let alive = 1
let k = 0
while k < 13
* Each window is read over its last 2 us.
  let last = 200*(k + 2)
  let first = last - 20
  let vout_average = mean(v(vout)[first,last])
  let ptat_average = mean(ptat[first,last])
  if abs(vout_average/target - 1) > 0.06 or ptat_average < 0.03 or ptat_average > 0.08
    let alive = 0
  end
  let monitor[k] = mean(delivered[first,last])
  let k = k + 1
end
if alive > 0
  let ratio_err_pct = (20*monitor/loads - 1)*100
  let ratio_err_min_pct = vecmin(ratio_err_pct)
  let ratio_err_max_pct = vecmax(ratio_err_pct)
  print ratio_err_min_pct ratio_err_max_pct
  setplot new
  let load_a = tran2.loads
  let monitor_a = tran2.monitor
  setscale load_a
  wrdata imon_sweep.txt monitor_a
end
.endc
.end
