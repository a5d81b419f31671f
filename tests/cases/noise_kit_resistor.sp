Kit rppd resistor near 1 kOhm driven by a current source
* 260 ohm a square; the heads add about 35 um x 1 um / w
Iin 0 in dc 0 ac 1
Xload in 0 0 rppd w=2e-6 l=7.4e-6
Vtest probe 0 1
Xcopy probe 0 0 rppd w=2e-6 l=7.4e-6
.control
op
let resistance = 1 / abs(i(vtest))
echo "resistance_ohm = $&resistance"
noise v(in) Iin dec 50 1e6 1e9
.endc
.include tb/measure/noise.inc
.end
