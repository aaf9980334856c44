* Culvet start-up from the zero-current state and after a VDD dip
.param trim1=8 trim2=8
.include $ROOT/benches/common/trim.inc

* supplies
* VDD rises from 0 V with PD already low, so nothing but the kick can start the
* loop. The dip to 0.3 V at 2 ms comes after the slow corner has settled.
vdd vdd 0 pwl(0 0 10u 0 110u {vdd} 2000u {vdd} 2010u 0.3 2060u 0.3 2070u {vdd})
vccd vccd 0 {vccd}

* control inputs
vlow low 0 0
rpd low pd 1k
rren low ren 1k
rben low ben 1k

* trim codes, 8/8 unless the run sets them
xtrim1 t1_0 t1_1 t1_2 t1_3 culvet_trim_code code={trim1} high={vccd}
xtrim2 t2_0 t2_1 t2_2 t2_3 culvet_trim_code code={trim2} high={vccd}

.include $ROOT/benches/common/macro.inc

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
* live-point window, as check_running in benches/common/culvet_bench.py
let idd_na = -end_idd * 1e9
let half_v = v(vccd)[0] / 2
if end_loop_ok_v < half_v
  echo "LOOP_OK is low at the end, the kick is still on, no figures"
  let valid = 0
end
if idd_na > 400 | end2_v > 0.7
  echo "supply current $&idd_na nA and VREF2 $&end2_v V at the end, the loop is not at its operating point, no figures"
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
