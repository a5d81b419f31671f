Ideal 1 kOhm resistor with the noise band ending at 2 GHz
Iin 0 in dc 0 ac 1
Rload in 0 1k
.control
noise v(in) Iin dec 50 1e6 2e9
.endc
.include tb/measure/noise.inc
.end
