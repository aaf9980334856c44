* Culvet power-down current per leaf, VCCD 1.6 V against VDD 1.95 V

* Each leaf draws from its own VDD source so that the leakage can be split by
* leaf. Both supplies are fixed at every corner, to give the widest step from
* VCCD up to VDD that the level shifters must hold.
vdd_pd vdd_pd 0 1.95
vdd_core vdd_core 0 1.95
vdd_start vdd_start 0 1.95
vdd_boost vdd_boost 0 1.95
vdd_startr vdd_startr 0 1.95
vccd vccd 0 1.6

* control inputs
vlow low 0 0
vhigh high 0 1.6
rpd high pd 1k
rren low ren 1k
rben low ben 1k

* trim codes 15/15
* These leak more than 0/0. A closed TRIM2 switch ties its off mirror segment
* to the grounded VREF2, so that segment sees the whole supply.
rt10 high t10 1k
rt11 high t11 1k
rt12 high t12 1k
rt13 high t13 1k
rt20 high t20 1k
rt21 high t21 1k
rt22 high t22 1k
rt23 high t23 1k

* leaves
* These lines copy the wiring of culvet_analog and must follow it.
xpd pd pdh pdbh g vb vref1 mid vref2 vccd vdd_pd 0 culvet_pd
xcore t10 t11 t12 t13 t20 t21 t22 t23 pdh kb g vddm vb vref1 mid vref2 vccd vdd_core 0 culvet_core
xstart g vddm vref1 pdbh pdh kb loop_ok vccd vdd_start 0 culvet_startup
xboost ren ben t10 t11 t12 t13 t20 t21 t22 t23 kbr gr vddr vref1 vref2 vref1r reh rebh vccd vdd_boost 0 culvet_boost
xstartr gr vddr vref1r reh rebh kbr loop_okr vccd vdd_startr 0 culvet_startup
cwvref1 vref1 0 20f
cwvref2 vref2 0 20f
cwloopok loop_ok 0 5f

* output loads
xcap1 vref1 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap2 vref2 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xnext1 0 vref1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnext2 0 vref2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
* A failed operating point must stop the run, not fall back to a short transient.
optran 1 1 1 0 10u 0
save v(vdd_pd) v(pdh) v(g) v(vref1) v(vref2) i(vdd_pd) i(vdd_core) i(vdd_start) i(vdd_boost) i(vdd_startr) i(vccd)
op

let ipd_pd_na = -i(vdd_pd) * 1e9
let ipd_core_na = -i(vdd_core) * 1e9
let ipd_startup_na = -i(vdd_start) * 1e9
let ipd_boost_na = -i(vdd_boost) * 1e9
let ipd_startup_replica_na = -i(vdd_startr) * 1e9
let ipd_na = ipd_pd_na + ipd_core_na + ipd_startup_na + ipd_boost_na + ipd_startup_replica_na
let iccd_na = -i(vccd) * 1e9
let supply_v = v(vdd_pd)
let pdh_v = v(pdh)
let g_v = v(g)
let vref1_mv = v(vref1) * 1e3
let vref2_mv = v(vref2) * 1e3
echo "PDH $&pdh_v V, G $&g_v V, VREF1 $&vref1_mv mV, VREF2 $&vref2_mv mV, VCCD current $&iccd_na nA"

* figures only from the power-down state
if pdh_v > 0.9 * supply_v & g_v > 0.9 * supply_v & vref1_mv < 5 & vref2_mv < 5
  echo "ipd_na = $&ipd_na"
  echo "ipd_core_na = $&ipd_core_na"
  echo "ipd_startup_na = $&ipd_startup_na"
  echo "ipd_startup_replica_na = $&ipd_startup_replica_na"
  echo "ipd_pd_na = $&ipd_pd_na"
  echo "ipd_boost_na = $&ipd_boost_na"
else
  echo "circuit is not in the power-down state, no figures"
end
.endc

.end
