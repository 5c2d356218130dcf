# JUJAC

JUJAC is a current-input, second-order continuous-time delta-sigma modulator on SKY130 for a wrist-worn optical heart-rate chip. It digitises a differential photocurrent of up to 2 uA at a 512 kHz clock over a 2 kHz band, within 120 uW. The ideal mean code is 3.5 + (Ip - In) / (2 Iu), where Ip and In are the photocurrents drawn from inp and inn and Iu is the 420 nA unit current, so full scale is 7 codes. Every signal in the loop is a current. Seven threshold detectors each switch one unit current through their latch, and those currents sum directly as the feedback DAC. At power-up a SystemVerilog successive-approximation search trims each unit current against a reference cell.

Every analog block is a hand-written SPICE subcircuit of the kit's transistors and MIM capacitors, in `cells/`. The unit array is also drawn, in common centroid, by the Magic Tcl script `layout/unit_array.tcl`, and every bench simulates its extracted netlist. The benches in `benches/` are plain ngspice decks. The trim search is `rtl/trim_sar.sv`, which runs inside ngspice through d_cosim and Verilator, and which the kit's OpenROAD flow routes and times (`flow/`).

Records too long for transistors run in the real-number model `model/jujac_model.sv`. Its parameters come from short block runs of the same corner and mismatch sample (`benches/model/`): each integrator's capacitance and leak, integ2's input against integ1's state, the state ratio and each detector's threshold from forced-state staircases, the loop delay, every cell's current at every trim code of the extracted array, the copier's offset and its noise for each decision, and the input noise spectrum from .noise. trim_sar.sv then searches against those currents inside the model, and the model's spectra give SNDR and SFDR (`jujac/model_bench.py`, `jujac/spectrum.py`). The model's noise is an estimate from .noise.

## 1. Block diagram

The loop is shown below.

```
            +----------+   i1   +----------+   i2   +-----------+ iq x7 +-----------------+
inp/inn --->| integ1   |------->| integ2   |------->| d2s       |------>| flash: 7        |--> q[6:0]
  (PD x2)   | clamp    |---+    | clamp    |        | a1 i1 +   |       | detectors and   |
     ^      +----------+   |    +----------+        | a2 i2     |       | latches (reset) |
     |                     +----------------------->|           |       +--------+--------+
     |   (2k-7) Iu                                  +-----------+                |
     +------------------------- unit_array (7 cells + reference) <---------------+
                                     |  cal bus         ^ trim[34:0], sel, phases
                               trim_comparator --cmp--> trim_sar (logic) --> cal (clamps, resets)
bias_gen (iref 1 uA) feeds every block
```

The blocks are listed in the following table.

| Block | File | Function |
|---|---|---|
| bias_gen | cells/bias_gen.spice | Wide-swing cascode bias from the 1 uA reference, with start-up |
| integ1 | cells/integ1.spice | Cross-coupled low-Vt PMOS cascode mirrors, 2 x 5.5 pF floating MIM |
| integ2 | cells/integ2.spice | Cross-coupled NMOS cascode mirrors, 2 x 1.9 pF floating MIM |
| d2s | cells/d2s.spice | Sums a1 i1 and a2 i2 and makes seven single-ended copies at 1 uA mid-scale |
| detector | cells/detector.spice | Threshold detector with its input held near the trip point |
| clock_phases | cells/clock_phases.spice | Non-overlapping master and slave phases for the seven latches |
| latch | cells/latch.spice | Static master-slave flip-flop with reset, on the two phases |
| flash | cells/flash.spice | Seven references, detectors and latches, the clock buffer and the phase generator |
| unit_cell | cells/unit_cell.spice | 420 nA cascoded sink with 5-bit trim and steering |
| unit_array | cells/unit_array.spice, layout/unit_array.tcl | Seven cells, reference cell and the array's own bias, drawn in common centroid with dummies at the edges |
| trim_comparator | cells/trim_comparator.spice | Current copier and decision latch |
| control_buffer | cells/control_buffer.spice | Buffer from a logic line to an analog control input |
| jujac_core | cells/jujac_core.spice | The whole modulator, with the trim ports brought out |
| trim_sar | rtl/trim_sar.sv | Successive-approximation trim search |

