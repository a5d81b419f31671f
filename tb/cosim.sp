* Front-end logic co-simulation
* The search and the DC tracking run in Icarus through d_cosim, between CMP and D[5:0], R[9:0]
* and LA_HOLD.

* Threshold every adc bridge at vddd/2, because the defaults leave an unknown band that
* the Verilog takes as a second clock edge.
.model logic_in adc_bridge in_low={vddd / 2} in_high={vddd / 2}
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
* The bench command copies the compiled logic into the run folder, because ngspice lowercases
* sim_args and an absolute path under a folder with capitals names no file.
.model frontend_search d_cosim simulation="ivlng" sim_args=["frontend_logic.vvp"]

Abridge_in [clk rst_n cmp] [clk_logic rst_n_logic cmp_logic] logic_in
Asearch [clk_logic rst_n_logic cmp_logic]
+ [done_logic code5 code4 code3 code2 code1 code0
+ dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 hold_logic] frontend_search
Abridge_out [done_logic code5 code4 code3 code2 code1 code0 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0
+ hold_logic]
+ [done c5 c4 c3 c2 c1 c0 e9 e8 e7 e6 e5 e4 e3 e2 e1 e0 hold_line] logic_out

* kit buffers on VDDD drive the code lines, so d_k equals code[k] and r_k equals dc_code[k];
* la_hold drives the limiting amplifier's offset loop where a deck has one
Xbuffer_d0 d0 c0 vddd 0 sg13g2_buf_1
Xbuffer_d1 d1 c1 vddd 0 sg13g2_buf_1
Xbuffer_d2 d2 c2 vddd 0 sg13g2_buf_1
Xbuffer_d3 d3 c3 vddd 0 sg13g2_buf_1
Xbuffer_d4 d4 c4 vddd 0 sg13g2_buf_1
Xbuffer_d5 d5 c5 vddd 0 sg13g2_buf_1
Xbuffer_r0 r0 e0 vddd 0 sg13g2_buf_1
Xbuffer_r1 r1 e1 vddd 0 sg13g2_buf_1
Xbuffer_r2 r2 e2 vddd 0 sg13g2_buf_1
Xbuffer_r3 r3 e3 vddd 0 sg13g2_buf_1
Xbuffer_r4 r4 e4 vddd 0 sg13g2_buf_1
Xbuffer_r5 r5 e5 vddd 0 sg13g2_buf_1
Xbuffer_r6 r6 e6 vddd 0 sg13g2_buf_1
Xbuffer_r7 r7 e7 vddd 0 sg13g2_buf_1
Xbuffer_r8 r8 e8 vddd 0 sg13g2_buf_1
Xbuffer_r9 r9 e9 vddd 0 sg13g2_buf_1

* DONE closes the filter's tracking switches
Xbuffer_track track done vddd 0 sg13g2_buf_1

* The bridges read 0 at the operating point, before the logic's first evaluation, so la_hold
* would be low there while the logic in reset holds it high: the operating point would put the
* limiting amplifier's offset integrator at the end of its swing. The bench therefore holds the
* line high for the first 5 ns, inside the reset that every deck starts with.
Vhold_start hold_start 0 pwl(0 {vddd} 5n {vddd} 5.1n 0)
Xgate_hold la_hold hold_line hold_start vddd 0 sg13g2_or2_1
