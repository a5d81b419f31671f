Limiting amplifier block bench

* post-amplifier output: common mode from VCC, 150 Ohm and 20 fF a side
.param cm_drop = 0.54
.param drive = 10m
.param step_from = 0
.param step_to = 0
.param bit = 0.8n
.param edge = 100p

* supplies and bias
vcc_la vcc_la 0 {vcc_la}
vcc vcc 0 {vdd}
vvddd vddd 0 {vddd}
iib vcc_la ib_la 100u

* source, positive side
* A 0101 pattern of drive peak-to-peak starts from zero, so the operating point is balanced.
* Its 20 bits end at 16.2 ns, which leaves the long offset transient free of breakpoints.
* A step of the input offset from step_from to step_to at 1 ns starts the loop off balance.
vcm_drop vcc cm {cm_drop}
vdrive_p drive_p cm dc 0 ac 0.5
+ pwl(0 0 0.2n 0 {0.2n+0*bit+edge} {drive/4} {0.2n+1*bit} {drive/4} 
+ {0.2n+1*bit+edge} {-drive/4} {0.2n+2*bit} {-drive/4} {0.2n+2*bit+edge} {drive/4} 
+ {0.2n+3*bit} {drive/4} {0.2n+3*bit+edge} {-drive/4} {0.2n+4*bit} {-drive/4} 
+ {0.2n+4*bit+edge} {drive/4} {0.2n+5*bit} {drive/4} {0.2n+5*bit+edge} {-drive/4} 
+ {0.2n+6*bit} {-drive/4} {0.2n+6*bit+edge} {drive/4} {0.2n+7*bit} {drive/4} 
+ {0.2n+7*bit+edge} {-drive/4} {0.2n+8*bit} {-drive/4} {0.2n+8*bit+edge} {drive/4} 
+ {0.2n+9*bit} {drive/4} {0.2n+9*bit+edge} {-drive/4} {0.2n+10*bit} {-drive/4} 
+ {0.2n+10*bit+edge} {drive/4} {0.2n+11*bit} {drive/4} {0.2n+11*bit+edge} {-drive/4} 
+ {0.2n+12*bit} {-drive/4} {0.2n+12*bit+edge} {drive/4} {0.2n+13*bit} {drive/4} 
+ {0.2n+13*bit+edge} {-drive/4} {0.2n+14*bit} {-drive/4} {0.2n+14*bit+edge} {drive/4} 
+ {0.2n+15*bit} {drive/4} {0.2n+15*bit+edge} {-drive/4} {0.2n+16*bit} {-drive/4} 
+ {0.2n+16*bit+edge} {drive/4} {0.2n+17*bit} {drive/4} {0.2n+17*bit+edge} {-drive/4} 
+ {0.2n+18*bit} {-drive/4} {0.2n+18*bit+edge} {drive/4} {0.2n+19*bit} {drive/4} 
+ {0.2n+19*bit+edge} {-drive/4} {0.2n+20*bit} {-drive/4})
vstep_p source_p drive_p pwl(0 {step_from/2} 1n {step_from/2} 1.1n {step_to/2})
rsource_p source_p pin_p 150
csource_p pin_p 0 20f
vmeas_p pin_p inp 0

