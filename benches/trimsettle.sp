trim code move of {move} steps in mode 01 at 1.2 V, 1 mA, 40 pF, atest read at the trim procedure's wait
.include ../ip/bgr.sp
.include ../ip/regulator.sp
.include ../ip/cruxquiet_ldo.sp

* CODE MOVE
* move 15 runs code 0000 to 1111, move -15 runs 1111 to 0000, and move 1 the carry 0111 to 1000,
* where all four bits switch. The code changes 10 us into the run with 5 ns edges.
.param move = 15
.param start_code = {move == 1 ? 7 : (move > 0 ? 0 : 15)}
.param final_code = {start_code + move}
.param edge = 10u

* PROCEDURE'S WAITS
* cruxquiet.trim.move_wait_s(15) and move_wait_s(1), the waits for a lone move from a settled code.
* The procedure's own waits are never shorter, since earlier moves only add to what is left to settle.
* tests/test_trim.py holds these two numbers equal to the procedure's.
.param wait_largest = 18.8m
.param wait_one_step = 9.2m
.param wait = {abs(move) > 1 ? wait_largest : wait_one_step}
vread read_time 0 {edge + wait}
vhalf half_time 0 {edge + wait/2}

* NOMINAL OUTPUTS
* The alive check takes each code's own target, 1.2 V moved by 0.72% a step from the middle of the
* range, since codes 0000 and 1111 sit 5.4% from 1.2 V before the untrimmed error.
vstart_target start_target 0 {1.2*(1 + (start_code - 7.5)*0.0072)}
vfinal_target final_target 0 {1.2*(1 + (final_code - 7.5)*0.0072)}

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vin 0.1

* CONTROL PINS
* Mode 01 at sel high, as in benches/fixture.inc but with the trim pins driven. The DC value of each
* trim source is the final code and its waveform starts at the initial code, so op settles at the
* final code and the transient's operating point at the initial code (ngspice 45 takes the DC value
* in op and the waveform's value at t = 0 in tran).
rsel supply sel 1k
rtest_en supply test_en 1k
rtest_sel1 0 test_sel1 1k
rtest_sel0 supply test_sel0 1k
.param start3 = {floor(start_code/8)}
.param start2 = {floor(start_code/4) - 2*floor(start_code/8)}
.param start1 = {floor(start_code/2) - 2*floor(start_code/4)}
.param start0 = {start_code - 2*floor(start_code/2)}
.param final3 = {floor(final_code/8)}
.param final2 = {floor(final_code/4) - 2*floor(final_code/8)}
.param final1 = {floor(final_code/2) - 2*floor(final_code/4)}
.param final0 = {final_code - 2*floor(final_code/2)}
vtrim3 trim3_drive 0 dc {vdd*final3} pwl(0 {vdd*start3} {edge} {vdd*start3} {edge+5n} {vdd*final3})
vtrim2 trim2_drive 0 dc {vdd*final2} pwl(0 {vdd*start2} {edge} {vdd*start2} {edge+5n} {vdd*final2})
vtrim1 trim1_drive 0 dc {vdd*final1} pwl(0 {vdd*start1} {edge} {vdd*start1} {edge+5n} {vdd*final1})
vtrim0 trim0_drive 0 dc {vdd*final0} pwl(0 {vdd*start0} {edge} {vdd*start0} {edge+5n} {vdd*final0})
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* TESTER AND LOAD
rtester atest 0 1g
ctester atest 0 100p
iload vout 0 1m
cload vout 0 40p

xdut vin 0 vout sel trim3 trim2 trim1 trim0 test_en test_sel1 test_sel0 atest cruxquiet_ldo

.control
save v(atest) v(vout) v(xdut.vref) v(xdut.xbgr.xfilter.bypass) v(xdut.xbgr.xcore.nb) v(xdut.xbgr.xcore.nr) v(read_time) v(half_time) v(start_target) v(final_target)

* SETTLED AT THE FINAL CODE
* Vectors stay in their own plot, so the figures that the transient needs pass on as variables.
op
let settled_v = v(atest)
let vref_settled = v(xdut.vref)
let ptat = v(xdut.xbgr.xcore.nb) - v(xdut.xbgr.xcore.nr)
* The twelve R_iso units are equal, so one gives the whole.
let isolation_mohm = 12*@n.xdut.xmux.xisolation1.nr1[r_dc]/1e6
let read_at = v(read_time)
let half_at = v(half_time)
set settled_v = "$&settled_v"
set vref_settled = "$&vref_settled"
set isolation_mohm = "$&isolation_mohm"
set read_at = "$&read_at"
set half_at = "$&half_at"
set final_alive = 0
if abs(v(vout)/v(final_target) - 1) lt 0.06 and ptat gt 0.03 and ptat lt 0.08 and v(xdut.xbgr.xfilter.bypass) lt 0.3
  set final_alive = 1
end

* MOVE FROM THE INITIAL CODE
* The run ends at the reading, so the last point is the reading. vref at the middle of the wait is
* the mean over 100 us about it, which differs from its value there by under 0.01% of what is left.
tran 1u $read_at 0 20u
let last = length(time) - 1
let reading_v = v(atest)[last]
let vref_read = v(xdut.vref)[last]
let middle = (time ge $half_at - 50u) and (time le $half_at + 50u)
let vref_half = mean(v(xdut.vref)*middle)/mean(middle)
let ptat = v(xdut.xbgr.xcore.nb)[0] - v(xdut.xbgr.xcore.nr)[0]

* ALIVE CHECK
* Both operating points must regulate with the bandgap running and the filter's bypass switch open.
if $final_alive and abs(v(vout)[0]/v(start_target)[0] - 1) lt 0.06 and ptat gt 0.03 and ptat lt 0.08 and v(xdut.xbgr.xfilter.bypass)[0] lt 0.3
  let settle_error_pct = 100*abs(reading_v/$settled_v - 1)
  let isolation_mohm = $isolation_mohm
  print settle_error_pct
  print isolation_mohm
* vref's time constant over the second half of the wait, while it is still a plain exponential.
  let ratio = (vref_half - $vref_settled)/(vref_read - $vref_settled)
  if ratio gt 1
    let vref_tau_ms = ($read_at - $half_at)/ln(ratio)*1e3
    print vref_tau_ms
  end
end
.endc
.end
