* Level shifters of the DC DAC and the trim DAC, at the codes of the operating point
* The d_cosim bridges read 0 there, before the logic's first evaluation, so every code line is
* low. Each level shifter is a latch; with sixteen of them the operating point of a calibration
* at slow with one mismatch sample failed gmin and source stepping and then its
* pseudo-transient, and with these it converges in gmin stepping.
.nodeset v(xfe.xdc.gp0)=0 v(xfe.xdc.gn0)={vdd} v(xfe.xdc.gp1)=0 v(xfe.xdc.gn1)={vdd} v(xfe.xdc.gp2)=0 v(xfe.xdc.gn2)={vdd} v(xfe.xdc.gp3)=0 v(xfe.xdc.gn3)={vdd}
+ v(xfe.xdc.gp4)=0 v(xfe.xdc.gn4)={vdd} v(xfe.xdc.gp5)=0 v(xfe.xdc.gn5)={vdd} v(xfe.xdc.gp6)=0 v(xfe.xdc.gn6)={vdd} v(xfe.xdc.gp7)=0 v(xfe.xdc.gn7)={vdd}
+ v(xfe.xdc.gp8)=0 v(xfe.xdc.gn8)={vdd} v(xfe.xdc.gp9)=0 v(xfe.xdc.gn9)={vdd} v(xfe.xdac.gp0)=0 v(xfe.xdac.gn0)={vdd} v(xfe.xdac.gp1)=0 v(xfe.xdac.gn1)={vdd}
+ v(xfe.xdac.gp2)=0 v(xfe.xdac.gn2)={vdd} v(xfe.xdac.gp3)=0 v(xfe.xdac.gn3)={vdd} v(xfe.xdac.gp4)=0 v(xfe.xdac.gn4)={vdd} v(xfe.xdac.gp5)=0 v(xfe.xdac.gn5)={vdd}
