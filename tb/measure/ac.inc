* AC figures
* Takes the complex vectors zt (core transimpedance, V/A) and zo (transfer to the output)
* of the current ac plot.
.control
let zt_db = db(zt)
let zo_db = db(zo)
meas ac zt_ref find zt_db at=10e6 > /dev/null
meas ac zo_ref find zo_db at=10e6 > /dev/null
let zo_rel = zo_db - zo_ref

* bandwidth and peaking against the 10 MHz level
meas ac bw_hz when zo_rel=-3 fall=1 from=10e6 > /dev/null
meas ac zo_peak max zo_rel from=10e6 > /dev/null
let zt_dbohm = zt_ref
let bw_mhz = bw_hz / 1e6
let peaking_db = zo_peak
echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"
.endc
