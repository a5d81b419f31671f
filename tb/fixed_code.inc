* Fixed trim and DC codes through the kit buffers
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

.param dc_code = 0
Vdc_code_0 e0 0 {vddd * (floor(dc_code / 1) - 2 * floor(dc_code / 2))}
Vdc_code_1 e1 0 {vddd * (floor(dc_code / 2) - 2 * floor(dc_code / 4))}
Vdc_code_2 e2 0 {vddd * (floor(dc_code / 4) - 2 * floor(dc_code / 8))}
Vdc_code_3 e3 0 {vddd * (floor(dc_code / 8) - 2 * floor(dc_code / 16))}
Vdc_code_4 e4 0 {vddd * (floor(dc_code / 16) - 2 * floor(dc_code / 32))}
Vdc_code_5 e5 0 {vddd * (floor(dc_code / 32) - 2 * floor(dc_code / 64))}
Vdc_code_6 e6 0 {vddd * (floor(dc_code / 64) - 2 * floor(dc_code / 128))}
Vdc_code_7 e7 0 {vddd * (floor(dc_code / 128) - 2 * floor(dc_code / 256))}
Vdc_code_8 e8 0 {vddd * (floor(dc_code / 256) - 2 * floor(dc_code / 512))}
Vdc_code_9 e9 0 {vddd * (floor(dc_code / 512) - 2 * floor(dc_code / 1024))}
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

* filter switches as after DONE
.param track = 1
Vtrack track_level 0 {vddd * track}
Xbuffer_track track track_level vddd 0 sg13g2_buf_1
