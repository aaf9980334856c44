* Culvet sequencer on its switched rail: rail-up, reset release, first kick, rail droop and clamp
.param trim1=8 trim2=8
.include $ROOT/benches/common/trim.inc

* supplies
vdd vdd 0 {vdd}
vccd vccd 0 {vccd}
vseq vccd vccd_seq 0

* PD falls at 20 us and rises again at 130 us, after the first kick
vpd pd_source 0 pwl(0 {vccd} 20u {vccd} 20.02u 0 130u 0 130.02u {vccd})
rpd pd_source pd 1k

* CLK at 32.768 kHz from a host buffer
* With the 20 ns edges of the other benches the run stepped 6 to 10 ns across
* an edge and the flip-flops took their inputs on the falling edge. With 1 ns
* edges the steps stay short enough through the edge.
vclk clk_source 0 pulse(0 {vccd} 10u 1n 1n 15.258u 30.518u)
rclk clk_source clk 1k

* host codes
xtrim1 trim1_0 trim1_1 trim1_2 trim1_3 culvet_trim_code code={trim1} high={vccd}
xtrim2 trim2_0 trim2_1 trim2_2 trim2_3 culvet_trim_code code={trim2} high={vccd}

.include $ROOT/benches/common/macro.inc
.include $ROOT/benches/common/sequencer_cells.inc

.control
save v(vccd) v(pd) v(vseq) v(sleep) v(vref_rdy) v(ren) v(ben)
save v(t1_0) v(t1_1) v(t1_2) v(t1_3) v(t2_0) v(t2_1) v(t2_2) v(t2_3)
tran 0.1u 140u 0 0.5u

let supply_v = v(vccd)[0]
let half_v = supply_v / 2
let low_v = 0.1 * supply_v
let high_v = 0.9 * supply_v
let valid = 1

* A failed measure keeps its previous value, so each one starts from a marker.
let pd_fall_s = -1
let release_s = -1
let kick_s = -1
let pd_rise_s = -1
let sleep_s = -1
meas tran pd_fall_s when v(pd)=$&half_v fall=1
meas tran release_s when v(sleep)=$&half_v fall=1
meas tran kick_s when v(ren)=$&half_v rise=1
meas tran pd_rise_s when v(pd)=$&half_v rise=1
meas tran sleep_s when v(sleep)=$&half_v rise=1 from=120u
if pd_fall_s < 0 | release_s < pd_fall_s | kick_s < release_s | pd_rise_s < kick_s | sleep_s < pd_rise_s
  echo "an edge of PD, SLEEP or REN is missing or out of order, no figures"
  let valid = 0
end

* rail when the sequencer leaves reset, and its lowest point while CLK runs
let rail_release_v = -1
let rail_min_v = -1
if valid = 1
  meas tran rail_release_v find v(vseq) at=$&release_s
  let settled_s = release_s + 1u
  meas tran rail_min_v min v(vseq) from=$&settled_s to=$&pd_rise_s
end

* Isolated outputs at the reset values until the first kick and once PD is
* high again: VREF_RDY, REN (the replica enable), BEN and the code bits low,
* the top bit of each code high, which is code 8/8.
let reset_output_errors = 0
if valid = 1
  let before_kick_s = kick_s - 0.5u
  let clamped_s = pd_rise_s + 0.5u
  foreach window 1 2
    let from_s = 0
    let to_s = before_kick_s
    if $window = 2
      let from_s = clamped_s
      let to_s = 140u
    end
    foreach node vref_rdy ren ben t1_0 t1_1 t1_2 t2_0 t2_1 t2_2
      let top_v = 2 * supply_v
      meas tran top_v max v($node) from=$&from_s to=$&to_s
      if top_v > low_v
        echo "$node reaches $&top_v V in window $window"
        let reset_output_errors = reset_output_errors + 1
      end
    end
    foreach node t1_3 t2_3
      let bottom_v = -1
      meas tran bottom_v min v($node) from=$&from_s to=$&to_s
      if bottom_v < high_v
        echo "$node falls to $&bottom_v V in window $window"
        let reset_output_errors = reset_output_errors + 1
      end
    end
  end
end

if valid = 1 & rail_release_v > 0 & rail_min_v > 0
  let rail_at_release_pct = 100 * rail_release_v / supply_v
  let rail_droop_mv = 1e3 * (supply_v - rail_min_v)
  let release_ns = 1e9 * (release_s - pd_fall_s)
  let kick_us = 1e6 * (kick_s - pd_fall_s)
  let clamp_ns = 1e9 * (sleep_s - pd_rise_s)
  echo "rail_at_release_pct = $&rail_at_release_pct"
  echo "rail_droop_mv = $&rail_droop_mv"
  echo "release_ns = $&release_ns"
  echo "kick_us = $&kick_us"
  echo "clamp_ns = $&clamp_ns"
  echo "reset_output_errors = $&reset_output_errors"
end
.endc

.end
