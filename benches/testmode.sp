test mode sequences 10 to 01 and 10 to 00 with select skews, atest forced at 0 V and VIN through the tester
.include ../ip/bgr.sp
.include ../ip/regulator.sp
.include ../ip/cruxquiet_ldo.sp

* SUPPLY
vsupply supply 0 {vdd}

* CONTROL PINS
* test_en rises at 10 us with the selection at 10. Every 60 us one sequence leaves mode 10 and returns
* to it 30 us later: 10 to 01 with both bits together, then with test_sel1 first by 100 ns, test_sel0
* first by 100 ns, test_sel1 first by 1 us and test_sel0 first by 1 us, and last 10 to 00.
vsel sel_drive supply 0
vtest_en test_en_drive 0 pwl(0 0 10u 0 10.001u {vdd})
vtest_sel1 test_sel1_drive 0 pwl(0 {vdd}
+ 40u {vdd} 40.001u 0 70u 0 70.001u {vdd}
+ 100u {vdd} 100.001u 0 130u 0 130.001u {vdd}
+ 160.1u {vdd} 160.101u 0 190u 0 190.001u {vdd}
+ 220u {vdd} 220.001u 0 250u 0 250.001u {vdd}
+ 281u {vdd} 281.001u 0 310u 0 310.001u {vdd}
+ 340u {vdd} 340.001u 0 370u 0 370.001u {vdd})
vtest_sel0 test_sel0_drive 0 pwl(0 0
+ 40u 0 40.001u {vdd} 70u {vdd} 70.001u 0
+ 100.1u 0 100.101u {vdd} 130u {vdd} 130.001u 0
+ 160u 0 160.001u {vdd} 190u {vdd} 190.001u 0
+ 221u 0 221.001u {vdd} 250u {vdd} 250.001u 0
+ 280u 0 280.001u {vdd} 310u {vdd} 310.001u 0)

* TESTER AND LOAD
* The tester model sits between the pin and a source at 0 V or VIN, and a meter in series reads the pin current.
* The forcing level is a share of the supply plus an offset.
vforce_share force_share 0 0
vforce_offset force_offset 0 0
bforce force 0 v = v(force_share)*v(supply) + v(force_offset)
vmeter force tester_force 0
.include fixture.inc
iload vout 0 1m
cload vout 0 40p

xdut vin 0 vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest cruxquiet_ldo

* OPERATING POINT
* The leakage point with atest at VIN lost gmin and source stepping, and the transient operating
* point that ngspice falls back to made this the longest run of CI. The hint starts the filter in
* its rest after power-up, as in the imonloop bench.
.nodeset v(xdut.xbgr.xfilter.timer)={vdd} v(xdut.xbgr.xfilter.bypass)=0 v(xdut.xbgr.xfilter.reset)=0
+ v(xdut.xbgr.xfilter.low)=0 v(xdut.xbgr.xfilter.outside)=0 v(xdut.xbgr.xfilter.upper)={vdd}
+ v(xdut.xbgr.xfilter.lower)={vdd}

.control
save v(vout) v(vin) v(atest) v(xdut.vref) v(xdut.mon_out) v(xdut.xmux.mon_gate) v(xdut.xmux.mon_gate_b)
+ v(xdut.xmux.mode00) v(xdut.xmux.mode00_b) v(xdut.xmux.mode01) v(xdut.xmux.mode01_b)
+ v(xdut.follower) v(xdut.xmux.isolation) i(vmeter) v(xdut.xbgr.xcore.nb) v(xdut.xbgr.xcore.nr)
compose force_shares values 0 1
let k = 0
while k < 2
  let force_share = force_shares[k]
  alter vforce_share = $&force_share

* LEAKAGE
* Test mode is off at the start of the sources. The tester resistor is shorted for this point alone,
* so the pin sits at the forcing level and the meter reads the pin's own current.
  alter rtester = 1
  op
  let ptat = v(xdut.xbgr.xcore.nb) - v(xdut.xbgr.xcore.nr)
  if abs(v(vout)/1.2 - 1) < 0.06 and ptat > 0.03 and ptat < 0.08
    let atest_leak_na = abs(i(vmeter))*1e9
    print atest_leak_na
  end
  destroy all
  alter rtester = 1g

* SEQUENCES
  tran 0.05u 400u
