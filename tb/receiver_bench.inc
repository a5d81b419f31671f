* Receiver bench surroundings
.include tb/bench_sources.inc

* limiting amplifier and detector supply and biases, drawn from VCC_LA
Vvcc_la vcc_la 0 {vcc_la}
Ibias_la vcc_la ib_la 100u
Ibias_los vcc_la ib_los 20u

* next stage's input on each limiting amplifier output
Cload_p la_outp 0 100f
Cload_n la_outn 0 100f
Rload la_outp la_outn 5k

* Fifty Newton iterations a time point and a relative tolerance of 1e-4. With the defaults, and
* with a maximum step of 0.1 ns, strong patterns and the bench's noise stopped the receiver with
* 'timestep too small' at the instant the limiting amplifier switched.
.option itl4=50 reltol=1e-4
