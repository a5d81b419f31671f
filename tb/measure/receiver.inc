* Receiver figures
* Takes the nodes vddd, rst_n, done, d0 .. d5, la_outp, la_outn and los, the vectors outp and
* outn (the post-amplifier outputs),
* the supply sources vvcc, vvddd and vvcc_la, and the deck's schedule: the control variable
* calibrations lists the calibrations, the k-th released at t_release_k and read at its
* deadline t_check_k (100 clock cycles); the dark level of OUTP - OUTN is averaged from
* t_dark_from to t_dark_to; segments lists the light segments, the j-th with its steady light
* from t_light_j and a PRBS-7 pattern from t_prbs_j whose second period is judged (acquisition
* is read in between); los_checks lists the checks of LOS, the k-th at t_los_k against
* los_expected_k (1 asserted).
.control
meas tran vddd_level avg v(vddd) from=0 to=10n > /dev/null
let vth = vddd_level / 2
let out_diff = outp - outn
let la_diff = v(la_outp) - v(la_outn)
let errors = 0

* calibrations
let code_1 = -1
let code_2 = -1
foreach index $calibrations
  let t_release_now = t_release_$index
  let t_check_now = t_check_$index
  let t_before = t_release_now - 50n
  unlet done_peak finished released trimmed
  meas tran done_peak max v(done) from=$&t_release_now to=$&t_check_now > /dev/null
  let t_trimmed = t_check_now - 0.5u
  if done_peak lt vth
    echo "receiver miss: calibration $index, done missing after 100 cycles"
    let errors = errors + 1
  else
    meas tran released when v(rst_n)=vth rise=1 from=$&t_before > /dev/null
    meas tran finished when v(done)=vth rise=1 from=$&t_release_now > /dev/null
    let cycles_now = ceil((finished - released) / t_clk - 1e-3)
    if cycles_now ne designed_cycles
      echo "receiver miss: calibration $index took $&cycles_now cycles"
      let errors = errors + 1
    end
    let t_trimmed = finished + 100n
  end
  meas tran trimmed avg out_diff from=$&t_trimmed to=$&t_check_now > /dev/null
  let offset_now = abs(trimmed) * 1e3
  echo "receiver: calibration $index, offset $&offset_now mV after trim"
  if offset_now gt 8
    echo "receiver miss: calibration $index, offset $&offset_now mV after trim"
    let errors = errors + 1
  end
  let code_now = 0
  foreach bit 0 1 2 3 4 5
    unlet level
    meas tran level find v(d$bit) at=$&t_check_now > /dev/null
    let code_now = code_now + (level gt vth) * 2^$bit
  end
  let code_$index = code_now
end
if code_2 ge 0
  if code_1 ne code_2
    echo "receiver miss: the second reset gave code $&code_2, the first $&code_1"
    let errors = errors + 1
  end
end

* dark level after trim, the reference of the centring
meas tran dark_level avg out_diff from=$&t_dark_from to=$&t_dark_to > /dev/null
let dark_mv = dark_level * 1e3

