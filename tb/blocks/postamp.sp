* Post-amplifier block bench

.param code=32 unit=6.5u
.options method=gear reltol=1e-4

* supplies
vcc vcc 0 {vdd}

* real TIA core, dark
.param light=0
.include tb/blocks/postamp_core.inc

* small-signal drive in series with the core outputs
vrep rep_out rep_src dc 0 ac 0.5
vphoto tia_out tia_src dc 0 ac 0.5 180
rsrcp rep_src inp 20
rsrcn tia_src inn 20

* post-amplifier near its bias point
.nodeset v(outp)=1.9 v(outn)=1.9 v(xdut.xstage.top)=2.1 v(xdut.xstage.colp)=0.8 v(xdut.xstage.coln)=0.8
+ v(xdut.xstage.emp)=0.19 v(xdut.xstage.emn)=0.19 v(xdut.xstage.tail)=0.17

xdut inp inn outp outn vcas vcc 0 postamp

* DAC outputs
idacp outp 0 {code*unit}
idacn outn 0 {(63-code)*unit}
cdacp outp 0 32f
cdacn outn 0 32f

* next stage and calibration filter
cloadp outp 0 100f
cloadn outn 0 100f
rnext outp outn 5k
xrfp outp fp 0 rppd w=0.5u l=19u
xrfn outn fn 0 rppd w=0.5u l=19u
xcfp fp 0 cap_cmim w=10u l=10u
xcfn fn 0 cap_cmim w=10u l=10u
ccmpp fp 0 0.5p
ccmpn fn 0 0.5p

.control
set num_threads=1

* dark operating point at mid code
echo "postamp: operating point at code 32"
op
let out_cm = (v(outp) + v(outn))/2
let supply = (-i(vcc) - 63*6.5e-6)*1e3
echo "out_cm_v = $&out_cm"
echo "supply_ma = $&supply"

* gain and bandwidth
echo "postamp: ac at code 32"
ac dec 50 1meg 100g
let gain = abs(v(outp) - v(outn))
meas ac gain10 find gain at=10meg
let gain_db = db(gain10)
let corner_gain = gain10/sqrt(2)
meas ac f3db when gain=corner_gain fall=1
let bw_mhz = f3db/1e6
echo "gain_db = $&gain_db"
echo "bw_mhz = $&bw_mhz"

* headroom, dark and with 100 uA on the signal TIA, at both code ends
set vce_max = 0
set vbc_max = -1
foreach photo 100e-9 100e-6
  foreach dacp 0 409.5e-6
    alter iphoto dc = $photo
    alter idacp dc = $dacp
    alter idacn dc = 409.5e-6 - $dacp
    op
    echo "postamp: photocurrent $photo A, ioutp $dacp A, outp $&v(outp) V, outn $&v(outn) V"
    let vce = vector(4)
    let vce[0] = v(outp) - v(xdut.xstage.colp)
    let vce[1] = v(outn) - v(xdut.xstage.coln)
    let vce[2] = v(xdut.xstage.colp) - v(xdut.xstage.emn)
    let vce[3] = v(xdut.xstage.coln) - v(xdut.xstage.emp)
    let vbc = vector(4)
    let vbc[0] = v(vcas) - v(outp)
    let vbc[1] = v(vcas) - v(outn)
    let vbc[2] = v(inn) - v(xdut.xstage.colp)
    let vbc[3] = v(inp) - v(xdut.xstage.coln)
    print vce vbc
    let worst = vecmax(vce)
    if worst gt $vce_max
      set vce_max = "$&worst"
    end
    let worst = vecmax(vbc)
    if worst gt $vbc_max
      set vbc_max = "$&worst"
    end
  end
end
echo "vce_max_v = $vce_max"
echo "vbc_max_v = $vbc_max"
.endc
.end
