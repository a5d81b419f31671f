* Loop phase margin
* The loop of each TIA is broken between its input node (sig_in, rep_in) and its feedback
* node (sig_fb, rep_fb) by a 0 V probe source from input to feedback (vprobe_sig,
* vprobe_rep), and a probe current source drives each input node (iprobe_sig, iprobe_rep).
* The deck runs two ac analyses, the first with 1 V in the voltage probes and the second
* with 1 A in the current probes, and the loop gain follows by combining both injections.
.control
setplot previous
set voltage_plot = $curplot
let tv_sig = -v(sig_fb) / v(sig_in)
let tv_rep = -v(rep_fb) / v(rep_in)
setplot next
let ti_sig = i(vprobe_sig) / (1 - i(vprobe_sig))
let ti_rep = i(vprobe_rep) / (1 - i(vprobe_rep))
let loop_sig = ({$voltage_plot}.tv_sig * ti_sig - 1) / ({$voltage_plot}.tv_sig + ti_sig + 2)
let loop_rep = ({$voltage_plot}.tv_rep * ti_rep - 1) / ({$voltage_plot}.tv_rep + ti_rep + 2)

* margin at the first unity crossing of each loop
let loop_sig_db = db(loop_sig)
let loop_rep_db = db(loop_rep)
let loop_sig_phase = cph(loop_sig) * 180 / pi
let loop_rep_phase = cph(loop_rep) * 180 / pi
meas ac unity_sig when loop_sig_db=0 fall=1 > /dev/null
meas ac unity_rep when loop_rep_db=0 fall=1 > /dev/null
meas ac phase_sig find loop_sig_phase at=unity_sig > /dev/null
meas ac phase_rep find loop_rep_phase at=unity_rep > /dev/null
let margin_sig = 180 + phase_sig
let margin_rep = 180 + phase_rep

* A loop of the wrong sign has its low-frequency phase near 180 degrees, where 180 plus the
* phase at unity gain would read as a wide margin. Print no margin for such a loop.
let low_sig_phase = loop_sig_phase[0]
let low_rep_phase = loop_rep_phase[0]
let sign_errors = 0
if real(loop_sig[0]) le 0
  echo "signal loop: low-frequency phase $&low_sig_phase deg is not that of negative feedback, no phase margin"
  let sign_errors = sign_errors + 1
else
  echo "phase_margin_sig_deg = $&margin_sig"
end
if real(loop_rep[0]) le 0
  echo "replica loop: low-frequency phase $&low_rep_phase deg is not that of negative feedback, no phase margin"
  let sign_errors = sign_errors + 1
else
  echo "phase_margin_rep_deg = $&margin_rep"
end

* worst of the two loops
if sign_errors eq 0
  let phase_margin_deg = margin_sig
  if margin_rep lt margin_sig
    let phase_margin_deg = margin_rep
  end
  echo "phase_margin_deg = $&phase_margin_deg"
end
.endc
