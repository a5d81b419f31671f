Receiver dark calibration, repeated reset and 0 to 20 uA
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/frontend.spice
.include spice/receiver.spice
.include tb/receiver_bench.inc
.include tb/receiver_nodeset.inc
.include tb/receiver_schedule.inc
.include tb/prbs7.inc
.include tb/cosim.sp
.include tb/noise_sources.inc
.include npn_nodes.inc

* schedule: two calibrations, the dark level, steady light and its pattern, then 100 uA
.param t_reset_2 = {t_check_1}
.param t_release_2 = {t_reset_2 + 0.2u}
.param t_check_2 = {t_release_2 + 100 * t_clk}
.param t_dark_from = {t_check_2 - 0.5u}
.param t_dark_to = {t_check_2}
.param t_light_1 = {t_check_2}
.param t_prbs_1 = {t_light_1 + 6u}
.param t_step = {t_prbs_1 + 2 * t_period + 20n}
.param t_stop = {t_step + 150n}
.csparam t_release_2 = {t_release_2}
.csparam t_check_2 = {t_check_2}
.csparam t_dark_from = {t_dark_from}
.csparam t_dark_to = {t_dark_to}
.csparam t_light_1 = {t_light_1}
.csparam t_prbs_1 = {t_prbs_1}
.csparam t_los_1 = {t_check_1}
.csparam los_expected_1 = 1
.csparam t_los_2 = {t_check_2}
.csparam los_expected_2 = 1
.csparam t_stop = {t_stop}

* reset from the bench twice, released off the clock edges
Vreset reset_source 0 pwl(0 0 {t_release_1} 0 {t_release_1 + 1n} {vddd}
+ {t_reset_2} {vddd} {t_reset_2 + 1n} 0 {t_release_2} 0 {t_release_2 + 1n} {vddd})
Rreset reset_source rst_n 50

* photocurrent: the pattern's mean as steady light, then PRBS-7 of 0 to 20 uA, then 100 uA
* The mean of a PRBS-7 period is 64/127 of its amplitude.
.param light_mean = {20u * 64 / 127}
Isteady vcc pd_inner pwl(0 0 {t_light_1} 0 {t_light_1 + 100p} {light_mean}
+ {t_prbs_1} {light_mean} {t_prbs_1 + 100p} 0)
Xpattern vcc pd_inner prbs7_current amplitude=20u start={t_prbs_1}
Istep vcc pd_inner pwl(0 0 {t_step} 0 {t_step + 100p} 100u)

Xnoise vcc pd_inner xrx.xfe.sense_p xrx.xfe.sense_n bench_noise

Xrx in vcc la_outp la_outn los clk cmp d0 d1 d2 d3 d4 d5 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 track
+ la_hold vcc vcc_la vddd 0 ib_cas ib_dac ib_dc ib_la ib_los receiver

.control
set num_threads=1
set calibrations = ( 1 2 )
set segments = ( 1 )
set los_checks = ( 1 2 )

save v(vcc) v(vddd) v(vcc_la) v(rst_n) v(done) v(la_hold) v(xrx.xla.fbp) v(xrx.xla.fbn) v(xrx.outp) v(xrx.outn) v(la_outp) v(la_outn) v(los)
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9)
save i(vvcc) i(vvddd) i(vvcc_la) $npn_nodes
* A 0.5 ns maximum step, as in the calibration bench, where 1 ns stopped with 'timestep too
* small' at an npn13G2; the pattern's edges add their own time points.
tran 0.1n $&t_stop 0 0.5n
write waves.raw v(xrx.outp) v(xrx.outn) v(la_outp) v(la_outn) v(los) v(done) v(la_hold) v(xrx.xla.fbp) v(xrx.xla.fbn)
+ v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9)
let outp = v(xrx.outp)
let outn = v(xrx.outn)
.endc
.include npn_probes.inc
.include tb/measure/receiver.inc
.end
