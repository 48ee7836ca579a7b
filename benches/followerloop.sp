reference follower loop gain, opened at its inverting input, mode 00, tester on atest and atest open
.include ../ip/bgr.sp

* SUPPLY
vsupply supply 0 {vdd}

* CONTROL PINS
vsel sel_drive supply 0
vtest_en test_en_drive supply 0
vtest_sel1 test_sel1_drive 0 0
vtest_sel0 test_sel0_drive 0 0
vforce tester_force 0 0
.include fixture.inc

* BLOCKS
* Wired as in cruxquiet_ldo with the regulator and the monitor left out. fb sits at its regulated
* level, and the two resistors take the bias currents that the EA and the monitor would sink.
xbgr vin 0 vref ibias_ea ibias_mon ibias_mux trim3 trim2 trim1 trim0 amp_out amp_out bgr
xmux vin 0 vref fb mon_out test_en test_sel1 test_sel0 ibias_mux mon_enable mon_enable_b atest follower_out follower_feedback test_mux
vfb fb 0 0.9
rmon_out mon_out 0 1g
rea_bias ibias_ea 0 100k
rmonitor_bias ibias_mon 0 100k

* LOOP BREAK
* The follower's inverting input is a small gate, but above a few MHz the 1 pF compensation and the
* switch make the output side no stiff source either. We add a current injection at the same break and
* combine the two runs (Middlebrook), which is exact for any impedances on the two sides.
vbreak follower_feedback follower_out dc 0 ac 1
ibreak 0 follower_feedback dc 0 ac 0

.control
save v(vref) v(follower_out) v(follower_feedback) i(vbreak) v(xbgr.xcore.nb) v(xbgr.xcore.nr)
* The first run has the tester's 1 GOhm and 100 pF on atest, the second leaves atest open.
let k = 0
while k < 2
  if k = 1
    alter rtester = 1e15
    alter ctester = 1e-18
  end
  op
  let ptat = v(xbgr.xcore.nb) - v(xbgr.xcore.nr)
  unset alive
  if ptat > 0.03 and ptat < 0.08 and abs(v(follower_out) - v(vref)) < 0.02
    set alive
  end
  alter vbreak acmag = 1
  alter ibreak acmag = 0
  ac dec 20 10 10g
  set voltage_run = $curplot
  alter vbreak acmag = 0
  alter ibreak acmag = 1
  ac dec 20 10 10g
  set current_run = $curplot
* i(vbreak) is the current that flows from the break back into the follower output.
  let tv = -{$voltage_run}.v(follower_out)/{$voltage_run}.v(follower_feedback)
  let ti = {$current_run}.i(vbreak)/(1 - {$current_run}.i(vbreak))
  let t = (tv*ti - 1)/(tv + ti + 2)
  if $?alive
    if k = 0
      wrdata loop_tester.txt t
    else
      wrdata loop_open.txt t
    end
  end
  destroy all
  let k = k + 1
end
.endc
.end
