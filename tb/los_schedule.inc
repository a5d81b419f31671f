* LOS bench schedule
* Photocurrent amplitude in uA peak-to-peak: 100 uA until t_dark, dark until t_light,
* 5 uA until t_sweep, then steps of 0.9 dB, each held for t_hold, down from 2.291 uA
* to 1 uA and back up to 2.818 uA. The step is 0.9 dB, so that no whole number of steps
* lands on the 3 dB and 6 dB limits of the hysteresis.
.param t_dark = 0.6u
.param t_light = 1.2u
.param t_sweep = 1.5u
.param t_hold = 0.15u
.param t_stop = 4.35u
Vamplitude amplitude 0 pwl(0 100 0.6u 100 0.601u 0 1.2u 0 1.201u 5
+ 1.5u 5 1.501u 2.291
+ 1.65u 2.291 1.651u 2.065
+ 1.8u 2.065 1.801u 1.862
+ 1.95u 1.862 1.951u 1.679
+ 2.1u 1.679 2.101u 1.514
+ 2.25u 1.514 2.251u 1.365
+ 2.4u 1.365 2.401u 1.23
+ 2.55u 1.23 2.551u 1.109
+ 2.7u 1.109 2.701u 1
+ 2.85u 1 2.851u 1.109
+ 3u 1.109 3.001u 1.23
+ 3.15u 1.23 3.151u 1.365
+ 3.3u 1.365 3.301u 1.514
+ 3.45u 1.514 3.451u 1.679
+ 3.6u 1.679 3.601u 1.862
+ 3.75u 1.862 3.751u 2.065
+ 3.9u 2.065 3.901u 2.291
+ 4.05u 2.291 4.051u 2.541
+ 4.2u 2.541 4.201u 2.818
+ 4.35u 2.818)
.control
compose step_ua values 2.291 2.065 1.862 1.679 1.514 1.365 1.23 1.109 1 1.109 1.23 1.365 1.514 1.679 1.862 2.065 2.291 2.541 2.818
let down_steps = 9
.endc
.csparam t_dark = {t_dark}
.csparam t_light = {t_light}
.csparam t_sweep = {t_sweep}
.csparam t_hold = {t_hold}
.csparam t_stop = {t_stop}
