* Calibration filter
.subckt cal_filter inp inn outp outn track gnd

* series resistors
* 10 kOhm, tau 17.5 ns at tt and 20 ns at slow with the comparator input
XRP inp outp gnd rppd w=1u l=38.65u b=0
XRN inn outn gnd rppd w=1u l=38.65u b=0

* shunt capacitors
* 1 pF each. The bottom plate (MINUS) goes to gnd because it carries the larger parasitic
* to the substrate, which then sits across a grounded node instead of loading
* or coupling substrate noise into the filter output.
XCP outp gnd cap_cmim w=25.8u l=25.8u
XCN outn gnd cap_cmim w=25.8u l=25.8u

* tracking capacitors
* After DONE, 10.25 pF more a side sets tau near 120 ns, so the ripple of a strong PRBS-7
* at the comparator falls about sevenfold and the DC loop reads the output's mean. The
* switch sits under the bottom plate, which floats with it during the search and adds
* only its parasitic there; two squares a side keep each plate under 60 um.
XCTP1 outp trackp cap_cmim w=58.45u l=58.45u
XCTP2 outp trackp cap_cmim w=58.45u l=58.45u
XCTN1 outn trackn cap_cmim w=58.45u l=58.45u
XCTN2 outn trackn cap_cmim w=58.45u l=58.45u
XSP trackp track gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=12.04u pd=12.04u  ; 60 Ohm, 0.6 ns with the plates
XSN trackn track gnd gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=1.7p ad=1.7p ps=12.04u pd=12.04u

* wire estimates, filter to comparator
CWIREP outp gnd 5f
CWIREN outn gnd 5f

* bottom plates to the substrate, Metal5 estimate
CBOTP trackp gnd 50f
CBOTN trackn gnd 50f
.ends cal_filter
