Comparator integration window for its noise estimate

* supplies
Vcc vcc 0 {vdd}
Vddd vddd 0 {vddd}

* clock, 20 MHz with 1 ns edges from 50 Ohm
Vclock clock_source 0 pulse(0 {vddd} 20n 1n 1n 24n 50n)
Rclock clock_source clk 50

* input: 1 mV across the post-amplifier's output common mode, from its 150 Ohm loads
.param common = 1.95
Vcommon common 0 {common}
Vhalf_p source_p common 0.5m
Vhalf_n common source_n 0.5m
Rsource_p source_p input_p 150
Rsource_n source_n input_n 150

* device under test
Xfilter input_p input_n filter_p filter_n 0 0 cal_filter
Xcmp filter_p filter_n clk cmp vcc vddd 0 comparator

* logic input load
Clogic cmp 0 5f

.options method=gear reltol=1e-4

* integration window of the third decision, with the comparator's nodes named by
* tb/comparator_noise.py from the netlist that is simulated
.include comparator_window.inc
.end
