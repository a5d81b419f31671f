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
.nodeset v(xrx.outp)=1.9 v(xrx.outn)=1.9 v(xrx.xfe.xpost.top)=2.1
+ v(xrx.xfe.xpost.colp)=0.8 v(xrx.xfe.xpost.coln)=0.8
+ v(xrx.xfe.xpost.emp)=0.19 v(xrx.xfe.xpost.emn)=0.19 v(xrx.xfe.xpost.tail)=0.17
