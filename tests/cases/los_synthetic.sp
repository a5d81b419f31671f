LOS figures on a synthetic LOS waveform
* Schedule: 100 uA to 1 us, dark to 2 us, 5 uA to 3 us, then 3, 2 and 1 uA going down and
* 2 and 3 uA going up, 1 us each. LOS glitches high 100 ns into the dark, asserts after
* assert_delay, deasserts deassert_delay into the 5 uA, asserts 0.2 us into the 1 uA step and
* deasserts at last_deassert.
.param assert_delay = 0.4u
.param deassert_delay = 0.1u
.param last_deassert = 7.3u
.param invert = 0
.param t_dark = 1u
.param t_light = 2u
.param t_sweep = 3u
.param t_hold = 1u
.param t_stop = 8u
.csparam t_dark = {t_dark}
.csparam t_light = {t_light}
.csparam t_sweep = {t_sweep}
.csparam t_hold = {t_hold}
.csparam t_stop = {t_stop}

* supplies, 2.5 mA from VCC_LA
Vvddd vddd 0 1.2
Vvcc_la vcc_la 0 2.5
Rsupply vcc_la 0 1k

* LOS
Vstate state 0 pwl(0 0 {t_dark + 0.1u} 0 {t_dark + 0.101u} 1 {t_dark + 0.12u} 1 {t_dark + 0.121u} 0
+ {t_dark + assert_delay} 0 {t_dark + assert_delay + 1n} 1
+ {t_light + deassert_delay} 1 {t_light + deassert_delay + 1n} 0
+ 5.2u 0 5.201u 1 {last_deassert} 1 {last_deassert + 1n} 0 20u 0)
Blos los 0 v = 1.2 * (invert + (1 - 2 * invert) * v(state))

.control
compose step_ua values 3 2 1 2 3
let down_steps = 3
tran 1n $&t_stop
.endc
.include tb/measure/los.inc
.end
