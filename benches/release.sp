load release of the whole macro, 20 mA to 100 uA in 20 ns, 1.2 V then 1.0 V
.include ../ip/bgr.sp
.include ../ip/regulator.sp
.include ../ip/cruxquiet_ldo.sp

* SUPPLY
* The run starts from VIN = 0, because the whole macro's DC operating point does not converge and
* the transient one that ngspice falls back to can fail. The release comes after the reference
* filter has settled.
vsupply supply 0 pwl(0 0 10u {vdd})

* CONTROL PINS
vselect sel_drive 0 pwl(0 0 10u {vdd})
vtest_en test_en_drive 0 0
vtest_sel1 test_sel1_drive 0 0
vtest_sel0 test_sel0_drive 0 0
vforce tester_force 0 0
.include fixture.inc

* LOAD
* The sink stays at zero through power-up and ramps to 20 mA well before the release.
iload vout 0 pwl(0 0 550u 0 560u 20m 600u 20m 600.02u 100u)
cload vout 0 {cload}

xdut vin 0 vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest cruxquiet_ldo

.control
save v(vout) v(xdut.vref) v(xdut.xbgr.xcore.nb) v(xdut.xbgr.xcore.nr)

* SELECTIONS
* The first run has sel high, the second sel low, and each prints its own vout_peak_v and vref_kick_mv.
foreach level 1 0
  if $level eq 0
    alter @vselect[pwl] = [ 0 0 10u 0 ]
  end
* The 50 ns step limit is numerical. The reference filter's bypass latch drops its switch gate in
* about 30 ns some 220 us into the run, which moves vbg by under 1 mV, and with 100 ns an npn of the
* core then stopped the run at tt with 'timestep too small'.
  tran 20n 630u 0 50n
  meas tran settled_v avg v(vout) from=590u to=599u
  meas tran vref_v avg v(xdut.vref) from=590u to=599u
  meas tran ptat_v avg v(xdut.xbgr.xcore.nb) from=590u to=599u
  meas tran array_v avg v(xdut.xbgr.xcore.nr) from=590u to=599u
  let target = 1.0 + 0.2*$level
  let ptat = ptat_v - array_v
  let after = time ge 600u
  let vout_peak_v = vecmax(v(vout)*after)
  let vref_kick_mv = vecmax(abs(v(xdut.vref) - vref_v)*after)*1e3
  if abs(settled_v/target - 1) lt 0.06 and ptat gt 0.03 and ptat lt 0.08
    print vout_peak_v vref_kick_mv
    set wr_singlescale
    if $level eq 1
      wrdata release_1v2.txt v(vout) v(xdut.vref)
    else
      wrdata release_1v0.txt v(vout) v(xdut.vref)
    end
  end
end
.endc
.end
