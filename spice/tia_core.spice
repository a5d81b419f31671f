* TIA and replica core
.include tia.spice
.subckt tia_core in fb rep_in rep_fb vpd tia_out rep_out vcas vcc gnd ib_cas

* signal and replica TIAs
xsignal in fb tia_out vcc gnd vcas tia
xreplica rep_in rep_fb rep_out vcc gnd vcas tia
* 25.8 um square matches the 1 pF photodiode junction
xdummy rep_in vpd cap_cmim w=25.8u l=25.8u

* cascode bias
xqd1 ib_cas ib_cas d1 gnd npn13G2 Nx=1
xqd2 d1 d1 d2 gnd npn13G2 Nx=1
* 1.5 kOhm adds 0.15 V at 100 uA to the two diode drops
xrbias d2 gnd gnd rsil w=1u l=53.36u b=3
* 500 Ohm and the 2.4 pF capacitor filter the string noise above 130 MHz
xrfilter ib_cas vcas gnd rsil w=1u l=71.55u b=0
xdecouple vcas gnd cap_cmim w=40u l=40u

* wire estimates
cwire_tia_out tia_out gnd 10f
cwire_rep_out rep_out gnd 10f
cwire_vcas vcas gnd 30f
.ends tia_core
