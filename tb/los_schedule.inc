* LOS bench schedule
* Photocurrent amplitude in uA peak-to-peak: 100 uA until t_dark, dark until t_light,
* 5 uA until t_sweep, then steps of 1 dB, each held for t_hold, down from 3.548 uA
* to 0.891 uA and back up.
.param t_dark = 1u
.param t_light = 2u
.param t_sweep = 3u
.param t_hold = 0.5u
.param t_stop = 15.5u
Vamplitude amplitude 0 pwl(0 100 1u 100 1.001u 0 2u 0 2.001u 5
+ 3u 5 3.001u 3.548
+ 3.5u 3.548 3.501u 3.162
+ 4u 3.162 4.001u 2.818
+ 4.5u 2.818 4.501u 2.512
+ 5u 2.512 5.001u 2.239
+ 5.5u 2.239 5.501u 1.995
+ 6u 1.995 6.001u 1.778
+ 6.5u 1.778 6.501u 1.585
+ 7u 1.585 7.001u 1.413
+ 7.5u 1.413 7.501u 1.259
+ 8u 1.259 8.001u 1.122
+ 8.5u 1.122 8.501u 1
+ 9u 1 9.001u 0.891
+ 9.5u 0.891 9.501u 1
+ 10u 1 10.001u 1.122
+ 10.5u 1.122 10.501u 1.259
+ 11u 1.259 11.001u 1.413
+ 11.5u 1.413 11.501u 1.585
+ 12u 1.585 12.001u 1.778
+ 12.5u 1.778 12.501u 1.995
+ 13u 1.995 13.001u 2.239
+ 13.5u 2.239 13.501u 2.512
+ 14u 2.512 14.001u 2.818
+ 14.5u 2.818 14.501u 3.162
+ 15u 3.162 15.001u 3.548
+ 15.5u 3.548)
.control
compose step_ua values 3.548 3.162 2.818 2.512 2.239 1.995 1.778 1.585 1.413 1.259 1.122 1 0.891 1 1.122 1.259 1.413 1.585 1.778 1.995 2.239 2.512 2.818 3.162 3.548
let down_steps = 13
.endc
.csparam t_dark = {t_dark}
.csparam t_light = {t_light}
.csparam t_sweep = {t_sweep}
.csparam t_hold = {t_hold}
.csparam t_stop = {t_stop}
