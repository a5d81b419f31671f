Receiver from dark to 80 to 100 uA, then 0 to 100 uA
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

* schedule: one calibration, the dark level, steady light and its pattern, then a second pattern
* that the loop acquires by itself
.param t_dark_from = {t_check_1 - 0.5u}
.param t_dark_to = {t_check_1}
.param t_light_1 = {t_check_1}
.param t_prbs_1 = {t_light_1 + 8u}
.param t_light_2 = {t_prbs_1 + 2 * t_period}
.param t_prbs_2 = {t_light_2 + 30 * 2 * t_period}
.param t_stop = {t_prbs_2 + 2 * t_period + 10n}
.csparam t_dark_from = {t_dark_from}
.csparam t_dark_to = {t_dark_to}
.csparam t_light_1 = {t_light_1}
.csparam t_prbs_1 = {t_prbs_1}
.csparam t_light_2 = {t_light_2}
.csparam t_prbs_2 = {t_prbs_2}
.csparam t_los_1 = {t_check_1}
.csparam los_expected_1 = 1
.csparam t_stop = {t_stop}

* reset from the bench, released off the clock edges
Vreset reset_source 0 pwl(0 0 {t_release_1} 0 {t_release_1 + 1n} {vddd})
Rreset reset_source rst_n 50

* photocurrent: steady 90 uA, then PRBS-7 of 80 to 100 uA on 80 uA; then 0 to 100 uA
* The steady light is the first pattern's mean, 64/127 of its amplitude above its low level.
* The second pattern runs from its step, because the post-amplifier's compression puts its mean
* about 20 mV from that of steady light of the same mean current.
.param mean_1 = {80u + 20u * 64 / 127}
Isteady vcc pd_inner pwl(0 0 {t_light_1} 0 {t_light_1 + 100p} {mean_1}
+ {t_prbs_1} {mean_1} {t_prbs_1 + 100p} 80u
+ {t_light_2} 80u {t_light_2 + 100p} 0)
Xpattern_1 vcc pd_inner prbs7_current amplitude=20u start={t_prbs_1}
Xpattern_2_0 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 0 * 2 * t_period}
Xpattern_2_1 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 1 * 2 * t_period}
Xpattern_2_2 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 2 * 2 * t_period}
Xpattern_2_3 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 3 * 2 * t_period}
Xpattern_2_4 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 4 * 2 * t_period}
Xpattern_2_5 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 5 * 2 * t_period}
Xpattern_2_6 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 6 * 2 * t_period}
Xpattern_2_7 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 7 * 2 * t_period}
Xpattern_2_8 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 8 * 2 * t_period}
Xpattern_2_9 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 9 * 2 * t_period}
Xpattern_2_10 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 10 * 2 * t_period}
Xpattern_2_11 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 11 * 2 * t_period}
Xpattern_2_12 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 12 * 2 * t_period}
Xpattern_2_13 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 13 * 2 * t_period}
Xpattern_2_14 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 14 * 2 * t_period}
Xpattern_2_15 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 15 * 2 * t_period}
Xpattern_2_16 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 16 * 2 * t_period}
Xpattern_2_17 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 17 * 2 * t_period}
Xpattern_2_18 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 18 * 2 * t_period}
Xpattern_2_19 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 19 * 2 * t_period}
Xpattern_2_20 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 20 * 2 * t_period}
Xpattern_2_21 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 21 * 2 * t_period}
Xpattern_2_22 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 22 * 2 * t_period}
Xpattern_2_23 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 23 * 2 * t_period}
Xpattern_2_24 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 24 * 2 * t_period}
Xpattern_2_25 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 25 * 2 * t_period}
Xpattern_2_26 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 26 * 2 * t_period}
Xpattern_2_27 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 27 * 2 * t_period}
Xpattern_2_28 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 28 * 2 * t_period}
Xpattern_2_29 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 29 * 2 * t_period}
Xpattern_2_30 vcc pd_inner prbs7_current amplitude=100u start={t_light_2 + 30 * 2 * t_period}

Xnoise vcc pd_inner xrx.xfe.sense_p xrx.xfe.sense_n bench_noise

Xrx in vcc la_outp la_outn los clk cmp d0 d1 d2 d3 d4 d5 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 track
+ la_hold vcc vcc_la vddd 0 ib_cas ib_dac ib_dc ib_la ib_los receiver

.control
set num_threads=1
set calibrations = ( 1 )
set segments = ( 1 2 )
set los_checks = ( 1 )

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
