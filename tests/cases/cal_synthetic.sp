Synthetic waveforms of a calibration run
* Ideal sources draw the digital and output waveforms that the calibration bench reads.
.include tb/cal_schedule.inc
.param swap = 0
.param done_present = 1
.param t_done = {t_release + 78.5 * t_clk}

Vvddd vddd 0 1.2
Vclock clk 0 pulse(0 1.2 25n 1n 1n 24n 50n)
Vrst rst_n 0 pwl(0 0 {t_release} 0 {t_release + 1n} 1.2)
Vdone done 0 pwl(0 0 {t_done} 0 {t_done + 0.1n} {1.2 * done_present})

* code 37, then 47 and 27 (the injected ten codes either way, swapped when swap = 1)
Bd0 d0 0 v=1.2 * (time < t_check + 50n ? 1 : (time < t_check_plus + 50n ? (swap ? 1 : 1) : (swap ? 1 : 1)))
Bd1 d1 0 v=1.2 * (time < t_check + 50n ? 0 : (time < t_check_plus + 50n ? (swap ? 1 : 1) : (swap ? 1 : 1)))
Bd2 d2 0 v=1.2 * (time < t_check + 50n ? 1 : (time < t_check_plus + 50n ? (swap ? 0 : 1) : (swap ? 1 : 0)))
Bd3 d3 0 v=1.2 * (time < t_check + 50n ? 0 : (time < t_check_plus + 50n ? (swap ? 1 : 1) : (swap ? 1 : 1)))
Bd4 d4 0 v=1.2 * (time < t_check + 50n ? 0 : (time < t_check_plus + 50n ? (swap ? 1 : 0) : (swap ? 0 : 1)))
Bd5 d5 0 v=1.2 * (time < t_check + 50n ? 1 : (time < t_check_plus + 50n ? (swap ? 0 : 1) : (swap ? 1 : 0)))

* 23 mV before trim, -3 mV after it
Boutp outp 0 v=1.9 + (time < t_release + 20n ? 11.5m : -1.5m)
Boutn outn 0 v=1.9 - (time < t_release + 20n ? 11.5m : -1.5m)

.control
tran 1n $&t_stop
let residual = v(outp) - v(outn)
.endc
.include tb/measure/cal.inc
.end
