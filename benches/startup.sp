* Culvet start-up from the zero-current state and after a VDD dip
.include $ROOT/cells/culvet_analog.spice

* supplies
* VDD rises from 0 V with PD already low, so nothing but the kick can start the
* loop. The dip to 0.3 V at 2 ms comes after the slow corner has settled.
vdd vdd 0 pwl(0 0 10u 0 110u {vdd} 2000u {vdd} 2010u 0.3 2060u 0.3 2070u {vdd})
vccd vccd 0 {vccd}

* control inputs
vlow low 0 0
vhigh high 0 {vccd}
rpd low pd 1k
rren low ren 1k
rben low ben 1k

* default codes 8/8
rt10 low t10 1k
rt11 low t11 1k
rt12 low t12 1k
rt13 high t13 1k
rt20 low t20 1k
rt21 low t21 1k
rt22 low t22 1k
rt23 high t23 1k

xdut pd ren ben t10 t11 t12 t13 t20 t21 t22 t23 vref1 vref2 loop_ok vccd vdd 0 culvet_analog

* output loads
xcap1 vref1 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap2 vref2 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xnext1 0 vref1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnext2 0 vref2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(vccd) v(vref1) v(vref2) v(loop_ok) i(vdd)
tran 1u 2600u 0 2u

* A failed measure keeps its previous value, so each one starts from a marker.
let start_v = -1
let before_dip_v = -1
let end_v = -1
let end2_v = -1
let end_idd = -1
let end_loop_ok_v = -1
meas tran start_v find v(vref1) at=10u
meas tran before_dip_v find v(vref1) at=1990u
meas tran end_v find v(vref1) at=2600u
meas tran end2_v find v(vref2) at=2600u
meas tran end_idd avg i(vdd) from=2500u to=2600u
meas tran end_loop_ok_v find v(loop_ok) at=2600u

let valid = 1
if start_v = -1 | before_dip_v = -1 | end_v = -1 | end2_v = -1 | end_idd = -1 | end_loop_ok_v = -1
  echo "a measurement failed, no figures"
  let valid = 0
end
if start_v > 0.01
  echo "VREF1 is $&start_v V before the ramp, so this is no zero-current start, no figures"
  let valid = 0
end

* A start must end with the kick released and the loop at its nanoampere point.
* 500 nA is well above the fast hot corner and below the mirror header's limit.
let idd_na = -end_idd * 1e9
let half_v = v(vccd)[0] / 2
if end_loop_ok_v < half_v
  echo "LOOP_OK is low at the end, the kick is still on, no figures"
  let valid = 0
end
if idd_na > 500
  echo "supply current $&idd_na nA at the end, the loop is not at its operating point, no figures"
  let valid = 0
end

if valid = 1
  let vref1_mv = end_v * 1e3
  let vref1_before_dip_mv = before_dip_v * 1e3
  let vref2_end_mv = end2_v * 1e3
  echo "supply current at the end $&idd_na nA"
  echo "vref1_mv = $&vref1_mv"
  echo "vref1_before_dip_mv = $&vref1_before_dip_mv"
  echo "vref2_end_mv = $&vref2_end_mv"
end
.endc

.end
