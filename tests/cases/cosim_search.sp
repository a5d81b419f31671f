Search logic through the co-simulation include
* Ideal sources clock the logic and hold the comparator level, so the search ends at
* code 63 with cmp at 1 and at code 0 with cmp at 0.
.param vddd = 1.2
.param cmp_level = 1
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tb/cosim.sp

Vvddd vddd 0 {vddd}
Vclock clk 0 pulse(0 {vddd} 25n 1n 1n 24n 50n)
Vreset rst_n 0 pwl(0 0 0.313u 0 0.314u {vddd})
Vcmp cmp 0 {cmp_level * vddd}

.control
tran 1n 4.6u
meas tran done_level find v(done) at=4.55u
let code = 0
foreach bit 0 1 2 3 4 5
  meas tran level find v(d$bit) at=4.55u
  let code = code + (level gt 0.6) * 2^$bit
end
echo "done_level = $&done_level"
echo "code = $&code"
.endc
.end
