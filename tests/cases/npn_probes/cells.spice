* Stand-in cells for the probe generator
* Resistor-only npn13G2 so that the deck's sources set every terminal voltage.
.subckt npn13G2 c b e bn Nx=1
Rce c e 1G
Rbe b e 1G
Rsub bn e 1G
.ends npn13G2

.subckt npn_pair ca cb b ea eb gnd
* emitter of qa on an inner net 0.1 V above ea
Vshift ea_inner ea 0.1
Xqa ca b ea_inner gnd npn13G2 Nx=10
Xqb cb
+ b eb gnd npn13G2
.ends npn_pair
