* LOS figures
* Takes the nodes los, vddd and vcc_la and the supply source vvcc_la of a transient that runs
* 100 uA peak-to-peak until t_dark, dark until t_light, 5 uA until t_sweep, then the steps
* step_ua, each held for t_hold, the first down_steps of them going down.
.control
meas tran vddd_level avg v(vddd) from=0 to=10n > /dev/null
let vth = vddd_level / 2
let high = v(los) gt vth
let misses = 0

* state at the end of each of the first three segments, over its last tenth
let window = (time gt (0.9 * t_dark)) * (time le t_dark)
let state_light = (mean(high * window) / mean(window)) gt 0.5
let window = (time gt (t_light - 0.1 * (t_light - t_dark))) * (time le t_light)
let state_dark = (mean(high * window) / mean(window)) gt 0.5
let window = (time gt (t_sweep - 0.1 * (t_sweep - t_light))) * (time le t_sweep)
let state_signal = (mean(high * window) / mean(window)) gt 0.5
if state_light ne 0
  echo "los miss: LOS asserted at 100 uA"
  let misses = misses + 1
end
if state_dark ne 1
  echo "los miss: LOS not asserted at the end of the dark"
  let misses = misses + 1
end
if state_signal ne 0
  echo "los miss: LOS asserted at the end of 5 uA"
  let misses = misses + 1
end

* assert time: from the light going dark to the last sample with LOS low
let window = (time gt t_dark) * (time le t_light) * (1 - high)
let assert_time = vecmax(window * time) - t_dark
let assert_time = (assert_time gt 0) * assert_time

* deassert time: from the 5 uA light coming on to the last sample with LOS high
let window = (time gt t_light) * (time le t_sweep) * high
let deassert_time = vecmax(window * time) - t_light
let deassert_time = (deassert_time gt 0) * deassert_time

* level steps, judged over the last tenth of each
let step_count = length(step_ua)
let step_state = vector(step_count) * 0
let step = 0
while step lt step_count
  let t_start = t_sweep + step * t_hold
  let window = (time gt (t_start + 0.9 * t_hold)) * (time le (t_start + t_hold))
  let step_state[$&step] = (mean(high * window) / mean(window)) gt 0.5
  let step_level = step_ua[$&step]
  let step_los = step_state[$&step]
  echo "los step $&step: $&step_level uA, LOS $&step_los"
  let step = step + 1
end

* assert level: the first step going down with LOS high
* A level found at the first step of a sweep lies outside it, and counts as a miss.
if step_state[0] ne 0
  echo "los miss: LOS asserted at the first down step"
  let misses = misses + 1
end
if step_state[$&down_steps] ne 1
  echo "los miss: LOS deasserted at the first up step"
  let misses = misses + 1
end
let assert_ua = 0
let step = 0
while step lt down_steps
  if step_state[$&step] eq 1
    let assert_ua = step_ua[$&step]
    break
  end
  let step = step + 1
end
if assert_ua eq 0
  echo "los miss: LOS not asserted in the down steps"
  let misses = misses + 1
end

* deassert level: the first step going up with LOS low
let deassert_ua = 0
let step = down_steps
while step lt step_count
  if step_state[$&step] eq 0
    let deassert_ua = step_ua[$&step]
    break
  end
  let step = step + 1
end
if deassert_ua eq 0
  echo "los miss: LOS not deasserted in the up steps"
  let misses = misses + 1
end

if misses gt 0
  echo "Error: $&misses LOS transitions missing"
  quit 1
end
let hysteresis_db = 20 * log10(deassert_ua / assert_ua)
let longer = (assert_time gt deassert_time) * assert_time + (assert_time le deassert_time) * deassert_time
let time_us = longer * 1e6

* supply power in the dark
let t_quiet = (t_dark + t_light) / 2
meas tran supply_current avg i(vvcc_la) from=$&t_quiet to=$&t_light > /dev/null
meas tran supply_level avg v(vcc_la) from=$&t_quiet to=$&t_light > /dev/null
let power_mw = -supply_current * supply_level * 1e3

let assert_us = assert_time * 1e6
let deassert_us = deassert_time * 1e6
echo "assert_ua = $&assert_ua"
echo "deassert_ua = $&deassert_ua"
echo "hysteresis_db = $&hysteresis_db"
echo "assert_time_us = $&assert_us"
echo "deassert_time_us = $&deassert_us"
echo "time_us = $&time_us"
echo "power_mw = $&power_mw"
.endc
