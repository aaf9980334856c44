* Culvet operating point against the simulator's gmin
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
save v(vref1) v(vref2) i(vdd)

* The values of the first point are kept in the const plot, which every later
* plot can read. Each starts from a marker that fails the checks below.
setplot const
let idd_first_na = -1
let vref1_first_v = -1
let vref2_first_v = -1

* gmin of the configuration
op
let const.idd_first_na = -i(vdd) * 1e9
let const.vref1_first_v = v(vref1)
let const.vref2_first_v = v(vref2)

* gmin a hundred times lower
option gmin=1e-17
op
let idd_second_na = -i(vdd) * 1e9
let vref1_second_v = v(vref1)
let vref2_second_v = v(vref2)

echo "supply current $&idd_first_na nA and $&idd_second_na nA"
echo "VREF1 $&vref1_first_v V and $&vref1_second_v V, VREF2 $&vref2_first_v V and $&vref2_second_v V"

* Both points must be the live one: above the zero-current state and below the
* high-current solution that DC analyses of the loop have been seen to find.
let live = 1
if idd_first_na < 0.1 | idd_second_na < 0.1
  let live = 0
end
if vref1_first_v < 0.15 | vref1_second_v < 0.15 | vref1_first_v > 0.45 | vref1_second_v > 0.45
  let live = 0
end
* live-point window, as check_running in benches/common/culvet_bench.py
if vref2_first_v > 0.7 | vref2_second_v > 0.7 | vref2_first_v < 0.3 | vref2_second_v < 0.3 | idd_first_na > 400 | idd_second_na > 400
  let live = 0
end

if live = 1
  let shift1_mv = abs(vref1_second_v - vref1_first_v) * 1e3
  let shift2_mv = abs(vref2_second_v - vref2_first_v) * 1e3
  let gmin_shift_mv = shift1_mv
  if shift2_mv > shift1_mv
    let gmin_shift_mv = shift2_mv
  end
  echo "gmin_shift_mv = $&gmin_shift_mv"
else
  echo "an operating point is not on the live branch of the loop, no figures"
end
.endc

.end
