* Loop phase margin
* The variable loop names one loop, broken between its input node ({loop}_in) and its feedback
* node ({loop}_fb) by a 0 V probe source from input to feedback (vprobe_{loop}), with a probe
* current source driving the input node. The deck runs two ac analyses, the first with 1 V in
* the voltage probe and the second with 1 A in the current probe, and sets loop before this
* include. The loop gain follows by combining both injections. The margin is left in the
* variable margin_{loop}, which stays unset for a loop of the wrong sign.
.control
unset margin_{$loop}
setplot previous
set voltage_plot = $curplot
let tv_{$loop} = -v({$loop}_fb) / v({$loop}_in)
setplot next
let ti_{$loop} = i(vprobe_{$loop}) / (1 - i(vprobe_{$loop}))
let loop_{$loop} = ({$voltage_plot}.tv_{$loop} * ti_{$loop} - 1) / ({$voltage_plot}.tv_{$loop} + ti_{$loop} + 2)

* margin at the first unity crossing
let loop_{$loop}_db = db(loop_{$loop})
let loop_{$loop}_phase = cph(loop_{$loop}) * 180 / pi
meas ac unity_{$loop} when loop_{$loop}_db=0 fall=1 > /dev/null
meas ac phase_{$loop} find loop_{$loop}_phase at=unity_{$loop} > /dev/null
let margin = 180 + phase_{$loop}

* A loop of the wrong sign has its low-frequency phase near 180 degrees, where 180 plus the
* phase at unity gain would read as a wide margin. Print no margin for such a loop.
let loop_gain = loop_{$loop}
let loop_phase = loop_{$loop}_phase
let low_phase = loop_phase[0]
if real(loop_gain[0]) le 0
  echo "$loop loop: low-frequency phase $&low_phase deg is not that of negative feedback, no phase margin"
else
  let unity_mhz = unity_{$loop} / 1e6
  echo "unity_{$loop}_mhz = $&unity_mhz"
  echo "phase_margin_{$loop}_deg = $&margin"
  set margin_{$loop} = "$&margin"
end
.endc
