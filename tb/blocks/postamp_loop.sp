* Post-amplifier common-mode loop stability

.param light=0
.param va=1 ia=0
.options method=gear reltol=1e-4

* supplies
vcc vcc 0 {vdd}

* real TIA core, the light cancelled at its replica input
.include tb/blocks/postamp_core.inc

* both post-amplifiers near their bias point
.nodeset v(outp)=1.9 v(outn)=1.9 v(xstage.top)=2.1 v(xstage.colp)=0.8 v(xstage.coln)=0.8
+ v(xstage.emp)=0.19 v(xstage.emn)=0.19 v(xstage.tail)=0.17
.nodeset v(closed_p)=1.9 v(closed_n)=1.9 v(xdut.xstage.top)=2.1 v(xdut.xstage.colp)=0.8
+ v(xdut.xstage.coln)=0.8 v(xdut.xstage.emp)=0.19 v(xdut.xstage.emn)=0.19 v(xdut.xstage.tail)=0.17

* post-amplifier with its common-mode loop broken at the sink's gate
xstage rep_out tia_out outp outn cm_in vcas vcc 0 postamp_stage
xcm outp outn cm_fb vcc 0 postamp_cm
vprobe_cm cm_in cm_fb dc 0 ac {va}
iprobe_cm 0 cm_in dc 0 ac {ia}

* the same post-amplifier closed, on the same core outputs, for the common mode it holds
xdut rep_out tia_out closed_p closed_n vcas vcc 0 postamp

* DAC outputs, next stage and calibration filter on each copy
.subckt postamp_load outp outn code=32 unit=6.5u
idacp outp 0 {code*unit}
idacn outn 0 {(63-code)*unit}
cdacp outp 0 32f
cdacn outn 0 32f
cloadp outp 0 100f
cloadn outn 0 100f
rnext outp outn 5k
xrfp outp fp 0 rppd w=0.5u l=19u
xrfn outn fn 0 rppd w=0.5u l=19u
xcfp fp 0 cap_cmim w=10u l=10u
xcfn fn 0 cap_cmim w=10u l=10u
ccmpp fp 0 0.5p
ccmpn fn 0 0.5p
.ends postamp_load
xload outp outn postamp_load
xload_closed closed_p closed_n postamp_load

.control
set num_threads=1
set loop = cm

* dark
echo "postamp_loop: dark"
op
let cm = (v(closed_p) + v(closed_n)) / 2
set cm_dark = "$&cm"
ac dec 40 1e3 1e11
alterparam va = 0
alterparam ia = 1
reset
ac dec 40 1e3 1e11
.endc
.include tb/measure/loop.inc
.control
if $?margin_cm
  set margin_dark = $margin_cm
end

* 100 uA of light, cancelled at the replica
echo "postamp_loop: 100 uA cancelled"
alterparam light = 100u
alterparam va = 1
alterparam ia = 0
reset
op
let cm = (v(closed_p) + v(closed_n)) / 2
let shift_mv = (cm - $cm_dark) * 1e3
echo "out_cm_dark_v = $cm_dark"
echo "out_cm_light_v = $&cm"
echo "cm_shift_mv = $&shift_mv"
ac dec 40 1e3 1e11
alterparam va = 0
alterparam ia = 1
reset
ac dec 40 1e3 1e11
.endc
.include tb/measure/loop.inc
.control
if $?margin_dark & $?margin_cm
  let margin_cm_deg = $margin_dark
  if $margin_cm lt $margin_dark
    let margin_cm_deg = $margin_cm
  end
  echo "cm_margin_dark_deg = $margin_dark"
  echo "cm_margin_light_deg = $margin_cm"
  echo "cm_margin_deg = $&margin_cm_deg"
end
.endc
.end
