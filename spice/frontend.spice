* Front end top level
.subckt frontend in vpd outp outn clk cmp d0 d1 d2 d3 d4 d5 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 track vcc vddd gnd
+ ib_cas ib_dac ib_dc

* TIA core with both loops closed
Xcore in in rep_in rep_in vpd tia_out rep_out vcas vcc gnd ib_cas tia_core

* post-amplifier: OUTP - OUTN rises as TIA_OUT falls
Xpost rep_out tia_out outp outn vcas vcc gnd postamp

* trim DAC into the post-amplifier loads
Xdac d0 d1 d2 d3 d4 d5 outp outn vcc vddd gnd ib_dac trim_dac

* DC loop current into the replica input: a higher code lowers REP_OUT and OUTP - OUTN
Xdc r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 rep_in vcc vddd gnd ib_dc dc_dac

* offset sense
Xfilter outp outn sense_p sense_n track gnd cal_filter
Xcomparator sense_p sense_n clk cmp vcc vddd gnd comparator

* wire estimates between blocks
* filter to comparator, about 40 um each
Cw_sense_p sense_p gnd 6f
Cw_sense_n sense_n gnd 6f
* code and clock lines from the logic, about 200 um each
Cw_d0 d0 gnd 30f
Cw_d1 d1 gnd 30f
Cw_d2 d2 gnd 30f
Cw_d3 d3 gnd 30f
Cw_d4 d4 gnd 30f
Cw_d5 d5 gnd 30f
Cw_r0 r0 gnd 30f
Cw_r1 r1 gnd 30f
Cw_r2 r2 gnd 30f
Cw_r3 r3 gnd 30f
Cw_r4 r4 gnd 30f
Cw_r5 r5 gnd 30f
Cw_r6 r6 gnd 30f
Cw_r7 r7 gnd 30f
Cw_r8 r8 gnd 30f
Cw_r9 r9 gnd 30f
Cw_clk clk gnd 30f
Cw_cmp cmp gnd 30f
.ends frontend
