* Trim DAC block bench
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
ccas vcas 0 2p

xpost inp inn outp outn vcas vcc 0 postamp

* next stage and calibration filter
cloadp outp 0 100f
cloadn outn 0 100f
rnext outp outn 5k
xrfp outp fp 0 rppd w=0.5u l=19u
xrfn outn fn 0 rppd w=0.5u l=19u
xcfp fp 0 cap_cmim w=10u l=10u
xcfn fn 0 cap_cmim w=10u l=10u
ccmpp fp 0 0.5p
ccmpn fn 0 0.5p

* DAC, its outputs through ammeters
ibdac vccdac ib_dac 6.5u
vsensep outp ioutp 0
vsensen outn ioutn 0
xdac d0 d1 d2 d3 d4 d5 ioutp ioutn vccdac vddd 0 ib_dac trim_dac

* code through the logic output buffers
* Each code is held for 100 ns. The sequence covers full scale and the major carries, then toggles
* every bit from code 0 and from code 63.
vbit0 src0 0 pwl(
+ 0 0 100n 0 101n {vddd} 300n {vddd} 301n 0 400n 0 401n {vddd} 500n {vddd} 501n 0
+ 600n 0 601n {vddd} 700n {vddd} 701n 0 800n 0 801n {vddd} 900n {vddd} 901n 0
+ 1000n 0 1001n {vddd} 1100n {vddd} 1101n 0 1300n 0 1301n {vddd} 1400n {vddd} 1401n 0
+ 2500n 0 2501n {vddd} 2600n {vddd} 2601n 0 2700n 0 2701n {vddd})
vbit1 src1 0 pwl(
+ 0 0 100n 0 101n {vddd} 300n {vddd} 301n 0 400n 0 401n {vddd} 500n {vddd} 501n 0
+ 600n 0 601n {vddd} 700n {vddd} 701n 0 800n 0 801n {vddd} 900n {vddd} 901n 0
+ 1100n 0 1101n {vddd} 1200n {vddd} 1201n 0 1500n 0 1501n {vddd} 1600n {vddd} 1601n 0
+ 2500n 0 2501n {vddd} 2800n {vddd} 2801n 0 2900n 0 2901n {vddd})
vbit2 src2 0 pwl(
+ 0 0 100n 0 101n {vddd} 300n {vddd} 301n 0 400n 0 401n {vddd} 500n {vddd} 501n 0
+ 600n 0 601n {vddd} 700n {vddd} 701n 0 900n 0 901n {vddd} 1000n {vddd} 1001n 0
+ 1700n 0 1701n {vddd} 1800n {vddd} 1801n 0 2500n 0 2501n {vddd} 3000n {vddd} 3001n 0
+ 3100n 0 3101n {vddd})
vbit3 src3 0 pwl(
+ 0 0 100n 0 101n {vddd} 300n {vddd} 301n 0 400n 0 401n {vddd} 500n {vddd} 501n 0
+ 700n 0 701n {vddd} 800n {vddd} 801n 0 1900n 0 1901n {vddd} 2000n {vddd} 2001n 0
+ 2500n 0 2501n {vddd} 3200n {vddd} 3201n 0 3300n 0 3301n {vddd})
vbit4 src4 0 pwl(
+ 0 0 100n 0 101n {vddd} 300n {vddd} 301n 0 500n 0 501n {vddd} 600n {vddd} 601n 0
+ 2100n 0 2101n {vddd} 2200n {vddd} 2201n 0 2500n 0 2501n {vddd} 3400n {vddd} 3401n 0
+ 3500n 0 3501n {vddd})
vbit5 src5 0 pwl(
+ 0 0 100n 0 101n {vddd} 200n {vddd} 201n 0 300n 0 301n {vddd} 400n {vddd} 401n 0
+ 2300n 0 2301n {vddd} 2400n {vddd} 2401n 0 2500n 0 2501n {vddd} 3600n {vddd} 3601n 0
+ 3700n 0 3701n {vddd})
rsrc0 src0 a0 50
rsrc1 src1 a1 50
rsrc2 src2 a2 50
rsrc3 src3 a3 50
rsrc4 src4 a4 50
rsrc5 src5 a5 50
xbuf0 d0 a0 vddd 0 sg13g2_buf_1
xbuf1 d1 a1 vddd 0 sg13g2_buf_1
xbuf2 d2 a2 vddd 0 sg13g2_buf_1
xbuf3 d3 a3 vddd 0 sg13g2_buf_1
xbuf4 d4 a4 vddd 0 sg13g2_buf_1
xbuf5 d5 a5 vddd 0 sg13g2_buf_1

