load-current monitor ratio, test mode 10, 1 to 20 mA, atest at 0 and 0.4 V, both selections
.include ../ip/bgr.sp
.include ../ip/regulator.sp

* CONDITIONS
* The run starts from the operating point with test mode off and steps through one condition every 20 us.
* Window 0 is 1.2 V at 1 mA with test mode off. Windows 1 to 6 select 1.2 V and windows 7 to 12 select 1.0 V,
* each as atest 0 V at 1, 5 and 20 mA, then atest 0.4 V at 1, 5 and 20 mA.
vselect sel_drive 0 pwl(0 {vdd} 140u {vdd} 140.001u 0)
vtest_en_drive test_en_drive 0 pwl(0 0 20u 0 20.001u {vdd})
vatest_set atest_set 0 pwl(0 0.4 20u 0.4 20.001u 0 80u 0 80.001u 0.4 140u 0.4 140.001u 0 200u 0 200.001u 0.4)
iload vout 0 pwl(0 1m 40u 1m 40.1u 5m 60u 5m 60.1u 20m 80u 20m 80.1u 1m 100u 1m 100.1u 5m 120u 5m 120.1u 20m
+ 140u 20m 140.1u 1m 160u 1m 160.1u 5m 180u 5m 180.1u 20m 200u 20m 200.1u 1m 220u 1m 220.1u 5m 240u 5m 240.1u 20m)

* SUPPLY
vsupply supply 0 {vdd}

* CONTROL PINS
vtest_sel1 test_sel1_drive supply 0
vtest_sel0 test_sel0_drive 0 0
vforce tester_force 0 0
.include fixture.inc

* BLOCKS
* Wired as in cruxquiet_ldo, with meters in the monitor's supply, sense and bias lines.
xbgr vin 0 vref ibias_ea ibias_mon ibias_mux trim3 trim2 trim1 trim0 amp_out amp_out bgr
xreg vin 0 vout vref sel ibias_ea fb xreg.gate xreg.gate sense kelvin vout regulator
vmeter_vin vin monitor_vin 0
vmeter_vout kelvin monitor_vout 0
vmeter_sense sense monitor_sense 0
vmeter_bias ibias_mon monitor_bias 0
ximon monitor_vin 0 monitor_vout monitor_sense mon_out mon_enable mon_enable_b monitor_bias ota_out ota_out imon
xmux vin 0 vref fb mon_out test_en test_sel1 test_sel0 ibias_mux mon_enable mon_enable_b atest follower follower test_mux

* TESTER AND LOAD
* The tester holds atest through its own source and reads the current that the pin delivers.
vatest atest atest_set 0
cload vout 0 40p

.tran 0.1u 260u
.control
save v(vout) v(kelvin) v(sel) v(vin) v(sense) v(ota_out) v(atest) i(vatest) i(vmeter_vin) i(vmeter_vout) i(vmeter_sense) i(vmeter_bias) v(xbgr.xcore.nb) v(xbgr.xcore.nr)
run
* The pin delivers the current into the tester source and its 1 GOhm.
let delivered = i(vatest) + v(atest)/1e9
* With the monitor off the sense units feed VOUT through the monitor, so that current is left out.
let off_current = abs(i(vmeter_vin)) + abs(i(vmeter_bias)) + abs(i(vmeter_vout) + i(vmeter_sense))
let ptat = v(xbgr.xcore.nb) - v(xbgr.xcore.nr)
let offset = v(sense) - v(kelvin)
* Resampled at the 0.1 us step, so a window is a range of indices and meas prints nothing extra.
linearize v(vout) v(ota_out) delivered off_current ptat offset
compose targets values 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.0 1.0 1.0 1.0 1.0 1.0
compose loads values 1m 1m 5m 20m 1m 5m 20m 1m 5m 20m 1m 5m 20m
let k = 0
while k < 13
* Each window is read over its last 2 us.
  let last = 200*(k + 1)
  let first = last - 20
  let vout_avg = mean(v(vout)[first,last])
  let ptat_avg = mean(ptat[first,last])
  if abs(vout_avg/targets[k] - 1) < 0.06 and ptat_avg > 0.03 and ptat_avg < 0.08
    if k = 0
      let mon_off_ua = mean(off_current[first,last])*1e6
      print mon_off_ua
    else
      let ratio_err_pct = (20*mean(delivered[first,last])/loads[k] - 1)*100
      print ratio_err_pct
    end
    if k = 4
      let sense_offset_mv = mean(offset[first,last])*1e3
      let ota_out_v = mean(v(ota_out)[first,last])
      print sense_offset_mv ota_out_v
    end
  end
  let k = k + 1
end
.endc
.end
