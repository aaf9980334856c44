* Culvet supply rejection at 1 kHz
.param trim1=8 trim2=8
.include $ROOT/benches/common/trim.inc

* supplies
vdd vdd 0 dc {vdd} ac 1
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
save v(vref1) v(vref2) i(vdd)
op

let idd_na = -i(vdd) * 1e9
let vref1_v = v(vref1)
let vref2_v = v(vref2)
echo "supply current $&idd_na nA, VREF1 $&vref1_v V, VREF2 $&vref2_v V"
* live-point window, as check_running in benches/common/culvet_bench.py
* ac solves the same operating point again, from the same nodeset
if idd_na > 0.1 & vref1_v > 0.15 & vref1_v < 0.45 & vref2_v > 0.3 & vref2_v < 0.7 & idd_na < 400
  ac lin 1 1k 1k
  let vref1_psrr_db = -db(v(vref1))
  let vref2_psrr_db = -db(v(vref2))
  echo "vref1_psrr_db = $&vref1_psrr_db"
  echo "vref2_psrr_db = $&vref2_psrr_db"
else
  echo "operating point is not the live one (zero-current, high-current or kick latched), no figures"
end
.endc

.end
