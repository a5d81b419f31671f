Limiting amplifier figures on circuits of known answer
* band-pass gain a0 (s/wl)/(1 + s/wl) / (1 + s/wh), input 10 kOhm and 50 fF a side
.param a0 = 300
.param f_low = 200e3
.param f_high = 2e9
* offset loop a_loop rin/(rin + rout)/((1 + s/p1)(1 + s/p2)), of sign loop_sign
.param a_loop = 100
.param loop_sign = 1
.param p1 = 1e3
.param p2 = 1e6
.param rin = 1k
.param rout = 10
.param va = 1
.param ia = 0
* linear edges of the limited output and the level it settles to
.param rise = 100p
.param fall = 150p
.param first_edge = 0.4n
.param settled = 7m
* the offset loop's correction: running, and under HOLD, in V/s
.param free_rate = 8e3
.param hold_rate = 40
.param twopi = 6.283185307179586

* gain path
vin in 0 dc 0 ac 1
chigh in hp {1 / (twopi * 1e3 * f_low)}
rhigh hp 0 1k
egain amp 0 hp 0 {a0}
rlow amp out 1k
clow out 0 {1 / (twopi * 1e3 * f_high)}

* input admittance, 10 kOhm and 50 fF
vmeas in pin 0
rpin pin 0 10k
cpin pin 0 50f

* offset loop, broken between its input and its return
rloop_in loop_in 0 {rin}
eloop x1 0 loop_in 0 {-loop_sign * a_loop}
rpole1 x1 x2 1k
cpole1 x2 0 {1 / (twopi * 1e3 * p1)}
ebuffer x3 0 x2 0 1
rpole2 x3 x4 1k
cpole2 x4 0 {1 / (twopi * 1e3 * p2)}
eout x5 0 x4 0 1
rloop_out x5 loop_return {rout}
vprobe loop_in loop_return dc 0 ac {va}
iprobe 0 loop_in dc 0 ac {ia}

* two device voltages for the headroom sweeps
vzero zero 0 0
vsweep sweep 0 0
ecollector_a collector_a 0 sweep 0 0.5
ecollector_b collector_b 0 value={1.2 - 0.5 * v(sweep)}

* limited output with its edges, and the settling offset
vedge edge 0 pulse(-0.3 0.3 {first_edge} {rise} {fall} {0.8n - rise} 1.6n)
vsettle settle 0 pwl(0 0.3 1u {settled})
vfree free 0 pwl(0 0 3u {3u * free_rate})
vheld held 0 pwl(0 0 3u {3u * hold_rate})

* supply
vsupply supply 0 2.5
rsupply supply 0 1k

.control
op
set la_op_plot = $curplot
let la_supply_w = -i(vsupply) * v(supply)

ac dec 100 10 1e11
set la_voltage_plot = $curplot
let la_gain = v(out) / v(in)
let la_admittance = i(vmeas) / v(pin)
let loop_tv = -v(loop_return) / v(loop_in)
alterparam va = 0
alterparam ia = 1
reset
ac dec 100 10 1e11
set la_current_plot = $curplot
let loop_ti = i(vprobe) / (1 - i(vprobe))

dc vsweep 0 1 0.1
set la_dc_plots = $curplot
dc vsweep 0 -1 -0.1
set la_dc_plots = ( $la_dc_plots $curplot )
set la_collectors = ( collector_a collector_b )
set la_emitters = ( zero zero )

tran 1p 16n
set la_edge_plot = $curplot
set la_edge_from = 8e-9
set la_edge_to = 16e-9
let la_out = v(edge)

tran 10n 12u
set la_offset_plot = $curplot
set la_offset_from = 11e-6
set la_offset_to = 12e-6
let la_out = v(settle)
let la_fb = v(free)

tran 10n 3u
set la_hold_plot = $curplot
let la_fb = v(held)
.endc
.include tb/measure/limiting_amp.inc
.end
