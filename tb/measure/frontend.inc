* Whole-circuit figures
* Takes the nodes vcc, vddd, rst_n, done, d0 .. d5, outp and outn and the supply sources
* vvcc and vvddd of a transient with two calibrations (reset asserted at t_reset_N,
* released at t_release_N, deadline t_check_N at 100 clock cycles, offset averaged from
* 100 ns after done to the deadline) and a PRBS-7 pattern of prbs_bits whose judged
* period runs from t_prbs to t_prbs_end.
.control
meas tran vddd_level avg v(vddd) from=0 to=10n > /dev/null
let vth = vddd_level / 2
let out_diff = v(outp) - v(outn)
let errors = 0

* calibrations
foreach run 1 2
  let t_reset_now = t_reset_$run
  let t_release_now = t_release_$run
  let t_check_now = t_check_$run
  unlet done_peak released finished trimmed
  meas tran done_peak max v(done) from=$&t_release_now to=$&t_check_now > /dev/null
  let t_trimmed = t_check_now - 0.5u
  if done_peak lt vth
    echo "frontend miss: calibration $run, done missing after 100 cycles"
    let errors = errors + 1
  else
    meas tran released when v(rst_n)=vth rise=1 from=$&t_reset_now > /dev/null
    meas tran finished when v(done)=vth rise=1 from=$&t_release_now > /dev/null
    let cycles_now = ceil((finished - released) / t_clk - 1e-3)
    if cycles_now ne designed_cycles
      echo "frontend miss: calibration $run took $&cycles_now cycles"
      let errors = errors + 1
    end
    let t_trimmed = finished + 100n
  end

  meas tran trimmed avg out_diff from=$&t_trimmed to=$&t_check_now > /dev/null
  let offset_now = abs(trimmed) * 1e3
  if offset_now gt 8
    echo "frontend miss: calibration $run, offset $&offset_now mV after trim"
    let errors = errors + 1
  end

  let code_$run = 0
  foreach bit 0 1 2 3 4 5
    unlet level
    meas tran level find v(d$bit) at=$&t_check_now > /dev/null
    let code_$run = code_$run + (level gt vth) * 2^$bit
  end
end
if code_1 ne code_2
  echo "frontend miss: the second reset gave code $&code_2, the first $&code_1"
  let errors = errors + 1
end

* PRBS bits at the eye centre
* Each bit is sampled at its centre plus a latency of 0 to 7/16 of a bit, the latency with
* the widest eye. Latencies of half a bit or more are left out, because with them a
* pattern inverted and late by one bit would pass.
let bit_count = length(prbs_bits)
meas tran pattern_mean avg out_diff from=$&t_prbs to=$&t_prbs_end > /dev/null
let best_opening = -1
let best_phase = 0
foreach phase 0 1 2 3 4 5 6 7
  let opening = 1
  let index = 0
  while index lt bit_count
    let t_sample = t_prbs + (index + 0.5 + $phase / 16) * t_bit
    unlet sample
    meas tran sample find out_diff at=$&t_sample > /dev/null
    let signed = (sample - pattern_mean) * (2 * prbs_bits[index] - 1)
    if signed lt opening
      let opening = signed
    end
    let index = index + 1
  end
  if opening gt best_opening
    let best_opening = opening
    let best_phase = $phase
  end
end
let bit_errors = 0
let index = 0
while index lt bit_count
  let t_sample = t_prbs + (index + 0.5 + best_phase / 16) * t_bit
  unlet sample
  meas tran sample find out_diff at=$&t_sample > /dev/null
  let signed = (sample - pattern_mean) * (2 * prbs_bits[index] - 1)
  if signed lt 5e-3
    let bit_errors = bit_errors + 1
  end
  let index = index + 1
end
let errors = errors + bit_errors
let eye_mv = best_opening * 1e3

* supply power after done
let supply_power = -i(vvcc) * v(vcc) - i(vvddd) * v(vddd)
meas tran power_w avg supply_power from=$&t_power_from to=$&t_power_to > /dev/null
let power_mw = power_w * 1e3
let vcc_current = -i(vvcc)
let vddd_current = -i(vvddd)
meas tran vcc_a avg vcc_current from=$&t_power_from to=$&t_power_to > /dev/null
meas tran vddd_a avg vddd_current from=$&t_power_from to=$&t_power_to > /dev/null
let vcc_ma = vcc_a * 1e3
let vddd_ua = vddd_a * 1e6

echo "bit_errors = $&bit_errors"
echo "eye_opening_mv = $&eye_mv"
echo "code_first = $&code_1"
echo "code_second = $&code_2"
echo "errors = $&errors"
echo "power_mw = $&power_mw"
echo "vcc_ma = $&vcc_ma"
echo "vddd_ua = $&vddd_ua"
.endc
