RC low-pass whose node list names a node that is not in the circuit
.param t_ramp = 1u
.csparam t_ramp = {t_ramp}
Vsupply supply 0 dc 1 pwl(0 0 {t_ramp} 1)
Rfirst supply first 1k
Cfirst first 0 100p
.control
set settle_nodes = ( first absent )
op
tran 0.1n 3u 0 1n uic
.endc
.include tb/measure/startup.inc
.end
