error amplifier alone, open-loop gain into the pass gate's capacitance
.include ../ip/ea.sp

* SUPPLY AND BIAS
vsupply supply 0 {vdd}
rsupply supply vin 0.1
* The bandgap sources 5 uA into the diode at ibias.
ibias vin ibias 5u

* INPUTS
* A DC servo holds the output at {level} through a filter far below 1 Hz, so the loop is open
* in the AC run. The regulator's gate spans 1.87 V (fast_hot, 100 uA) to 2.31 V (slow_cold, 20 mA).
.param level=1.85
vinp inp 0 dc 0.9 ac 1
bservo servo 0 v = 0.9 + v(out) - {level}
rfilter servo inn 1meg
cfilter inn 0 1

* LOAD
cgate out 0 5p

xdut vin 0 inp inn out ibias ea

.control
save v(out)
let gains = vector(2)
let ugfs = vector(2)
let run = 0
foreach output 1.85 2.35
  alterparam level = $output
  reset
  ac dec 20 1 100meg
  let gain = vdb(out)
  meas ac gain_1hz find gain at=1
  meas ac ugf_hz when gain=0
  let gains[run] = gain_1hz
  let ugfs[run] = ugf_hz
  let run = run + 1
end

* LOWER OF THE TWO LEVELS
let gain_db = vecmin(gains)
let ugf_mhz = vecmin(ugfs)/1e6
echo gain_db = $&gain_db
echo ugf_mhz = $&ugf_mhz
.endc
.end