The drawn unit array is shown below (565 by 471 um). Each row holds one half of cell r, the switches of cell r with its select gate and the other half of cell 7-r, so every cell's halves are point-symmetric about the centre, with dummy rows above and below, the array diode, cascode and trim bias in the two rows beneath them, and the ntrim boost with its pole capacitor in the bottom row.

![Unit array layout](doc/unit_array_layout.png)

## 2. Results

The table below condenses spec/table.md of the CI run of `.ci/run` on a clean clone of commit 210ebc7 with an empty HOME, which ran `signoff run` on both configurations. The modulator and the drawn array each ended SIGNOFF PASS, with every row of the specification and of the project met at every corner and sample and all planted faults caught. The items that stay open are listed in `signoff/pending`: CI's own budget, the dc bench's check at half its step bound, where one window moves by one code, and the trim steps at the major carries.

Each figure is the worst over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C) and ff_hot (ff, 1.9 V, 70 C) and over the mismatch samples where a row has them. Transistor benches simulate the unit array extracted from its layout, with capacitance only, and every other block as its schematic with estimated wire loads. Model figures come from the real-number model fitted to block runs of the same corner and sample. The rows and their worst figures are listed in the following table.

| Row | Limit | Worst | Unit | Where | From | Status |
|---|---|---|---|---|---|---|
| Power at 1.8 V and 27 C | at most 120 | 50.19 | uW | ff | transistors | met (stretch 60 met) |
| Mean code at -1.5, 0 and +1.5 uA, mid-scale trim | at most 1 | 0.29 | % FS | ff_hot | transistors | met |
| Mean code at -2 and +2 uA | at most 1 | 0.42 | % FS | ff_hot | transistors | met |
| First window after supply ramp, reset and calibration | at most 1 | 0.11 | % FS | tt | transistors | met |
| Each window of a slow ramp, typical | at most 1 | 0.074 | % FS | tt | transistors | met |
| Leak pole of each integrator, nominal devices | 0 to 1600 | 717.1 to 919.8 | Hz | all corners | schematic | met |
| Unit current error after trim, 8 samples | at most 0.3 | 0.201 | % | ff_hot sample 7 | transistors | met |
| Unit current error before trim, 8 samples | reported | 0.298 to 0.726 | % | all corners | transistors | measured |
| Latch decision 250 ns after a 50 nA overdrive step from 200 nA on the other side of the trip | at least 1 | 1 | | all corners | schematic | met |
| Input-referred noise, 1 Hz to 2 kHz, estimate from .noise | at most 200 | 103.1 | pA rms | tt | schematic | met |
| Peak SNDR after calibration, 3 samples | at least 66 | 77.44 | dB | ff_hot sample 1 | model | met |
| SFDR after calibration, stretch | at least 78 | 78.51 | dB | ff_hot sample 1 | model | met (stretch) |
| Model mean code against transistors | at most 0.5 | 0.22 | % FS | ff_hot | model and transistors | met (tt and ss_cold 0.11) |
| Trim search bench, failed checks | at most 0 | 0 | | Icarus | RTL | met |
| Outputs unknown after reset | at most 0 | 0 | | Icarus | RTL | met |
| Setup and hold slack at slow and fast corners, 5% derate | at least 0 | 474.06 and 0.197 | ns | routed logic | OpenROAD flow | met |
| Route violations of the logic | at most 0 | 0 | | routed logic | OpenROAD flow | met |

From the far end of the flash range, with every detector on the other side, the detector is slower, and the latch fired 250 ns after a 50 nA step decides wrong at some corners (transient runs of the flash outside the project, schematic).

The project's own rows are listed in the following table.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Non-thermometer cycles in the dc windows | at most 0 | 0 | all corners | met |
| Non-thermometer cycles in the ramp and first start-up windows | at most 0 | 0 | all corners | met |
| Latch changes between clock edges in the dc windows | at most 0 | 0 | all corners | met |
| Latch changes between clock edges in the ramp and first start-up windows | at most 0 | 0 | all corners | met |
| Flash outputs after a decision made while the clock is high (race case) | at least 1 | 1 | all corners | met |
| Latch holds with its data at the falling edge | at least 1 | 1 | all corners | met |
| Bias start-up disagreement, bias_gen loaded by the array | at most 5 mV | 0.001 mV | tt | met |
| ntrim 30 us after the supply ramp, boost on | at most 2 mV | 0.49 mV | tt | met |
| ntrim step when the boost lets go | at most 2 mV | 1.30 mV | ss_cold | met |
| Leak pole of each integrator under mismatch, 8 samples | 0 to 1600 Hz | 511.1 to 1128.9 Hz | all corners | met |
| SNDR with the worst aligned residual pattern | at least 66 dB | 70.74 dB | ss_cold sample 3 | met |

