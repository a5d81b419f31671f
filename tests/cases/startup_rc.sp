Two RC low-passes behind a supply ramp
.param t_ramp = 1u
.param tau_first = 100n
.param tau_second = 50n
.csparam t_ramp = {t_ramp}

* 1 V supply, ramped from zero; the .op takes the dc value
Vsupply supply 0 dc 1 pwl(0 0 {t_ramp} 1)
Rfirst supply first 1k
Cfirst first 0 {tau_first / 1k}
Rsecond supply second 1k
Csecond second 0 {tau_second / 1k}

.control
set settle_nodes = ( first second )
op
tran 0.1n 3u 0 1n uic
.endc
.include tb/measure/startup.inc
.end