* Resampled at the 0.05 us step, so 5 us is index 100.
  linearize v(vout) v(atest) v(xdut.vref) v(xdut.mon_out) v(xdut.xmux.mon_gate) v(xdut.xmux.mon_gate_b) v(xdut.xmux.mode00) v(xdut.xmux.mode00_b) v(xdut.xmux.mode01) v(xdut.xmux.mode01_b) v(xdut.follower) v(xdut.xmux.isolation) v(xdut.xbgr.xcore.nb) v(xdut.xbgr.xcore.nr)
  let last = length(v(vout)) - 1
  let vout_settled = mean(v(vout)[100,200])
  let vref_settled = mean(v(xdut.vref)[100,200])
  let ptat = mean(v(xdut.xbgr.xcore.nb)[100,200] - v(xdut.xbgr.xcore.nr)[100,200])
  if abs(vout_settled/1.2 - 1) < 0.06 and ptat > 0.03 and ptat < 0.08
    let vout_run = v(vout)[100,last]
    let vout_max_v = vecmax(vout_run)
    let vout_min_v = vecmin(vout_run)
    let vout_excursion_mv = vecmax(abs(vout_run - vout_settled))*1e3
    let vref_excursion_mv = vecmax(abs(v(xdut.vref)[100,last] - vref_settled))*1e3
    print vout_max_v vout_min_v vout_excursion_mv vref_excursion_mv

* DEVICE VOLTAGES
* Gate to drain and gate to source of the six atest switches.
    let gate_stress = vecmax(abs(v(xdut.xmux.mode00) - v(xdut.follower)))
    let stress = vecmax(abs(v(xdut.xmux.mode00) - v(atest)))
    if stress > gate_stress
      let gate_stress = stress
    end
    let stress = vecmax(abs(v(xdut.xmux.mode00_b) - v(xdut.follower)))
    if stress > gate_stress
      let gate_stress = stress
    end
    let stress = vecmax(abs(v(xdut.xmux.mode00_b) - v(atest)))
    if stress > gate_stress
      let gate_stress = stress
    end
    let stress = vecmax(abs(v(xdut.xmux.mode01) - v(atest)))
    if stress > gate_stress
      let gate_stress = stress
    end
    let stress = vecmax(abs(v(xdut.xmux.mode01) - v(xdut.xmux.isolation)))
    if stress > gate_stress
      let gate_stress = stress
    end
    let stress = vecmax(abs(v(xdut.xmux.mode01_b) - v(atest)))
    if stress > gate_stress
      let gate_stress = stress
    end
    let stress = vecmax(abs(v(xdut.xmux.mode01_b) - v(xdut.xmux.isolation)))
    if stress > gate_stress
      let gate_stress = stress
    end
    let stress = vecmax(abs(v(xdut.xmux.mon_gate) - v(xdut.mon_out)))
    if stress > gate_stress
      let gate_stress = stress
    end
    let stress = vecmax(abs(v(xdut.xmux.mon_gate) - v(atest)))
    if stress > gate_stress
      let gate_stress = stress
    end
    let stress = vecmax(abs(v(xdut.xmux.mon_gate_b) - v(xdut.mon_out)))
    if stress > gate_stress
      let gate_stress = stress
    end
    let stress = vecmax(abs(v(xdut.xmux.mon_gate_b) - v(atest)))
    if stress > gate_stress
      let gate_stress = stress
    end
    let vgs_max_v = gate_stress
    print vgs_max_v
  end
  destroy all
  let k = k + 1
end

* MONITOR ENTRY
* test_en rises at 10 us with the selection at 10, at 100 uA and 5 pF, while the tester holds atest
* hard at 0 V and then at 0.4 V. The excursion counts against the same limit as the sequences.
alter iload dc = 100u
alter cload = 5p
alter rtester = 1
alter vforce_share = 0
compose hold_levels values 0 0.4
let k = 0
while k < 2
  let hold_level = hold_levels[k]
  alter vforce_offset = $&hold_level
  tran 0.02u 40u
  linearize v(vout) i(vmeter) v(xdut.xbgr.xcore.nb) v(xdut.xbgr.xcore.nr)
* Resampled at the 0.02 us step, so 5 us is index 250 and 10 us index 500.
  let last = length(v(vout)) - 1
  let vout_settled = mean(v(vout)[250,499])
  let ptat = mean(v(xdut.xbgr.xcore.nb)[250,499] - v(xdut.xbgr.xcore.nr)[250,499])
  if abs(vout_settled/1.2 - 1) < 0.06 and ptat > 0.03 and ptat < 0.08
    let vout_run = v(vout)[500,last]
    let vout_max_v = vecmax(vout_run)
    let vout_excursion_mv = vecmax(abs(vout_run - vout_settled))*1e3
    let entry_atest_peak_ma = vecmax(abs(i(vmeter)[500,last]))*1e3
    print vout_max_v vout_excursion_mv entry_atest_peak_ma
  end
  destroy all
  let k = k + 1
end
.endc
.end
