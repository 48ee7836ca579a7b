supply rejection of the whole macro against frequency, 1 kHz to 100 MHz, 20 mA, 1.2 V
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
.include ../benches/fixture.inc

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
ac dec 20 1k 100meg
let rejection = vdb(vin) - vdb(vout)
if $?regulating
  wrdata psrr.txt rejection
  meas ac psrr_1k_db find rejection at=1k
  meas ac psrr_100k_db find rejection at=100k
  meas ac psrr_1m_db find rejection at=1meg
  meas ac psrr_10m_db find rejection at=10meg
end
.endc
.end
