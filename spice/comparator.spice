* Calibration comparator
.subckt comparator inp inn clk out vcc vddd gnd

* clock inverter on VDDD
* pmos three times wider for even edges at 1.08 V
XNCB clock_bar clk gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPCB clock_bar clk vddd vddd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* level shifter pull-downs
* 1 um sinks 2.1 times the pull-up current at sf, 0 C, VCC 2.625 V, VDDD 1.08 V
XNSA shifted_bar clk gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNSB shifted clock_bar gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* level shifter pull-ups
* long and narrow, so the 1.08 V pull-downs win
XPSA shifted_bar shifted vcc vcc sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPSB shifted shifted_bar vcc vcc sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clock driver on VCC
* edges of 0.6 ns into the tail and the six reset gates
XNCK clock_high shifted_bar gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPCK clock_high shifted_bar vcc vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CWIRECK clock_high gnd 10f

* tail switch
* long, to hold the pair in moderate inversion for integration gain
XNT tail clock_high gnd gnd sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair
* 160 um2 each, 0.78 mV pair offset sigma from delvto 7 mV um
XN1 drain_a inp tail gnd sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XN2 drain_b inn tail gnd sg13_hv_nmos w=40u l=4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* kickback neutralizers
* Each input carries a MOS capacitor to the opposite pair drain, so a drain
* that moves alone kicks both inputs alike. The width was swept at tt for the
* least decision-dependent residual on the filter (zero near 18 um).
XNKA drain_b inp drain_b gnd sg13_hv_nmos w=18u l=4u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u
XNKB drain_a inn drain_a gnd sg13_hv_nmos w=18u l=4u ng=2 as=6.12p ad=3.42p ps=37.36u pd=18.76u

* latch nmos
* 4 um2, since the integration gain divides their offset down
XN3 latch_a latch_b drain_a gnd sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN4 latch_b latch_a drain_b gnd sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* latch pmos
XP3 latch_a latch_b vcc vcc sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP4 latch_b latch_a vcc vcc sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset switches
* The pair drains are reset too, so the next decision starts from no memory.
XPRA latch_a clock_high vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPRB latch_b clock_high vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPDA drain_a clock_high vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPDB drain_b clock_high vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset equalizers
* twice the reset switches, so both sides rise together after a decision
XPEL latch_a clock_high latch_b vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPED drain_a clock_high drain_b vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* latch output inverters
* minimum size, the same on both sides for equal loads
XNIA set latch_a gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPIA set latch_a vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNIB reset latch_b gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPIB reset latch_b vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SR latch of two NOR gates
* hold goes high when inp wins, minimum size
XNH1 hold reset gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNH2 hold hold_bar gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPH1 hold_stack reset vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPH2 hold hold_bar hold_stack vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNB1 hold_bar set gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNB2 hold_bar hold gnd gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPB1 hold_bar_stack set vcc vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPB2 hold_bar hold hold_bar_stack vcc sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverter on VDDD
* The gate swings to VCC, which the hv oxide takes, and turns the pmos hard off.
* pmos three times wider, since it sees only VDDD of gate drive
XNO out hold_bar gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPO out hold_bar vddd vddd sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
CWIREOUT out gnd 20f
.ends comparator