Reset is released 31.5 us after the supply ramp, where it was held 400 us, since a power-up boost in the array carries ntrim while cal is high. Every trim bit's step of the extracted array lies within 0.1% to 0.2% of Iu, with zero DRC errors and an LVS match. The figure of merit, SNDR + 10 log10(bandwidth / power), is 153.4 dB at the worst SNDR (model) and the power of the same corner (transistors). All five planted faults were caught in CI: the detector follower at its first short length (latch decision), integ1's capacitors drawn at a hundredth of their area (leak pole of each integrator), integ1's outputs to d2s crossed (model SNDR), the comparator read with the wrong polarity (logic bench) and a trim wire on the wrong bit in the layout (LVS). The capacitor fault was declared against the model's SNDR until this run, where the model's refusal of a leak pole outside 0 to 1600 Hz made it an error and not a fail (doc/failures.md, section 5).

The dc bench bounds its step at 12.5 ns, where the master's decision and the shut slave's flip fall in separate steps, and no late latch change or bubble is left in its windows (doc/failures.md, section 2). `make hold` holds six levels for three windows each, and every one of its 54 windows lay within 0.223%, 0.271% and 0.287% of full scale at tt, ss_cold and ff_hot (doc/hold.md, make hold on the circuit of commit 0fcd62c, outside CI, schematic with the extracted array). At its own 50 ns bound that record keeps 7 late latch changes and one bubble at tt and 4 late changes at ff_hot, which no row reads (doc/failures.md, section 8).

The CI run took 561.6 core-minutes of ngspice CPU over 191 runs (571.2 for every process) and 79 minutes of wall time on eight cores, against the budget of 150 core-minutes and 30 minutes, which stands unmet in `signoff/pending`, and against 349 core-minutes and 59 minutes in the CI run of commit cd2bbd4. Each deck now counts its process's user and system time from /proc, where the count of earlier runs was rusage's analysis time, an elapsed time that grows when more runs than cores go together (doc/failures.md, section 5). The dc bench's 12.5 ns bound and the cal bench's gear integration make most of the cost. The slowest dc run took 3532 s of CPU and 64 minutes, just under a third of its 200 minute time-out. The agree bench runs one level a run beside the model's fit, and its corners took 13.4 to 14.9 minutes, the slowest just under a third of its 45 minute time-out, against 25 minutes for one run of three levels in the CI run of commit b3a5e69. Every other run ended within a third of its time-out. The CI run of commit 182bb42, with the same circuits and benches, took 940.0 core-minutes and 132 minutes, over CI's 120, its slowest dc run 103 minutes, over a third of its time-out, on a machine where `signoff sim` of the latch bench at tt took 158.6 s of CPU alone against 293.2 s in that CI beside seven other runs (schematic). The CPU of each bench in the CI run of commit 210ebc7, summed over its runs from each ngspice process's own count, is listed in the following table.

| Bench | Runs | CPU, sum | CPU, slowest run |
|---|---|---|---|
| dc | 3 | 9896 s | 3532 s |
| cal | 24 | 6366 s | 345 s |
| startup | 3 | 5736 s | 2023 s |
| agree (ngspice runs inside it) | 24 | 5186 s | 548 s |
| model (ngspice runs inside it, fault reruns included) | 90 | 2329 s | 72 s |
| ramp | 1 | 1429 s | 1429 s |
| power | 3 | 1020 s | 352 s |
| latch (fault reruns included) | 6 | 866 s | 185 s |
| integ (fault reruns included) | 30 | 488 s | 26 s |
| bias, trim_step and noise | 7 | 378 s | 219 s |

The datasheet, `doc/datasheet.md`, is generated from this run with its plots, the model's output spectrum at the worst corner, mean code against input from the transistors, and the unit currents before and after trim.

