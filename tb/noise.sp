Front end input-referred noise
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/frontend.spice
.include tb/frontend_bench.inc
.include tb/frontend_nodeset.inc
.include tb/fixed_code.inc

* photocurrent source, the noise input
Iphoto vcc pd_inner dc 0 ac 1

Xfe in vcc outp outn clk cmp d0 d1 d2 d3 d4 d5 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 track vcc vddd 0
+ ib_cas ib_dac ib_dc frontend

.control
set num_threads=1
noise v(outp, outn) Iphoto dec 40 1e6 1e9
.endc
.include tb/measure/noise.inc
.end
