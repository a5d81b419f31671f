* Loss-of-signal detector
.subckt los_detector inp inn los vcc_la vddd gnd ib_los

* bias mirror
* 20 uA from the bench for the comparator tail
xmbias ib_los ib_los gnd gnd sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* cascode and input bias
* vcas sits 110 mV under VCC_LA, so a fully switched input load leaves its cascode well under
* 0.4 V of Vbc. bias1 at 0.7 VCC_LA puts the input bases about 0.15 V over their collectors,
* with the tail near 0.89 V.
xrcas vcc_la vcas gnd rppd w=1u l=4.2u  ; 1.1 kOhm at 100 uA
xrcasmid vcas bias1 gnd rppd w=1u l=24.9u  ; 6.4 kOhm
xrcasbot bias1 gnd gnd rppd w=1u l=68.2u  ; 17.6 kOhm
xccas vcas vcc_la cap_cmim w=25.8u l=25.8u
xcbias1 bias1 gnd cap_cmim w=25.8u l=25.8u

* rectifier cascode bias
* 0.45 V under VCC_LA, so a fully switched rectifier load leaves its cascode with no more than 0.2 V of Vbc
xrcas2 vcc_la vcas2 gnd rppd w=1u l=17.4u  ; 4.5 kOhm at 100 uA
xrcas2bot vcas2 gnd gnd rppd w=1u l=79u  ; 20.5 kOhm
xccas2 vcas2 vcc_la cap_cmim w=25.8u l=25.8u

* input coupling
* The post-amplifier's output common mode (about VCC - 0.5 V dark, up to VCC - 0.2 V under
* light, with VCC and VCC_LA apart by up to 0.25 V) would put a DC-coupled pair under its
* cascodes into forward Vbc, so the pair takes its bias from bias1 instead. 52 kOhm and 1 pF
* give 3 MHz, as at the rectifier. A 1 MHz corner held the step that the pattern's own mean
* leaves when the light goes out for longer than the 0.5 us of dark in the block bench.
* The bottom plate (MINUS) sits on the post-amplifier output.
xcinp s1_bp inp cap_cmim w=25.8u l=25.8u
xcinn s1_bn inn cap_cmim w=25.8u l=25.8u
xrinp s1_bp bias1 gnd rppd w=0.5u l=100u
xrinn s1_bn bias1 gnd rppd w=0.5u l=100u

* input pair
* Nx=1 at 200 uA for a small input capacitance
xqinp s1_cp s1_bp s1_ep gnd npn13G2 Nx=1
xqinn s1_cn s1_bn s1_en gnd npn13G2 Nx=1
xrep s1_ep s1_tail gnd rppd w=4u l=0.97u  ; 82 Ohm beside 130 Ohm re for a gain of 4
xren s1_en s1_tail gnd rppd w=4u l=0.97u
xrtail1 s1_tail gnd gnd rppd w=2u l=16.7u  ; 2.16 kOhm, 410 uA from the 0.89 V tail

* input cascodes
xqcasp s1_outn vcas s1_cp gnd npn13G2 Nx=1
xqcasn s1_outp vcas s1_cn gnd npn13G2 Nx=1

* cascode bleeds
* About 5 uA keeps each cascode conducting while its side of the pair is cut off, so that
* its emitter never floats.
xrbleed_s1p s1_cp gnd gnd rppd w=0.5u l=595u
xrbleed_s1n s1_cn gnd gnd rppd w=0.5u l=595u

* input loads
* 0.34 V fully switched, so the input cascode keeps about 0.3 V of Vbc at the 100 uA pattern,
* where 1.2 kOhm with 170 Ohm of degeneration took it to 0.44 V
xrlp s1_outp vcc_la gnd rppd w=2u l=6.48u  ; 850 Ohm
xrln s1_outn vcc_la gnd rppd w=2u l=6.48u

