* Trim search co-simulation
* trim_sar runs in Icarus through d_cosim, between CMP and D[5:0].

* Threshold every adc bridge at vddd/2, because the defaults leave an unknown band that
* the Verilog takes as a second clock edge.
.model logic_in adc_bridge in_low={vddd / 2} in_high={vddd / 2}
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
* The bench command copies the compiled logic into the run folder, because ngspice lowercases
* sim_args and an absolute path under a folder with capitals names no file.
.model trim_search d_cosim simulation="ivlng" sim_args=["frontend_logic.vvp"]

Abridge_in [clk rst_n cmp] [clk_logic rst_n_logic cmp_logic] logic_in
Asearch [clk_logic rst_n_logic cmp_logic] [done_logic code5 code4 code3 code2 code1 code0] trim_search
Abridge_out [done_logic code5 code4 code3 code2 code1 code0] [done c5 c4 c3 c2 c1 c0] logic_out

* kit buffers on VDDD drive the code lines, so d_k equals code[k]
Xbuffer_d0 d0 c0 vddd 0 sg13g2_buf_1
Xbuffer_d1 d1 c1 vddd 0 sg13g2_buf_1
Xbuffer_d2 d2 c2 vddd 0 sg13g2_buf_1
Xbuffer_d3 d3 c3 vddd 0 sg13g2_buf_1
Xbuffer_d4 d4 c4 vddd 0 sg13g2_buf_1
Xbuffer_d5 d5 c5 vddd 0 sg13g2_buf_1
