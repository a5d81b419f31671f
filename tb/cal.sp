Front end offset calibration
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/frontend.spice
.include tb/frontend_bench.inc
.include tb/frontend_nodeset.inc
.include tb/cosim_nodeset.inc
.include tb/cal_schedule.inc
.include tb/cosim.sp

* reset from the bench, once for each calibration, released off the clock edges
Vreset reset_source 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vddd}
+ {t_reset_plus} {vddd} {t_reset_plus + 1n} 0 {t_release_plus} 0 {t_release_plus + 1n} {vddd}
+ {t_reset_minus} {vddd} {t_reset_minus + 1n} 0 {t_release_minus} 0 {t_release_minus + 1n} {vddd})
Rreset reset_source rst_n 50

* known offsets of +inject_codes and -inject_codes codes
* A code moves one DAC unit (ib_dac) from one output to the other, so a current of
* inject_codes units into one output and out of the other needs exactly that many codes.
.param inject = {inject_codes * dac_unit}
Iplus_in vcc outp pwl(0 0 {t_reset_plus} 0 {t_reset_plus + 1n} {inject} {t_reset_minus} {inject} {t_reset_minus + 1n} 0)
Iplus_out outn 0 pwl(0 0 {t_reset_plus} 0 {t_reset_plus + 1n} {inject} {t_reset_minus} {inject} {t_reset_minus + 1n} 0)
Iminus_in vcc outn pwl(0 0 {t_reset_minus} 0 {t_reset_minus + 1n} {inject})
Iminus_out outp 0 pwl(0 0 {t_reset_minus} 0 {t_reset_minus + 1n} {inject})

Xfe in vcc outp outn clk cmp d0 d1 d2 d3 d4 d5 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 track vcc vddd 0
+ ib_cas ib_dac ib_dc frontend

.save v(vddd) v(rst_n) v(done) v(clk) v(outp) v(outn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
+ v(xfe.sense_p) v(xfe.sense_n)

.control
set num_threads=1
* A 0.5 ns maximum step, because with 1 ns some calibrations on the extracted core stopped
* with 'timestep too small' at an npn13G2 (mostly the signal cascode) a few ns after a clock edge.
tran 1n $&t_stop 0 0.5n
let residual = v(xfe.sense_p) - v(xfe.sense_n)
.endc
.include tb/measure/cal.inc
.end
