* Front end bench surroundings
.include tb/bench_sources.inc

* next stage's input on each output
Cload_p outp 0 100f
Cload_n outn 0 100f
Rload outp outn 5k
