Synthetic DAC transfer at its carries
* A binary DAC of unit step {unit} whose bit 9 is short by {bit9_error} units and whose
* current has the sign {polarity}, read at the 21 carry codes.
.param unit = 0.1u
.param bit9_error = 0
.param polarity = 1
.param codes_given = 21
.csparam unit = {unit}
.csparam bit9_error = {bit9_error}
.csparam polarity = {polarity}
.csparam codes_given = {codes_given}
Vdummy dummy 0 1
Rdummy dummy 0 1k
.control
op
let codes = vector(21)
let index = 0
while index lt 10
  let codes[2 * index] = 2^index - 1
  let codes[2 * index + 1] = 2^index
  let index = index + 1
end
let codes[20] = 1023
let current = polarity * unit * (codes - bit9_error * (codes ge 512))
if codes_given lt 21
  let codes = codes[0,19]
  let current = current[0,19]
end
.endc
.include tb/measure/dc_dac.inc
.end
