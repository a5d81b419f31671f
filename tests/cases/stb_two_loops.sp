Two loops of known loop gain, each with a second pole
* loop gain a0 * rin / (rin + rout) / ((1 + s/p1) (1 + s/p2)), of sign sign_sig or sign_rep
.param a0_sig = 100
.param sign_sig = 1
.param p2_sig = 300e6
.param rout_sig = 10
.param a0_rep = 200
.param sign_rep = 1
.param p2_rep = 100e6
.param rout_rep = 1k
.param p1 = 1e6
.param rin = 1k
.param va = 1
.param ia = 0
.param twopi = 6.283185307179586

* signal loop
Rin_sig sig_in 0 {rin}
Egain_sig x1 0 sig_in 0 {-sign_sig * a0_sig}
R1_sig x1 x2 1k
C1_sig x2 0 {1 / (twopi * 1e3 * p1)}
Ebuffer_sig x3 0 x2 0 1
R2_sig x3 x4 1k
C2_sig x4 0 {1 / (twopi * 1e3 * p2_sig)}
Eout_sig x5 0 x4 0 1
Rout_sig x5 sig_fb {rout_sig}
Vprobe_sig sig_in sig_fb dc 0 ac {va}
Iprobe_sig 0 sig_in dc 0 ac {ia}

* replica loop
Rin_rep rep_in 0 {rin}
Egain_rep y1 0 rep_in 0 {-sign_rep * a0_rep}
R1_rep y1 y2 1k
C1_rep y2 0 {1 / (twopi * 1e3 * p1)}
Ebuffer_rep y3 0 y2 0 1
R2_rep y3 y4 1k
C2_rep y4 0 {1 / (twopi * 1e3 * p2_rep)}
Eout_rep y5 0 y4 0 1
Rout_rep y5 rep_fb {rout_rep}
Vprobe_rep rep_in rep_fb dc 0 ac {va}
Iprobe_rep 0 rep_in dc 0 ac {ia}

.control
ac dec 100 1e3 1e11
alterparam va = 0
alterparam ia = 1
reset
ac dec 100 1e3 1e11
.endc
.control
set loop = sig
.endc
.include tb/measure/loop.inc
.control
set loop = rep
.endc
.include tb/measure/loop.inc
.include tb/measure/stb.inc
.end
