Level that follows the supply ramp and leaves its band once, later
.param t_ramp = 1u
.csparam t_ramp = {t_ramp}

* 1 V supply, ramped from zero; the .op takes the dc value
Vsupply supply 0 dc 1 pwl(0 0 {t_ramp} 1)
Rfirst supply first 1k
Cfirst first 0 100p

* 20 mV above its level from 2.5 us to 2.6 us
Vglitch glitch 0 dc 1 pwl(0 0 {t_ramp} 1 2.5u 1 2.501u 1.02 2.6u 1.02 2.601u 1)

.control
set settle_nodes = ( glitch first )
op
tran 0.1n 3u 0 1n uic
.endc
.include tb/measure/startup.inc
.end
