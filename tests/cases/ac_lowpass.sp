RC low-pass of 1 kOhm and 1 GHz
Iin 0 in dc 0 ac 1
Rload in 0 1k
Cload in 0 {1 / (2 * 3.141592653589793 * 1e3 * 1e9)}
.control
ac dec 200 1e6 1e11
let zt = v(in)
let zo = v(in)
.endc
.include tb/measure/ac.inc
.end
