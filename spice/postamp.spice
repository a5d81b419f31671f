* Post-amplifier

* Differential stage with the common-mode sink at its load top. The common-mode amplifier is a
* subcircuit of its own, so that the loop bench can open the loop at the sink's gate.
.subckt postamp_stage inp inn outp outn cm_gate vcas vcc gnd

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
xrcm top vcc gnd rppd w=8u l=4u  ; 139 Ohm for tail plus 0.41 mA of DAC

* common-mode sink
* The resistor tail loses current as the DC loop pulls both inputs down under light, and the
* loads would then lift the outputs and the cascodes' Vce by about 0.3 V. The sink takes up
* that current at the load top. A thick-oxide MOS carries it, because an npn13G2 there would
* see the whole drop to ground as Vce.
xmsink top cm_gate gnd gnd sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; up to 2 mA at 1.5 V

* wire estimates
cwire_outp outp gnd 20f  ; wire estimate, to the DAC, filter and next stage
cwire_outn outn gnd 20f  ; wire estimate, to the DAC, filter and next stage
cwire_inp inp gnd 10f  ; wire estimate, from the replica TIA
cwire_inn inn gnd 10f  ; wire estimate, from the signal TIA

.ends postamp_stage

* Common-mode amplifier
* It holds the output common mode at 0.78 VCC, below the loads' own level at every corner, so
* the sink always carries some current and the loop stays closed in the dark.
.subckt postamp_cm outp outn cm_gate vcc gnd

* sense and reference dividers, one unit resistor
xrsensep outp cm_sense gnd rppd w=0.5u l=38.5u  ; 20 kOhm a side, 40 kOhm across the outputs
xrsensen outn cm_sense gnd rppd w=0.5u l=38.5u
xrsenseg cm_sense gnd gnd rppd w=0.5u l=38.5u  ; 2/3 of the common mode
xrrefa vcc cm_ref gnd rppd w=0.5u l=46.2u  ; 24 kOhm over 26 kOhm, 0.52 VCC
xrrefb cm_ref gnd gnd rppd w=0.5u l=50u

* bias
xrbias vcc cm_bias gnd rppd w=0.5u l=115u  ; 65 kOhm, about 25 uA
xmbias cm_bias cm_bias gnd gnd sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtail cm_source cm_bias gnd gnd sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 50 uA

* amplifier
* The sense side carries the mirror's diode, so a rising common mode lifts cm_gate.
xmsense cm_mirror cm_sense cm_source gnd sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmref cm_gate cm_ref cm_source gnd sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmmirror cm_mirror cm_mirror vcc vcc sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmload cm_gate cm_mirror vcc vcc sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xccm cm_gate gnd cap_cmim w=26u l=26u  ; 1 pF, dominant pole of the loop

.ends postamp_cm

.subckt postamp inp inn outp outn vcas vcc gnd
xstage inp inn outp outn cm_gate vcas vcc gnd postamp_stage
xcm outp outn cm_gate vcc gnd postamp_cm
.ends postamp