.control
set num_threads=1
save v(outp) v(outn) i(vsensep) i(vsensen) i(vccdac)

echo "trim_dac: transient over 38 codes"
tran 0.1n 3.8u 0 0.5n

* settled level and steering current of every code
compose codes values 0 63 31 32 15 16 7 8 3 4 1 2 0 1 0 2 0 4 0 8 0 16 0 32 0 63 62 63 61 63 59 63 55 63 47 63 31 63
let count = length(codes)
let diff = v(outp) - v(outn)
let steer = i(vsensep) - i(vsensen)
let level = codes*0
let flow = codes*0
let settle = codes*0
let step = 0
while step lt count
  let t_end = (step + 1)*100e-9
  let t_from = t_end - 10e-9
  meas tran diff_avg avg diff from=$&t_from to=$&t_end
  meas tran steer_avg avg steer from=$&t_from to=$&t_end
  let level[step] = diff_avg
  let flow[step] = steer_avg
  if step gt 0
    let t_check = step*100e-9 + 10e-9
    meas tran steer_check find steer at=$&t_check
    let settle[step] = steer_check
  end
  let step = step + 1
end

* step size and range, code 0 to 63
let range = level[0] - level[1]
let lsb = range/63
let range_mv = range*1e3
let lsb_mv = lsb*1e3
echo "lsb_mv = $&lsb_mv"
echo "range_mv = $&range_mv"

* major carries 31-32, 15-16, 7-8, 3-4, 1-2 and 0-1
let dnl_max = 0
foreach first 2 4 6 8 10 12
  let below = codes[$first]
  let above = codes[$first + 1]
  let dnl = (level[$first] - level[$first + 1])/lsb - 1
  echo "trim_dac: carry $&below to $&above, dnl $&dnl"
  if abs(dnl) gt dnl_max
    let dnl_max = abs(dnl)
  end
end
echo "dnl_max_lsb = $&dnl_max"

* single-bit transitions, 10 ns after the source edge
* A transition fails when the steering current moves less than half its step, or is still more than
* a tenth of the step away from its final value. Step 25 (code 0 to 63) moves every bit and is skipped.
let errors = 0
let step = 13
while step lt count
  if step ne 25
    let before = codes[step - 1]
    let after = codes[step]
    let full = 2*6.5e-6*abs(after - before)
    let moved = abs(flow[step] - flow[step - 1])
    let residual = abs(settle[step] - flow[step])
    let share = residual/full
    echo "trim_dac: code $&before to $&after, moved $&moved A, left at 10 ns $&share of the step"
    if moved lt 0.5*full
      let errors = errors + 1
      echo "trim_dac: code $&before to $&after did not steer"
    else
      if residual gt 0.1*full
        let errors = errors + 1
        echo "trim_dac: code $&before to $&after not settled at 10 ns"
      end
    end
  end
  let step = step + 1
end
echo "shifter_errors = $&errors"

* DAC supply current at code 63, own pin and both outputs
let drawn = i(vsensep) + i(vsensen) - i(vccdac)
meas tran drawn_avg avg drawn from=190e-9 to=200e-9
let supply_ma = drawn_avg*1e3
echo "supply_ma = $&supply_ma"
.endc
.end
