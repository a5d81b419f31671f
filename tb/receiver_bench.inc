* Receiver bench surroundings
.include $ROOT/tb/bench_sources.inc

* limiting amplifier and detector supply and biases, drawn from VCC_LA
Vvcc_la vcc_la 0 {vcc_la}
Ibias_la vcc_la ib_la 100u
Ibias_los vcc_la ib_los 20u

* next stage's input on each limiting amplifier output
Cload_p la_outp 0 100f
Cload_n la_outn 0 100f
Rload la_outp la_outn 5k

* Fifty Newton iterations a time point before the step is cut: with the default ten, strong
* patterns stopped the receiver decks with 'timestep too small' once the limiting amplifier followed the
* data.
.option itl4=50