* coupling
* 52 kOhm and 1 pF, 3 MHz, under the 9.8 MHz lowest line of the PRBS-7. The bottom plate
* (MINUS) sits on the low-impedance stage output.
xccp s2_bp s1_outp cap_cmim w=25.8u l=25.8u
xccn s2_bn s1_outn cap_cmim w=25.8u l=25.8u
xrbp s2_bp bias2 gnd rppd w=0.5u l=100u
xrbn s2_bn bias2 gnd rppd w=0.5u l=100u

* reference divider
* 20 uA from VCC_LA. The taps give the replica a fixed differential input, v_a = 2 I Ra for
* the assert side and v_d = 2 I (Ra + Rd) for the deassert side, a ratio of resistors and
* VCC_LA. bias2 near 0.56 VCC_LA keeps the rectifier pairs at about 0.65 V of Vce.
xrdtop vcc_la tdp gnd rppd w=0.5u l=106u
xrdd1 tdp tap gnd rppd w=4u l=0.795u  ; 70 Ohm
xrda1 tap bias2 gnd rppd w=4u l=3.11u  ; 220 Ohm
xrda2 bias2 tan gnd rppd w=4u l=3.11u
xrdd2 tan tdn gnd rppd w=4u l=0.795u
xrdbot tdn gnd gnd rppd w=0.5u l=135u
xcbias bias2 gnd cap_cmim w=25.8u l=25.8u

* threshold select
* pmos passes at 1.4 V, off when the gate is at VCC_LA. Only base current flows.
xmsdp ref_p present tdp vcc_la sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsdn ref_n present tdn vcc_la sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsap ref_p present_bar tap vcc_la sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsan ref_n present_bar tan vcc_la sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rectifier pair
* 16 instances a side, since the kit draws mismatch once per instance: 0.9 mV pair offset,
* well under the 11 mV amplitude here at the assert level
xqr2p_1 r2_cn s2_bp s2_tail gnd npn13G2 Nx=1
xqr2p_2 r2_cn s2_bp s2_tail gnd npn13G2 Nx=1
xqr2p_3 r2_cn s2_bp s2_tail gnd npn13G2 Nx=1
xqr2p_4 r2_cn s2_bp s2_tail gnd npn13G2 Nx=1
xqr2p_5 r2_cn s2_bp s2_tail gnd npn13G2 Nx=1
xqr2p_6 r2_cn s2_bp s2_tail gnd npn13G2 Nx=1
xqr2p_7 r2_cn s2_bp s2_tail gnd npn13G2 Nx=1
xqr2p_8 r2_cn s2_bp s2_tail gnd npn13G2 Nx=1
xqr2p_9 r2_cn s2_bp s2_tail gnd npn13G2 Nx=1
xqr2p_10 r2_cn s2_bp s2_tail gnd npn13G2 Nx=1
xqr2p_11 r2_cn s2_bp s2_tail gnd npn13G2 Nx=1
xqr2p_12 r2_cn s2_bp s2_tail gnd npn13G2 Nx=1
xqr2p_13 r2_cn s2_bp s2_tail gnd npn13G2 Nx=1
xqr2p_14 r2_cn s2_bp s2_tail gnd npn13G2 Nx=1
xqr2p_15 r2_cn s2_bp s2_tail gnd npn13G2 Nx=1
xqr2p_16 r2_cn s2_bp s2_tail gnd npn13G2 Nx=1
xqr2n_1 r2_cp s2_bn s2_tail gnd npn13G2 Nx=1
xqr2n_2 r2_cp s2_bn s2_tail gnd npn13G2 Nx=1
xqr2n_3 r2_cp s2_bn s2_tail gnd npn13G2 Nx=1
xqr2n_4 r2_cp s2_bn s2_tail gnd npn13G2 Nx=1
xqr2n_5 r2_cp s2_bn s2_tail gnd npn13G2 Nx=1
xqr2n_6 r2_cp s2_bn s2_tail gnd npn13G2 Nx=1
xqr2n_7 r2_cp s2_bn s2_tail gnd npn13G2 Nx=1
xqr2n_8 r2_cp s2_bn s2_tail gnd npn13G2 Nx=1
xqr2n_9 r2_cp s2_bn s2_tail gnd npn13G2 Nx=1
xqr2n_10 r2_cp s2_bn s2_tail gnd npn13G2 Nx=1
xqr2n_11 r2_cp s2_bn s2_tail gnd npn13G2 Nx=1
xqr2n_12 r2_cp s2_bn s2_tail gnd npn13G2 Nx=1
xqr2n_13 r2_cp s2_bn s2_tail gnd npn13G2 Nx=1
xqr2n_14 r2_cp s2_bn s2_tail gnd npn13G2 Nx=1
xqr2n_15 r2_cp s2_bn s2_tail gnd npn13G2 Nx=1
xqr2n_16 r2_cp s2_bn s2_tail gnd npn13G2 Nx=1
xrtail2 s2_tail gnd gnd rppd w=2u l=15.4u  ; 2 kOhm, 300 uA from the 0.6 V tail

