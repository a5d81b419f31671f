TIA loop stability
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/frontend_bench.inc
.include tb/fixed_code.inc
.param va = 1
.param ia = 0

* both loops broken between input and feedback node
Vprobe_sig sig_in sig_fb dc 0 ac {va}
Iprobe_sig 0 sig_in dc 0 ac {ia}
Vprobe_rep rep_in rep_fb dc 0 ac {va}
Iprobe_rep 0 rep_in dc 0 ac {ia}
Vshort_in in sig_in 0

* the front end with its blocks wired as at the top level
Xcore sig_in sig_fb rep_in rep_fb vcc tia_out rep_out vcas vcc 0 ib_cas tia_core
Xpost rep_out tia_out outp outn vcas vcc 0 postamp
Xdac d0 d1 d2 d3 d4 d5 outp outn vcc vddd 0 ib_dac trim_dac
Xdc r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 rep_in vcc vddd 0 ib_dc dc_dac
Xfilter outp outn sense_p sense_n 0 0 cal_filter
Xcomparator sense_p sense_n clk cmp vcc vddd 0 comparator
Cw_sense_p sense_p 0 6f
Cw_sense_n sense_n 0 6f

* start near the bias point, because the self-heating HBT models stall from zero
.nodeset v(sig_in)=0.8 v(rep_in)=0.8 v(tia_out)=1.0 v(rep_out)=1.0 v(vcas)=1.7 v(ib_cas)=1.7
+ v(xcore.xsignal.x)=1.9 v(xcore.xsignal.c1)=0.9 v(xcore.xsignal.c3)=1.8 v(xcore.xsignal.f)=0.8
+ v(xcore.xreplica.x)=1.9 v(xcore.xreplica.c1)=0.9 v(xcore.xreplica.c3)=1.8 v(xcore.xreplica.f)=0.8
+ v(xcore.d1)=0.9 v(xcore.d2)=0.15

* post-amplifier and its common-mode loop
* Without these the operating point at ff, 2.625 V and 0 C failed in gmin and source stepping
* and in its pseudo-transient.
.nodeset v(outp)=1.9 v(outn)=1.9 v(xpost.xstage.top)=2.1 v(xpost.xstage.colp)=0.8 v(xpost.xstage.coln)=0.8
+ v(xpost.xstage.emp)=0.19 v(xpost.xstage.emn)=0.19 v(xpost.xstage.tail)=0.17
.nodeset v(xpost.cm_gate)=0.95 v(xpost.xcm.cm_sense)={0.52*vdd} v(xpost.xcm.cm_ref)={0.52*vdd}
+ v(xpost.xcm.cm_source)=0.45 v(xpost.xcm.cm_mirror)={vdd-1.2} v(xpost.xcm.cm_bias)=1.0

* Skip the first plain Newton solve. With the post-amplifier's common-mode loop, the operating
* point at ss, 2.375 V and 0 C otherwise failed in gmin and source stepping and was reached only
* through a transient.
.option noopiter

.control
set num_threads=1
ac dec 40 1e5 50e9
alterparam va = 0
alterparam ia = 1
reset
ac dec 40 1e5 50e9
.endc

* margin of each loop, then the worse
.control
set loop = sig
.endc
.include tb/measure/loop.inc
.control
set loop = rep
.endc
.include tb/measure/loop.inc
.include tb/measure/stb.inc
.end
