LOS bench front end: transimpedance and output common mode
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/frontend.spice
.include tb/frontend_bench.inc
.include tb/frontend_nodeset.inc
.include tb/fixed_code.inc

* photocurrent, dark, with the AC drive
Iphoto vcc pd_inner dc 0 ac 1

Xfe in vcc outp outn clk cmp d0 d1 d2 d3 d4 d5 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 track vcc vddd 0
+ ib_cas ib_dac ib_dc frontend

* Skip the first plain Newton solve. At ss, 2.375 V and 0 C with two of the mismatch samples the
* operating point otherwise failed in gmin and source stepping and was reached only through a
* transient.
.option noopiter

.control
set num_threads=1

* output common mode, dark
op
let common = (v(outp) + v(outn)) / 2
echo "frontend_cm_v = $&common"

* transimpedance from IN to OUTP - OUTN in the passband
ac lin 1 10e6 10e6
let zo = mag(v(outp) - v(outn))
let zo_ohm = zo
let zo_dbohm = db(zo_ohm)
echo "frontend_zt_ohm = $&zo_ohm"
echo "frontend_zt_dbohm = $&zo_dbohm"
.endc
.end
