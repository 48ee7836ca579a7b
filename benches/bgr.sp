* bgr: bandgap start-up, settled reference, trim reach and forced start-ups
.include ../ip/bgr.sp

* SUPPLY
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vin 0.1

* TRIM CODE
* 1000 until 800 us, 0000 until 1500 us, then 1111.
vcode3 code3 0 pwl(0 0 10u {vdd} 800u {vdd} 800.001u 0 1500u 0 1500.001u {vdd})
vcode_low code_low 0 pwl(0 0 1500u 0 1500.001u {vdd})
rtrim3 code3 trim3 1k
rtrim2 code_low trim2 1k
rtrim1 code_low trim1 1k
rtrim0 code_low trim0 1k

* BANDGAP
xbgr vin 0 vref ibias_ea ibias_mon ibias_mux trim3 trim2 trim1 trim0 amp_out amp_out bgr ; bandgap under test
xload_ea ibias_ea ibias_ea 0 0 sg13_hv_nmos w=2u l=1u ng=1 ; diode of a receiving block, 5 uA
xload_mon ibias_mon ibias_mon 0 0 sg13_hv_nmos w=2u l=1u ng=1 ; diode of a receiving block, 5 uA
xload_mux ibias_mux ibias_mux 0 0 sg13_hv_nmos w=2u l=1u ng=1 ; diode of a receiving block, 5 uA

* FORCED START-UPS
* Four copies built from the leaf blocks at code 1000. Each has a 1.5 mV offset in series with the
* amplifier's non-inverting input and a 0.9% extra mirror copy on one branch, in the four sign pairs.
* A positive offset and extra current into nb both push the loop toward zero current.
vcase_code case_code 0 pwl(0 0 10u {vdd})
rcase_code case_code case_trim 1k
xcore1 vin 0 gate1 na1 nb1 vbg1 bias1 bias1 bias1 bgr_core ; forced copy
voffset1 inp1 nb1 dc 1.5m
xamp1 vin 0 inp1 na1 gate1 gate1 bgr_amp ; forced copy
xtrim1 vin 0 vbg1 case_trim 0 0 0 bgr_trim ; forced copy at code 1000
xfilter1 vin 0 vbg1 vref1 gate1 ref_filter ; forced copy
xerror1 na1 gate1 vin vin sg13_hv_pmos w=0.5u l=21.5u ng=1 ; 0.9% of a branch device, set by simulation at tt
xload1 bias1 bias1 0 0 sg13_hv_nmos w=6u l=1u ng=1 ; one diode for the three bias outputs, 15 uA

xcore2 vin 0 gate2 na2 nb2 vbg2 bias2 bias2 bias2 bgr_core ; forced copy
voffset2 inp2 nb2 dc 1.5m
xamp2 vin 0 inp2 na2 gate2 gate2 bgr_amp ; forced copy
xtrim2 vin 0 vbg2 case_trim 0 0 0 bgr_trim ; forced copy at code 1000
xfilter2 vin 0 vbg2 vref2 gate2 ref_filter ; forced copy
xerror2 nb2 gate2 vin vin sg13_hv_pmos w=0.5u l=21.5u ng=1 ; 0.9% of a branch device, set by simulation at tt
xload2 bias2 bias2 0 0 sg13_hv_nmos w=6u l=1u ng=1 ; one diode for the three bias outputs, 15 uA

xcore3 vin 0 gate3 na3 nb3 vbg3 bias3 bias3 bias3 bgr_core ; forced copy
voffset3 inp3 nb3 dc -1.5m
xamp3 vin 0 inp3 na3 gate3 gate3 bgr_amp ; forced copy
xtrim3 vin 0 vbg3 case_trim 0 0 0 bgr_trim ; forced copy at code 1000
xfilter3 vin 0 vbg3 vref3 gate3 ref_filter ; forced copy
xerror3 na3 gate3 vin vin sg13_hv_pmos w=0.5u l=21.5u ng=1 ; 0.9% of a branch device, set by simulation at tt
xload3 bias3 bias3 0 0 sg13_hv_nmos w=6u l=1u ng=1 ; one diode for the three bias outputs, 15 uA

xcore4 vin 0 gate4 na4 nb4 vbg4 bias4 bias4 bias4 bgr_core ; forced copy
voffset4 inp4 nb4 dc -1.5m
xamp4 vin 0 inp4 na4 gate4 gate4 bgr_amp ; forced copy
xtrim4 vin 0 vbg4 case_trim 0 0 0 bgr_trim ; forced copy at code 1000
xfilter4 vin 0 vbg4 vref4 gate4 ref_filter ; forced copy
xerror4 nb4 gate4 vin vin sg13_hv_pmos w=0.5u l=21.5u ng=1 ; 0.9% of a branch device, set by simulation at tt
xload4 bias4 bias4 0 0 sg13_hv_nmos w=6u l=1u ng=1 ; one diode for the three bias outputs, 15 uA

.control
save v(vref) v(xbgr.vbg) v(xbgr.xcore.nb) v(xbgr.xcore.nr) v(vref1) v(vref2) v(vref3) v(vref4)
* The step limit is numerical. At fast_low_hot a 0.5 us limit let Newton fail in an array npn while the
* start-up let go, though no node moved faster than 2 V/us there, and 0.2 us ran through with the
* waveform of a 2 ns limit. With the filter's re-arm, 0.2 us stopped in the same npn 6.1 us into the
* ramp at the crossing slow_low_hot, and 0.1 us runs through.
tran 0.5u 2200u 0 0.1u

* SETTLED VALUES
meas tran vref_v find v(vref) at=780u
let ptat = v(xbgr.xcore.nb) - v(xbgr.xcore.nr)
meas tran ptat_v find ptat at=780u
let ptat_mv = 1000*ptat_v
print ptat_mv
* The trim reach is read at vbg, since the reference filter takes milliseconds to follow a code change.
meas tran vbg_code0_v find v(xbgr.vbg) at=1480u
meas tran vbg_code15_v find v(xbgr.vbg) at=2180u

* LOWEST FORCED START-UP
meas tran vref_case1 find v(vref1) at=780u
meas tran vref_case2 find v(vref2) at=780u
meas tran vref_case3 find v(vref3) at=780u
meas tran vref_case4 find v(vref4) at=780u
let starts = vector(4)
let starts[0] = vref_case1
let starts[1] = vref_case2
let starts[2] = vref_case3
let starts[3] = vref_case4
let start_vref_min_v = vecmin(starts)
print start_vref_min_v
.endc
.end
