* Limiting amplifier

* Gain chain, offset transconductor and bias. The offset integrator is a subcircuit of its own,
* so that the loop bench can open the loop between the integrator and the transconductor.
.subckt limiting_amp_gain inp inn outp outn fbp fbn vcc_la gnd ib_la

* bias mirror
* Every tail is a scaled copy of the 100 uA diode: Nx and the emitter resistor width scale
* together, so each tail current is Nx times ib_la.
xqdiode ib_la ib_la bias_e gnd npn13G2 Nx=1
xrdiode bias_e gnd gnd rppd w=1u l=3.6u  ; 1 kOhm, 0.1 V of degeneration for the ratios
* The tail bases draw a switching current when a stage limits, so the bias line is decoupled;
* without it a 100 uA pattern stopped the whole circuit with 'timestep too small' at the diode,
* and with 1 pF it did again once the offset loop let the amplifier follow the data.
xcbias ib_la gnd cap_cmim w=52u l=52u  ; 4 pF

* cascode bias, stages 2 to 4
* vcas sits 0.3 V under VCC_LA, so each pair keeps Vbc near 0.3 V and the off cascode about
* 1 V of Vce at either end of the supply. The 15 kOhm under it holds the sink's own Vce.
xrcas vcc_la vcas gnd rppd w=1u l=11.3u  ; 3 kOhm at 100 uA
xrcas_drop vcas cas_sink gnd rppd w=0.5u l=28.9u  ; 15 kOhm
xqcas_sink cas_sink ib_la cas_e gnd npn13G2 Nx=1
xrcas_sink cas_e gnd gnd rppd w=1u l=3.6u
xccas vcas vcc_la cap_cmim w=26u l=26u  ; 1 pF holds vcas to VCC_LA for the cascode base currents

* stage 1, driven straight from the post-amplifier
* The input common mode (1.8 to 2.1 V dark, up to 2.4 V under 100 uA of light) leaves no room
* for a follower and a tail, so the pair takes it directly. Its collectors sit on the loads, with
* no cascode, because a cascode on VCC_LA held them one Vbe under the supply and the pair went
* into forward base-collector bias (0.34 V dark, 0.60 V under 100 uA).
xq1a s1n inp e1 gnd npn13G2 Nx=2  ; 0.4 mA a side, Nx=2 halves the emitter resistance that cuts gm
xq1b s1p inn e1 gnd npn13G2 Nx=2
xr1a vcc_la s1n gnd rppd w=2u l=2.82u  ; 400 Ohm, 12.8 dB at 0.8 mA
xr1b vcc_la s1p gnd rppd w=2u l=2.82u
xq1tail e1 ib_la t1 gnd npn13G2 Nx=8  ; 0.8 mA
xr1tail t1 gnd gnd rppd w=8u l=3.6u

* offset transconductor on the stage 1 loads
* The integrator drives the gates. fbp high sinks more from s1p, which lowers outp: negative
* feedback.
xmcp s1p fbp tc gnd sg13_hv_nmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; w=40u keeps 0.2 mA a side in weak inversion
xmcn s1n fbn tc gnd sg13_hv_nmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u
xqctail tc ib_la tct gnd npn13G2 Nx=4  ; 0.4 mA corrects about 35 mV at the input
xrctail tct gnd gnd rppd w=4u l=3.6u

* follower 1
xqf1a vcc_la s1p f1p gnd npn13G2 Nx=1
xqf1b vcc_la s1n f1n gnd npn13G2 Nx=1
xrf1da f1p f1ca gnd rppd w=1u l=11.3u  ; 3 kOhm drops 0.6 V, so the sink stays under 1.5 V of Vce
xrf1db f1n f1cb gnd rppd w=1u l=11.3u
xqf1sa f1ca ib_la f1sa gnd npn13G2 Nx=2  ; 0.2 mA a follower
xqf1sb f1cb ib_la f1sb gnd npn13G2 Nx=2
xrf1sa f1sa gnd gnd rppd w=2u l=3.6u
xrf1sb f1sb gnd gnd rppd w=2u l=3.6u

* stage 2
xq2a c2n f1p e2 gnd npn13G2 Nx=2
xq2b c2p f1n e2 gnd npn13G2 Nx=2
xq2casa s2n vcas c2n gnd npn13G2 Nx=1
xq2casb s2p vcas c2p gnd npn13G2 Nx=1
xr2a vcc_la s2n gnd rppd w=2u l=2.82u
xr2b vcc_la s2p gnd rppd w=2u l=2.82u
xq2tail e2 ib_la t2 gnd npn13G2 Nx=8
xr2tail t2 gnd gnd rppd w=8u l=3.6u

* follower 2
xqf2a vcc_la s2p f2p gnd npn13G2 Nx=1
xqf2b vcc_la s2n f2n gnd npn13G2 Nx=1
xrf2da f2p f2ca gnd rppd w=1u l=11.3u
xrf2db f2n f2cb gnd rppd w=1u l=11.3u
xqf2sa f2ca ib_la f2sa gnd npn13G2 Nx=2
xqf2sb f2cb ib_la f2sb gnd npn13G2 Nx=2
xrf2sa f2sa gnd gnd rppd w=2u l=3.6u
xrf2sb f2sb gnd gnd rppd w=2u l=3.6u

* stage 3
xq3a c3n f2p e3 gnd npn13G2 Nx=2
xq3b c3p f2n e3 gnd npn13G2 Nx=2
xq3casa s3n vcas c3n gnd npn13G2 Nx=1
xq3casb s3p vcas c3p gnd npn13G2 Nx=1
xr3a vcc_la s3n gnd rppd w=2u l=2.82u
xr3b vcc_la s3p gnd rppd w=2u l=2.82u
xq3tail e3 ib_la t3 gnd npn13G2 Nx=8
xr3tail t3 gnd gnd rppd w=8u l=3.6u

