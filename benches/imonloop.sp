monitor loop gain, opened at ota_out and cascode_gate, test mode 10, both selections
.include ../ip/bgr.sp
.include ../ip/regulator.sp

* SUPPLY
vsupply supply 0 {vdd}

* CONTROL PINS
* sel starts high and the control block drops it for the 1.0 V run.
vselect_share select_share 0 1
bselect sel_drive 0 v = v(select_share)*v(supply)
vtest_en test_en_drive supply 0
vtest_sel1 test_sel1_drive supply 0
vtest_sel0 test_sel0_drive 0 0
vforce tester_force 0 0
.include fixture.inc

* BLOCKS
* Wired as in cruxquiet_ldo, with the monitor loop open.
xbgr vin 0 vref ibias_ea ibias_mon ibias_mux trim3 trim2 trim1 trim0 amp_out amp_out bgr
xreg vin 0 vout vref sel ibias_ea fb xreg.gate xreg.gate sense kelvin vout regulator
ximon vin 0 kelvin sense mon_out mon_enable mon_enable_b ibias_mon ota_out cascode_gate imon
xmux vin 0 vref fb mon_out test_en test_sel1 test_sel0 ibias_mux mon_enable mon_enable_b atest follower follower test_mux

* LOOP BREAK
* The OTA output is a high-impedance node that drives the large cascode gate, so a voltage
* injection alone reads the capacitance ratio of the two sides. Each selection therefore gets
* a voltage run and a current run, and the loop gain is formed from both.
vinject cascode_gate ota_out dc 0 ac 1
iinject 0 cascode_gate dc 0 ac 0

* OPERATING POINT
* At ff, 3.6 V and -20 C gmin and source stepping failed, and the transient operating point that
* ngspice falls back to ended with the bandgap short of its level. The hint starts the filter's timer
* at VIN and its bypass switch open, the state they rest in after power-up. The re-arm's nodes
* take their rest as well, flag, reset and hold at vss and the window's pair outputs at VIN. With
* only the timer and the switch in the hint, fast_high_cold and slow_passives_best failed again.
.nodeset v(xbgr.xfilter.timer)={vdd} v(xbgr.xfilter.bypass)=0 v(xbgr.xfilter.reset)=0
+ v(xbgr.xfilter.low)=0 v(xbgr.xfilter.outside)=0 v(xbgr.xfilter.upper)={vdd} v(xbgr.xfilter.lower)={vdd}

* TESTER AND LOAD
vatest atest 0 0.4
iload vout 0 {iload}
cload vout 0 40p

.control
save v(vout) v(sel) v(vin) v(cascode_gate) i(vinject) v(xbgr.xcore.nb) v(xbgr.xcore.nr)
compose select_levels values 1 0
let k = 0
while k < 2
  let select_level = select_levels[k]
  alter vselect_share = $&select_level
  op
  let target = 1.0 + 0.2*select_levels[k]
  let ptat = v(xbgr.xcore.nb) - v(xbgr.xcore.nr)
  unset regulating
  if abs(v(vout)/target - 1) < 0.06 and ptat > 0.03 and ptat < 0.08
    set regulating
  end
  alter vinject acmag = 1
  alter iinject acmag = 0
  ac dec 20 100 1g
  set voltage_run = $curplot
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 20 100 1g
  set current_run = $curplot
* Loop gain from the two runs: j is the current through vinject toward cascode_gate.
  let v1 = {$voltage_run}.v(cascode_gate)
  let j1 = -{$voltage_run}.i(vinject)
  let v2 = {$current_run}.v(cascode_gate)
  let j2 = -{$current_run}.i(vinject)
  let t = (j2 + 1)*v1/(j1*v2*(1 + j2 + v1)) - 1
  if $?regulating
    if k = 0
      wrdata loop_1v2.txt t
    else
      wrdata loop_1v0.txt t
    end
  end
  destroy all
  let k = k + 1
end
.endc
.end
