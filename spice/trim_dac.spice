* Trim DAC

.subckt trim_dac d0 d1 d2 d3 d4 d5 ioutp ioutn vcc vddd gnd ib_dac

* reference
xref ib_dac ib_dac gnd gnd sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; one unit, 6.5 uA, Vgs about 1.1 V

* level shifters
xshift0 d0 gp0 gn0 vcc vddd gnd level_shifter
xshift1 d1 gp1 gn1 vcc vddd gnd level_shifter
xshift2 d2 gp2 gn2 vcc vddd gnd level_shifter
xshift3 d3 gp3 gn3 vcc vddd gnd level_shifter
xshift4 d4 gp4 gn4 vcc vddd gnd level_shifter
xshift5 d5 gp5 gn5 vcc vddd gnd level_shifter

* steering pairs
* The gates come straight from the shifters, so a switch turns off before its partner turns on and
* the sink drops out of saturation for a few ns. That glitch settles long before a decision.
* Switch width scales with the bit weight, so every sink sees the same drain voltage.
xswp0 ioutp gp0 s0 gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 0.5 um a unit, 4 um fingers
xswn0 ioutn gn0 s0 gnd sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswp1 ioutp gp1 s1 gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswn1 ioutn gn1 s1 gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswp2 ioutp gp2 s2 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswn2 ioutn gn2 s2 gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xswp3 ioutp gp3 s3 gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xswn3 ioutn gn3 s3 gnd sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xswp4 ioutp gp4 s4 gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xswn4 ioutn gn4 s4 gnd sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xswp5 ioutp gp5 s5 gnd sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xswn5 ioutn gn5 s5 gnd sg13_hv_nmos w=16u l=0.45u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* sinks
* Each bit is 2^k fingers of the 1/2 um unit, W/L = 1/2 for an overdrive near 0.4 V at 6.5 uA.
* One device of 2^k fingers has the mismatch of 2^k units, since the kit scales it by area.
xsink0 s0 ib_dac gnd gnd sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink1 s1 ib_dac gnd gnd sg13_hv_nmos w=2u l=2u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xsink2 s2 ib_dac gnd gnd sg13_hv_nmos w=4u l=2u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xsink3 s3 ib_dac gnd gnd sg13_hv_nmos w=8u l=2u ng=8 as=2.72p ad=2.72p ps=21.44u pd=21.44u
xsink4 s4 ib_dac gnd gnd sg13_hv_nmos w=16u l=2u ng=16 as=5.44p ad=5.44p ps=42.88u pd=42.88u
xsink5 s5 ib_dac gnd gnd sg13_hv_nmos w=32u l=2u ng=32 as=10.88p ad=10.88p ps=85.76u pd=85.76u

* wire estimates
cwire_ioutp ioutp gnd 15f  ; wire estimate, route to the post-amplifier output
cwire_ioutn ioutn gnd 15f  ; wire estimate, route to the post-amplifier output
cwire_bias ib_dac gnd 20f  ; wire estimate, bias line along 64 sinks
cwire_d0 d0 gnd 10f  ; wire estimate, from the logic
cwire_d1 d1 gnd 10f  ; wire estimate, from the logic
cwire_d2 d2 gnd 10f  ; wire estimate, from the logic
cwire_d3 d3 gnd 10f  ; wire estimate, from the logic
cwire_d4 d4 gnd 10f  ; wire estimate, from the logic
cwire_d5 d5 gnd 10f  ; wire estimate, from the logic

.ends trim_dac
