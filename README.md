# lewopticaltia

lewopticaltia is a photodiode transimpedance front end for an optical-link
receiver on IHP SG13G2. It turns the current of a 1 pF photodiode into a
differential voltage for a limiting amplifier, with 60 dBΩ to 900 MHz, from
one 2.5 V supply. At start-up it trims its own output offset with a
successive-approximation search and raises DONE, so the next stage receives a
centred signal. After DONE a DC loop sources the average photocurrent into the
replica input, so the output stays centred under light. The receiver top
(`spice/receiver.spice`) adds a limiting amplifier and a loss-of-signal
detector on their own supply VCC_LA.

```
 VCC ─ VPD ─┬─────────────────────────────┐
  photodiode (1 pF, 20 Ω, 100 nA dark)     │ cap_cmim 1 pF
            │                              │
       IN ──┴─► tia (signal) ── TIA_OUT ─► ┌─────────┐ ── OUTP ──► next stage
                tia (replica) ─ REP_OUT ─► │ postamp │ ── OUTN ──►
                └──── tia_core ────┘       └─────────┘
                                              ▲    │
                           IOUTP, IOUTN ──────┘    └─► cal_filter ─► comparator ─ CMP ─┐
                  trim_dac ◄── D[5:0] ◄── frontend_logic (co-simulated) ◄────────────────┘
   REP_IN ◄── dc_dac ◄── R[9:0] ◄──────────┘          ▲ CLK, RST_N       │ DONE

 OUTP, OUTN ──► limiting_amp ── LA_OUTP, LA_OUTN ──► next stage
            └─► los_detector ── LOS
```

## Results

