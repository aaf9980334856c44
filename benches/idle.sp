* Culvet supply current after wake-up with the clock stopped
.include $ROOT/cells/culvet_analog.spice
.include $ROOT/benches/common/seq.inc
.model culvet_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/culvet_seq.vvp"] delay=1n

* supplies
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}

* PD falls at 20 us
vpd pd_source 0 pwl(0 {vccd} 20u {vccd} 20.02u 0)
rpd pd_source pd 1k

* CLK at 32.768 kHz
* The host stops CLK once VREF_RDY is high. Seventeen pulses end with the rising
* edge at 498 us, one period after the 15th edge that sets VREF_RDY.
vclk clk_source 0 pulse(0 {vccd} 10u 20n 20n 15.24u 30.518u 17)
rclk clk_source clk 1k

* trim codes 15/15, the most current
vhigh high 0 {vccd}
rtrim10 high trim10 1k
rtrim11 high trim11 1k
rtrim12 high trim12 1k
rtrim13 high trim13 1k
rtrim20 high trim20 1k
rtrim21 high trim21 1k
rtrim22 high trim22 1k
rtrim23 high trim23 1k

* sequencer and analog macro
xseq vccd 0 pd clk trim10 trim11 trim12 trim13 trim20 trim21 trim22 trim23
+ loop_ok rdy boost_en replica_en t10 t11 t12 t13 t20 t21 t22 t23 culvet_seq_ana vccd={vccd}
xdut pd replica_en boost_en t10 t11 t12 t13 t20 t21 t22 t23 vref1 vref2 loop_ok vccd vdd 0 culvet_analog

* output loads
xcap1 vref1 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcap2 vref2 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xnext1 0 vref1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnext2 0 vref2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
crdy rdy 0 20f

.control
save v(vccd) v(t13) v(t20) v(rdy) v(vref1) v(vref2) i(vdd)
tran 0.5u 800u

let supply_v = v(vccd)[0]
let half_v = supply_v / 2

* A failed measure keeps its previous value, so each one starts from a marker.
let code_start_v = -1
let code_loaded_v = -1
let rdy_rise_s = -1
let rdy_min_v = -1
let vref1_end_v = -1
let vref2_end_v = -1
let idd_avg_a = 1
meas tran code_start_v find v(t13) at=5u
meas tran code_loaded_v find v(t20) at=460u
meas tran rdy_rise_s when v(rdy)=$&half_v rise=1 from=20u to=800u
meas tran rdy_min_v min v(rdy) from=510u to=800u
meas tran vref1_end_v find v(vref1) at=800u
meas tran vref2_end_v find v(vref2) at=800u
meas tran idd_avg_a avg i(vdd) from=600u to=800u

let valid = 1
* The sequencer holds code 8 in reset, so T1Q_3 is high from the start unless
* d_cosim never loaded the .vvp file (every output then stays at 0).
if code_start_v < half_v
  echo "T1Q_3 is low in reset, the sequencer did not run, no figures"
  let valid = 0
end
if code_loaded_v < half_v
  echo "T2Q_0 is low at 460 us, code 15/15 was not loaded, no figures"
  let valid = 0
end
if rdy_rise_s < 0 | rdy_rise_s > 498u | rdy_min_v < half_v
  echo "VREF_RDY did not rise before the clock stopped or did not stay high, no figures"
  let valid = 0
end
if vref1_end_v < 0.15 | idd_avg_a > 0
  echo "VREF1 is below 0.15 V at the end or the current measure failed, no figures"
  let valid = 0
end

if valid = 1
  let rdy_us = rdy_rise_s * 1e6
  let vref1_mv = vref1_end_v * 1e3
  let vref2_mv = vref2_end_v * 1e3
  let idd_na = -idd_avg_a * 1e9
  echo "VREF_RDY rose at $&rdy_us us, VREF1 $&vref1_mv mV and VREF2 $&vref2_mv mV at the end"
  echo "idd_na = $&idd_na"
end
.endc

.end
