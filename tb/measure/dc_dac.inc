* DAC transfer figures
* Takes the vectors codes and current (the current that the DAC sources into the replica
* input, positive into the node) at 21 codes: 2^b - 1 and 2^b for b = 0 to 9, then 1023.
.control
let count = length(current)
if count ne 21
  echo "dc_dac: expected 21 codes, got $&count, so no figure is printed"
  quit 1
end
let expected = 0
let index = 0
while index lt 10
  if codes[2 * index] ne 2^index - 1 or codes[2 * index + 1] ne 2^index
    let expected = 1
  end
  let index = index + 1
end
if codes[20] ne 1023 or expected ne 0
  echo "dc_dac: the codes are not the carries 2^b - 1 and 2^b and then 1023, so no figure is printed"
  quit 1
end

* step at each carry, against the mean step
let lsb = (current[20] - current[0]) / 1023
let steps = vector(10)
let nonmonotonic = 0
let index = 0
while index lt 10
  let steps[index] = current[2 * index + 1] - current[2 * index]
  if steps[index] le 0
    let nonmonotonic = nonmonotonic + 1
  end
  let index = index + 1
end
let dnl = steps / lsb - 1
let range_ua = (current[20] - current[0]) * 1e6
let first_step_ua = steps[0] * 1e6
let low_step_ua = vecmax(steps[0,6]) * 1e6
let dnl_min_lsb = vecmin(dnl)
let dnl_max_lsb = vecmax(dnl)
let idle_na = current[0] * 1e9
echo "range_ua = $&range_ua"
echo "first_step_ua = $&first_step_ua"
echo "low_step_ua = $&low_step_ua"
echo "dnl_min_lsb = $&dnl_min_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "nonmonotonic_steps = $&nonmonotonic"
echo "idle_na = $&idle_na"
.endc
