* Post-amplifier
.subckt postamp inp inn outp outn vcas vcc gnd

* input pair
* outp is the cascoded collector of the device driven by inn.
xqinn colp inn emn gnd npn13G2 Nx=4  ; 9 mA ikf covers the 2.2 mA fully switched, 7 Ohm re next to Re
xqinp coln inp emp gnd npn13G2 Nx=4

* degeneration and tail
xren emn tail gnd rppd w=10u l=0.85u  ; 29 Ohm, differential gain 2 with Rl and the load
xrep emp tail gnd rppd w=10u l=0.85u
xrtail tail gnd gnd rppd w=10u l=3.4u  ; 95 Ohm, 2 mA from the 0.2 V tail node

* cascodes
* They hold the pair collectors at vcas - Vbe, so the off device of a fully switched pair stays
* below 1.5 V Vce when the resistor tail loses current.
xqcasp outp vcas colp gnd npn13G2 Nx=2  ; 4.5 mA ikf, small collector capacitance on the output
xqcasn outn vcas coln gnd npn13G2 Nx=2

* loads
xrlp outp top gnd rppd w=4u l=2.05u  ; 150 Ohm, 2 mV a DAC code, 4 um for 2.6 mA
xrln outn top gnd rppd w=4u l=2.05u
xrcm top vcc gnd rppd w=8u l=4u  ; 139 Ohm for tail plus 0.41 mA of DAC, output common mode near 1.95 V

* wire estimates
cwire_outp outp gnd 20f  ; wire estimate, to the DAC, filter and next stage
cwire_outn outn gnd 20f  ; wire estimate, to the DAC, filter and next stage
cwire_inp inp gnd 10f  ; wire estimate, from the replica TIA
cwire_inn inn gnd 10f  ; wire estimate, from the signal TIA

.ends postamp
