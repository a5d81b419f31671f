* Calibration figures
* Takes the nodes vddd, rst_n, done, clk, d0 .. d5, outp and outn and the vector residual
* (the comparator's differential input) of a transient that holds
* three calibrations: a plain one released at t_release, one with an injected offset of
* +inject_codes codes released at t_release_plus, and one with -inject_codes codes
* released at t_release_minus. Each is read at its deadline (t_check, t_check_plus,
* t_check_minus), and the untrimmed offset is averaged in reset from
* t_untrimmed to t_release. The trimmed offset is averaged from 100 ns after done to the
* plain calibration's deadline.
.control
meas tran vddd_level avg v(vddd) from=0 to=10n > /dev/null
let vth = vddd_level / 2
let out_diff = v(outp) - v(outn)

* untrimmed offset at the reset code
meas tran untrimmed avg out_diff from=$&t_untrimmed to=$&t_release > /dev/null
let offset_untrimmed_mv = abs(untrimmed) * 1e3

* done within 100 cycles of each release
meas tran done_peak max v(done) from=$&t_release to=$&t_check > /dev/null
meas tran done_peak_plus max v(done) from=$&t_release_plus to=$&t_check_plus > /dev/null
meas tran done_peak_minus max v(done) from=$&t_release_minus to=$&t_check_minus > /dev/null
if (done_peak lt vth) + (done_peak_plus lt vth) + (done_peak_minus lt vth)
  echo "Error: done was not asserted by a deadline"
  quit 1
end

* cycles from reset release to done
meas tran released when v(rst_n)=vth rise=1 from=$&t_untrimmed > /dev/null
meas tran finished when v(done)=vth rise=1 from=$&t_release > /dev/null
let cycles = ceil((finished - released) / t_clk - 1e-3)

* filtered residual at each comparator decision of the plain calibration
* The deck defines the vector residual, the differential comparator input.
let edge = 1
while edge le cycles
  unlet edge_time edge_residual
  meas tran edge_time when v(clk)=vth rise=$&edge from=$&released > /dev/null
  meas tran edge_residual find residual at=$&edge_time > /dev/null
  let residual_uv = edge_residual * 1e6
  echo "decision $&edge: residual $&residual_uv uV"
  let edge = edge + 1
end

* trimmed offset after done
let t_trimmed = finished + 100n
meas tran trimmed avg out_diff from=$&t_trimmed to=$&t_check > /dev/null
let offset_mv = abs(trimmed) * 1e3

* codes at each deadline
let code = 0
let code_plus = 0
let code_minus = 0
foreach bit 0 1 2 3 4 5
  meas tran level_$bit find v(d$bit) at=$&t_check > /dev/null
  meas tran level_plus_$bit find v(d$bit) at=$&t_check_plus > /dev/null
  meas tran level_minus_$bit find v(d$bit) at=$&t_check_minus > /dev/null
  let code = code + (level_$bit gt vth) * 2^$bit
  let code_plus = code_plus + (level_plus_$bit gt vth) * 2^$bit
  let code_minus = code_minus + (level_minus_$bit gt vth) * 2^$bit
end

* injected offsets must move the code by their size
let polarity_errors = (abs(code_plus - code - inject_codes) gt 1) + (abs(code_minus - code + inject_codes) gt 1)

echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
let untrimmed_mv = untrimmed * 1e3
echo "offset_signed_untrimmed_mv = $&untrimmed_mv"
echo "cycles = $&cycles"
echo "code = $&code"
echo "offset_mv = $&offset_mv"
echo "code_plus = $&code_plus"
echo "code_minus = $&code_minus"
echo "polarity_errors = $&polarity_errors"
.endc
