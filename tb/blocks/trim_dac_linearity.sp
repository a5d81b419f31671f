Trim DAC linearity over all 64 codes
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.options method=gear reltol=1e-4

* supplies
vcc vcc 0 {vdd}
vccdac vccdac 0 {vdd}
vddd vddd 0 {vddd}
vbench bench 0 {vdd}

* balanced post-amplifier inputs at the TIA output level
iref bench vbe_ref 2m
xqref vbe_ref vbe_ref 0 0 npn13G2 Nx=10
etia tia_mid 0 vbe_ref 0 1.3
rsrcp tia_mid inp 20
rsrcn tia_mid inn 20

* cascode bias, 2 Vbe + 0.15 V behind 300 Ohm
ecas cas_mid 0 vbe_ref 0 2
vcasoff cas_src cas_mid 0.15
rcas cas_src vcas 300

xpost inp inn outp outn vcas vcc 0 postamp

* next stage
rnext outp outn 5k

* DAC, its code through the logic output buffers
* One swept source holds the code, and each bit source takes its bit at the logic level.
ibdac vccdac ib_dac 6.5u
xdac d0 d1 d2 d3 d4 d5 outp outn vccdac vddd 0 ib_dac trim_dac
vcode code 0 0
bbit0 a0 0 v = {vddd}*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
bbit1 a1 0 v = {vddd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bbit2 a2 0 v = {vddd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bbit3 a3 0 v = {vddd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bbit4 a4 0 v = {vddd}*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
bbit5 a5 0 v = {vddd}*(floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
xbuf0 d0 a0 vddd 0 sg13g2_buf_1
xbuf1 d1 a1 vddd 0 sg13g2_buf_1
xbuf2 d2 a2 vddd 0 sg13g2_buf_1
xbuf3 d3 a3 vddd 0 sg13g2_buf_1
xbuf4 d4 a4 vddd 0 sg13g2_buf_1
xbuf5 d5 a5 vddd 0 sg13g2_buf_1

.control
set num_threads=1

* output of every code
dc vcode 0 63 1
let codes = v(code)
let levels = v(outp) - v(outn)
let index = 0
while index lt 64
  let level_mv = levels[index]*1e3
  echo "code $&index: output $&level_mv mV"
  let index = index + 1
end

* least-squares line, then the step and integral errors against it
let mean_code = mean(codes)
let mean_level = mean(levels)
let slope = mean((codes - mean_code)*(levels - mean_level))/mean((codes - mean_code)^2)
let lsb = -slope
let dnl = (levels[0,62] - levels[1,63])/lsb - 1
let inl = (mean_level + slope*(codes - mean_code) - levels)/lsb
let lsb_mv = lsb*1e3
let range_mv = (levels[0] - levels[63])*1e3
let dnl_max_lsb = vecmax(abs(dnl))
let inl_max_lsb = vecmax(abs(inl))
echo "lsb_mv = $&lsb_mv"
echo "range_mv = $&range_mv"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
.endc
.end
