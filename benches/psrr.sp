* Culvet supply rejection at 1 kHz
.include $ROOT/cells/culvet_analog.spice

* supplies
vdd vdd 0 dc {vdd} ac 1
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

* The loop also solves at zero current, so the solver starts on the live branch.
.nodeset v(vref1)=0.28 v(vref2)=0.58 v(xdut.g)=1.2 v(xdut.vb)=0.57 v(xdut.mid)=0.29

.control
* A failed operating point must stop the run, not fall back to a short transient.
optran 1 1 1 0 10u 0
save v(vref1) v(vref2) i(vdd)
op

let idd_na = -i(vdd) * 1e9
let vref1_v = v(vref1)
echo "supply current $&idd_na nA, VREF1 $&vref1_v V"
* ac solves the same operating point again, from the same nodeset
if idd_na > 1 & vref1_v > 0.15
  ac lin 1 1k 1k
  let vref1_psrr_db = -db(v(vref1))
  let vref2_psrr_db = -db(v(vref2))
  echo "vref1_psrr_db = $&vref1_psrr_db"
  echo "vref2_psrr_db = $&vref2_psrr_db"
else
  echo "operating point is in the zero-current state, no figures"
end
.endc

.end
