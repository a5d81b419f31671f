* Supplies, photodiode, bias currents and clock of the whole-circuit benches
Vvcc vcc 0 {vdd}
Vvddd vddd 0 {vddd}

* photodiode: 1 pF junction from VPD (tied to VCC), 20 ohm to IN, dark current
Cjunction vcc pd_inner 1p
Rseries pd_inner in 20
Idark vcc pd_inner 100n

* bias currents drawn from VCC
.param dac_unit = 6.5u
Ibias_cas vcc ib_cas 100u
Ibias_dac vcc ib_dac {dac_unit}
Ibias_dc vcc ib_dc 8u

* clock: 20 MHz, 0 to VDDD, 1 ns edges, from 50 ohm
Vclock clock_source 0 pulse(0 {vddd} 25n 1n 1n 24n 50n)
Rclock clock_source clk 50
