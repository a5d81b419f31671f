Front end operating point and transimpedance for the noise model
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/frontend.spice
.include tb/frontend_bench.inc
.include tb/frontend_nodeset.inc
.include tb/fixed_code.inc

* photocurrent source, the transimpedance input
Iphoto vcc pd_inner dc 0 ac 1

Xfe in vcc outp outn clk cmp d0 d1 d2 d3 d4 d5 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 track vcc vddd 0
+ ib_cas ib_dac ib_dc frontend

.control
set num_threads=1
op
.endc
* device and resistor values of the operating point, written by model/bench.py
.include model_probes.inc
.control
set wr_singlescale
ac dec 100 1e6 1e9
let transimpedance = abs(v(xfe.tia_out) - v(xfe.rep_out))
wrdata transimpedance.txt transimpedance
echo "transimpedance written"
.endc
.end
