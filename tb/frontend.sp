Front end whole-circuit run
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/tb/frontend_bench.inc
.include $ROOT/tb/frontend_nodeset.inc
.include $ROOT/tb/frontend_schedule.inc
.include $ROOT/tb/prbs7.inc
.include $ROOT/tb/cosim.sp
.include npn_nodes.inc

* reset from the bench twice, released off the clock edges
Vreset reset_source 0 pwl(0 0 {t_release_1} 0 {t_release_1 + 1n} {vddd}
+ {t_reset_2} {vddd} {t_reset_2 + 1n} 0 {t_release_2} 0 {t_release_2 + 1n} {vddd})
Rreset reset_source rst_n 50

* photocurrent: PRBS-7 of 20 uA peak-to-peak, then a 100 uA step
Xpattern vcc pd_inner prbs7_current amplitude=20u start={t_pattern}
Istep vcc pd_inner pwl(0 0 {t_step} 0 {t_step + 100p} 100u)

* seeded noise, as estimates: the noise of a clocked circuit has no periodic analysis here
* Input: white to 1 GHz with the .noise figure of the same corner as its rms value.
* tb/frontend_run.py sets sigma_input from tb/noise.sp, and the deck fails without it.
Inoise_input vcc pd_inner dc 0 trrandom(2 0.5n 0 {sigma_input} 0)
* Filter: the thermal noise current of its 10 kOhm resistors, white to 1 GHz, which gives kT/C.
.param sigma_filter = {sqrt(4 * 1.380649e-23 * 300 / 10k / (2 * 0.5n))}
Inoise_filter_p 0 xfe.sense_p dc 0 trrandom(2 0.5n 0 {sigma_filter} 0)
Inoise_filter_n 0 xfe.sense_n dc 0 trrandom(2 0.5n 0 {sigma_filter} 0)
* Comparator: the rms noise at its input that tb/comparator_noise.py estimates from its block,
* one new value each cycle just after the edge. tb/frontend_run.py sets comparator_noise_v,
* and the deck fails without it.
.param sigma_comparator = {comparator_noise_v / 10k}
Inoise_comparator 0 xfe.sense_p dc 0 trrandom(2 50n 27n {sigma_comparator} 0)

Xfe in vcc outp outn clk cmp d0 d1 d2 d3 d4 d5 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 vcc vddd 0
+ ib_cas ib_dac ib_dc frontend


.control
set num_threads=1

save v(vcc) v(vddd) v(rst_n) v(done) v(outp) v(outn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
save i(vvcc) i(vvddd) $npn_nodes
tran 0.1n $&t_stop 0 0.2n
.endc
.include npn_probes.inc
.include $ROOT/tb/measure/frontend.inc
.end
