* VDDD to VCC level shifter
.subckt level_shifter d gp gn vcc vddd gnd

* complement on VDDD
xpinv db d vddd vddd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; weak hv pmos at 1.08 V, made wider
xninv db d gnd gnd sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-coupled stage to VCC
* gn falls and gp rises with d. The pull-ups are long and narrow so that a pull-down driven
* from 1.08 V still wins by about 2 at sf, 0 C and 2.625 V (68 uA against 32 uA at half VCC).
xnpull gn d gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; pull-down from VDDD
xnpullb gp db gnd gnd sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; pull-down from VDDD
xppull gn gp vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; ratio 2 against the pull-down
xppullb gp gn vcc vcc sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; ratio 2 against the pull-down

.ends level_shifter
