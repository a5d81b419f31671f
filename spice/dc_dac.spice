* Replica DC DAC
.subckt dc_dac r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 rep_in vcc vddd gnd ib_dc

* reference
* ib_dc (8 uA) sets the 68-unit source diode and, at half of it, the cascode bias. With 68 units
* the step is 0.118 uA, so the cascodes' pull on the ratio keeps it under 0.125 uA.
xnref ib_dc ib_dc gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; Vgs about 1 V at 8 uA
xnsrc pbias ib_dc gnd gnd sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncas pcas ib_dc gnd gnd sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 4 uA
xpref pbias pbias vcc vcc sg13_hv_pmos w=68u l=16u ng=68 as=23.12p ad=23.12p ps=182.2u pd=182.2u  ; 68 source units
* A narrow diode puts pcas about 1.5 V below VCC, which leaves the sources about 0.6 V of Vsd and
* the cascodes room down to REP_IN at 2.375 V.
xpcasref pcas pcas vcc vcc sg13_hv_pmos w=0.5u l=1.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* level shifters
xshift0 r0 gp0 gn0 vcc vddd gnd level_shifter
xshift1 r1 gp1 gn1 vcc vddd gnd level_shifter
xshift2 r2 gp2 gn2 vcc vddd gnd level_shifter
xshift3 r3 gp3 gn3 vcc vddd gnd level_shifter
xshift4 r4 gp4 gn4 vcc vddd gnd level_shifter
xshift5 r5 gp5 gn5 vcc vddd gnd level_shifter
xshift6 r6 gp6 gn6 vcc vddd gnd level_shifter
xshift7 r7 gp7 gn7 vcc vddd gnd level_shifter
xshift8 r8 gp8 gn8 vcc vddd gnd level_shifter
xshift9 r9 gp9 gn9 vcc vddd gnd level_shifter

* sources
* Bit k is 2^k fingers of the 1 um x 16 um unit (0.118 uA near Vgs 1 V). One device of 2^k
* fingers has the mismatch of 2^k units, since the kit scales it by area, and the units' 0.6%
* spread keeps the bit-9 transition within 0.2 LSB at one sigma.
xsrc0 s0 pbias vcc vcc sg13_hv_pmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrc1 s1 pbias vcc vcc sg13_hv_pmos w=2u l=16u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xsrc2 s2 pbias vcc vcc sg13_hv_pmos w=4u l=16u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xsrc3 s3 pbias vcc vcc sg13_hv_pmos w=8u l=16u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
xsrc4 s4 pbias vcc vcc sg13_hv_pmos w=16u l=16u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u
xsrc5 s5 pbias vcc vcc sg13_hv_pmos w=32u l=16u ng=32 as=10.88p ad=10.88p ps=85.76u pd=85.76u
xsrc6 s6 pbias vcc vcc sg13_hv_pmos w=64u l=16u ng=64 as=21.76p ad=21.76p ps=171.5u pd=171.5u
xsrc7 s7 pbias vcc vcc sg13_hv_pmos w=128u l=16u ng=128 as=43.52p ad=43.52p ps=343u pd=343u
xsrc8 s8 pbias vcc vcc sg13_hv_pmos w=256u l=16u ng=256 as=87.04p ad=87.04p ps=686.1u pd=686.1u
xsrc9 s9 pbias vcc vcc sg13_hv_pmos w=512u l=16u ng=512 as=174.1p ad=174.1p ps=1372u pd=1372u

* cascodes
* They keep the large source drains off REP_IN. Widths follow the weight from bit 4 up and stop
* at 0.5 um below it, where the currents are too small to matter for the drain voltage.
xcas0 c0 pcas s0 vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcas1 c1 pcas s1 vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcas2 c2 pcas s2 vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcas3 c3 pcas s3 vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcas4 c4 pcas s4 vcc sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcas5 c5 pcas s5 vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcas6 c6 pcas s6 vcc sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcas7 c7 pcas s7 vcc sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcas8 c8 pcas s8 vcc sg13_hv_pmos w=8u l=0.45u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u
xcas9 c9 pcas s9 vcc sg13_hv_pmos w=16u l=0.45u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u

* steering pairs
* A set bit steers its current into REP_IN, a clear one into ground, so code 0 puts neither
* current nor noise into the replica. The REP_IN switches are kept narrow for their drain capacitance.
xswon0 rep_in gn0 c0 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswoff0 gnd gp0 c0 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswon1 rep_in gn1 c1 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswoff1 gnd gp1 c1 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswon2 rep_in gn2 c2 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswoff2 gnd gp2 c2 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswon3 rep_in gn3 c3 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswoff3 gnd gp3 c3 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswon4 rep_in gn4 c4 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswoff4 gnd gp4 c4 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswon5 rep_in gn5 c5 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswoff5 gnd gp5 c5 vcc sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswon6 rep_in gn6 c6 vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswoff6 gnd gp6 c6 vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswon7 rep_in gn7 c7 vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswoff7 gnd gp7 c7 vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswon8 rep_in gn8 c8 vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xswoff8 gnd gp8 c8 vcc sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xswon9 rep_in gn9 c9 vcc sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xswoff9 gnd gp9 c9 vcc sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* wire estimates
cwire_rep_in rep_in gnd 8f  ; wire estimate, route to the replica input
cwire_bias pbias gnd 20f  ; wire estimate, bias line along the sources
cwire_r0 r0 gnd 10f  ; wire estimate, from the logic
cwire_r1 r1 gnd 10f  ; wire estimate, from the logic
cwire_r2 r2 gnd 10f  ; wire estimate, from the logic
cwire_r3 r3 gnd 10f  ; wire estimate, from the logic
cwire_r4 r4 gnd 10f  ; wire estimate, from the logic
cwire_r5 r5 gnd 10f  ; wire estimate, from the logic
cwire_r6 r6 gnd 10f  ; wire estimate, from the logic
cwire_r7 r7 gnd 10f  ; wire estimate, from the logic
cwire_r8 r8 gnd 10f  ; wire estimate, from the logic
cwire_r9 r9 gnd 10f  ; wire estimate, from the logic

.ends dc_dac