* light segments
* Acquisition ends at the last mean over two pattern periods (203.2 ns) of OUTP - OUTN
* outside 3 mV of the dark level before the judged pattern starts, taken every 100 ns. A
* segment still outside at its end reads its full length.
let bit_count = length(prbs_bits)
let centring_worst = 0
let acquisition_worst = 0
let eye_worst = 1e6
let bit_errors = 0
foreach segment $segments
  let t_light_now = t_light_$segment
  let t_prbs_now = t_prbs_$segment
  let t_settled = t_light_now
  let t_window = t_light_now
  let window_length = 2 * bit_count * t_bit
  let outside = 0
  while t_window + window_length le t_prbs_now
    unlet window_mean
    let t_window_end = t_window + window_length
    meas tran window_mean avg out_diff from=$&t_window to=$&t_window_end > /dev/null
    let outside = abs(window_mean - dark_level) gt 3m
    if outside
      let t_settled = t_window_end
    end
    let t_window = t_window + 100n
  end
  let acquisition_us = (t_settled - t_light_now) * 1e6
  if outside
    echo "receiver miss: segment $segment not acquired by its pattern, $&acquisition_us us after the light"
    let errors = errors + 1
  else
    if acquisition_us gt 10
      echo "receiver miss: segment $segment acquired in $&acquisition_us us"
      let errors = errors + 1
    end
  end
  if acquisition_us gt acquisition_worst
    let acquisition_worst = acquisition_us
  end

  * centring over the judged period of the pattern
  let t_judged = t_prbs_now + bit_count * t_bit
  let t_judged_end = t_judged + bit_count * t_bit
  unlet judged_mean
  meas tran judged_mean avg out_diff from=$&t_judged to=$&t_judged_end > /dev/null
  let centring_mv = abs(judged_mean - dark_level) * 1e3
  if centring_mv gt 3
    echo "receiver miss: segment $segment centred $&centring_mv mV from the dark level"
    let errors = errors + 1
  end
  if centring_mv gt centring_worst
    let centring_worst = centring_mv
  end

  * bits about zero at the limiting amplifier output
  * The sampling phase with the widest eye is taken from 0 to 2 bits of latency in steps of
  * 1/8 bit. The complement of a PRBS-7 period is no shift of it, so no latency lets an
  * inverted output pass.
  let best_opening = -10
  let best_phase = 0
  let phase = 0
  while phase lt 16
    let opening = 10
    let bit = 0
    while bit lt bit_count
      unlet sample
      let t_sample = t_judged + (bit + 0.5 + phase / 8) * t_bit
      meas tran sample find la_diff at=$&t_sample > /dev/null
      let signed = sample * (2 * prbs_bits[bit] - 1)
      if signed lt opening
        let opening = signed
      end
      let bit = bit + 1
    end
    if opening gt best_opening
      let best_opening = opening
      let best_phase = phase
    end
    let phase = phase + 1
  end
  let segment_errors = 0
  let bit = 0
  while bit lt bit_count
    unlet sample
    let t_sample = t_judged + (bit + 0.5 + best_phase / 8) * t_bit
    meas tran sample find la_diff at=$&t_sample > /dev/null
    if sample * (2 * prbs_bits[bit] - 1) le 0
      let segment_errors = segment_errors + 1
    end
    let bit = bit + 1
  end
  let eye_mv = best_opening * 1e3
  let latency_bits = best_phase / 8
  echo "receiver: segment $segment, acquisition $&acquisition_us us, centring $&centring_mv mV, eye $&eye_mv mV at $&latency_bits bits, $&segment_errors bit errors"
  let bit_errors = bit_errors + segment_errors
  if eye_mv lt eye_worst
    let eye_worst = eye_mv
  end
end
let errors = errors + bit_errors

* loss of signal at the end of each segment
let los_errors = 0
foreach index $los_checks
  let t_los_now = t_los_$index
  let expected = los_expected_$index
  unlet los_level
  meas tran los_level find v(los) at=$&t_los_now > /dev/null
  if (los_level gt vth) ne expected
    echo "receiver miss: LOS check $index read $&los_level V"
    let los_errors = los_errors + 1
  end
end
let errors = errors + los_errors

* power after the trim, dark
let supply_power = -i(vvcc) * v(vcc) - i(vvddd) * v(vddd)
let la_supply_power = -i(vvcc_la) * v(vcc_la)
meas tran power_w avg supply_power from=$&t_dark_from to=$&t_dark_to > /dev/null
meas tran la_power_w avg la_supply_power from=$&t_dark_from to=$&t_dark_to > /dev/null
let power_mw = power_w * 1e3
let la_power_mw = la_power_w * 1e3

echo "dark_mv = $&dark_mv"
echo "bit_errors = $&bit_errors"
echo "los_errors = $&los_errors"
echo "eye_opening_mv = $&eye_worst"
echo "centring_mv = $&centring_worst"
echo "acquisition_us = $&acquisition_worst"
echo "code_first = $&code_1"
echo "code_second = $&code_2"
echo "errors = $&errors"
echo "power_mw = $&power_mw"
echo "la_power_mw = $&la_power_mw"
.endc
