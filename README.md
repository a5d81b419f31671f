# lewopticaltia

lewopticaltia is a photodiode transimpedance front end for an optical-link
receiver on IHP SG13G2. It turns the current of a 1 pF photodiode into a
differential voltage for a limiting amplifier, with 60 dBΩ to 900 MHz, from
one 2.5 V supply. At start-up it trims its own output offset with a
successive-approximation search and raises DONE, so the next stage receives a
centred signal.

```
 VCC ─ VPD ─┬─────────────────────────────┐
  photodiode (1 pF, 20 Ω, 100 nA dark)     │ cap_cmim 1 pF
            │                              │
       IN ──┴─► tia (signal) ── TIA_OUT ─► ┌─────────┐ ── OUTP ──► next stage
                tia (replica) ─ REP_OUT ─► │ postamp │ ── OUTN ──►
                └──── tia_core ────┘       └─────────┘
                                              ▲    │
                           IOUTP, IOUTN ──────┘    └─► cal_filter ─► comparator ─ CMP ─┐
                  trim_dac ◄── D[5:0] ◄── trim_sar (SystemVerilog, co-simulated) ◄──────┘
                                                    ▲ CLK, RST_N       │ DONE
```

## Results

RESULTS_TABLE

## Use

You need the tools of this machine image: ngspice 45 with its Icarus
co-simulation library, Icarus Verilog, Python 3, the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command that this project is judged
by. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item stands in `signoff/pending`.

| Command | What it does |
| --- | --- |
| `make` | installs the missing Python packages, builds the co-simulated logic and the bench includes, and runs the whole circuit at the typical corner, printing its figures |
| `make test` | runs the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/` |

`.ci/run` does the same from a clean clone, with the packages in a
virtual environment under `build/`.

## Ports

| Port | Direction | Use |
| --- | --- | --- |
| in | input | photodiode anode |
| vpd | supply | photodiode cathode, tied to VCC |
| outp, outn | output | differential output, into 100 fF per side and 5 kΩ between |
| clk | input | 20 MHz calibration clock, 0 to VDDD |
| cmp | output | comparator decision to the logic (1 when OUTP is above OUTN) |
| d0 .. d5 | input | trim code from the logic; a higher code lowers OUTP − OUTN |
| vcc | supply | 2.375 V to 2.625 V |
| vddd | supply | logic supply, 1.08 V to 1.32 V |
| gnd | supply | ground |
| ib_cas | input | 100 µA bias, drawn from VCC |
| ib_dac | input | 6.5 µA bias, drawn from VCC |

The logic `trim_sar` (`rtl/trim_sar.sv`) takes clk, rst_n (asynchronous
assert, synchronised release) and cmp, and gives code[5:0] and done. Each
reset starts from code 32, and the search takes 79 cycles.

## Contents

| Folder | Content |
| --- | --- |
| spice/ | one subcircuit a file, with the reason for each size beside its device |
| rtl/ | the search logic and its co-simulation wrapper |
| tb/ | ngspice benches, their measurement includes, the co-simulation include and the block benches |
| design/ | the npn13G2 and sg13_hv tables and the script that chose Q1 |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design description, design review table and design notes |
| tests/ | tests of the measurement code on circuits with known answers |