* source, negative side
vdrive_n drive_n cm dc 0 ac 0.5 180
+ pwl(0 0 0.2n 0 {0.2n+0*bit+edge} {-drive/4} {0.2n+1*bit} {-drive/4} 
+ {0.2n+1*bit+edge} {drive/4} {0.2n+2*bit} {drive/4} {0.2n+2*bit+edge} {-drive/4} 
+ {0.2n+3*bit} {-drive/4} {0.2n+3*bit+edge} {drive/4} {0.2n+4*bit} {drive/4} 
+ {0.2n+4*bit+edge} {-drive/4} {0.2n+5*bit} {-drive/4} {0.2n+5*bit+edge} {drive/4} 
+ {0.2n+6*bit} {drive/4} {0.2n+6*bit+edge} {-drive/4} {0.2n+7*bit} {-drive/4} 
+ {0.2n+7*bit+edge} {drive/4} {0.2n+8*bit} {drive/4} {0.2n+8*bit+edge} {-drive/4} 
+ {0.2n+9*bit} {-drive/4} {0.2n+9*bit+edge} {drive/4} {0.2n+10*bit} {drive/4} 
+ {0.2n+10*bit+edge} {-drive/4} {0.2n+11*bit} {-drive/4} {0.2n+11*bit+edge} {drive/4} 
+ {0.2n+12*bit} {drive/4} {0.2n+12*bit+edge} {-drive/4} {0.2n+13*bit} {-drive/4} 
+ {0.2n+13*bit+edge} {drive/4} {0.2n+14*bit} {drive/4} {0.2n+14*bit+edge} {-drive/4} 
+ {0.2n+15*bit} {-drive/4} {0.2n+15*bit+edge} {drive/4} {0.2n+16*bit} {drive/4} 
+ {0.2n+16*bit+edge} {-drive/4} {0.2n+17*bit} {-drive/4} {0.2n+17*bit+edge} {drive/4} 
+ {0.2n+18*bit} {drive/4} {0.2n+18*bit+edge} {-drive/4} {0.2n+19*bit} {-drive/4} 
+ {0.2n+19*bit+edge} {drive/4} {0.2n+20*bit} {drive/4})
vstep_n source_n drive_n pwl(0 {-step_from/2} 1n {-step_from/2} 1.1n {-step_to/2})
rsource_n source_n pin_n 150
csource_n pin_n 0 20f
vmeas_n pin_n inn 0

* amplifier and its load
* HOLD low: the offset loop runs; the hold transient raises it
.param hold_on = 0
vhold hold 0 {hold_on * vddd}
xdut inp inn outp outn hold vcc_la vddd 0 ib_la limiting_amp
cload_p outp 0 100f
cload_n outn 0 100f
rload outp outn 5k

* second amplifier with the offset loop opened between integrator and transconductor
.param va = 1
.param ia = 0
vloop_la loop_vcc_la 0 {vcc_la}
iloop_ib loop_vcc_la loop_ib_la 100u
rloop_p cm loop_inp 150
rloop_n cm loop_inn 150
cloop_inp loop_inp 0 20f
cloop_inn loop_inn 0 20f
xloop_gain loop_inp loop_inn loop_outp loop_outn loop_fbp loop_fbn loop_vcc_la 0 loop_ib_la
+ limiting_amp_gain
xloop_integrator loop_outp loop_outn loop_filter_p loop_filter_n loop_vcc_la loop_vcc_la 0 loop_ib_la
+ limiting_amp_integrator
vprobe_p loop_fbp loop_filter_p dc 0 ac {va}
vprobe_n loop_fbn loop_filter_n dc 0 ac {va} 180
iprobe_p 0 loop_fbp dc 0 ac {ia}
iprobe_n 0 loop_fbn dc 0 ac {ia} 180
cloop_outp loop_outp 0 100f
cloop_outn loop_outn 0 100f
rloop loop_outp loop_outn 5k

* HOLD's level shifter is a latch: start it in the state that HOLD asks for
.nodeset v(xdut.hold_n)={vcc_la * (1 - hold_on)} v(xdut.hold_p)={vcc_la * hold_on}

