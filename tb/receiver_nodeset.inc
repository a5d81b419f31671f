* Receiver starting point
* Start the operating point near the bias point, because the self-heating HBT models stall
* on their first Newton step from zero. The core is simulated from its extraction, which is
* flat, so its inner nets carry flat names (xsignal_x for xsignal.x). The front end
* sits in the receiver top as xrx.xfe.
.nodeset v(in)=0.8 v(xrx.xfe.rep_in)=0.8 v(xrx.xfe.tia_out)=1.0 v(xrx.xfe.rep_out)=1.0 v(xrx.xfe.vcas)=1.7
+ v(ib_cas)=1.7
+ v(xrx.xfe.xcore.xsignal_x)=1.9 v(xrx.xfe.xcore.xsignal_c1)=0.9 v(xrx.xfe.xcore.xsignal_c3)=1.8
+ v(xrx.xfe.xcore.xsignal_f)=0.8
+ v(xrx.xfe.xcore.xreplica_x)=1.9 v(xrx.xfe.xcore.xreplica_c1)=0.9 v(xrx.xfe.xcore.xreplica_c3)=1.8
+ v(xrx.xfe.xcore.xreplica_f)=0.8
+ v(xrx.xfe.xcore.d1)=0.9 v(xrx.xfe.xcore.d2)=0.15

* post-amplifier
* Without these the cascode emitters start at zero under a base at vcas, and the operating
* point at ff, 2.375 V and 85 C failed in gmin and source stepping.
.nodeset v(xrx.outp)=1.9 v(xrx.outn)=1.9 v(xrx.xfe.xpost.xstage.top)=2.1
+ v(xrx.xfe.xpost.xstage.colp)=0.8 v(xrx.xfe.xpost.xstage.coln)=0.8
+ v(xrx.xfe.xpost.xstage.emp)=0.19 v(xrx.xfe.xpost.xstage.emn)=0.19 v(xrx.xfe.xpost.xstage.tail)=0.17

* post-amplifier's common-mode loop near its balance
.nodeset v(xrx.xfe.xpost.cm_gate)=0.95 v(xrx.xfe.xpost.xcm.cm_sense)={0.52*vdd} v(xrx.xfe.xpost.xcm.cm_ref)={0.52*vdd}
+ v(xrx.xfe.xpost.xcm.cm_source)=0.45 v(xrx.xfe.xpost.xcm.cm_mirror)={vdd-1.2} v(xrx.xfe.xpost.xcm.cm_bias)=1.0

* calibration filter, as in tb/frontend_nodeset.inc
.nodeset v(xrx.xfe.sense_p)=1.9 v(xrx.xfe.sense_n)=1.9 v(xrx.xfe.xfilter.trackp)=0 v(xrx.xfe.xfilter.trackn)=0

* limiting amplifier, as in its block bench
.nodeset v(ib_la)=0.88 v(la_outp)={vcc_la-0.18} v(la_outn)={vcc_la-0.18} v(xrx.xla.fbp)={vcc_la-0.6}
+ v(xrx.xla.fbn)={vcc_la-0.6} v(xrx.xla.xgain.s1p)={vcc_la-0.22} v(xrx.xla.xgain.s1n)={vcc_la-0.22}
+ v(xrx.xla.xgain.f1p)={vcc_la-1.03} v(xrx.xla.xgain.f1n)={vcc_la-1.03}
+ v(xrx.xla.xgain.s2p)={vcc_la-0.15} v(xrx.xla.xgain.s2n)={vcc_la-0.15}
+ v(xrx.xla.xgain.f2p)={vcc_la-0.96} v(xrx.xla.xgain.f2n)={vcc_la-0.96}
+ v(xrx.xla.xgain.s3p)={vcc_la-0.15} v(xrx.xla.xgain.s3n)={vcc_la-0.15}
+ v(xrx.xla.xgain.f3p)={vcc_la-0.96} v(xrx.xla.xgain.f3n)={vcc_la-0.96}
+ v(xrx.xla.xgain.e1)={vdd-1.35} v(xrx.xla.xgain.e2)=0.7 v(xrx.xla.xgain.e3)=0.7
+ v(xrx.xla.xgain.e4)=0.7 v(xrx.xla.xgain.vcas)={vcc_la-0.29} v(xrx.xla.xgain.tc)={vcc_la-1.58}
+ v(xrx.xla.xgain.c2p)={vcc_la-1.12} v(xrx.xla.xgain.c2n)={vcc_la-1.12}
+ v(xrx.xla.xgain.c3p)={vcc_la-1.12} v(xrx.xla.xgain.c3n)={vcc_la-1.12}
+ v(xrx.xla.xgain.c4p)={vcc_la-1.11} v(xrx.xla.xgain.c4n)={vcc_la-1.11}
+ v(xrx.xla.xintegrator.xp)={vcc_la-0.18} v(xrx.xla.xintegrator.xn)={vcc_la-0.18}
+ v(xrx.xla.xintegrator.xpa)={vcc_la-0.18} v(xrx.xla.xintegrator.xna)={vcc_la-0.18}
+ v(xrx.xla.xintegrator.is)={vcc_la-1.13} v(xrx.xla.xintegrator.sink)={vcc_la-1.55}
+ v(xrx.xla.xintegrator.sink_e)=0.14

* the limiting amplifier's HOLD level shifter in hold, as the logic in reset holds it
.nodeset v(xrx.xla.hold_p)={vcc_la} v(xrx.xla.hold_n)=0

* level shifters of the front end's DC DAC and trim DAC, as in tb/cosim_nodeset.inc under the
* receiver's hierarchy: every code line reads 0 at the operating point
.nodeset v(xrx.xfe.xdc.gp0)=0 v(xrx.xfe.xdc.gn0)={vdd} v(xrx.xfe.xdc.gp1)=0 v(xrx.xfe.xdc.gn1)={vdd} v(xrx.xfe.xdc.gp2)=0 v(xrx.xfe.xdc.gn2)={vdd} v(xrx.xfe.xdc.gp3)=0 v(xrx.xfe.xdc.gn3)={vdd}
+ v(xrx.xfe.xdc.gp4)=0 v(xrx.xfe.xdc.gn4)={vdd} v(xrx.xfe.xdc.gp5)=0 v(xrx.xfe.xdc.gn5)={vdd} v(xrx.xfe.xdc.gp6)=0 v(xrx.xfe.xdc.gn6)={vdd} v(xrx.xfe.xdc.gp7)=0 v(xrx.xfe.xdc.gn7)={vdd}
+ v(xrx.xfe.xdc.gp8)=0 v(xrx.xfe.xdc.gn8)={vdd} v(xrx.xfe.xdc.gp9)=0 v(xrx.xfe.xdc.gn9)={vdd} v(xrx.xfe.xdac.gp0)=0 v(xrx.xfe.xdac.gn0)={vdd} v(xrx.xfe.xdac.gp1)=0 v(xrx.xfe.xdac.gn1)={vdd}
+ v(xrx.xfe.xdac.gp2)=0 v(xrx.xfe.xdac.gn2)={vdd} v(xrx.xfe.xdac.gp3)=0 v(xrx.xfe.xdac.gn3)={vdd} v(xrx.xfe.xdac.gp4)=0 v(xrx.xfe.xdac.gn4)={vdd} v(xrx.xfe.xdac.gp5)=0 v(xrx.xfe.xdac.gn5)={vdd}
