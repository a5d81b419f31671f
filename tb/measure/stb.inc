* Worst margin of the two TIA loops
* The deck runs tb/measure/loop.inc for the signal loop and then the replica loop, keeping each
* margin in the variables margin_sig and margin_rep.
.control
if $?margin_sig & $?margin_rep
  let phase_margin_deg = $margin_sig
  if $margin_rep lt $margin_sig
    let phase_margin_deg = $margin_rep
  end
  echo "phase_margin_deg = $&phase_margin_deg"
end
.endc
