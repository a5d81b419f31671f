RC low-pass whose deck forgets the output transfer
Iin 0 in dc 0 ac 1
Rload in 0 1k
Cload in 0 1p
.control
ac dec 100 1e6 1e11
let zt = v(in)
.endc
.include tb/measure/ac.inc
.end
