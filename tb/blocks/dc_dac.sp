Replica DC DAC at its carries
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.options method=gear reltol=1e-4

* supplies
vcc vcc 0 {vdd}
vddd vddd 0 {vddd}
vbench bench 0 {vdd}

* replica input held at the Vbe of one Q1 half, through the current meter
iref bench vbe_ref 2m
xqref vbe_ref vbe_ref 0 0 npn13G2 Nx=10
erep rep_level 0 vbe_ref 0 1
vmeter rep_level rep_in dc 0 ac 1

* bias drawn from VCC
ibias vcc ib_dc 8u

* code through the logic output buffers
* The swept index steps through the codes on either side of each carry (2^b - 1 and 2^b for
* b = 0 to 9) and then 1023. Every step of a binary DAC equals the step at the first carry
* of the same bit, because each bit adds its own current, so these 21 codes decide the
* monotonicity of all 1023 steps without a gmin-stepped point at each code.
vindex index 0 0
bcode code 0 v = pwl(v(index), -0.499,0, 0.499,0, 0.501,1, 1.499,1, 1.501,1, 2.499,1, 2.501,2, 3.499,2, 3.501,3, 4.499,3, 4.501,4, 5.499,4, 5.501,7, 6.499,7, 6.501,8, 7.499,8, 7.501,15, 8.499,15, 8.501,16, 9.499,16, 9.501,31, 10.499,31, 10.501,32, 11.499,32, 11.501,63, 12.499,63, 12.501,64, 13.499,64, 13.501,127, 14.499,127, 14.501,128, 15.499,128, 15.501,255, 16.499,255, 16.501,256, 17.499,256, 17.501,511, 18.499,511, 18.501,512, 19.499,512, 19.501,1023, 20.499,1023)
bbit0 a0 0 v = {vddd}*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
bbit1 a1 0 v = {vddd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bbit2 a2 0 v = {vddd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bbit3 a3 0 v = {vddd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bbit4 a4 0 v = {vddd}*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
bbit5 a5 0 v = {vddd}*(floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
bbit6 a6 0 v = {vddd}*(floor((v(code) + 0.5)/64) - 2*floor((v(code) + 0.5)/128))
bbit7 a7 0 v = {vddd}*(floor((v(code) + 0.5)/128) - 2*floor((v(code) + 0.5)/256))
bbit8 a8 0 v = {vddd}*(floor((v(code) + 0.5)/256) - 2*floor((v(code) + 0.5)/512))
bbit9 a9 0 v = {vddd}*(floor((v(code) + 0.5)/512) - 2*floor((v(code) + 0.5)/1024))
xbuf0 r0 a0 vddd 0 sg13g2_buf_1
xbuf1 r1 a1 vddd 0 sg13g2_buf_1
xbuf2 r2 a2 vddd 0 sg13g2_buf_1
xbuf3 r3 a3 vddd 0 sg13g2_buf_1
xbuf4 r4 a4 vddd 0 sg13g2_buf_1
xbuf5 r5 a5 vddd 0 sg13g2_buf_1
xbuf6 r6 a6 vddd 0 sg13g2_buf_1
xbuf7 r7 a7 vddd 0 sg13g2_buf_1
xbuf8 r8 a8 vddd 0 sg13g2_buf_1
xbuf9 r9 a9 vddd 0 sg13g2_buf_1

xdut r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 rep_in vcc vddd 0 ib_dc dc_dac

.control
set num_threads=1

* current into the replica input at each carry
echo "dc_dac: dc sweep over 21 codes"
dc vindex 0 20 1
let codes = v(code)
let current = -i(vmeter)
.endc
.include tb/measure/dc_dac.inc

.control
* capacitance at the replica input, all bits clear and all set
foreach level 0 1023
  echo "dc_dac: ac at code $level"
  alter vindex dc = {20 * $level / 1023}
  ac lin 1 100meg 100meg
  let cap_ff = -imag(i(vmeter)) / (2 * pi * 100e6) * 1e15
  echo "rep_in_ff_code_$level = $&cap_ff"
end
.endc
.end
