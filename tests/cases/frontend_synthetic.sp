Synthetic waveforms of a frontend run
* Ideal sources draw the digital and output waveforms that the frontend bench reads.
.include tb/frontend_schedule.inc
.include tb/prbs7.inc
.param polarity = 1
.param done_second = 1
.param late_cycles = 0
.param c2_0 = 1

* supplies with known loads: 25 mW and 1.2 mW
Vvcc vcc 0 2.5
Rvcc vcc 0 250
Vvddd vddd 0 1.2
Rvddd vddd 0 1.2k

* reset and done
Vrst rst_n 0 pwl(0 0 {t_release_1} 0 {t_release_1 + 1n} 1.2 {t_reset_2} 1.2 {t_reset_2 + 1n} 0
+ {t_release_2} 0 {t_release_2 + 1n} 1.2)
.param t_done_1 = {t_release_1 + (78.5 + late_cycles) * t_clk}
.param t_done_2 = {t_release_2 + 78.5 * t_clk}
Vdone done 0 pwl(0 0 {t_done_1} 0 {t_done_1 + 0.1n} 1.2 {t_reset_2} 1.2 {t_reset_2 + 0.1n} 0
+ {t_done_2} 0 {t_done_2 + 0.1n} {1.2 * done_second})

* code 37 from both calibrations unless c2_0 changes the second
Vd0 d0 0 pwl(0 0 {t_done_1} 0 {t_done_1 + 0.1n} 1.2 {t_done_2} 1.2 {t_done_2 + 0.1n} {1.2 * c2_0})
Vd1 d1 0 0
Vd2 d2 0 1.2
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 1.2

* outputs: 2 mV of residual offset and 80 mV peak-to-peak of pattern
Xpattern 0 pattern prbs7_current start={t_pattern}
Rpattern pattern 0 1k
Ediff diff 0 pattern 0 {4 * polarity}
Boutp outp 0 v=1.9 + 1m + v(diff) / 2
Boutn outn 0 v=1.9 - 1m - v(diff) / 2

.control
tran 0.1n $&t_stop
.endc
.include tb/measure/frontend.inc
.end
