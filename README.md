# JUJAC

JUJAC is a current-input, second-order continuous-time delta-sigma modulator on SKY130 for a wrist-worn optical heart-rate chip. It digitises a differential photocurrent of up to 2 uA at a 512 kHz clock over a 2 kHz band, within 120 uW. Every signal in the loop is a current. Seven threshold detectors each switch one unit current through their latch, and those currents sum directly as the feedback DAC. At power-up a SystemVerilog successive-approximation search trims each unit current against a reference cell.

Every analog block is a hand-written SPICE subcircuit of the kit's transistors and MIM capacitors, in `cells/`. The benches in `benches/` are plain ngspice decks. The trim search is `rtl/trim_sar.sv`, which runs inside ngspice through d_cosim and Verilator.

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
| latch | cells/latch.spice | Static master-slave flip-flop with reset |
| flash | cells/flash.spice | Seven references, detectors and latches, and the clock buffer |
| unit_cell | cells/unit_cell.spice | 420 nA cascoded sink with 5-bit trim and steering |
| unit_array | cells/unit_array.spice | Seven cells, reference cell and the array's own bias |
| trim_comparator | cells/trim_comparator.spice | Current copier and decision latch |
| control_buffer | cells/control_buffer.spice | Buffer from a logic line to an analog control input |
| jujac_core | cells/jujac_core.spice | The whole modulator, with the trim ports brought out |
| trim_sar | rtl/trim_sar.sv | Successive-approximation trim search |

## 2. Results

Every figure below comes from the schematic with estimated wire loads, since no layout is drawn yet. The table is the spec/table.md of the run of `signoff run signoff/jujac.toml` by `.ci/run` on this revision, with the worst figure over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C) and ff_hot (ff, 1.9 V, 70 C) and over the mismatch samples where a row has them. No figure comes from a model or an extracted layout.

RESULTS_TABLE

A figure that misses its limit, and every part that is not built yet, stands in `signoff/pending` with its reason. The model, its agreement with the transistors, the logic flow, the drawn unit array and two of the four planted faults are not built yet.

The whole-modulator runs take the CPU times below on one core at tt, read from ngspice's own count in the same run. The plan budgets 12 minutes a run, which the dc and startup benches exceed.

CPU_TABLE

## 3. Use

Two commands do all set-up and checks from a fresh clone. The first builds the co-simulation library and runs the whole modulator at typical, the second runs the tests.

```
make sim CORNER=tt
make test
```

`make sim` takes CORNER as tt, ss or ff and prints the mean code at each DC level and each window of the slow ramp. `make cal CORNER=ss SEED=3` runs the power-up calibration of one mismatch sample with the outputs held at 1 V and prints every unit current before and after trim. `make signoff` runs the whole sign-off, which is what CI runs through `.ci/run`.

## 4. Tools

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Python 3 with pytest, the sky130A kit under `PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. signoff judges the benches against the specification's limits in `signoff/jujac.limits.toml`, a copy of the locked file. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure listed in `signoff/pending`.

## 5. Documents

The design review and its fixes are in `doc/design_review.rst`, and each design failure met, with its cause and fix, is in `doc/failures.md`.