Figures from `signoff run signoff/frontend.toml` in `.ci/run` on a clean clone
of commit 2b6de62 with an empty HOME (`build/signoff/frontend/spec/table.md`),
at the corners tt (2.5 V, 27 C), slow (ss, 2.375 V, 0 C) and fast (ff, 2.625 V,
85 C). Every analog figure simulates the extracted TIA core and the other
blocks as schematics. In that run the whole circuit's failing rows were the
four loss-of-signal rows, which miss over mismatch and stand in
`signoff/pending`. All eight planted faults were caught, rf_segment_count
among them at every corner, so its pending row, which that run still carried,
is removed. The crossings and the drawn core ended in SIGNOFF PASS. The
receiver decks run outside CI (`make receiver`); their figures are in
`doc/datasheet.rst`. Only SIGNOFF PASS is signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| TIA core transimpedance at 10 MHz | at least 60 | 62.51 | dBohm | fast temp=0 | 62.51 | 66.679 | met on the schematic |
| -3 dB bandwidth at the output | at least 900 | 1128.3 | MHz | slow temp=85 | 1128.3 | 2191.7 | met on the schematic |
| passband peaking at the output | at most 1 | 0.21889 | dB | fast temp=0 | 0.10758 | 0.21889 | met on the schematic |
| input-referred noise, 1 MHz to 1 GHz | at most 300 | 219.05 | nA | slow temp=85 | 197.42 | 219.05 | met on the schematic |
| input-referred noise, 1 MHz to 1 GHz (stretch) | at most 250 | 219.05 | nA | slow temp=85 | 197.42 | 219.05 | met on the schematic (stretch) |
| output offset after trim, magnitude | at most 8 | 2.283 | mV | slow sample 5 | 0.10037 | 2.283 | met on the schematic |
| output offset before trim, magnitude | no limit | 10.592 | mV | tt sample 1 | 2.3922 | 13.059 | measured on the schematic (stretch) |
| clock cycles from reset release to done | at most 100 | 79 | cycles | tt sample 1 | 79 | 79 | met on the schematic |
| largest npn13G2 collector-emitter voltage | at most 1.5 | 1.346 | V | fast | 1.0464 | 1.346 | met on the schematic |
| supply power, both supplies and the bias currents | at most 40 | 34.953 | mW | tt | 34.953 | 34.953 | met on the schematic |
| whole circuit: calibration, repeated reset and data, typical corner | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| whole circuit: calibration, repeated reset and data | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| TIA loop phase margin | at least 45 | 77.219 | deg | fast temp=0 | 77.219 | 85.416 | met on the schematic |
| core and post-amplifier levels settled after the supply ramp from zero | at most 1000 | 13.5 | ns | slow temp=85 | 0 | 13.5 | met on the schematic |
| model against transistors, integrated input noise | at most 1.5 | 0.4663 | dB | slow | 0.2974 | 0.4663 | met on the schematic |
| self-checking bench of the calibration logic | at most 0 | 0 | failures | tt | 0 | 0 | met |
| outputs unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5% derate | at least 0 | 7.7446 | ns | tt | 7.7446 | 7.7446 | met |
| worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.1295 | ns | tt | 0.1295 | 0.1295 | met |
| routing violations after detailed route | at most 0 | 0 | violations | tt | 0 | 0 | met |
| injected offsets of +20 and -20 mV whose code lands more than one code from the expected one | at most 0 | 0 | cases | tt sample 1 | 0 | 0 | met on the schematic |
| supply power, both supplies and the bias currents, every corner | no limit | 34.953 | mW | tt | 25.988 | 45.447 | measured on the schematic (stretch) |
| VCC supply current, bias currents included | no limit | 13.981 | mA | tt | 10.942 | 17.313 | measured on the schematic (stretch) |
| VDDD supply current | no limit | 0.37639 | uA | tt | 0.33079 | 0.43293 | measured on the schematic (stretch) |
| largest npn13G2 collector-emitter voltage of the receiver, 50 and 100 uA of steady light cancelled by the DC code | at most 1.5 | 1.3152 | V | fast | 1.1256 | 1.3152 | met on the schematic |
| replica DC DAC range, code 0 to 1023 | at least 110 | 120.17 | uA | slow | 120.17 | 120.91 | met on the schematic |
| largest replica DC DAC step over the codes 0 to 64 | at most 0.125 | 0.11831 | uA | fast | 0.11759 | 0.11831 | met on the schematic |
| replica DC DAC steps that do not raise the current | at most 0 | 0 | steps | tt sample 1 | 0 | 0 | met on the schematic |
| capacitance that the replica DC DAC adds at REP_IN, code 0 | at most 40 | 15.935 | fF | slow | 15.316 | 15.935 | met on the schematic |
| limiting amplifier gain at 100 MHz, loaded with 100 fF a side and 5 kOhm | at least 40 | 44.589 | dB | fast | 44.589 | 53.439 | met on the schematic |
| limiting amplifier -3 dB bandwidth, same load | at least 1500 | 3072.4 | MHz | slow | 3072.4 | 3560.4 | met on the schematic |
| limiting amplifier output, peak-to-peak differential, limited | at least 400 | 596.65 | mV | fast | 596.65 | 667.57 | met on the schematic |
| limiting amplifier output 20 to 80% edge, the slower one, 1.25 Gb/s 0101 of 10 mV | at most 200 | 53.134 | ps | fast | 50.227 | 53.134 | met on the schematic |
| offset loop low-frequency corner | at most 500 | 213.64 | kHz | slow | 128.22 | 213.64 | met on the schematic |
| offset loop phase margin, none for a loop of the wrong sign | at least 45 | 78.683 | deg | slow | 78.683 | 84.998 | met on the schematic |
| limiting amplifier output offset, transient started off balance by a 4 mV input step | at most 20 | 6.9657 | mV | fast sample 5 | 0.74648 | 6.9657 | met on the schematic |
| offset-loop correction's rate under HOLD against its running rate, 4 mV input step, output limited | at most 0.01 | 0.00023496 | ratio | fast | 7.1272e-05 | 0.00023496 | met on the schematic |
| limiting amplifier input capacitance a side, at 100 MHz | at most 100 | 41.143 | fF | slow | 32.345 | 41.143 | met on the schematic |
| limiting amplifier power from VCC_LA, bias current included | at most 20 | 12.641 | mW | tt | 12.641 | 12.641 | met on the schematic |
| LOS assert level, the largest step with LOS asserted going down | at least 1 |  | uA |  |  |  | not measured |
| LOS deassert level, the smallest step with LOS deasserted going up | at most 3 |  | uA |  |  |  | not measured |
| LOS electrical hysteresis, 20 log of deassert over assert level | at least 3, at most 6 |  | dB |  |  |  | not measured |
| LOS assert and deassert time after a change of light | at most 10 |  | us |  |  |  | not measured |

## Use

You need the tools of this machine image: ngspice 45 with its Icarus
co-simulation library, Icarus Verilog, KLayout, OpenROAD-flow-scripts under
`$FLOW_HOME` with its OpenROAD and Yosys, Python 3 with its venv module
(python3-venv), the IHP SG13G2 PDK under `$PDK_ROOT` (`/opt/pdk` when it is
not set), and `signoff`, the sign-off command that this project is judged by.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item stands in `signoff/pending`.

The Python packages never go into the system Python. The first `make` creates
a virtual environment in `build/venv` from `requirements.txt` (this needs the
Python package index once), and every script, test and bench command then runs
with it.

