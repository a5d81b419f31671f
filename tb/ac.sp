Front end small-signal response
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/frontend.spice
.include tb/frontend_bench.inc
.include tb/frontend_nodeset.inc
.include tb/fixed_code.inc

* photocurrent, dark, with the AC drive
Iphoto vcc pd_inner dc 0 ac 1

Xfe in vcc outp outn clk cmp d0 d1 d2 d3 d4 d5 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 track vcc vddd 0
+ ib_cas ib_dac ib_dc frontend

.control
set num_threads=1

* output polarity: dark and at 10 uA of steady photocurrent
op
let output_dark_mv = (v(outp) - v(outn)) * 1e3
echo "output_dark_mv = $&output_dark_mv"
alter iphoto dc = 10u
op
let output_10ua_mv = (v(outp) - v(outn)) * 1e3
echo "output_10ua_mv = $&output_10ua_mv"
alter iphoto dc = 0

ac dec 40 1e6 20e9
let zt = v(xfe.rep_out) - v(xfe.tia_out)
let zo = v(outp) - v(outn)
.endc
.include tb/measure/ac.inc
.end
