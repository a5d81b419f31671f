Receiver headroom under steady light cancelled by the DC code
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/frontend.spice
.include spice/receiver.spice
.include tb/receiver_bench.inc
.include tb/receiver_nodeset.inc
.include tb/fixed_code.inc

* steady photocurrent beside the dark current, given by the bench command
Ilight vcc pd_inner dc {light}
.csparam photo = {light}

* offset loop running, as after an acquisition
Vhold hold_level 0 0
Xbuffer_hold la_hold hold_level vddd 0 sg13g2_buf_1

Xrx in vcc la_outp la_outn los clk cmp d0 d1 d2 d3 d4 d5 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 track
+ la_hold vcc vcc_la vddd 0 ib_cas ib_dac ib_dc ib_la ib_los receiver

.control
set num_threads=1
set photo = "$&photo"

* dark level at the trim code, DC code 0
alterparam light = 0
reset
op
let dark = (v(xrx.outp) - v(xrx.outn)) * 1e3
set dark_mv = "$&dark"
echo "vce_light: dark OUTP - OUTN $dark_mv mV"

* search the DC code that brings OUTP - OUTN back to its dark level
* A higher code sources more current into REP_IN and lowers OUTP - OUTN, so a trial bit is
* kept while the output still sits above the dark level. Values pass between operating
* points in variables, because each op starts a plot of its own.
set code = 0
if $photo gt 0
  alterparam light = $photo
  set weight = 512
  while $weight ge 1
    let next = $code + $weight
    set trial = "$&next"
    alterparam dc_code = $trial
    reset
    op
    let diff = (v(xrx.outp) - v(xrx.outn)) * 1e3
    echo "vce_light: code $trial, OUTP - OUTN $&diff mV"
    if diff gt $dark_mv
      set code = $trial
    end
    let half = floor($weight / 2)
    set weight = "$&half"
  end

  * final point at the code found
  alterparam dc_code = $code
  reset
  op
end

let residual_mv = (v(xrx.outp) - v(xrx.outn)) * 1e3 - $dark_mv
let out_cm_v = (v(xrx.outp) + v(xrx.outn)) / 2
let tia_out_v = v(xrx.xfe.tia_out)
echo "dc_code = $code"
echo "residual_mv = $&residual_mv"
echo "out_cm_v = $&out_cm_v"
echo "tia_out_v = $&tia_out_v"
.endc
.include npn_probes.inc
.end
