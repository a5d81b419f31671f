Front end small-signal response
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/tb/frontend_bench.inc
.include $ROOT/tb/frontend_nodeset.inc
.include $ROOT/tb/fixed_code.inc

* photocurrent, dark, with the AC drive
Iphoto vcc pd_inner dc 0 ac 1

Xfe in vcc outp outn clk cmp d0 d1 d2 d3 d4 d5 vcc vddd 0 ib_cas ib_dac frontend

.control
set num_threads=1
ac dec 40 1e6 20e9
let zt = v(xfe.rep_out) - v(xfe.tia_out)
let zo = v(outp) - v(outn)
.endc
.include $ROOT/tb/measure/ac.inc
.end
