output noise of the whole macro, 10 Hz to 100 kHz, 1 mA, 1.2 V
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
iload vout 0 1m
cload vout 0 40p

xdut vin 0 vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest cruxquiet_ldo

.control
op
let ptat = v(xdut.xbgr.xcore.nb) - v(xdut.xbgr.xcore.nr)
if abs(v(vout)/1.2 - 1) < 0.06 and ptat > 0.03 and ptat < 0.08
  set regulating
end
noise v(vout) vsupply dec 20 10 100k 1
setplot noise1
let band = integ(onoise_spectrum^2)
let vn_uvrms = sqrt(band[length(band) - 1])*1e6

* CONTRIBUTIONS
* Each block's share is the root sum of squares of its devices' spectra over the band. The extracted
* EA renumbers its devices, so the EA is not split out: it stays in the rest with the bandgap.
let divider_power = 0
foreach device xunit1.nr1 xunit2.nr1 xunit3.nr1 xunit4.nr1 xunit5.nr1 xunit6.nr1 xunit7.nr1 xunit8.nr1 xunit9.nr1 xunit10.nr1 xunit11.nr1 xunit12.nr1 xunit13.nr1 xunit14.nr1 xunit15.nr1 xunit16.nr1 xunit17.nr1 xunit18.nr1 xunit19.nr1 xunit20.nr1
  let density = onoise_n.xdut.xreg.xdivider.$device
  let part = integ(density^2)
  let divider_power = divider_power + part[length(part) - 1]
end
let filter_power = 0
foreach device xrfilter.nr1
  let density = onoise_n.xdut.xbgr.xfilter.$device
  let part = integ(density^2)
  let filter_power = filter_power + part[length(part) - 1]
end
let total_power = band[length(band) - 1]
let rest_power = total_power - divider_power - filter_power
let noise_divider_uvrms = sqrt(divider_power)*1e6
let noise_filter_uvrms = sqrt(filter_power)*1e6
let noise_rest_uvrms = sqrt(rest_power*(rest_power gt 0))*1e6
if $?regulating
  print vn_uvrms noise_divider_uvrms noise_filter_uvrms noise_rest_uvrms
end
.endc
.end
