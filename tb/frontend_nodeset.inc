* Front end starting point
* Start the operating point near the bias point, because the self-heating HBT models stall
* on their first Newton step from zero. The core is simulated from its extraction, which is
* flat, so its inner nets carry flat names (xsignal_x for xsignal.x).
.nodeset v(in)=0.8 v(xfe.rep_in)=0.8 v(xfe.tia_out)=1.0 v(xfe.rep_out)=1.0 v(xfe.vcas)=1.7
+ v(ib_cas)=1.7
+ v(xfe.xcore.xsignal_x)=1.9 v(xfe.xcore.xsignal_c1)=0.9 v(xfe.xcore.xsignal_c3)=1.8
+ v(xfe.xcore.xsignal_f)=0.8
+ v(xfe.xcore.xreplica_x)=1.9 v(xfe.xcore.xreplica_c1)=0.9 v(xfe.xcore.xreplica_c3)=1.8
+ v(xfe.xcore.xreplica_f)=0.8
+ v(xfe.xcore.d1)=0.9 v(xfe.xcore.d2)=0.15

* post-amplifier
* Without these the cascode emitters start at zero under a base at vcas, and the operating
* point at ff, 2.375 V and 85 C failed in gmin and source stepping.
.nodeset v(outp)=1.9 v(outn)=1.9 v(xfe.xpost.xstage.top)=2.1
+ v(xfe.xpost.xstage.colp)=0.8 v(xfe.xpost.xstage.coln)=0.8
+ v(xfe.xpost.xstage.emp)=0.19 v(xfe.xpost.xstage.emn)=0.19 v(xfe.xpost.xstage.tail)=0.17

* post-amplifier's common-mode loop near its balance
.nodeset v(xfe.xpost.cm_gate)=0.95 v(xfe.xpost.xcm.cm_sense)={0.52*vdd} v(xfe.xpost.xcm.cm_ref)={0.52*vdd}
+ v(xfe.xpost.xcm.cm_source)=0.45 v(xfe.xpost.xcm.cm_mirror)={vdd-1.2} v(xfe.xpost.xcm.cm_bias)=1.0

* calibration filter
* The tracking capacitors' bottom plates start at ground and the filter outputs at the
* post-amplifier's level. Without these the first operating point at ss, 2.375 V and 0 C failed
* in gmin and source stepping and in its pseudo-transient.
.nodeset v(xfe.sense_p)=1.9 v(xfe.sense_n)=1.9 v(xfe.xfilter.trackp)=0 v(xfe.xfilter.trackn)=0
