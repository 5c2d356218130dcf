# JUJAC design failures

Each failure met during design is kept here with its cause and its fix, newest last within each block.

## 1. Bias

| Failure | Cause | Fix |
|---|---|---|
| No room for a PMOS cascode at ss_cold | The regular pfet_01v8 needs a Vsg of 1.23 V at 1 uA at ss, 0 C, so a cascoded source leaves under 0.1 V on a 1.7 V supply | Every mirror on pb and pbc is pfet_01v8_lvt (0.78 V at ss_cold) |
| Zero-current state of the bias | Every branch has a cascode on nbc, and nbc is fed from pb, so nothing conducts from power-up | Start-up kick on pb, driven by a skewed inverter on nbc that turns off once nbc is near 1 V |
| Reference pin at 990 V during the supply ramp | The benches fed a constant 1 uA into the pin while the chip was still unpowered, and only the 1 GOhm could take it | The bench reference ramps with the supply, as an on-chip source does. A kit junction diode to vdd was tried first and dropped, because it also moved the detector's crossing at ff_hot from 112 ns to 1103 ns |
| Bias held off for 90 us after a 10 us supply ramp at ss_cold, and the start-up bench stopped there with timestep too small | The kick pulled only pb. With nbc low and pbc near vdd every cascode stayed off whatever pb did, the reference pumped nb to 34 V, and the bias snapped on when nbc crept past 0.6 V at 90.2 us (scratch run of the start-up deck to 90 us, schematic). The failure note had blamed a detector's starve stack, the node ngspice named | The kick pulls pbc low as well (XMsu_pbc). The bias bench now reads 0.001 mV of start-up disagreement at ss_cold, where the old cell read 21270 mV (signoff sim, schematic) |
| A forced operating-point failure read as a result (pb at 0, 1137.59 mV of disagreement) | ngspice silently continues a failed .op as a transient | The bias bench turns that fallback off with optran and tests sim_status, and prints its figure as failed |
| A disagreement of 0.001 mV was shown as not measured | signoff takes so small a figure for one that lacks its unit's prefix | The bench lists it under as_printed |

## 2. Quantizer

| Failure | Cause | Fix |
|---|---|---|
| Narrow regular pfet carried twice its share | A pfet_01v8 w=0.8 l=4 on a regular-Vt pb gave 401 nA, not 200 nA | References moved to low-Vt devices on the low-Vt pb. The middle reference equals the bias reference exactly, and the others scale by width, where a few percent only moves an outer threshold |
| Crossing of 1333 ns at ff_hot | The low-Vt sink follower at l=0.35 leaked 34 nA with its gate above the input, which stalled the gate node | Follower length 1 um |
| Latch lost data at ff, 1.7 V | The slave keeper fought the master during the short overlap of the clock phases and flipped the master | Both keepers weak (l=1) |
| Flash transient stopped with timestep too small | Step of y from 0 to -0.9 uA under trapezoidal integration in a scratch deck | Ran with gear integration in the scratch deck. The root cause was not found |

## 3. Calibration logic

| Failure | Cause | Fix |
|---|---|---|
| Output bits above 31 read wrong in d_cosim | ngspice's Verilator glue masks outputs with a 32-bit shift, so bits 47 to 32 of a 48-bit vector read as bits 15 to 0 | Two 24-bit output vectors. The Makefile checks their order in the generated header |
| Library built under a hidden name | vlnggen names its output after a .v source only | The Makefile renames the built library |
| No reset at time zero in the two-state model | Verilator sees no falling edge when rst_n is low from the start, so trim read 0 and cal low until the first clock edge | Built with --x-initial-edge, so reset values appear at time zero |
| Second output bracket of d_cosim taken as inouts | d_cosim's port grouping | All outputs in one bracket |
| Icarus misread $isunknown of a concatenation | Simulator behaviour | The testbench reduces with XOR instead |
| cell used as a register name | cell is a SystemVerilog keyword | The register is cell_index |

## 4. Feedback units and trim comparator