* start near the bias point, because the self-heating HBT models stall from zero
.nodeset v(ib_la)=0.88 v(loop_ib_la)=0.88
+ v(outp)={vcc_la-0.18} v(outn)={vcc_la-0.18} v(xdut.fbp)={vcc_la-0.6} v(xdut.fbn)={vcc_la-0.6}
+ v(xdut.xgain.s1p)={vcc_la-0.22} v(xdut.xgain.s1n)={vcc_la-0.22} v(xdut.xgain.f1p)={vcc_la-1.03} v(xdut.xgain.f1n)={vcc_la-1.03}
+ v(xdut.xgain.s2p)={vcc_la-0.15} v(xdut.xgain.s2n)={vcc_la-0.15} v(xdut.xgain.f2p)={vcc_la-0.96} v(xdut.xgain.f2n)={vcc_la-0.96}
+ v(xdut.xgain.s3p)={vcc_la-0.15} v(xdut.xgain.s3n)={vcc_la-0.15} v(xdut.xgain.f3p)={vcc_la-0.96} v(xdut.xgain.f3n)={vcc_la-0.96}
+ v(xdut.xgain.e1)={vdd-1.35} v(xdut.xgain.e2)=0.7 v(xdut.xgain.e3)=0.7 v(xdut.xgain.e4)=0.7 v(xdut.xgain.vcas)={vcc_la-0.29}
+ v(xdut.xgain.tc)={vcc_la-1.58}
+ v(xdut.xgain.c2p)={vcc_la-1.12} v(xdut.xgain.c2n)={vcc_la-1.12} v(xdut.xgain.c3p)={vcc_la-1.12} v(xdut.xgain.c3n)={vcc_la-1.12}
+ v(xdut.xgain.c4p)={vcc_la-1.11} v(xdut.xgain.c4n)={vcc_la-1.11}
+ v(xdut.xintegrator.xp)={vcc_la-0.18} v(xdut.xintegrator.xn)={vcc_la-0.18} v(xdut.xintegrator.xpa)={vcc_la-0.18} v(xdut.xintegrator.xna)={vcc_la-0.18}
+ v(xdut.xintegrator.is)={vcc_la-1.13} v(xdut.xintegrator.sink)={vcc_la-1.55} v(xdut.xintegrator.sink_e)=0.14
+ v(loop_outp)={vcc_la-0.18} v(loop_outn)={vcc_la-0.18} v(loop_fbp)={vcc_la-0.6} v(loop_fbn)={vcc_la-0.6}
+ v(loop_filter_p)={vcc_la-0.6} v(loop_filter_n)={vcc_la-0.6}
+ v(xloop_gain.s1p)={vcc_la-0.22} v(xloop_gain.s1n)={vcc_la-0.22} v(xloop_gain.f1p)={vcc_la-1.03} v(xloop_gain.f1n)={vcc_la-1.03}
+ v(xloop_gain.s2p)={vcc_la-0.15} v(xloop_gain.s2n)={vcc_la-0.15} v(xloop_gain.f2p)={vcc_la-0.96} v(xloop_gain.f2n)={vcc_la-0.96}
+ v(xloop_gain.s3p)={vcc_la-0.15} v(xloop_gain.s3n)={vcc_la-0.15} v(xloop_gain.f3p)={vcc_la-0.96} v(xloop_gain.f3n)={vcc_la-0.96}
+ v(xloop_gain.e1)={vdd-1.35} v(xloop_gain.e2)=0.7 v(xloop_gain.e3)=0.7 v(xloop_gain.e4)=0.7 v(xloop_gain.vcas)={vcc_la-0.29}
+ v(xloop_gain.tc)={vcc_la-1.58}
+ v(xloop_gain.c2p)={vcc_la-1.12} v(xloop_gain.c2n)={vcc_la-1.12} v(xloop_gain.c3p)={vcc_la-1.12} v(xloop_gain.c3n)={vcc_la-1.12}
+ v(xloop_gain.c4p)={vcc_la-1.11} v(xloop_gain.c4n)={vcc_la-1.11}
+ v(xloop_integrator.xp)={vcc_la-0.18} v(xloop_integrator.xn)={vcc_la-0.18} v(xloop_integrator.xpa)={vcc_la-0.18} v(xloop_integrator.xna)={vcc_la-0.18}
+ v(xloop_integrator.is)={vcc_la-1.13} v(xloop_integrator.sink)={vcc_la-1.55} v(xloop_integrator.sink_e)=0.14

.control
set num_threads=1

* operating point
op
set la_op_plot = $curplot
let la_supply_w = -i(vcc_la) * v(vcc_la)
let in_cm = (v(inp) + v(inn)) / 2
let out_cm = (v(outp) + v(outn)) / 2
let out_offset = v(outp) - v(outn)
echo "limiting_amp: input common mode $&in_cm V, output common mode $&out_cm V, output offset $&out_offset V"

* closed-loop response and input admittance, and the loop by voltage injection
ac dec 20 10 100e9
set la_voltage_plot = $curplot
let la_gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let la_admittance = i(vmeas_p) / v(inp)
let loop_tv = -v(loop_filter_p) / v(loop_fbp)

