* Culvet output voltages before trim
.param trim1=8 trim2=8
.include $ROOT/benches/common/trim.inc

* supplies
vdd vdd 0 {vdd}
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
* A failed operating point must stop the run, not fall back to a short transient.
optran 1 1 1 0 10u 0
save v(vccd) v(vref1) v(vref2) i(vdd) v(t1_0) v(t1_1) v(t1_2) v(t1_3) v(t2_0) v(t2_1) v(t2_2) v(t2_3)
op

let half_v = v(vccd) / 2
let code1 = (v(t1_0) gt half_v) + 2 * (v(t1_1) gt half_v) + 4 * (v(t1_2) gt half_v) + 8 * (v(t1_3) gt half_v)
let code2 = (v(t2_0) gt half_v) + 2 * (v(t2_1) gt half_v) + 4 * (v(t2_2) gt half_v) + 8 * (v(t2_3) gt half_v)
let idd_na = -i(vdd) * 1e9
let vref1_mv = v(vref1) * 1e3
let vref2_mv = v(vref2) * 1e3
echo "codes $&code1/$&code2, supply current $&idd_na nA"
* live-point window, as check_running in benches/common/culvet_bench.py
if idd_na > 0.1 & vref1_mv > 150 & vref1_mv < 450 & vref2_mv > 300 & vref2_mv < 700 & idd_na < 400
  echo "vref1_mv = $&vref1_mv"
  echo "vref2_mv = $&vref2_mv"
else
  echo "operating point is not the live one (zero-current, high-current or kick latched), no figures"
end
.endc

.end
