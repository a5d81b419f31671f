Comparator block bench

* supplies
VCC vcc 0 {vdd}
VDDD vddd 0 {vddd}

* clock, 20 MHz with 1 ns edges from 50 Ohm
VCLK clock_source 0 pulse(0 {vddd} 20n 1n 1n 24n 50n)
RCLK clock_source clk 50

* input steps, every 400 ns just after a rising edge
* The differential input steps through -20, -0.5, +0.5, +2, -2, -20, +20, +0.5
* and -0.5 mV at a common mode of 1.8 V, then again at 2.1 V. Steps that change
* sign are kept small or symmetric, so the filtered input crosses zero early
* in the first period and the first decision after a step is never marginal.
VCM common 0 pwl(0n 1.8 3625n 1.8 3626n 2.1)
VHALFP source_p common pwl(0n -0.01 425n -0.01 426n -0.00025 825n -0.00025 826n 0.00025 1225n 0.00025 1226n 0.001
+ 1625n 0.001 1626n -0.001 2025n -0.001 2026n -0.01 2425n -0.01 2426n 0.01 2825n 0.01 2826n 0.00025 3225n 0.00025
+ 3226n -0.00025 3625n -0.00025 3626n -0.01 4025n -0.01 4026n -0.00025 4425n -0.00025 4426n 0.00025 4825n 0.00025
+ 4826n 0.001 5225n 0.001 5226n -0.001 5625n -0.001 5626n -0.01 6025n -0.01 6026n 0.01 6425n 0.01 6426n 0.00025
+ 6825n 0.00025 6826n -0.00025)
VHALFN common source_n pwl(0n -0.01 425n -0.01 426n -0.00025 825n -0.00025 826n 0.00025 1225n 0.00025 1226n 0.001
+ 1625n 0.001 1626n -0.001 2025n -0.001 2026n -0.01 2425n -0.01 2426n 0.01 2825n 0.01 2826n 0.00025 3225n 0.00025
+ 3226n -0.00025 3625n -0.00025 3626n -0.01 4025n -0.01 4026n -0.00025 4425n -0.00025 4426n 0.00025 4825n 0.00025
+ 4826n 0.001 5225n 0.001 5226n -0.001 5625n -0.001 5626n -0.01 6025n -0.01 6026n 0.01 6425n 0.01 6426n 0.00025
+ 6825n 0.00025 6826n -0.00025)

* post-amplifier output resistance
RSOURCEP source_p input_p 150
RSOURCEN source_n input_n 150

* device under test
XFILTER input_p input_n filter_p filter_n 0 0 cal_filter
XCMP filter_p filter_n clk cmp vcc vddd 0 comparator

* logic input load
CLOGIC cmp 0 5f

.options method=gear reltol=1e-4
.save v(vddd) v(clk) v(cmp) v(filter_p) v(filter_n) v(source_p) v(source_n) i(vcc) i(vddd)
.tran 0.1n 7270n

.control
set num_threads=1
echo "running 7.27 us of transient"
run

* read the supplies and the clock threshold
meas tran vddd_level find v(vddd) at=10n > /dev/null
let half = vddd_level/2
meas tran vcc_average avg i(vcc) from=100n to=7220n > /dev/null
meas tran vddd_average avg i(vddd) from=100n to=7220n > /dev/null
let supply = -vcc_average*1e6
let logic_supply = -vddd_average*1e6
echo "VDDD draws $&logic_supply uA"
meas tran clock_mid when v(clk)=$&half rise=1 > /dev/null
let skew = clock_mid - 20n

let filter_difference = v(filter_p) - v(filter_n)
let source_difference = v(source_p) - v(source_n)

* judge the last 4 decisions of each step
compose steps values (-20) (-0.5) 0.5 2 (-2) (-20) 20 0.5 (-0.5)
let inputs = vector(72)*0
let residuals = vector(72)*0
let errors = 0
let index = 0
let segment = 0
while segment lt 18
  let step_value = steps[segment % 9]
  let edge = 8*segment + 5
  while edge le 8*segment + 8
    let t_edge = 20n + 50n*edge
    let t_before = t_edge - 0.5n
    let t_read = t_edge + 48n
    meas tran out_read find v(cmp) at=$&t_read > /dev/null
    meas tran filter_read find filter_difference at=$&t_before > /dev/null
    meas tran source_read find source_difference at=$&t_before > /dev/null
    let inputs[index] = step_value*1m
    let residuals[index] = filter_read - source_read
    if (out_read gt half) ne (step_value gt 0)
      let errors = errors + 1
      echo "wrong decision at $&t_edge s, input $&step_value mV"
    end
    let index = index + 1
    let edge = edge + 1
  end
  echo "step $&segment of 18 judged, input $&step_value mV"
  let segment = segment + 1
end

* split the residual
* Every evaluation draws gate charge in proportion to the input, which only
* scales what the comparator sees, and with mismatch also a fixed charge, which
* acts as part of its offset. A line through the 20 mV steps at each common
* mode takes out both, and the rest, which follows the previous decision, is
* the kickback.
let kickback = 0
let static_residual = 0
let input_gain = 0
let common_index = 0
while common_index lt 2
  let positive = 0
  let negative = 0
  let index = 36*common_index
  while index lt 36*common_index + 36
    if inputs[index] gt 10m
      let positive = residuals[index]
    end
    if inputs[index] lt -10m
      let negative = residuals[index]
    end
    let index = index + 1
  end
  let intercept = (positive + negative)/2
  let slope = (positive - negative)/40m
  if abs(intercept) gt static_residual
    let static_residual = abs(intercept)
  end
  if 1 + slope gt input_gain
    let input_gain = 1 + slope
  end
  let index = 36*common_index
  while index lt 36*common_index + 36
    let left = abs(residuals[index] - intercept - slope*inputs[index])
    if left gt kickback
      let kickback = left
    end
    let index = index + 1
  end
  let common_index = common_index + 1
end

* find the slowest output change
let delay = 0
let edge = 1
while edge lt 145
  let t_edge = 20n + 50n*edge
  let t_before = t_edge - 0.5n
  let t_read = t_edge + 48n
  meas tran out_before find v(cmp) at=$&t_before > /dev/null
  meas tran out_after find v(cmp) at=$&t_read > /dev/null
  if (out_before gt half) ne (out_after gt half)
    meas tran t_change when v(cmp)=$&half cross=1 from=$&t_edge to=$&t_read > /dev/null
    if t_change - t_edge - skew gt delay
      let delay = t_change - t_edge - skew
    end
  end
  let edge = edge + 1
end

let delay_ns = delay*1e9
let kickback_uv = kickback*1e6
let static_residual_uv = static_residual*1e6
echo "errors = $&errors"
echo "delay_ns = $&delay_ns"
echo "kickback_uv = $&kickback_uv"
echo "static_residual_uv = $&static_residual_uv"
echo "input_gain = $&input_gain"
echo "supply_ua = $&supply"
.endc
.end