* rectifier cascodes and loads
* The cascodes keep the 16 collectors off the load, for bandwidth.
xqr2cp r2_op vcas2 r2_cp gnd npn13G2 Nx=1
xqr2cn r2_on vcas2 r2_cn gnd npn13G2 Nx=1
xrbleed_r2p r2_cp gnd gnd rppd w=0.5u l=483u
xrbleed_r2n r2_cn gnd gnd rppd w=0.5u l=483u
xrr2p r2_op vcc_la gnd rppd w=1u l=7.7u  ; 2 kOhm, 0.61 V fully switched against 0.45 V under VCC_LA on vcas2
xrr2n r2_on vcc_la gnd rppd w=1u l=7.7u

* rectifier followers
* Joined emitters follow the higher collector, so the node carries the full-wave
* rectified signal. 40 uA pulls the node down within a bit.
xqfp vcc_la r2_op rect_main gnd npn13G2 Nx=1
xqfn vcc_la r2_on rect_main gnd npn13G2 Nx=1
xrsink_main rect_main gnd gnd rppd w=0.5u l=69u  ; 36 kOhm, 40 uA

* averaging
* 20 kOhm and 2 pF, 40 ns. The rectified pattern is flat but for its transitions, so a
* short average holds its ripple well inside the hysteresis and keeps the block bench short.
xravg rect_main average gnd rppd w=0.5u l=38.6u
xcavg average gnd cap_cmim w=36.5u l=36.5u

* replica rectifier pair, the same as the signal one
xqrrp_1 rr_cn ref_p rr_tail gnd npn13G2 Nx=1
xqrrp_2 rr_cn ref_p rr_tail gnd npn13G2 Nx=1
xqrrp_3 rr_cn ref_p rr_tail gnd npn13G2 Nx=1
xqrrp_4 rr_cn ref_p rr_tail gnd npn13G2 Nx=1
xqrrp_5 rr_cn ref_p rr_tail gnd npn13G2 Nx=1
xqrrp_6 rr_cn ref_p rr_tail gnd npn13G2 Nx=1
xqrrp_7 rr_cn ref_p rr_tail gnd npn13G2 Nx=1
xqrrp_8 rr_cn ref_p rr_tail gnd npn13G2 Nx=1
xqrrp_9 rr_cn ref_p rr_tail gnd npn13G2 Nx=1
xqrrp_10 rr_cn ref_p rr_tail gnd npn13G2 Nx=1
xqrrp_11 rr_cn ref_p rr_tail gnd npn13G2 Nx=1
xqrrp_12 rr_cn ref_p rr_tail gnd npn13G2 Nx=1
xqrrp_13 rr_cn ref_p rr_tail gnd npn13G2 Nx=1
xqrrp_14 rr_cn ref_p rr_tail gnd npn13G2 Nx=1
xqrrp_15 rr_cn ref_p rr_tail gnd npn13G2 Nx=1
xqrrp_16 rr_cn ref_p rr_tail gnd npn13G2 Nx=1
xqrrn_1 rr_cp ref_n rr_tail gnd npn13G2 Nx=1
xqrrn_2 rr_cp ref_n rr_tail gnd npn13G2 Nx=1
xqrrn_3 rr_cp ref_n rr_tail gnd npn13G2 Nx=1
xqrrn_4 rr_cp ref_n rr_tail gnd npn13G2 Nx=1
xqrrn_5 rr_cp ref_n rr_tail gnd npn13G2 Nx=1
xqrrn_6 rr_cp ref_n rr_tail gnd npn13G2 Nx=1
xqrrn_7 rr_cp ref_n rr_tail gnd npn13G2 Nx=1
xqrrn_8 rr_cp ref_n rr_tail gnd npn13G2 Nx=1
xqrrn_9 rr_cp ref_n rr_tail gnd npn13G2 Nx=1
xqrrn_10 rr_cp ref_n rr_tail gnd npn13G2 Nx=1
xqrrn_11 rr_cp ref_n rr_tail gnd npn13G2 Nx=1
xqrrn_12 rr_cp ref_n rr_tail gnd npn13G2 Nx=1
xqrrn_13 rr_cp ref_n rr_tail gnd npn13G2 Nx=1
xqrrn_14 rr_cp ref_n rr_tail gnd npn13G2 Nx=1
xqrrn_15 rr_cp ref_n rr_tail gnd npn13G2 Nx=1
xqrrn_16 rr_cp ref_n rr_tail gnd npn13G2 Nx=1
xrtailr rr_tail gnd gnd rppd w=2u l=15.4u

