* LOS bench schedule
* Photocurrent amplitude in uA peak-to-peak: 100 uA from 20 ns until t_dark, dark until t_light,
* 5 uA until t_sweep, then steps of 0.9 dB, each held for t_hold, down from 2.291 uA
* to 1 uA and back up to 2.818 uA. The step is 0.9 dB, so that no whole number of steps
* lands on the 3 dB and 6 dB limits of the hysteresis.
* Start from no light and ramp to 100 uA, because the operating point with the input pair
* fully switched failed at one mismatch sample.
.param t_dark = 0.4u
.param t_light = 0.9u
.param t_sweep = 1.2u
.param t_hold = 0.15u
.param t_stop = 4.05u
Vamplitude amplitude 0 pwl(0 0 20n 100 0.4u 100 0.401u 0 0.9u 0 0.901u 5
+ 1.2u 5 1.201u 2.291
+ 1.35u 2.291 1.351u 2.065
+ 1.5u 2.065 1.501u 1.862
+ 1.65u 1.862 1.651u 1.679
+ 1.8u 1.679 1.801u 1.514
+ 1.95u 1.514 1.951u 1.365
+ 2.1u 1.365 2.101u 1.23
+ 2.25u 1.23 2.251u 1.109
+ 2.4u 1.109 2.401u 1
+ 2.55u 1 2.551u 1.109
+ 2.7u 1.109 2.701u 1.23
+ 2.85u 1.23 2.851u 1.365
+ 3u 1.365 3.001u 1.514
+ 3.15u 1.514 3.151u 1.679
+ 3.3u 1.679 3.301u 1.862
+ 3.45u 1.862 3.451u 2.065
+ 3.6u 2.065 3.601u 2.291
+ 3.75u 2.291 3.751u 2.541
+ 3.9u 2.541 3.901u 2.818
+ 4.05u 2.818)
.control
compose step_ua values 2.291 2.065 1.862 1.679 1.514 1.365 1.23 1.109 1 1.109 1.23 1.365 1.514 1.679 1.862 2.065 2.291 2.541 2.818
let down_steps = 9
.endc
.csparam t_dark = {t_dark}
.csparam t_light = {t_light}
.csparam t_sweep = {t_sweep}
.csparam t_hold = {t_hold}
.csparam t_stop = {t_stop}
