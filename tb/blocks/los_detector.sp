LOS detector block bench
.include tb/prbs7_unit.inc
.include tb/los_schedule.inc
.include npn_nodes.inc

* supplies
* VCC sets the front end's output common mode, which tb/los_detector_run.py takes from the
* front end's own operating point at the corner (out_cm_v), and the deck fails without it.
Vvcc vcc 0 {vdd}
Vvcc_la vcc_la 0 {vcc_la}
Vvddd vddd 0 {vddd}
Vcommon common vcc {out_cm_v - vdd}

* bias drawn from VCC_LA
Ibias_los vcc_la ib_los 20u

* front-end output
* OUTP - OUTN is the front end's transimpedance (zt_ohm, from the same run) times a PRBS-7
* photocurrent of amplitude(t) uA peak-to-peak.
Xpattern pattern 0 prbs7_unit edge=400p
Bdrive_p drive_p common v = 0.5e-6 * zt_ohm * v(amplitude) * v(pattern)
Bdrive_n common drive_n v = 0.5e-6 * zt_ohm * v(amplitude) * v(pattern)

* differential drive for the input admittance
Vac_p source_p drive_p dc 0 ac 0.5
Vac_n source_n drive_n dc 0 ac 0.5 180

* post-amplifier output impedance and wire
Rsource_p source_p inp 150
Rsource_n source_n inn 150
Cwire_p inp 0 20f
Cwire_n inn 0 20f

* limiting amplifier's share of the next-stage load, 80 fF a side and 6.67 kOhm, which
* with the detector's own 20 fF and 20 kOhm makes the 100 fF and 5 kOhm
Cla_p inp 0 80f
Cla_n inn 0 80f
Rla inp inn 6.67k

* front-end output noise, seeded, 0.75 mV rms at OUTP - OUTN
* A current across the inputs, since a trrandom voltage in series with the source stopped the
* transient with 'timestep too small' at its steps. Samples of 1 ns make it white to 500 MHz,
* which gives the rectifier the same rms in fewer time steps than 0.5 ns samples.
.param noise_ohm = {1 / (1 / 300 + 1 / 6.67k)}
Inoise inn inp dc 0 trrandom(2 1n 0 {0.75m / noise_ohm} 0)

* input current sense
Vsense_p inp dut_p dc 0
Vsense_n inn dut_n dc 0

Xdut dut_p dut_n los vcc_la vddd 0 ib_los los_detector

* logic input on LOS
Clogic los 0 5f

* input stage starting point
* Start the input stage near its bias point, because at one mismatch sample at tt the operating
* point failed at xqinp in gmin stepping, source stepping and the transient operating point,
* with the input at balance as with the pair fully switched.
.nodeset v(xdut.s1_ep)={0.7 * vcc_la - 0.87} v(xdut.s1_en)={0.7 * vcc_la - 0.87}
+ v(xdut.s1_tail)={0.7 * vcc_la - 0.89} v(xdut.s1_cp)={vcc_la - 0.97} v(xdut.s1_cn)={vcc_la - 0.97}
+ v(xdut.s1_outp)={vcc_la - 0.17} v(xdut.s1_outn)={vcc_la - 0.17}

* input common mode of the sweep
* From VCC - 0.55 V at the lowest VCC to VCC - 0.2 V at the highest, which covers every pairing
* of the two supplies, because the deck's VCC reaches the detector only through the input.
.csparam common_low = {2.375 - 0.55 - vdd}
.csparam common_high = {2.625 - 0.2 - vdd}

.options method=gear

* operating point over the input common mode and VCC_LA
.control
set num_threads=1
echo "los_detector: sweep of the input common mode"
dc vcommon $&common_low $&common_high 0.05 vvcc_la 2.375 2.625 0.25
.endc
.include npn_sweep_probes.inc

.control
echo "los_detector: operating point"
op
let vbc_input = v(xdut.s1_bp) - v(xdut.s1_cp)
let vce_input = v(xdut.s1_cp) - v(xdut.s1_ep)
let vce_rectifier = v(xdut.r2_cp) - v(xdut.s2_tail)
let rect_offset_mv = (v(xdut.rect_ref) - v(xdut.rect_main)) * 1e3
print v(inp) v(inn) v(xdut.bias1) v(xdut.vcas) v(xdut.s1_tail) v(xdut.vcas2) v(xdut.bias2) v(xdut.s1_outp) v(xdut.r2_op) v(xdut.rect_main) v(xdut.rect_ref) vbc_input vce_input vce_rectifier rect_offset_mv v(xdut.cmp_out) v(los)

* input admittance a side at 100 MHz, differential drive
echo "los_detector: input admittance"
ac lin 1 100e6 100e6
let admittance = i(vsense_p) / v(dut_p)
let input_ff = imag(admittance) / (2 * pi * 100e6) * 1e15
let input_kohm = 2 / real(admittance) / 1e3
echo "input_ff = $&input_ff"
echo "input_kohm = $&input_kohm"
echo "los_detector: transient of $&t_stop s"
save v(los) v(vddd) v(vcc_la) i(vvcc_la) v(xdut.average) v(xdut.rect_ref) $npn_nodes
tran 100p $&t_stop 0 100p
.endc
.include npn_probes.inc
.include tb/measure/los.inc
.end