* follower 3
xqf3a vcc_la s3p f3p gnd npn13G2 Nx=1
xqf3b vcc_la s3n f3n gnd npn13G2 Nx=1
xrf3da f3p f3ca gnd rppd w=1u l=11.3u
xrf3db f3n f3cb gnd rppd w=1u l=11.3u
xqf3sa f3ca ib_la f3sa gnd npn13G2 Nx=2
xqf3sb f3cb ib_la f3sb gnd npn13G2 Nx=2
xrf3sa f3sa gnd gnd rppd w=2u l=3.6u
xrf3sb f3sb gnd gnd rppd w=2u l=3.6u

* output stage
xq4a c4n f3p e4 gnd npn13G2 Nx=2  ; 0.6 mA a side
xq4b c4p f3n e4 gnd npn13G2 Nx=2
xq4casa outn vcas c4n gnd npn13G2 Nx=2
xq4casb outp vcas c4p gnd npn13G2 Nx=2
xr4a vcc_la outn gnd rppd w=2u l=2.27u  ; 330 Ohm, 0.7 V peak-to-peak into 5 kOhm
xr4b vcc_la outp gnd rppd w=2u l=2.27u
xq4taila e4 ib_la t4a gnd npn13G2 Nx=6  ; two halves, 1.2 mA
xr4taila t4a gnd gnd rppd w=6u l=3.6u
xq4tailb e4 ib_la t4b gnd npn13G2 Nx=6
xr4tailb t4b gnd gnd rppd w=6u l=3.6u

* wire estimates
cwire_inp inp gnd 10f
cwire_inn inn gnd 10f
cwire_s1p s1p gnd 10f
cwire_s1n s1n gnd 10f
cwire_s2p s2p gnd 10f
cwire_s2n s2n gnd 10f
cwire_s3p s3p gnd 10f
cwire_s3n s3n gnd 10f
cwire_f1p f1p gnd 5f
cwire_f1n f1n gnd 5f
cwire_f2p f2p gnd 5f
cwire_f2n f2n gnd 5f
cwire_f3p f3p gnd 5f
cwire_f3n f3n gnd 5f
cwire_outp outp gnd 20f
cwire_outn outn gnd 20f
.ends limiting_amp_gain

* Offset integrator
* A Miller integrator with a gain near 13 ahead of the transconductor raises the offset loop's
* DC gain by that much, while the corner is still set by the input resistors, the Miller caps and
* the transconductor alone.
.subckt limiting_amp_integrator outp outn fbp fbn hold_n vcc_la gnd ib_la

* input resistors
* A short 20 kOhm first segment keeps the 0.26 pF of the long resistor's body off the output.
xrpa outp xpa gnd rppd w=0.5u l=38.6u
xrpb xpa xp gnd rppd w=0.5u l=2686u  ; 1.38 MOhm
xrna outn xna gnd rppd w=0.5u l=38.6u
xrnb xna xn gnd rppd w=0.5u l=2686u

* hold
* While HOLD is up hold_n is at ground and two shunts tie the sides together: the first, after
* the 20 kOhm segments, leaves a few mV of the limited output across the long resistors, and
* the second ties the pair's gates, so the pair sees well under a microvolt and the Miller caps
* keep the correction. A shunt at the gates alone left 0.3 mV there from the resistors' current
* (3.24 mV/us at the integrator's outputs, almost half the running rate); series switches in
* the resistors left the gates without a DC path and the operating point in hold failed. The
* first shunt loads the output with about 40 kOhm while it holds. The gates sit near 2.3 V, so
* pmos with their gates at ground switch them.
xmhold_r xpa hold_n xna vcc_la sg13_hv_pmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u  ; about 300 Ohm
xmhold_g xp hold_n xn vcc_la sg13_hv_pmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; about 600 Ohm

* integrator pair
* The gates take no current, so the megohm resistors add no offset. Its own offset reaches the
* output unreduced, hence the large area.
xmia fbn xp is gnd sg13_hv_nmos w=80u l=1u as=27.2p ad=27.2p ps=160.68u pd=160.68u  ; 10 uA a side near weak inversion
xmib fbp xn is gnd sg13_hv_nmos w=80u l=1u as=27.2p ad=27.2p ps=160.68u pd=160.68u
xrla vcc_la fbn gnd rppd w=0.5u l=115.6u  ; 60 kOhm, 0.6 V keeps the transconductor tail out of saturation at slow
xrlb vcc_la fbp gnd rppd w=0.5u l=115.6u
xcma fbn xp cap_cmim w=141u l=141u  ; 30 pF
xcmb fbp xn cap_cmim w=141u l=141u

* tail
xrdrop is sink gnd rppd w=0.5u l=42.4u  ; 22 kOhm keeps the sink under 1.5 V of Vce
xqsink sink ib_la sink_e gnd npn13G2 Nx=1  ; 20 uA
xrsink sink_e gnd gnd rppd w=1u l=27u  ; 7.1 kOhm, 0.14 V for a fifth of the diode current
.ends limiting_amp_integrator

.subckt limiting_amp inp inn outp outn hold vcc_la vddd gnd ib_la
xgain inp inn outp outn fbp fbn vcc_la gnd ib_la limiting_amp_gain
xintegrator outp outn fbp fbn hold_n vcc_la gnd ib_la limiting_amp_integrator
* HOLD from the logic on VDDD: hold_n falls to ground while it is high
xshift hold hold_p hold_n vcc_la vddd gnd level_shifter
.ends limiting_amp
