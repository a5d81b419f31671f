Front end start-up from zero supplies
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/frontend.spice
.include tb/frontend_nodeset.inc

.param t_ramp = 1u
.param t_stop = 3u
.csparam t_ramp = {t_ramp}
.csparam t_stop = {t_stop}

* supplies and bias currents, ramped from zero
* The .op takes the dc values, and the transient follows the ramps from zero.
Vvcc vcc 0 dc {vdd} pwl(0 0 {t_ramp} {vdd})
Vvddd vddd 0 dc {vddd} pwl(0 0 {t_ramp} {vddd})
.param dac_unit = 6.5u
Ibias_cas vcc ib_cas dc 100u pwl(0 0 {t_ramp} 100u)
Ibias_dac vcc ib_dac dc {dac_unit} pwl(0 0 {t_ramp} {dac_unit})
Ibias_dc vcc ib_dc dc 8u pwl(0 0 {t_ramp} 8u)

* photodiode, dark
Cjunction vcc pd_inner 1p
Rseries pd_inner in 20
Idark vcc pd_inner 100n

* next stage's input on each output
Cload_p outp 0 100f
Cload_n outn 0 100f
Rload outp outn 5k

* clock held low from 50 ohm
* A running clock loads the filter nodes through the comparator and moves OUTP and OUTN by
* several mV from the levels of the unclocked .op.
Vclock clock_source 0 0
Rclock clock_source clk 50

* reset code 32 through the kit buffers, inputs on the ramping VDDD
Xbuffer_d0 d0 0 vddd 0 sg13g2_buf_1
Xbuffer_d1 d1 0 vddd 0 sg13g2_buf_1
Xbuffer_d2 d2 0 vddd 0 sg13g2_buf_1
Xbuffer_d3 d3 0 vddd 0 sg13g2_buf_1
Xbuffer_d4 d4 0 vddd 0 sg13g2_buf_1
Xbuffer_d5 d5 vddd vddd 0 sg13g2_buf_1

* DC code 0, as in reset
Xbuffer_r0 r0 0 vddd 0 sg13g2_buf_1
Xbuffer_r1 r1 0 vddd 0 sg13g2_buf_1
Xbuffer_r2 r2 0 vddd 0 sg13g2_buf_1
Xbuffer_r3 r3 0 vddd 0 sg13g2_buf_1
Xbuffer_r4 r4 0 vddd 0 sg13g2_buf_1
Xbuffer_r5 r5 0 vddd 0 sg13g2_buf_1
Xbuffer_r6 r6 0 vddd 0 sg13g2_buf_1
Xbuffer_r7 r7 0 vddd 0 sg13g2_buf_1
Xbuffer_r8 r8 0 vddd 0 sg13g2_buf_1
Xbuffer_r9 r9 0 vddd 0 sg13g2_buf_1
Xbuffer_track track 0 vddd 0 sg13g2_buf_1

* level shifters of the two DACs at their reset states: the DC code at 0, the trim code at 32
* Each is a latch, and with sixteen of them the operating point at slow and 0 C failed gmin
* and source stepping and its pseudo-transient fell to the solution with every level at 0 V.
.nodeset v(xfe.xdc.gp0)=0 v(xfe.xdc.gn0)={vdd} v(xfe.xdc.gp1)=0 v(xfe.xdc.gn1)={vdd} v(xfe.xdc.gp2)=0 v(xfe.xdc.gn2)={vdd} v(xfe.xdc.gp3)=0 v(xfe.xdc.gn3)={vdd} v(xfe.xdc.gp4)=0 v(xfe.xdc.gn4)={vdd}
+ v(xfe.xdc.gp5)=0 v(xfe.xdc.gn5)={vdd} v(xfe.xdc.gp6)=0 v(xfe.xdc.gn6)={vdd} v(xfe.xdc.gp7)=0 v(xfe.xdc.gn7)={vdd} v(xfe.xdc.gp8)=0 v(xfe.xdc.gn8)={vdd} v(xfe.xdc.gp9)=0 v(xfe.xdc.gn9)={vdd}
+ v(xfe.xdac.gp0)=0 v(xfe.xdac.gn0)={vdd} v(xfe.xdac.gp1)=0 v(xfe.xdac.gn1)={vdd} v(xfe.xdac.gp2)=0 v(xfe.xdac.gn2)={vdd} v(xfe.xdac.gp3)=0 v(xfe.xdac.gn3)={vdd} v(xfe.xdac.gp4)=0 v(xfe.xdac.gn4)={vdd} v(xfe.xdac.gp5)={vdd} v(xfe.xdac.gn5)=0

Xfe in vcc outp outn clk cmp d0 d1 d2 d3 d4 d5 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 track vcc vddd 0
+ ib_cas ib_dac ib_dc frontend

.control
set num_threads=1
set settle_nodes = ( xfe.tia_out xfe.rep_out xfe.vcas outp outn )
op

* from zero: uic skips the transient's operating point and with it the node sets
* A first step of 1 ns stalled the self-heating npn13G2 at slow and 85 C, so the step is 0.1 ns.
tran 0.1n $&t_stop 0 1n uic
.endc
.include tb/measure/startup.inc
.end
