* Receiver top level
.subckt receiver in vpd la_outp la_outn los clk cmp d0 d1 d2 d3 d4 d5 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 track
+ la_hold vcc vcc_la vddd gnd ib_cas ib_dac ib_dc ib_la ib_los

* front end with its trim and DC loop
Xfe in vpd outp outn clk cmp d0 d1 d2 d3 d4 d5 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 track vcc vddd gnd
+ ib_cas ib_dac ib_dc frontend

* limiting amplifier and loss-of-signal detector on their own supply
* LA_HOLD from the logic opens the limiting amplifier's offset loop during the search and
* while the DC loop's fast gear moves the output. The correction reached before it decays.
Xla outp outn la_outp la_outn la_hold vcc_la vddd gnd ib_la limiting_amp
Xlos outp outn los vcc_la vddd gnd ib_los los_detector

* wire estimates, post-amplifier to the limiting amplifier and the detector, about 100 um each
Cw_outp outp gnd 15f
Cw_outn outn gnd 15f
.ends receiver
