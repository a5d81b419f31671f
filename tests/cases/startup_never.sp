RC low-pass too slow to settle within the run
.param t_ramp = 1u
.csparam t_ramp = {t_ramp}
Vsupply supply 0 dc 1 pwl(0 0 {t_ramp} 1)
Rfast supply fast 1k
Cfast fast 0 50p
* 2 us: still about 0.29 V short at the end
Rslow supply slow 1k
Cslow slow 0 2n
.control
set settle_nodes = ( fast slow )
op
tran 0.1n 3u 0 1n uic
.endc
.include tb/measure/startup.inc
.end
