Receiver loss of signal: 0 to 100 uA, dark, then 0 to 5 uA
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

* schedule: one calibration and the dark level; 0 to 100 uA until the loop has centred it and
* LOS has deasserted; dark until LOS asserts; then 0 to 5 uA until LOS deasserts, its last period
* judged
.param t_dark_from = {t_check_1 - 0.5u}
.param t_dark_to = {t_check_1}
.param t_light_1 = {t_check_1}
.param t_prbs_1 = {t_light_1 + 30 * 2 * t_period}
.param t_dark_2 = {t_prbs_1 + 2 * t_period}
* The dark segment lasts 6 us, within the 10 us that LOS has to assert: the fast gear takes
* about 4.4 us to bring dc_code down from the 0 to 100 uA pattern's 355 codes.
.param t_light_2 = {t_dark_2 + 6u}
.param t_prbs_2 = {t_light_2 + 29 * 2 * t_period}
.param t_stop = {t_prbs_2 + 2 * t_period + 10n}
.csparam t_dark_from = {t_dark_from}
.csparam t_dark_to = {t_dark_to}
.csparam t_light_1 = {t_light_1}
.csparam t_prbs_1 = {t_prbs_1}
.csparam t_light_2 = {t_light_2}
.csparam t_prbs_2 = {t_prbs_2}
.csparam t_los_1 = {t_check_1}
.csparam los_expected_1 = 1
.csparam t_los_2 = {t_dark_2 - 1n}
.csparam los_expected_2 = 0
.csparam t_los_3 = {t_light_2 - 1n}
.csparam los_expected_3 = 1
.csparam t_los_4 = {t_stop - 5n}
.csparam los_expected_4 = 0
.csparam t_stop = {t_stop}

* reset from the bench, released off the clock edges
Vreset reset_source 0 pwl(0 0 {t_release_1} 0 {t_release_1 + 1n} {vddd})
Rreset reset_source rst_n 50

* photocurrent: thirty-one double periods of 0 to 100 uA, dark, then thirty double periods of
* 0 to 5 uA
Xstrong_0 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 0 * 2 * t_period}
Xstrong_1 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 1 * 2 * t_period}
Xstrong_2 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 2 * 2 * t_period}
Xstrong_3 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 3 * 2 * t_period}
Xstrong_4 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 4 * 2 * t_period}
Xstrong_5 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 5 * 2 * t_period}
Xstrong_6 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 6 * 2 * t_period}
Xstrong_7 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 7 * 2 * t_period}
Xstrong_8 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 8 * 2 * t_period}
Xstrong_9 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 9 * 2 * t_period}
Xstrong_10 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 10 * 2 * t_period}
Xstrong_11 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 11 * 2 * t_period}
Xstrong_12 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 12 * 2 * t_period}
Xstrong_13 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 13 * 2 * t_period}
Xstrong_14 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 14 * 2 * t_period}
Xstrong_15 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 15 * 2 * t_period}
Xstrong_16 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 16 * 2 * t_period}
Xstrong_17 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 17 * 2 * t_period}
Xstrong_18 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 18 * 2 * t_period}
Xstrong_19 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 19 * 2 * t_period}
Xstrong_20 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 20 * 2 * t_period}
Xstrong_21 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 21 * 2 * t_period}
Xstrong_22 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 22 * 2 * t_period}
Xstrong_23 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 23 * 2 * t_period}
Xstrong_24 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 24 * 2 * t_period}
Xstrong_25 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 25 * 2 * t_period}
Xstrong_26 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 26 * 2 * t_period}
Xstrong_27 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 27 * 2 * t_period}
Xstrong_28 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 28 * 2 * t_period}
Xstrong_29 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 29 * 2 * t_period}
Xstrong_30 vcc pd_inner prbs7_current amplitude=100u start={t_light_1 + 30 * 2 * t_period}
Xweak_0 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 0 * 2 * t_period}
Xweak_1 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 1 * 2 * t_period}
Xweak_2 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 2 * 2 * t_period}
Xweak_3 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 3 * 2 * t_period}
Xweak_4 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 4 * 2 * t_period}
Xweak_5 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 5 * 2 * t_period}
Xweak_6 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 6 * 2 * t_period}
Xweak_7 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 7 * 2 * t_period}
Xweak_8 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 8 * 2 * t_period}
Xweak_9 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 9 * 2 * t_period}
Xweak_10 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 10 * 2 * t_period}
Xweak_11 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 11 * 2 * t_period}
Xweak_12 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 12 * 2 * t_period}
Xweak_13 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 13 * 2 * t_period}
Xweak_14 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 14 * 2 * t_period}
Xweak_15 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 15 * 2 * t_period}
Xweak_16 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 16 * 2 * t_period}
Xweak_17 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 17 * 2 * t_period}
Xweak_18 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 18 * 2 * t_period}
Xweak_19 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 19 * 2 * t_period}
Xweak_20 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 20 * 2 * t_period}
Xweak_21 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 21 * 2 * t_period}
Xweak_22 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 22 * 2 * t_period}
Xweak_23 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 23 * 2 * t_period}
Xweak_24 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 24 * 2 * t_period}
Xweak_25 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 25 * 2 * t_period}
Xweak_26 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 26 * 2 * t_period}
Xweak_27 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 27 * 2 * t_period}
Xweak_28 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 28 * 2 * t_period}
Xweak_29 vcc pd_inner prbs7_current amplitude=5u start={t_light_2 + 29 * 2 * t_period}

Xnoise vcc pd_inner xrx.xfe.sense_p xrx.xfe.sense_n bench_noise

Xrx in vcc la_outp la_outn los clk cmp d0 d1 d2 d3 d4 d5 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 track
+ la_hold vcc vcc_la vddd 0 ib_cas ib_dac ib_dc ib_la ib_los receiver

.control
set num_threads=1
set calibrations = ( 1 )
set segments = ( 1 2 )
set los_checks = ( 1 2 3 4 )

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
