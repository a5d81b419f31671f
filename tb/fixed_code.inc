* Fixed trim code through the kit buffers
.param code = 32
Vcode_0 c0 0 {vddd * (floor(code / 1) - 2 * floor(code / 2))}
Vcode_1 c1 0 {vddd * (floor(code / 2) - 2 * floor(code / 4))}
Vcode_2 c2 0 {vddd * (floor(code / 4) - 2 * floor(code / 8))}
Vcode_3 c3 0 {vddd * (floor(code / 8) - 2 * floor(code / 16))}
Vcode_4 c4 0 {vddd * (floor(code / 16) - 2 * floor(code / 32))}
Vcode_5 c5 0 {vddd * (floor(code / 32) - 2 * floor(code / 64))}
Xbuffer_d0 d0 c0 vddd 0 sg13g2_buf_1
Xbuffer_d1 d1 c1 vddd 0 sg13g2_buf_1
Xbuffer_d2 d2 c2 vddd 0 sg13g2_buf_1
Xbuffer_d3 d3 c3 vddd 0 sg13g2_buf_1
Xbuffer_d4 d4 c4 vddd 0 sg13g2_buf_1
Xbuffer_d5 d5 c5 vddd 0 sg13g2_buf_1
