supply rejection of the whole macro, 20 mA, 1.2 V
.include ../ip/bgr.sp
.include ../ip/regulator.sp
.include ../ip/cruxquiet_ldo.sp

* SUPPLY
vsupply supply 0 dc {vdd} ac 1

* CONTROL PINS
vsel sel_drive supply 0
vtest_en test_en_drive 0 0
vtest_sel1 test_sel1_drive 0 0
vtest_sel0 test_sel0_drive 0 0
vforce tester_force 0 0
.include fixture.inc

* LOAD
iload vout 0 20m
cload vout 0 {cload}

xdut vin 0 vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest cruxquiet_ldo

.control
save v(vout) v(vin) v(xdut.xbgr.xcore.nb) v(xdut.xbgr.xcore.nr)
op
let ptat = v(xdut.xbgr.xcore.nb) - v(xdut.xbgr.xcore.nr)
if abs(v(vout)/1.2 - 1) < 0.06 and ptat > 0.03 and ptat < 0.08
  set regulating
end
ac lin 1 100k 100k
let rejection = vdb(vin) - vdb(vout)
set rejection_100k = "$&rejection"
ac lin 1 10meg 10meg
let rejection = vdb(vin) - vdb(vout)
set rejection_10m = "$&rejection"
if $?regulating
  echo psrr_100k_db = $rejection_100k
  echo psrr_10m_db = $rejection_10m
end
.endc
.end
