* Limiting amplifier figures
* Plots are named by variables that the deck sets: la_voltage_plot (ac with la_gain, la_admittance
* and loop_tv), la_current_plot (ac with loop_ti), la_dc_plots (a list of swept operating points,
* with the device lists la_collectors and la_emitters), la_edge_plot and la_offset_plot (tran with
* la_out) and la_op_plot (la_supply_w).
.control

* gain, bandwidth and offset-loop corner against the 100 MHz level
setplot $la_voltage_plot
let la_gain_db = db(la_gain)
meas ac la_gain_ref find la_gain_db at=100e6 > /dev/null
let la_gain_rel = la_gain_db - la_gain_ref
meas ac la_bw_hz when la_gain_rel=-3 fall=1 from=100e6 > /dev/null
meas ac la_corner_hz when la_gain_rel=-3 rise=1 to=100e6 > /dev/null
let gain_db = la_gain_ref
let bw_mhz = la_bw_hz / 1e6
let corner_khz = la_corner_hz / 1e3
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"
echo "corner_khz = $&corner_khz"

* input capacitance a side and resistance between, at 100 MHz
let la_susceptance = imag(la_admittance) / (2 * pi * frequency)
let la_conductance = real(la_admittance)
meas ac la_cin find la_susceptance at=100e6 > /dev/null
meas ac la_gin find la_conductance at=100e6 > /dev/null
let input_ff = la_cin * 1e15
let input_kohm = 2 / la_gin / 1e3
echo "input_ff = $&input_ff"
echo "input_kohm = $&input_kohm"

* offset loop by voltage and current injection
let la_loop = ({$la_voltage_plot}.loop_tv * {$la_current_plot}.loop_ti - 1) / ({$la_voltage_plot}.loop_tv + {$la_current_plot}.loop_ti + 2)
let la_loop_db = db(la_loop)
let la_loop_phase = cph(la_loop) * 180 / pi
let la_loop_low = la_loop[0]

* A loop of the wrong sign has its low-frequency phase near 180 degrees, where 180 plus the
* phase at unity gain would read as a wide margin. Print no margin for it.
if real(la_loop_low) le 0
  let la_low_phase = la_loop_phase[0]
  echo "offset loop: low-frequency phase $&la_low_phase deg is not that of negative feedback, no phase margin"
else
  meas ac la_unity when la_loop_db=0 fall=1 > /dev/null
  meas ac la_unity_phase find la_loop_phase at=$&la_unity > /dev/null
  let la_unity_khz = la_unity / 1e3
  let phase_margin_deg = 180 + la_unity_phase
  echo "loop_unity_khz = $&la_unity_khz"
  echo "phase_margin_deg = $&phase_margin_deg"
end

* largest npn13G2 Vce over the swept operating points
set la_vce_max = -10
foreach la_sweep $la_dc_plots
  setplot $la_sweep
  let index = 1
  while index le $#la_collectors
    let la_vce = vecmax(v($la_collectors[$&index]) - v($la_emitters[$&index]))
    if la_vce gt $la_vce_max
      set la_vce_max = "$&la_vce"
      set la_vce_worst = "$la_collectors[$&index] to $la_emitters[$&index]"
    end
    let index = index + 1
  end
end
echo "limiting_amp: largest Vce from $la_vce_worst"
echo "vce_max_v = $la_vce_max"

* limited swing and the slower 20 to 80% edge, over the judged window
setplot $la_edge_plot
meas tran la_high max la_out from=$la_edge_from to=$la_edge_to > /dev/null
meas tran la_low min la_out from=$la_edge_from to=$la_edge_to > /dev/null
let la_level_20 = la_low + 0.2 * (la_high - la_low)
let la_level_80 = la_low + 0.8 * (la_high - la_low)
meas tran la_rise_start when la_out=$&la_level_20 rise=1 from=$la_edge_from > /dev/null
meas tran la_rise_end when la_out=$&la_level_80 rise=1 from=$&la_rise_start > /dev/null
meas tran la_fall_start when la_out=$&la_level_80 fall=1 from=$la_edge_from > /dev/null
meas tran la_fall_end when la_out=$&la_level_20 fall=1 from=$&la_fall_start > /dev/null
let la_rise_ps = (la_rise_end - la_rise_start) * 1e12
let la_fall_ps = (la_fall_end - la_fall_start) * 1e12
let edge_ps = la_rise_ps
if la_fall_ps gt la_rise_ps
  let edge_ps = la_fall_ps
end
let swing_mv = (la_high - la_low) * 1e3
echo "rise_ps = $&la_rise_ps"
echo "fall_ps = $&la_fall_ps"
echo "swing_mv = $&swing_mv"
echo "edge_ps = $&edge_ps"

* offset at the end of the transient started off balance
setplot $la_offset_plot
meas tran la_offset_mean avg la_out from=$la_offset_from to=$la_offset_to > /dev/null
let offset_mv = abs(la_offset_mean) * 1e3
echo "offset_mv = $&offset_mv"

* offset loop under HOLD: the correction's rate of change against that of the running loop,
* both over the first microsecond after the 4 mV step, with the output limited
meas tran la_free_from find la_fb at=0.2u > /dev/null
meas tran la_free_to find la_fb at=1.2u > /dev/null
let free_mv_us = abs(la_free_to - la_free_from) * 1e3
set la_free_mv_us = $&free_mv_us
setplot $la_hold_plot
meas tran la_hold_from find la_fb at=0.2u > /dev/null
meas tran la_hold_to find la_fb at=1.2u > /dev/null
let hold_drift_mv_us = abs(la_hold_to - la_hold_from) * 1e3
let la_free_rate = $la_free_mv_us
echo "offset loop: correction moves $la_free_mv_us mV/us running and $&hold_drift_mv_us mV/us under HOLD"
echo "hold_drift_mv_us = $&hold_drift_mv_us"
* A loop that does not move when running (one stuck at a rail) gives no ratio, and the row
* reads no value for it.
if la_free_rate gt 0
  let hold_ratio = hold_drift_mv_us / la_free_rate
  echo "hold_ratio = $&hold_ratio"
else
  echo "offset loop: the running correction does not move, no hold ratio"
end

* supply power
setplot $la_op_plot
let power_mw = la_supply_w * 1e3
echo "power_mw = $&power_mw"
.endc