* replica cascodes, loads and followers
xqrrcp rr_op vcas2 rr_cp gnd npn13G2 Nx=1
xqrrcn rr_on vcas2 rr_cn gnd npn13G2 Nx=1
xrbleed_rrp rr_cp gnd gnd rppd w=0.5u l=483u
xrbleed_rrn rr_cn gnd gnd rppd w=0.5u l=483u
xrrrp rr_op vcc_la gnd rppd w=1u l=7.7u
xrrrn rr_on vcc_la gnd rppd w=1u l=7.7u
xqfrp vcc_la rr_op rect_ref gnd npn13G2 Nx=1
xqfrn vcc_la rr_on rect_ref gnd npn13G2 Nx=1
xrsink_ref rect_ref gnd gnd rppd w=0.5u l=69u
xcref rect_ref gnd cap_cmim w=10u l=10u

* comparator
* 40 um2 a device for about 1.6 mV of pair offset, about 0.3 mV at the rectifier input
xmcp cmp_mirror average cmp_tail gnd sg13_hv_nmos w=20u l=2u ng=2 as=7.06p ad=3.8p ps=41.4u pd=20.76u
xmcn cmp_out rect_ref cmp_tail gnd sg13_hv_nmos w=20u l=2u ng=2 as=7.06p ad=3.8p ps=41.4u pd=20.76u
xmlp cmp_mirror cmp_mirror vcc_la vcc_la sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmln cmp_out cmp_mirror vcc_la vcc_la sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmtailc cmp_tail ib_los gnd gnd sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* decision inverters on VCC_LA
xnpb present_bar cmp_out gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xppb present_bar cmp_out vcc_la vcc_la sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnpr present present_bar gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xppr present present_bar vcc_la vcc_la sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverter on VDDD
* The gate swings to VCC_LA and turns the pmos hard off. pmos three times wider for VDDD drive.
xnlos los present gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xplos los present vddd vddd sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* wire estimates
cwire_inp inp gnd 5f
cwire_inn inn gnd 5f
cwire_s1bp s1_bp gnd 2f
cwire_s1bn s1_bn gnd 2f
cwire_s1p s1_outp gnd 10f
cwire_s1n s1_outn gnd 10f
cwire_s2p s2_bp gnd 10f
cwire_s2n s2_bn gnd 10f
cwire_r2p r2_op gnd 10f
cwire_r2n r2_on gnd 10f
cwire_rect rect_main gnd 10f
cwire_los los gnd 10f

.ends los_detector
