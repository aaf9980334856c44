* Culvet supply current after wake-up with the clock stopped
.param trim1=15 trim2=15
.include $ROOT/benches/common/trim.inc

* supplies
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}

* PD falls at 20 us
vpd pd_source 0 pwl(0 {vccd} 20u {vccd} 20.02u 0)
rpd pd_source pd 1k

* CLK at 32.768 kHz
* The host stops CLK once VREF_RDY is high. Seventeen pulses end with the rising
* edge at 498.3 us, one period after the 15th edge that sets VREF_RDY. At ss_cold
* VREF_RDY can take that last edge, so a rise up to 505 us counts.
vclk clk_source 0 pulse(0 {vccd} 10u 20n 20n 15.24u 30.518u 17)
rclk clk_source clk 1k

* trim codes, 15/15 unless the run sets them, the most current
xtrim1 trim1_0 trim1_1 trim1_2 trim1_3 culvet_trim_code code={trim1} high={vccd}
xtrim2 trim2_0 trim2_1 trim2_2 trim2_3 culvet_trim_code code={trim2} high={vccd}

.include $ROOT/benches/common/macro.inc
.include $ROOT/benches/common/sequencer.inc

* macro's own VCCD current, without the sequencer's buffers (pin 15 is VCCD)
.probe i(xdut,15)

.control
save v(vccd) v(t1_3) v(seq_t1_3) v(vref_rdy) v(vref1) v(vref2) i(vdd) i(xdut:vccd)
save v(trim1_0) v(trim1_1) v(trim1_2) v(trim1_3) v(trim2_0) v(trim2_1) v(trim2_2) v(trim2_3)
save v(t1_0) v(t1_1) v(t1_2) v(t2_0) v(t2_1) v(t2_2) v(t2_3)
tran 0.5u 800u

let supply_v = v(vccd)[0]
let half_v = supply_v / 2

* A failed measure keeps its previous value, so each one starts from a marker.
let code_start_v = -1
let rdy_rise_s = -1
let rdy_min_v = -1
let vref1_end_v = -1
let vref2_end_v = -1
let idd_avg_a = 1
let iccd_avg_a = 1
meas tran code_start_v find v(seq_t1_3) at=25u
meas tran rdy_rise_s when v(vref_rdy)=$&half_v rise=1 from=20u to=800u
meas tran rdy_min_v min v(vref_rdy) from=510u to=800u
meas tran vref1_end_v find v(vref1) at=800u
meas tran vref2_end_v find v(vref2) at=800u
meas tran idd_avg_a avg i(vdd) from=600u to=800u
meas tran iccd_avg_a avg i(xdut:vccd) from=600u to=800u

* sequencer checks
* The sequencer's own T1Q_3, ahead of its isolation, holds the reset code's
* high bit once its rail is up, 5 us after PD falls, unless d_cosim never
* loaded the .vvp file (every output then stays at 0).
let running = 1
if code_start_v < half_v
  echo "the sequencer's T1Q_3 is low in reset, the sequencer did not run, no figures"
  let running = 0
end
let code_errors = 0
foreach bit 1_0 1_1 1_2 1_3 2_0 2_1 2_2 2_3
  let input_v = -1
  let output_v = -1
  meas tran input_v find v(trim$bit) at=460u
  meas tran output_v find v(t$bit) at=460u
  if input_v < 0 | output_v < 0 | abs(output_v - input_v) > half_v
    let code_errors = code_errors + 1
  end
end
if code_errors > 0
  echo "$&code_errors trim bits at the macro differ from the inputs at 460 us, no figures"
  let running = 0
end

* VREF_RDY and the current after it
let ready = running
if rdy_rise_s < 0 | rdy_rise_s > 505u | rdy_min_v < half_v
  echo "VREF_RDY did not rise before the clock stopped or did not stay high, no figures"
  let ready = 0
end
let settled = ready
if vref1_end_v < 0.15 | idd_avg_a > 0 | abs(iccd_avg_a) > 1e-3
  echo "VREF1 is below 0.15 V at the end or a current measure failed, no current figures"
  let settled = 0
end
* live-point window, as check_running in benches/common/culvet_bench.py
if vref1_end_v > 0.45 | vref2_end_v > 0.7 | idd_avg_a < -400e-9
  echo "the loop is not at its live operating point at the end, no current figures"
  let settled = 0
end

if ready = 1
  let rdy_us = rdy_rise_s * 1e6
  echo "rdy_us = $&rdy_us"
end
if settled = 1
  let vref1_mv = vref1_end_v * 1e3
  let vref2_mv = vref2_end_v * 1e3
  let idd_na = -idd_avg_a * 1e9
  let iccd_na = iccd_avg_a * 1e9
  echo "VREF1 $&vref1_mv mV and VREF2 $&vref2_mv mV at the end"
  echo "idd_na = $&idd_na"
  echo "iccd_na = $&iccd_na"
end
.endc

.end
