* LOS bench schedule
* Photocurrent amplitude in uA peak-to-peak: 100 uA until t_dark, dark until t_light,
* 5 uA until t_sweep, then steps of 1 dB, each held for t_hold, down from 2.239 uA
* to 1 uA and back up to 2.818 uA.
.param t_dark = 0.6u
.param t_light = 1.2u
.param t_sweep = 1.5u
.param t_hold = 0.15u
.param t_stop = 4.05u
Vamplitude amplitude 0 pwl(0 100 0.6u 100 0.601u 0 1.2u 0 1.201u 5
+ 1.5u 5 1.501u 2.239
+ 1.65u 2.239 1.651u 1.995
+ 1.8u 1.995 1.801u 1.778
+ 1.95u 1.778 1.951u 1.585
+ 2.1u 1.585 2.101u 1.413
+ 2.25u 1.413 2.251u 1.259
+ 2.4u 1.259 2.401u 1.122
+ 2.55u 1.122 2.551u 1
+ 2.7u 1 2.701u 1.122
+ 2.85u 1.122 2.851u 1.259
+ 3u 1.259 3.001u 1.413
+ 3.15u 1.413 3.151u 1.585
+ 3.3u 1.585 3.301u 1.778
+ 3.45u 1.778 3.451u 1.995
+ 3.6u 1.995 3.601u 2.239
+ 3.75u 2.239 3.751u 2.512
+ 3.9u 2.512 3.901u 2.818
+ 4.05u 2.818)
.control
compose step_ua values 2.239 1.995 1.778 1.585 1.413 1.259 1.122 1 1.122 1.259 1.413 1.585 1.778 1.995 2.239 2.512 2.818
let down_steps = 8
.endc
.csparam t_dark = {t_dark}
.csparam t_light = {t_light}
.csparam t_sweep = {t_sweep}
.csparam t_hold = {t_hold}
.csparam t_stop = {t_stop}
