Front end whole-circuit run
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/frontend.spice
.include tb/frontend_bench.inc
.include tb/frontend_nodeset.inc
.include tb/cosim_nodeset.inc
.include tb/frontend_schedule.inc
.include tb/prbs7.inc
.include tb/cosim.sp
.include npn_nodes.inc

* reset from the bench twice, released off the clock edges
Vreset reset_source 0 pwl(0 0 {t_release_1} 0 {t_release_1 + 1n} {vddd}
+ {t_reset_2} {vddd} {t_reset_2 + 1n} 0 {t_release_2} 0 {t_release_2 + 1n} {vddd})
Rreset reset_source rst_n 50

* photocurrent: PRBS-7 of 20 uA peak-to-peak, then a 100 uA step
Xpattern vcc pd_inner prbs7_current amplitude=20u start={t_pattern}
Istep vcc pd_inner pwl(0 0 {t_step} 0 {t_step + 100p} 100u)

.include tb/noise_sources.inc
Xnoise vcc pd_inner xfe.sense_p xfe.sense_n bench_noise

Xfe in vcc outp outn clk cmp d0 d1 d2 d3 d4 d5 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 track vcc vddd 0
+ ib_cas ib_dac ib_dc frontend


.control
set num_threads=1

save v(vcc) v(vddd) v(rst_n) v(done) v(outp) v(outn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
save i(vvcc) i(vvddd) $npn_nodes
tran 0.1n $&t_stop 0 0.2n
.endc
.include npn_probes.inc
.include tb/measure/frontend.inc
.end
