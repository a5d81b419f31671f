* Calibration filter
.subckt cal_filter inp inn outp outn gnd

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

* wire estimates, filter to comparator
CWIREP outp gnd 5f
CWIREN outn gnd 5f
.ends cal_filter
