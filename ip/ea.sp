* ea
.subckt ea vin vss inp inn out ibias

* BIAS
xbias ibias ibias vss vss sg13_hv_nmos w=16u l=4u ng=1 ; gm/ID 10 at L=4u (tt table), 5 uA from the bandgap
xbias_feed pbias ibias vss vss sg13_hv_nmos w=16u l=4u ng=1 ; copy of xbias, 5 uA into the PMOS diode
xbias_p pbias pbias vin vin sg13_hv_pmos w=6u l=1u ng=1 ; gm/ID 7.5 at L=1u (tt table), 5 uA
xcascode_n_feed cascode_n pbias vin vin sg13_hv_pmos w=2.4u l=1u ng=1 ; 2/5 of xbias_p, 2 uA
xcascode_n_diode cascode_n cascode_n vss vss sg13_hv_nmos w=0.7u l=4u ng=1 ; gm/ID 3.5 at L=4u (tt table), 2 uA, sets 0.4 V on the sinks
xcascode_p_feed cascode_p ibias vss vss sg13_hv_nmos w=6.4u l=4u ng=1 ; 2/5 of xbias, 2 uA
xcascode_p_diode cascode_p cascode_p vin vin sg13_hv_pmos w=1.5u l=1u ng=1 ; gm/ID 5 at L=1u (tt table), 2 uA, sets 0.2 V on the top pair

* INPUT PAIR
xtail tail pbias vin vin sg13_hv_pmos w=72u l=1u ng=6 ; gm/ID 7.5 at L=1u (tt table), 60 uA
xinput_p fold_mirror inp tail tail sg13_hv_pmos w=320u l=0.5u ng=8 ; gm/ID 19 at L=0.5u (tt table), 30 uA, gm for the supply path
xinput_n fold_out inn tail tail sg13_hv_pmos w=320u l=0.5u ng=8 ; gm/ID 19 at L=0.5u (tt table), 30 uA, gm for the supply path

* FOLDING SINKS
xsink_mirror fold_mirror ibias vss vss sg13_hv_nmos w=112u l=4u ng=8 ; gm/ID 10 at L=4u (tt table), 35 uA, area for offset
xsink_out fold_out ibias vss vss sg13_hv_nmos w=112u l=4u ng=8 ; gm/ID 10 at L=4u (tt table), 35 uA, area for offset

* NMOS CASCODES
xcascode_mirror mirror cascode_n fold_mirror vss sg13_hv_nmos w=28u l=1u ng=2 ; gm/ID 20 at L=1u (tt table), 5 uA, folding pole
xcascode_out out cascode_n fold_out vss sg13_hv_nmos w=28u l=1u ng=2 ; gm/ID 20 at L=1u (tt table), 5 uA, folding pole

* PMOS LOAD
xtop_mirror top_mirror mirror vin vin sg13_hv_pmos w=30u l=1u ng=2 ; gm/ID 14 at L=1u (tt table), 5 uA, low saturation voltage
xtop_out top_out mirror vin vin sg13_hv_pmos w=30u l=1u ng=2 ; gm/ID 14 at L=1u (tt table), 5 uA, low saturation voltage
xload_mirror mirror cascode_p top_mirror vin sg13_hv_pmos w=48u l=1u ng=4 ; gm/ID 16 at L=1u (tt table), 5 uA
xload_out out cascode_p top_out vin sg13_hv_pmos w=48u l=1u ng=4 ; gm/ID 16 at L=1u (tt table), 5 uA

* SLEW BOOST
* A folding node rises only when the pair is fully unbalanced, so these stay off in normal operation.
xboost_source mirror fold_out vss vss sg13_hv_nmos w=4u l=2u ng=1 ; gm/ID 8 at L=2u (tt table) once fold_out passes 0.8 V, off at 0.4 V
xboost_sink out fold_mirror vss vss sg13_hv_nmos w=4u l=2u ng=1 ; gm/ID 8 at L=2u (tt table) once fold_mirror passes 0.8 V, off at 0.4 V

* START-UP HOLD
* The gate is held low until the bandgap bias flows, so VOUT cannot follow VIN at power-up.
* xhold_up is always on and is outweighed by xhold_release once ibias runs.
xhold_up hold vss vin vin sg13_hv_pmos w=0.3u l=100u ng=1 ; L=100u lies outside the gm/ID table, sized by a DC run for 0.3 uA at VSG = VIN
xhold_release hold ibias vss vss sg13_hv_nmos w=3.2u l=4u ng=1 ; 1/5 of xbias, 1 uA against 0.3 uA
xhold out hold vss vss sg13_hv_nmos w=2u l=1u ng=1 ; pulls the gate to ground, sinks the Cgd current of a 10 us ramp

* COMPENSATION
* Cp is 15 pF in four equal units, since the kit allows at most 5625 um2 a MIM device (MIM.g).
xcp1 out vss cap_cmim w=50u l=50u ; Cp quarter, places the loop's unity-gain frequency
xcp2 out vss cap_cmim w=50u l=50u ; Cp quarter
xcp3 out vss cap_cmim w=50u l=50u ; Cp quarter
xcp4 out vss cap_cmim w=50u l=50u ; Cp quarter

.ends ea