| Command | What it does |
| --- | --- |
| `make` | checks the tools and the PDK, sets up `build/venv`, builds the co-simulated logic, draws the TIA core into `build/gds`, and runs the whole circuit at the typical corner, printing its figures |
| `make test` | the same set-up and build, then the unit tests of the measurement code and `signoff run` on every configuration in `signoff/` |
| `make unit` | the set-up, the build, the core's extraction (`signoff extract`, whose net names the benches use) and the unit tests |
| `make logic` | the front-end logic's own testbenches (the search, and the search with the tracking loop under light) and their reset tests in Icarus, compiled from `rtl/`, printing `failures`, `unknown_outputs` and the reported `tracking_code_steps` (logs in `build/logic`) |
| `make gds` | draws the TIA core into `build/gds/tia_core.gds` (part of `make`); `make plot` also redraws `doc/tia_core_layout.png` |
| `make receiver` | the three receiver decks (from dark, under light, and loss of signal) at tt, outside CI (`tb/receiver.toml`, about two hours for the three in parallel at tt at commit b4c4966; the light and LOS decks now run the 0 to 100 µA pattern for about 6 µs more each and take longer), judging every bit about zero at LA_OUTP − LA_OUTN, the centring under light and the acquisition |
| `make robustness` | the convergence sweep, outside CI: cal (ten samples) and frontend at tt, slow, fast and two crossings, listing the runs that the simulator voided (about 45 minutes on the extracted core with `python3 tb/robustness.py -j 6`, the run recorded in `doc/design_notes.rst`) |
| `make flow` | runs the front-end logic through the stock OpenROAD flow in `build/flow` at the slow and fast corners with a 5% derate, and prints the worst setup and hold slack and the routing violations (about 190 s with `NUM_CORES=1`); `make test` runs the same script as the `flow` bench of `signoff/frontend.toml` |
| `make noise-spectrum` | runs the `model` bench at tt and copies its spectrum (the transistors' input-noise density beside the model's terms) to `build/model/noise_spectrum.csv` |
| `make dac-linearity` | all 64 codes of the DAC into the post-amplifier on transistors at tt, over ten mismatch samples (`model/records.toml`) |
| `make trim-record` | the DAC runs, the comparator's offset (20 mismatch samples) and noise, then the trimmed-offset distribution of 10,000 parts from the model into `build/model/trim_record.txt`; it takes the untrimmed spread from the cal runs of a `signoff run` (`CAL_RUN`, by default `build/signoff/frontend`) |
| `make plots`, `make characteristics` | the datasheet's plots and its characteristics table from the run folders of a `signoff run` (`RUN`, by default `build/signoff/frontend`) |
| `make clean` | removes `build/`, the environment included |

`.ci/run` installs the system packages that these commands need (make,
python3, python3-venv, ca-certificates) when they are missing, and then runs
`make test`.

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
| r0 .. r9 | input | DC code from the logic; a higher code sources more current into REP_IN and lowers OUTP − OUTN |
| track | input | DONE through a kit buffer, on VDDD: high closes the filter's tracking capacitors |
| ib_dc | input | 8 µA bias, drawn from VCC |

The receiver top has the same ports but outp and outn, and adds these.

| Port | Direction | Use |
| --- | --- | --- |
| la_outp, la_outn | output | limiting amplifier output, into 100 fF per side and 5 kΩ between |
| los | output | loss of signal on VDDD, high when no signal is detected |
| la_hold | input | from the logic, on VDDD: high opens the limiting amplifier's offset loop; a correction reached before it is not kept |
| vcc_la | supply | 2.375 V to 2.625 V |
| ib_la | input | 100 µA bias, drawn from VCC_LA |
| ib_los | input | 20 µA bias, drawn from VCC_LA |

The logic `trim_sar` (`rtl/trim_sar.sv`) takes clk, rst_n (asynchronous
assert, synchronised release) and cmp, and gives code[5:0] and done. Each
reset starts from code 32, and the search takes 79 cycles. The top
`frontend_logic` (`rtl/frontend_logic.sv`) holds the search and the DC
tracking loop `dc_track` (`rtl/dc_track.sv`), which gives dc_code[9:0] for the
DC DAC at the replica input. dc_code is 0 in reset and during the search, and
after DONE it follows the comparator. la_hold is high in reset, during the
search and while the fast gear steps dc_code by more than one code; it opens
the limiting amplifier's offset loop while the output is off centre by design,
and a correction reached before it is not kept. The whole-circuit benches co-simulate
the top through its wrapper `rtl/frontend_logic_cosim.sv`.

## Contents

| Folder | Content |
| --- | --- |
| spice/ | one subcircuit a file, with the reason for each size beside its device |
| rtl/ | the search logic, the DC tracking loop, their top and the co-simulation wrappers |
| tb/ | ngspice benches, their measurement includes, the co-simulation include, the block benches, and the logic testbenches under tb/logic/ with their runner |
| design/ | the npn13G2 and sg13_hv tables, the script that chose Q1 and the one that sets the rsil unit lengths |
| layout/ | the KLayout script that draws the TIA core, and the one that draws its picture |
| flow/ | the OpenROAD-flow-scripts configuration, constraints and script of the logic |
| model/ | the noise and trim model, its command bench, and the block benches of its long records (`model/records.toml`) |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design description, design review table and design notes |
| tests/ | tests of the measurement code on circuits with known answers, and planted faults under tests/faults/ |
