One npn13G2 of Q1 at its bias, input impedance with the collector held
* Nx = 10 near 2 mA and Vce = 0.9 V, as one Q1 half. The base is fed from its bias
* source through 1 H, so the AC test current goes into the base.
.temp 27
Vcollector collector 0 0.9
Vbias bias 0 0.81
Lfeed bias base 1
Itest 0 base dc 0 ac 1
X1 collector base 0 0 npn13G2 Nx=10
.control
set wr_singlescale
op
let ic = @q.x1.qnpn13g2[ic]
let gm = @q.x1.qnpn13g2[gm]
let gpi = @q.x1.qnpn13g2[gpi]
let gx = @q.x1.qnpn13g2[gx]
let cbe = @q.x1.qnpn13g2[cbe]
let cbc = @q.x1.qnpn13g2[cbc]
let cbep = @q.x1.qnpn13g2[cbep]
let cbcp = @q.x1.qnpn13g2[cbcp]
let cbeo = @x1:npn13g2_nx_vbic[cbeo]
let cbco = @x1:npn13g2_nx_vbic[cbco]
let rbx = @x1:npn13g2_nx_vbic[rbx]
let xrb = @x1:npn13g2_nx_vbic[xrb]
let re = @x1:npn13g2_nx_vbic[re]
let xre = @x1:npn13g2_nx_vbic[xre]
let rci = @x1:npn13g2_nx_vbic[rci]
let rcx = @x1:npn13g2_nx_vbic[rcx]
let rbp = @x1:npn13g2_nx_vbic[rbp]
let tnom = @x1:npn13g2_nx_vbic[tnom]
let rise = v(x1.t)
echo "ic = $&ic"
echo "gm = $&gm"
echo "gpi = $&gpi"
echo "gx = $&gx"
echo "cbe = $&cbe"
echo "cbc = $&cbc"
echo "cbep = $&cbep"
echo "cbcp = $&cbcp"
echo "cbeo = $&cbeo"
echo "cbco = $&cbco"
echo "rbx = $&rbx"
echo "xrb = $&xrb"
echo "re = $&re"
echo "xre = $&xre"
echo "rci = $&rci"
echo "rcx = $&rcx"
echo "rbp = $&rbp"
echo "tnom = $&tnom"
echo "rise = $&rise"
ac dec 10 1e9 1e11
let zin_real = real(v(base))
let zin_imag = imag(v(base))
wrdata input_impedance.txt zin_real zin_imag
.endc
.end
