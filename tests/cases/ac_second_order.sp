Second-order low-pass of quality factor q and pole frequency f0
.param q = 0.7071067811865476
.param f0 = 1e9
.param omega = {2 * 3.141592653589793 * f0}
Iin 0 in dc 0 ac 1
Rsense in 0 1k
* series RLC, output across the capacitor
Esource drive 0 in 0 1
Rseries drive mid {1 / (q * omega * 1e-12)}
Lseries mid out {1 / (omega * omega * 1e-12)}
Cshunt out 0 1p
.control
ac dec 400 1e6 1e11
let zt = v(in)
let zo = v(out)
.endc
.include tb/measure/ac.inc
.end
