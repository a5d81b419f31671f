* Post-amplifier benches' TIA core
* The real core with its photodiode, whose outputs and cascode string bias the post-amplifier.
* An ideal 2 Vbe + 0.15 V put vcas 0.1 V above the string at fast and 85 C, which hid the Vce
* that the whole circuit reaches with 100 uA. The core has a supply of its own, so the
* post-amplifier's supply current stays its own. The replica input takes the steady light
* that the DC loop would cancel there, so both TIA outputs fall together.
vcc_core vcc_core 0 {vdd}
iphoto vcc_core pd dc {100n + light}
cpd vcc_core pd 1p
rpd pd in 20
irep vcc_core rep_in dc {light}
ibias vcc_core ib_cas 100u
rbias_source vcc_core ib_cas 1meg
xcore in in rep_in rep_in vcc_core tia_out rep_out vcas vcc_core 0 ib_cas tia_core

* start near the bias point, because the self-heating HBT models stall from zero
.nodeset v(in)=0.8 v(rep_in)=0.8 v(tia_out)=1.0 v(rep_out)=1.0 v(vcas)=1.7 v(ib_cas)=1.7
+ v(xcore.xsignal.x)=1.9 v(xcore.xsignal.c1)=0.9 v(xcore.xsignal.c3)=1.8 v(xcore.xsignal.f)=0.8
+ v(xcore.xreplica.x)=1.9 v(xcore.xreplica.c1)=0.9 v(xcore.xreplica.c3)=1.8 v(xcore.xreplica.f)=0.8
+ v(xcore.d1)=0.9 v(xcore.d2)=0.15