The crossing-corner runs of `make crossings` are in `doc/crossings.md`, made on commit 380fe60 with the dc bench's 12.5 ns bound (the circuit of commit 1c0aaca, outside CI, schematic with the extracted array). Every row is met at every crossing, and the dc bench at ff, 1.7 V, 70 C and at tt shows no bubble and no late change. Its bound halved to 6.25 ns at tt moves the +2 uA window by one code in 128, 0.111% of full scale against the step-bound check's 0.05%, and leaves the other four identical (`dc_step_bound_check` in `signoff/pending`). The overload record, `doc/overload.md`, recovers in 16 cycles at tt samples 1 and 2 with no bubble and no late change (make overload on commit ba985ee, with the deck's step bounded at 12.5 ns).

## 3. Use

Two commands do all set-up and checks from a fresh clone. The first builds the co-simulation library, draws the unit array and runs the whole modulator at typical, the second runs the tests.

```
make sim CORNER=tt
make test
```

The targets are listed in the following table.

| Target | What it does |
|---|---|
| `make sim CORNER=tt` | Whole modulator at tt, ss or ff: the mean code and its error at each DC level and each window of the slow ramp, printed after the run |
| `make hold` | The whole modulator holding six levels for three 128-cycle windows each, at tt, ss_cold and ff_hot side by side, then the generated record doc/hold.md (about an hour of CPU a corner, outside CI) |
| `make overload` | The whole modulator driven to +3.5 uA and -3.5 uA for 100 us each and back to zero, at the mismatch sample `OVERLOAD_SAMPLE` of `OVERLOAD_CORNER` (tt sample 1 by default, the highest leak pole), then the generated record doc/overload.md (outside CI) |
| `make cal CORNER=ss SEED=3` | Power-up calibration of two mismatch samples drawn from seed 3 (`SEED` is a positive integer, checked before any build), outputs held at 1 V: every unit current of each sample before and after trim, in nA |
| `make layout` | Draws the unit array in Magic, then signs it off: DRC in KLayout and Magic, netgen LVS, extraction and the extracted trim-step bench |
| `make model CORNER=ff` | Block runs of the corner's three mismatch samples, the model's fit, its trim search and spectra: SNDR, SFDR and worst-pattern SNDR of each sample |
| `make agree CORNER=tt` | The whole modulator and the model fitted to the same corner at -1.5, 0 and +1.5 uA, one transistor run a level side by side with the fit, and the difference of their mean codes |
| `make flow` | The trim search through the kit's OpenROAD flow (sky130hd), timed at the slow and fast corners with a 5% derate |
| `make datasheet` | `DOC_DIR`/datasheet.md (build/doc by default) from the spec/values.csv of the sign-off run in `DATASHEET_RUN` (build/signoff/jujac by default), refused unless the run holds every row of the specification. `RUN_NAME` is the phrase that names the run in the text, and `make plots` draws its pictures from the same folder into `DOC_DIR` |
| `make crossings` | Each block's shortest bench at the crossing corners, the dc bench at ff, 1.7 V, 70 C and with its step bound halved, and the table doc/crossings.md (about three and a half hours of CPU, run with -j 3) |
| `make signoff` | The whole sign-off of the modulator, as CI runs it |

CI runs `.ci/run`, which builds everything, runs `make test`, draws the array, runs `signoff run` on each configuration in `signoff/` and writes the datasheet and its plots from that run into build/doc. It ends by printing the sum of the CPU seconds that every ngspice run reports of itself, the CPU of every process it started, and its own wall time.

## 4. Tools

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic, netgen, KLayout, Yosys with its built-in read_slang, OpenROAD and the OpenROAD flow scripts under `FLOW_HOME`, Python 3 with pytest, numpy and matplotlib, the sky130A kit under `PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. signoff judges the benches against the specification's limits in `signoff/jujac.limits.toml` and `signoff/unit_array.limits.toml`, copies of the locked files. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure listed in `signoff/pending`.

## 5. Documents

The datasheet is `doc/datasheet.md`, generated from the CI run's figures. The design review and its fixes are in `doc/design_review.rst`, each design failure met, with its cause and fix, is in `doc/failures.md`, and the crossing-corner runs are in `doc/crossings.md`, and the overload recovery in `doc/overload.md`.
