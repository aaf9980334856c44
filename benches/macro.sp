* Culvet macro: wake-up, trim step, VDD dip and power-down

* supplies
* VDD dips to 0.9 V at 1100 us with PD low.
vdd vdd 0 pwl(0 {vdd} 1100u {vdd} 1110u 0.9 1130u 0.9 1140u {vdd})
vccd vccd 0 {vccd}

* PD falls at 20 us and rises again at 1700 us
vpd pd_source 0 pwl(0 {vccd} 20u {vccd} 20.02u 0 1700u 0 1700.2u {vccd})
rpd pd_source pd 1k

* CLK at 32.768 kHz
vclk clk_source 0 pulse(0 {vccd} 10u 20n 20n 15.24u 30.518u)
rclk clk_source clk 1k

* trim codes, TRIM1 steps from 8 to 5 at 540 us
vlow low 0 0
vhigh high 0 {vccd}
vtrim1_rise trim1_rise 0 pwl(0 0 540u 0 540.02u {vccd})
vtrim1_fall trim1_fall 0 pwl(0 {vccd} 540u {vccd} 540.02u 0)
rtrim1_0 trim1_rise trim1_0 1k
rtrim1_1 low trim1_1 1k
rtrim1_2 trim1_rise trim1_2 1k
rtrim1_3 trim1_fall trim1_3 1k
rtrim2_0 low trim2_0 1k
rtrim2_1 low trim2_1 1k
rtrim2_2 low trim2_2 1k
rtrim2_3 high trim2_3 1k

.include $ROOT/benches/common/macro.inc
.include $ROOT/benches/common/sequencer.inc

.control
save v(vccd) v(t1_3) v(seq_t1_3) v(vref_rdy) v(vref1) v(vref2)
tran 0.5u 2000u

let supply_v = v(vccd)[0]
let half_v = supply_v / 2
let valid = 1

* d_cosim check
* The sequencer's own T1Q_3, ahead of its isolation, holds the reset code's
* high bit once its rail is up, 5 us after PD falls, unless d_cosim never
* loaded the .vvp file (every output then stays at 0).
let code_start_v = -1
meas tran code_start_v find v(seq_t1_3) at=25u
if code_start_v < half_v
  echo "the sequencer's T1Q_3 is low in reset, the sequencer did not run, no figures"
  let valid = 0
end

* wake-up with codes 8/8
* VREF2 above 0.7 V after it means the kick latched on.
let rdy_rise_s = -1
meas tran rdy_rise_s when v(vref_rdy)=$&half_v rise=1 from=20u to=540u
if rdy_rise_s < 0
  echo "VREF_RDY did not rise before the trim step, no figures"
  let valid = 0
else
  let sample_s = rdy_rise_s + 20u
  let wake1_v = -1
  let wake2_v = -1
  meas tran wake1_v find v(vref1) at=$&sample_s
  meas tran wake2_v find v(vref2) at=$&sample_s
  if wake1_v < 0.15
    echo "VREF1 is below 0.15 V after wake-up, no figures"
    let valid = 0
  end
  if wake1_v > 0.45 | wake2_v > 0.7
    echo "an output is above the live operating point after wake-up, no figures"
    let valid = 0
  end
end

* trim step: VREF_RDY must fall on the edge that loads code 5 and rise again
* The load measure fails when the code never arrives, which is a result of 0.
let load_s = -1
meas tran load_s when v(t1_3)=$&half_v fall=1 from=540u to=1100u
let rdy_after_trim = 0
if load_s > 0
  let before_s = load_s - 0.5u
  let after_s = load_s + 1u
  let recover_from_s = load_s + 2u
  let rdy_before_v = -1
  let rdy_after_v = 2 * supply_v
  let rdy_again_v = -1
  meas tran rdy_before_v find v(vref_rdy) at=$&before_s
  meas tran rdy_after_v find v(vref_rdy) at=$&after_s
  meas tran rdy_again_v max v(vref_rdy) from=$&recover_from_s to=1100u
  if rdy_before_v > half_v & rdy_after_v < half_v & rdy_again_v > half_v
    let rdy_after_trim = 1
  end
end

* VDD dip: VREF_RDY must drop unless both outputs hold within 1 %
let dip1_ref_v = -1
let dip2_ref_v = -1
let dip_rdy_min_v = -1
let dip1_max_v = -1
let dip1_min_v = -1
let dip2_max_v = -1
let dip2_min_v = -1
meas tran dip1_ref_v find v(vref1) at=1099u
meas tran dip2_ref_v find v(vref2) at=1099u
meas tran dip_rdy_min_v min v(vref_rdy) from=1100u to=1700u
meas tran dip1_max_v max v(vref1) from=1100u to=1700u
meas tran dip1_min_v min v(vref1) from=1100u to=1700u
meas tran dip2_max_v max v(vref2) from=1100u to=1700u
meas tran dip2_min_v min v(vref2) from=1100u to=1700u
let rdy_low_during_dip = 0
if dip1_ref_v > 0 & dip2_ref_v > 0 & dip_rdy_min_v > -1 & dip1_min_v > -1 & dip2_min_v > -1
  let dip1_high = (dip1_max_v - dip1_ref_v) / dip1_ref_v
  let dip1_low = (dip1_ref_v - dip1_min_v) / dip1_ref_v
  let dip2_high = (dip2_max_v - dip2_ref_v) / dip2_ref_v
  let dip2_low = (dip2_ref_v - dip2_min_v) / dip2_ref_v
  let held = dip1_high lt 0.01 and dip1_low lt 0.01 and dip2_high lt 0.01 and dip2_low lt 0.01
  if dip_rdy_min_v < half_v | held = 1
    let rdy_low_during_dip = 1
  end
else
  echo "a measure in the dip window failed, no figures"
  let valid = 0
end

* power-down hold, 200 us to 300 us after PD rises
let hold1_v = -1
let hold2_v = -1
let hold_rdy_v = -1
meas tran hold1_v max v(vref1) from=1900u to=2000u
meas tran hold2_v max v(vref2) from=1900u to=2000u
meas tran hold_rdy_v max v(vref_rdy) from=1900u to=2000u
if hold1_v = -1 | hold2_v = -1 | hold_rdy_v = -1
  echo "a measure in the power-down window failed, no figures"
  let valid = 0
end

if valid = 1
  let rdy_us = rdy_rise_s * 1e6
  let error1_pct = 100 * abs(wake1_v / 0.3 - 1)
  let error2_pct = 100 * abs(wake2_v / 0.6 - 1)
  let vref_error_pct = error1_pct
  if error2_pct > error1_pct
    let vref_error_pct = error2_pct
  end
  let pd_hold_mv = 1e3 * hold1_v
  if hold2_v > hold1_v & hold2_v > hold_rdy_v
    let pd_hold_mv = 1e3 * hold2_v
  end
  if hold_rdy_v > hold1_v & hold_rdy_v > hold2_v
    let pd_hold_mv = 1e3 * hold_rdy_v
  end
  echo "VREF_RDY rose at $&rdy_us us, VREF1 $&wake1_v V and VREF2 $&wake2_v V 20 us later"
  echo "vref_error_pct = $&vref_error_pct"
  echo "rdy_after_trim = $&rdy_after_trim"
  echo "rdy_low_during_dip = $&rdy_low_during_dip"
  echo "pd_hold_mv = $&pd_hold_mv"
end
.endc

.end