| Failure | Cause | Fix |
|---|---|---|
| nfet_01v8 longer than 20 um has no model | The kit bins nfet_01v8 only up to L = 20 um | Two devices in series for L = 40 |
| Mirror ratio 6% off between the array diode and the cells | Different width bins (W = 4 against 9.76) | The diode is made of fingers in the cells' width bin, tuned to 4.862 um |
| Every decision failed after a bus swap | Switching the reference cell off kicked the shared gates, and the bus saw about 13 nA for microseconds | A cell steered nowhere dumps its current to vdd, so the reference cell never stops |
| Operating point failed at ss_cold | Three 0.42/20 devices stacked in the cascode diode | Four 0.5/20 devices |
| First decision wrong at ss_cold | The stored gate was parked at vdd, so the first store slewed on Iu alone | Park it at vss with the degeneration off (later replaced, see the first decision below) |
| Comparator dead on the low-Vt bias | Its preamplifier loads were regular pfets on pb | Low-Vt loads |
| First decision wrong at ss_cold in the whole search | The held gate was parked at vss, 0.53 V below its working level, and from there the copier settles with a time constant of 2 to 3.5 us, so six store cycles left a few percent of Iu | The held gate and the bus are parked at pb by two low-Vt switches while en is low, so the first store starts above its level and Iu pulls it down |
| Copier corner runs at the wrong supply | The deck set its own vdd after the corner's | The deck line was removed |
| Trim steps from 0.09% to 0.52% of Iu | Width-scaled trim devices (0.5 to 8 um) fall in different width bins in weak inversion | Every trim device is the same 4/20 unit, in parallel or in series, which gives steps of 0.14% to 0.195% with small carries |
| Calibration codes pinned at 0 and 31, residuals of 0.8% to 2.4% | The trim bias node ntrim carries about 150 pF of trim-unit gates and was fed by about 26 nA, so after a supply ramp it was still far from its level through the readings and the search | One pgate copy of about 103 nA feeds a trim diode of twenty units. ntrim now settles with a time constant near 50 us, and reset is held 400 us after the supply ramp |
| Unit current 1.5% low in the loop | The static current at outp = 1 V was centred on 420 nA, but the steering transitions take about 1.5% of Iu | The array diode fingers stay at 4.795 um, which gives 426 nA static and the right current in the loop (dc bench at tt) |
| Whole-modulator run of 15 minutes at tt | 76 transistors in each unit cell, 31 of them repeated trim devices | Trim units stacked in series and parallel (17) and a PMOS dump switch per bit without its inverter, 52 in all |

## 5. Benches

| Failure | Cause | Fix |
|---|---|---|
| Leak pole of 5.3 kHz and noise of 675 pA in the balanced benches | Steering one cell both ways makes its switch pair a differential pair whose gm loads integ1 | Balance three cells against three, with the fourth dumping to vdd |

## 6. Open failures

These are still open. The copier bench and pb rows concern no row of the specification and are kept here only. The others stand in signoff/pending.

| Failure | What is known | Next step |
|---|---|---|
| Start-up bench stops at ss_cold | The transient stops with timestep too small at 90 us, during the reset hold, in the two-device starve stack of a detector. A single device in its place removed the stack but slowed the detector at ff_hot (crossing 1103 ns) | Find the stiff node in the stack at low temperature |
| Mean code 1.34% off at ff_hot, full scale 1.03% off at tt | Only one window misses at each corner, and the static unit current fell 0.6% when the trim bias changed | Re-centre Iu in the loop and read the integrator states at the window edges |
| Copier bench decides 3 of 4 at ss_cold and ff_hot | Its expected code-15 decision was set before the trim units were stacked, and the bench is read by no row | Set its expectations from the present unit array |
| pb at ss may have two operating points | Scratch runs gave 0.92 V from a fixed-supply .op and 0.815 to 0.85 V after a supply ramp | Sweep bias_gen's start-up at ss_cold |
| Trim residual above 0.3% in 3 of 8 ss_cold samples | The first store at ss_cold still starts about 8 mV from its level | Hold the first store longer or raise en earlier |
