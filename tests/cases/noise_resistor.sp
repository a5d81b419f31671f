Ideal 1 kOhm resistor driven by a current source
Iin 0 in dc 0 ac 1
Rload in 0 1k
.control
noise v(in) Iin dec 50 1e6 1e9
.endc
.include tb/measure/noise.inc
.end
