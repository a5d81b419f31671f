Synthetic waveforms of a receiver run
* Ideal sources draw the waveforms that the receiver decks read: one calibration ending at
* code 37, a dark level of -0.5 mV, steady light whose output settles to the dark level with
* time constant tau, a pattern centred centring above it, and a limiting amplifier output of
* +-0.2 V that follows the pattern with a latency, inverted when polarity is -1.
.include tb/receiver_schedule.inc
.include tb/prbs7.inc
.param tau = 0.3u
.param light_step = 50m
.param centring = 1m
.param latency = 0.5n
.param polarity = 1
.param done_present = 1
.param los_early = 0
.param t_dark_from = {t_check_1 - 0.5u}
.param t_dark_to = {t_check_1}
.param t_light_1 = {t_check_1}
.param t_prbs_1 = {t_light_1 + 3u}
.param t_stop = {t_prbs_1 + 2 * t_period + 10n}
.csparam t_dark_from = {t_dark_from}
.csparam t_dark_to = {t_dark_to}
.csparam t_light_1 = {t_light_1}
.csparam t_prbs_1 = {t_prbs_1}
.csparam t_los_1 = {t_check_1}
.csparam los_expected_1 = 1
.csparam t_stop = {t_stop}
.param t_done = {t_release_1 + 78.5 * t_clk}

* supplies: 10 mA from VCC, 1 mA from VDDD, 4 mA from VCC_LA
Vvcc vcc 0 2.5
Vvddd vddd 0 1.2
Vvcc_la vcc_la 0 2.5
Rvcc vcc 0 250
Rvddd vddd 0 1.2k
Rvcc_la vcc_la 0 625

* logic
Vrst rst_n 0 pwl(0 0 {t_release_1} 0 {t_release_1 + 1n} 1.2)
Vdone done 0 pwl(0 0 {t_done} 0 {t_done + 0.1n} {1.2 * done_present})
Vd0 d0 0 1.2
Vd1 d1 0 0
Vd2 d2 0 1.2
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 1.2
Vlos los 0 pwl(0 1.2 {t_check_1 + 10n - los_early} 1.2 {t_check_1 + 11n - los_early} 0)

* post-amplifier output
Bout out_diff 0 v = -0.5m + (time < t_light_1 ? 0 : (time < t_prbs_1 ?
+ light_step * exp(-(time - t_light_1) / tau) : centring))
Boutp outp_node 0 v = 1.9 + v(out_diff) / 2
Boutn outn_node 0 v = 1.9 - v(out_diff) / 2

* limiting amplifier output from the pattern
Xpattern 0 pattern prbs7_current amplitude=0.4m start={t_prbs_1 + latency}
Rpattern pattern 0 1k
Bla la_outp 0 v = 1.5 + polarity * (v(pattern) - 0.2) / 2
Blan la_outn 0 v = 1.5 - polarity * (v(pattern) - 0.2) / 2

.control
tran 1n $&t_stop 0 0.1n
set calibrations = ( 1 )
set segments = ( 1 )
set los_checks = ( 1 )
let outp = v(outp_node)
let outn = v(outn_node)
.endc
.include tb/measure/receiver.inc
.end