* loop by current injection
alterparam va = 0
alterparam ia = 1
reset
ac dec 20 10 100e9
set la_current_plot = $curplot
let loop_ti = i(vprobe_p) / (1 - i(vprobe_p))

* headroom over a swept input, limited both ways
dc vstep_p 0 0.2 0.02
set la_dc_plots = $curplot
dc vstep_p 0 -0.2 -0.02
set la_dc_plots = ( $la_dc_plots $curplot )
set la_collectors = ( ib_la xdut.xgain.cas_sink )
set la_emitters = ( xdut.xgain.bias_e xdut.xgain.cas_e )
set la_collectors = ( $la_collectors xdut.xgain.s1n xdut.xgain.s1p )
set la_emitters = ( $la_emitters xdut.xgain.e1 xdut.xgain.e1 )
set la_collectors = ( $la_collectors xdut.xgain.e1 xdut.xgain.tc )
set la_emitters = ( $la_emitters xdut.xgain.t1 xdut.xgain.tct )
set la_collectors = ( $la_collectors xdut.xgain.c2n xdut.xgain.c2p xdut.xgain.s2n xdut.xgain.s2p xdut.xgain.e2 )
set la_emitters = ( $la_emitters xdut.xgain.e2 xdut.xgain.e2 xdut.xgain.c2n xdut.xgain.c2p xdut.xgain.t2 )
set la_collectors = ( $la_collectors xdut.xgain.c3n xdut.xgain.c3p xdut.xgain.s3n xdut.xgain.s3p xdut.xgain.e3 )
set la_emitters = ( $la_emitters xdut.xgain.e3 xdut.xgain.e3 xdut.xgain.c3n xdut.xgain.c3p xdut.xgain.t3 )
set la_collectors = ( $la_collectors xdut.xgain.c4n xdut.xgain.c4p outn outp xdut.xgain.e4 xdut.xgain.e4 )
set la_emitters = ( $la_emitters xdut.xgain.e4 xdut.xgain.e4 xdut.xgain.c4n xdut.xgain.c4p xdut.xgain.t4a xdut.xgain.t4b )
set la_collectors = ( $la_collectors vcc_la vcc_la xdut.xgain.f1ca xdut.xgain.f1cb )
set la_emitters = ( $la_emitters xdut.xgain.f1p xdut.xgain.f1n xdut.xgain.f1sa xdut.xgain.f1sb )
set la_collectors = ( $la_collectors vcc_la vcc_la xdut.xgain.f2ca xdut.xgain.f2cb )
set la_emitters = ( $la_emitters xdut.xgain.f2p xdut.xgain.f2n xdut.xgain.f2sa xdut.xgain.f2sb )
set la_collectors = ( $la_collectors vcc_la vcc_la xdut.xgain.f3ca xdut.xgain.f3cb )
set la_emitters = ( $la_emitters xdut.xgain.f3p xdut.xgain.f3n xdut.xgain.f3sa xdut.xgain.f3sb )
set la_collectors = ( $la_collectors xdut.xintegrator.sink )
set la_emitters = ( $la_emitters xdut.xintegrator.sink_e )

* 0101 edges at 1.25 Gb/s, judged after 8 ns
tran 2p 16n 0 2p
set la_edge_plot = $curplot
set la_edge_from = 8e-9
set la_edge_to = 16e-9
let la_out = v(outp) - v(outn)

* offset after an input step of 4 mV, started off balance
alterparam drive = 0
alterparam step_from = -2m
alterparam step_to = 2m
reset
tran 1n 12u 0 20n
set la_offset_plot = $curplot
set la_offset_from = 11e-6
set la_offset_to = 12e-6
let la_out = v(outp) - v(outn)
let la_fb = v(xdut.fbp) - v(xdut.fbn)

* the same step under HOLD, from a balanced start: the correction should stay where it was
alterparam hold_on = 1
reset
tran 1n 3u 0 20n
set la_hold_plot = $curplot
let la_fb = v(xdut.fbp) - v(xdut.fbn)
.endc
.include tb/measure/limiting_amp.inc
.end
