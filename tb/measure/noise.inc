* Noise figure
* Takes the integrated input-referred noise of the last noise analysis, which must run
* from 1 MHz to 1 GHz with a current source as its input.
.control
setplot previous
let band_error = abs(frequency[0] / 1e6 - 1) + abs(frequency[length(frequency) - 1] / 1e9 - 1)
if band_error gt 1e-6
  echo "Error: the noise analysis does not run from 1 MHz to 1 GHz"
  quit 1
end
setplot next

let inoise_na = inoise_total * 1e9
echo "inoise_na = $&inoise_na"
.endc
