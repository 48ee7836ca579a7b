brown-out of the whole macro, VIN dips to vdip for width and returns, 1.2 V, 1.2 kOhm, code 1000
.include ../ip/bgr.sp
.include ../ip/regulator.sp
.include ../ip/cruxquiet_ldo.sp
.param vdip=1.0 width=100u

* SUPPLY
* VIN rises in 10 us, and the dip starts once the bypass has opened and the filter has settled.
* Both dip edges take 10 us. With 5 us a start-up sense npn of the core stopped the run at tt with
* 'timestep too small' as VIN reached 0 or came back, after VIN had pushed the sense node to -0.4 V
* through the start-up device's gate.
.param dip_start=400u edge=10u
.param back={dip_start+edge+width+edge}
vsupply supply 0 pwl(0 0 10u {vdd} {dip_start} {vdd} {dip_start+edge} {vdip} {dip_start+edge+width} {vdip} {back} {vdd})

* CONTROL PINS
* sel is a logic pin on the VIN rail, so it dips with VIN.
vsel sel_drive supply 0
vtest_en test_en_drive 0 0
vtest_sel1 test_sel1_drive 0 0
vtest_sel0 test_sel0_drive 0 0
vforce tester_force 0 0
.include fixture.inc

* LOAD
rload vout 0 1.2k
cload vout 0 40p

xdut vin 0 vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest cruxquiet_ldo

* The run ends 600 us after VIN is back, beyond the 500 us limit, so a late recovery still reads.
* The 0.2 us step limit is numerical, as in the powerup bench, whose start-up release this run repeats.
.tran 0.5u {back+600u} 0 0.2u
.control
save v(supply) v(vout) v(xdut.xbgr.xcore.nb) v(xdut.xbgr.xcore.nr)
run
let ptat = v(xdut.xbgr.xcore.nb) - v(xdut.xbgr.xcore.nr)
set wr_singlescale
wrdata brownout.txt v(supply) v(vout) ptat
.endc
.end
