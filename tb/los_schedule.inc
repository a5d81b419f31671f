* LOS bench schedule
* Photocurrent amplitude in uA peak-to-peak: 100 uA until t_dark, dark until t_light,
* 5 uA until t_sweep, then steps of 0.9 dB, each held for t_hold, down from 2.291 uA
* to 1 uA and back up to 2.818 uA. The step is 0.9 dB, so that no whole number of steps
* lands on the 3 dB and 6 dB limits of the hysteresis.
.param t_dark = 0.4u
.param t_light = 0.9u
.param t_sweep = 1.2u
.param t_hold = 0.12u
.param t_stop = 3.48u
Vamplitude amplitude 0 pwl(0 100 0.4u 100 0.401u 0 0.9u 0 0.901u 5
+ 1.2u 5 1.201u 2.291
+ 1.32u 2.291 1.321u 2.065
+ 1.44u 2.065 1.441u 1.862
+ 1.56u 1.862 1.561u 1.679
+ 1.68u 1.679 1.681u 1.514
+ 1.8u 1.514 1.801u 1.365
+ 1.92u 1.365 1.921u 1.23
+ 2.04u 1.23 2.041u 1.109
+ 2.16u 1.109 2.161u 1
+ 2.28u 1 2.281u 1.109
+ 2.4u 1.109 2.401u 1.23
+ 2.52u 1.23 2.521u 1.365
+ 2.64u 1.365 2.641u 1.514
+ 2.76u 1.514 2.761u 1.679
+ 2.88u 1.679 2.881u 1.862
+ 3u 1.862 3.001u 2.065
+ 3.12u 2.065 3.121u 2.291
+ 3.24u 2.291 3.241u 2.541
+ 3.36u 2.541 3.361u 2.818
+ 3.48u 2.818)
.control
compose step_ua values 2.291 2.065 1.862 1.679 1.514 1.365 1.23 1.109 1 1.109 1.23 1.365 1.514 1.679 1.862 2.065 2.291 2.541 2.818
let down_steps = 9
.endc
.csparam t_dark = {t_dark}
.csparam t_light = {t_light}
.csparam t_sweep = {t_sweep}
.csparam t_hold = {t_hold}
.csparam t_stop = {t_stop}
