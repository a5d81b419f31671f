Comparator input offset

* supplies
Vcc vcc 0 {vdd}
Vddd vddd 0 {vddd}

* clock, 20 MHz with 1 ns edges from 50 Ohm
Vclock clock_source 0 pulse(0 {vddd} 20n 1n 1n 24n 50n)
Rclock clock_source clk 50

* input ramp from -8 mV to +8 mV over 320 cycles, 50 uV a cycle, at the output common mode
* The ramp is slow against the filter's 20 ns, so the filter lags it by under 1 uV.
.param common = 1.95
.param ramp_start = 200n
.param ramp_time = 16u
Vcommon common 0 {common}
Vhalf_p source_p common pwl(0 -4m {ramp_start} -4m {ramp_start + ramp_time} 4m)
Vhalf_n common source_n pwl(0 -4m {ramp_start} -4m {ramp_start + ramp_time} 4m)
Rsource_p source_p input_p 150
Rsource_n source_n input_n 150

* device under test
Xfilter input_p input_n filter_p filter_n 0 0 cal_filter
Xcmp filter_p filter_n clk cmp vcc vddd 0 comparator

* logic input load
Clogic cmp 0 5f

.options method=gear reltol=1e-4
.csparam logic_threshold = {vddd / 2}
.save v(clk) v(cmp) v(filter_p) v(filter_n)

.control
set num_threads=1
echo "comparator_offset: ramp of 16 us"
tran 0.1n 16.3u 0 0.5n

* the first decision that reads 1, then the filtered input just before its clock edge
meas tran flip_time when v(cmp)=$&logic_threshold rise=1 from=250n
let difference = v(filter_p) - v(filter_n)
let clock_edges = floor((flip_time - 20n)/50n)
let t_edge = 20n + 50n*clock_edges - 0.5n
meas tran flip_input find difference at=$&t_edge
let offset_mv = flip_input*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
