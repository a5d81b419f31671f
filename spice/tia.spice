* Shunt-feedback TIA
.subckt tia in fb out vcc gnd vcas

* input stage
* Q1 is two Nx=10 halves (placed A B B A), the minimum C_T/gm within the noise aim
xq1a c1 in gnd gnd npn13G2 Nx=10
xq1b c1 in gnd gnd npn13G2 Nx=10
* Nx=4 keeps 6 mA below the high-injection knee with little capacitance on x
xq2 x vcas c1 gnd npn13G2 Nx=4
* 160 Ohm sets Ic1 near 4.2 mA from the drop that the levels below x leave
xrc vcc x gnd rsil w=4u l=90.59u b=0

* follower and level shift
* Nx=10 runs Q3 at low density, so its Vbe is small and the drop on Rc grows at slow and cold
xq3 c3 x out gnd npn13G2 Nx=10
* 630 Ohm (0.9 Rsink) holds Vce3 under 1.5 V at 100 uA and Vbc3 under 0.4 V dark
xrcf vcc c3 gnd rsil w=2u l=180.5u b=0
* 175 Ohm (0.25 Rsink) lifts out 25% above F for the post-amplifier emitters
xrls out f gnd rsil w=2u l=49.2u b=0
* 700 Ohm sets the follower current near 1.2 mA
xrsink f gnd gnd rsil w=2u l=200.7u b=0

* feedback
* 1.3 kOhm gives 64 dBOhm with the level shift and keeps 1 GHz at slow and hot
xrf f fb gnd rsil w=1u l=46.08u b=3

* wire estimates
cwire_in in gnd 20f
cwire_x x gnd 10f
cwire_f f gnd 10f
.ends tia
