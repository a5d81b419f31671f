* Seeded noise of the whole-circuit benches
* These are estimates, because the noise of a clocked circuit has no periodic analysis here.
* A deck places one instance on its photodiode's inner node and its filter outputs.
.subckt bench_noise vcc pd_inner sense_p sense_n

* Input: white to 1 GHz with the .noise figure of the same corner as its rms value.
* tb/frontend_run.py sets sigma_input from tb/noise.sp, and the deck fails without it.
Inoise_input vcc pd_inner dc 0 trrandom(2 0.5n 0 {sigma_input} 0)

* Filter: the thermal noise current of its 10 kOhm resistors, white to 1 GHz, which gives kT/C.
Inoise_filter_p 0 sense_p dc 0 trrandom(2 0.5n 0 {sqrt(4 * 1.380649e-23 * 300 / 10k / (2 * 0.5n))} 0)
Inoise_filter_n 0 sense_n dc 0 trrandom(2 0.5n 0 {sqrt(4 * 1.380649e-23 * 300 / 10k / (2 * 0.5n))} 0)

* Comparator: the rms noise at its input that tb/comparator_noise.py estimates from its block,
* one new value each cycle just after the edge. tb/frontend_run.py sets comparator_noise_v,
* and the deck fails without it.
Inoise_comparator 0 sense_p dc 0 trrandom(2 50n 27n {comparator_noise_v / 10k} 0)
.ends bench_noise
