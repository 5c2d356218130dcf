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
| Input-referred noise read at half its value | The noise bench refers its noise to a test source that takes a current out of inp and puts it into inn, which is a differential input (inp's sink less inn's) of twice that current | The bench doubles its figure. At tt it then read 224 pA against the 200 pA limit before the fix below (figure doubled from the noise bench's 112.1 pA of the CI run) |
| Three quarters of the input noise from two bias devices | The reference XMref and its copy XMpsink were 1/4 um devices, and their flicker moves every unit current. The noise bench holds four cells against three, so the odd cell's current carries it to the input (device contributions of a .noise run of the model's loop deck at tt, schematic) | Both drawn w=4 l=16, the same W/L in 16 times the area: 125.1 pA at tt (signoff sim of the noise bench, schematic) |
| Mean code 1.39% of full scale off at ff_hot, with one non-thermometer cycle, after the reference was enlarged | XMpbc_s, the 1/4 sink that sets pbc, stayed short while the reference it copies grew to l=16, so nb fell 24 mV at ff_hot and pbc rose 62 mV (bias bench, signoff sim) | XMpbc_s is drawn like the reference, which puts pbc back at 1.0007 V at ff_hot |

## 2. Quantizer

| Failure | Cause | Fix |
|---|---|---|
| Narrow regular pfet carried twice its share | A pfet_01v8 w=0.8 l=4 on a regular-Vt pb gave 401 nA, not 200 nA | References moved to low-Vt devices on the low-Vt pb. The middle reference equals the bias reference exactly, and the others scale by width, where a few percent only moves an outer threshold |
| Crossing of 1333 ns at ff_hot | The low-Vt sink follower at l=0.35 leaked 34 nA with its gate above the input, which stalled the gate node | Follower length 1 um |
| Latch lost data at ff, 1.7 V | The slave keeper fought the master during the short overlap of the clock phases and flipped the master | Both keepers weak (l=1) |
| Flash transient stopped with timestep too small | Step of y from 0 to -0.9 uA under trapezoidal integration in a scratch deck | Ran with gear integration in the scratch deck. The root cause was not found |
| Codes that were not thermometer codes in 1 to 4 of 760 cycles of the dc bench at tt, with the step bounded at 100 ns | Trap's ringing at 100 ns steps flipped latches between clock edges. In a probe of the dc deck at tt, q0, q2 and q3 flipped together 839 ns after a rising edge with the clock steady, right after three 100 ns steps, and q then alternated by 10 mV from step to step | The whole-modulator decks bound the step at 50 ns: no such cycle in the windows of the dc bench at tt (signoff sim, 823 s of CPU against 650 s at 100 ns). Gear at 100 ns was tried first and still gave one (949 s). A dc run at ff_hot on the array's schematic still held 2 at 50 ns, so the rows of the project's own stay to show any that return |
| Flash outputs changed at the falling clock edge at ff_hot, so the code a register reads disagreed with the charge fed back (q5 high in 16% to 21% of cycles at +1.5 uA where the static currents need 25.4%, from the review of commit 6150514; in its charge audit of that hold on the schematic array every static cell sank 427.53 nA, the array balanced the 1500 nA input to 0.2%, nothing reached the dump or the bus, and cell 5 sank on its high side 25.5% of its current where its q, read at 0.6 of the period, was high in 21.9% of cycles; these audit figures are the review's and were not rerun) | Not a race in the circuit but the integration. At the falling edge the bench's 5 ns clock ramp crosses the flash buffer's threshold inside a solver step of about 1 ns. In a 250 us probe of the dc deck at +1.5 uA at ff_hot, the timepoint in that step held latch 5's master node at 0.52 V with both its pass gates shut and the clock buffer still high, and q5 took the new decision half a period early: 23 of 82 changes of q5 fell at 0.500 of the period. The mended latch below did the same (23 of 84). trtol of 1 left 1 of 62 with the old latch and 20 of 81 with the mended one at 1.6 to 2.7 times the CPU, Sparse in place of KLU flipped at the same edge, and gear or trap damped by xmu 0.4 flipped 59 (probes of the dc deck, schematic with the extracted array) | Every whole-modulator deck gives each 5 ns clock edge a timepoint every 0.5 ns from 1 to 4 ns of the ramp, on the same straight line. The probe then held no late change (19634 timepoints against 9722, 223 s of CPU against 186 s). A 1 ns edge also left none, but the decks keep the 5 ns edges that every bench is fed with |
| The latch's master and slave open together for one inverter delay at each clock edge, and weak keepers (l=1) to lose that fight | Each latch made clkb and clkd from clk with two inverters of its own | The flash's clock_phases generator opens each phase only after the other's last line has fallen, read two inverters on, and the seven latches take its four lines. With no overlap the keepers are full strength and q leaves the slave loop through a minimum inverter, so q and qb move within 0.04 to 0.18 ns of each other against 0.85 ns before. The latch bench's rows hold at tt, ss_cold, ff_hot and ff 1.7 V 70 C (signoff sim, schematic) |
| The race case did not fail on the latch it was written against | The case clocks the whole flash through its own buffer with seven latches loaded, and steps every detector input 300 ns after a rising edge from 700 to 1500 nA and back, so detectors 2 to 5 change their decision half a period before the falling edge both ways. On the old latch at ff_hot it held (race_hold 1, no late change, latest change at 0.0006 of the period, q and qb 0.85 ns apart, signoff sim of the latch bench at its 0.5 ns step bound, and a copy of its deck at the loop's 50 ns bound held too). Only ff_hot was run on the old latch | The case stays in the latch bench as the row latch_race, which the mended latch meets at the four corners. The flips it was meant to show are the integration's (the row above) |
| A shut slave flipped inside one solver step, 21 ns before the rising edge at tt, and the cycle read as a bubble (q0 low under q1 high), with a second late change at 0.689 of the period (dc bench at tt, schematic with the extracted array, before the boost pole was resplit) | In a 76 us probe of the same deck, which repeated the record to that cycle, latch 0's master took a new decision at 0.983 of the period inside one 25 ns step (m1 from 0 to 1.79 V), and the next 21 ns step put its shut slave (ps low) in the other state, s1 from 1.8 V to 0.01 V and q0 with it. Both are solutions of the slave's static loop, and the error control, which reads charge against chgtol (10 fC by default, times trtol 7), cannot see a jump on a node of a few fF | Not fixed. chgtol 1e-15 removed that flip in the probe, but over whole records it left a latch output between levels at the read (dc bench at tt, cycle 628, and the ramp bench, cycle 219, where q3 rang between 0.71 and 0.83 V from step to step until the next edge), kept 1 late change at ss_cold and 0 at ff_hot, and raised the CPU by 45% to 55% (dc 3446 s against 2219 s, start-up 2066 to 2271 s against 1398 to 1592 s, signoff sim). It was dropped. The dc bench now bounds its step at 12.5 ns, where the master's decision and the slave's shutting fall in separate steps: no bubble and no late change at tt (make crossings, run tt/dc_half_step on the circuit of commit 1c0aaca, 3401 s of CPU), ss_cold and ff_hot (signoff sim of the dc bench of commit 8edd9f6, 3544 and 3282 s with seven runs on the cores), with the mean code within 0.29% of full scale and full scale within 0.31%. The 25 ns bound took 2219 to 2397 s a run. Halved again to 6.25 ns at tt, the bound left no bubble and no late change, the -2, -1.5, 0 and +1.5 uA windows identical and the +2 uA window one code in 128 lower, at the 5.875 that trap at 25 ns and gear at 25 and 50 ns also read (make crossings, runs tt/dc and tt/dc_half_step on the circuit of commit 380fe60, 2755 and 4092 s of CPU) |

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
| Trim residual of 0.466%, 0.320% and 0.390% in samples 4, 3 and 7 at ss_cold | The first store starts with the held gate parked at pb, 0.42 V above its working level, and the copier settles on 2.9 us at ss_cold, so after six store cycles it was 0.79%, 0.61% and 0.72% of Iu short. The first decision of cell 0 went wrong and its bit 4 was cleared (samples reproduced with the cells frozen, schematic) | The search holds the first store sixteen cycles: 0.073%, 0.027% and 0.068% in the same samples. Opening the comparator latch at the bus swap was tried as well and changed no code |
| Readings right after done up to 2.3% high | Parking the held gate at done pours about 0.4 pC into pb, so the unit current rises by half for a cycle and ntrim recovers over about 9 cycles | The cal bench reads 20 cycles after done. The same kick reaches the start of conversion in the chip (open, section 8) |
| Residuals of 0.438% and 0.434% at tt on the extracted array with one-cycle readings | The first cell of each set reads up to 0.5% low in its first cycle on the extracted array, which settles slower than the schematic | Each cell is read over the last of three cycles (0.06% and 0.08%) |
| Copier bench decided 3 of 4 at tt and ss_cold | Code 15 sinks within 0.015% of the reference's code 16 at every corner, below the copier's resolution. Code 14, tried next, still read larger at tt and ff_hot, inside the copier's offset that every cell shares in calibration | The bench tests code 12: 4 of 4 at the three corners (signoff sim, extracted array) |
| Mean code 1.05% of full scale off at ff_hot, the +1.5 uA window reading 5.359 against 5.286 (dc bench on the extracted array, signoff sim) | In the loop the unit current is 0.5%, 1.4% and 2.4% below its static value at tt, ss_cold and ff_hot, so the loop's gain was high at the slow and fast corners. Runs that differed only numerically (schematic, 100 ns bound) read the same window 5.313 to 5.328, so about 3 codes in 128 of the miss were the window's own spread | The array diode fingers narrowed from 4.795 to 4.73 um, which raises the static current at code 16 to 424.0, 421.0 and 427.7 nA at tt, ss_cold and ff_hot (trim-step bench, extracted array). The dc bench then read 0.29%, 0.06% and 0.94% (signoff sim, extracted array) |
| Array diode set for a reading that the flash made (4.73 um, 423.85 nA at code 16 at tt) | The high +1.5 uA window at ff_hot that the narrower diode answered came from flash latches flipping at the falling clock edge (section 2), not from a loss in the unit cells | The diode fingers are 4.77 um, the generator's 0.01 um grid point nearest 420 nA: 419.93, 416.96 and 423.65 nA at code 16 at tt, ss_cold and ff_hot, trim steps 0.113% to 0.165% of Iu (trim-step bench, extracted array, signoff sim). 4.73 um read 423.85 nA and 4.78 um 418.96 nA at tt |
| Headroom of the cell at the loop's output level, checked | The loop holds the array's outputs at 1.055 V at tt, 1.28 V at ff_hot and 0.85 V at ss_cold (integ1 operating point with bias_gen and the dc bench's photodiode common mode), where the cal and trim-step benches hold 1.0 V | None needed. At code 16 each cell of the extracted array sinks within 0.011 nA (0.003% of Iu) of its 1.0 V current at the loop's level at every corner, and within 0.017 nA from 0.8 to 1.5 V. The upper device of the main pair keeps 218 mV above Vdsat and the cascode 277 mV. The lower device of the series pair is linear by construction, and the steering switch is a linear switch below about 1.0 V and a saturated follower above (DC deck of the extracted array, signoff sim at the three corners) |
| Reset held 400 us after the supply ramp for ntrim | ntrim, the gate of 156 trim units, was fed 100 nA through a diode of twenty of them, a time constant near 50 us | Power-up boost while cal is high: the diode's drain drives an NMOS follower onto ntrim against a 5 uA sink, so the diode itself carries the feed; reset released 31.5 us after the ramp (bias bench rows ntrim_settle and ntrim_release) |
| The boost held ntrim 3.5 mV below its operating point at every corner (operating points with the boost on and off, schematic) | The diode's drain sat a follower's Vgs, 0.75 V, higher while boosting, and its current rises about 9% a volt of drain voltage | A diode-connected device at the follower's density drops the drain by the same Vgs while boosting, shorted in conversion; 0.40 mV low at tt after |
| ntrim sagged 2 to 4 mV over 40 us when the boost let go at the start of the search (probe decks at tt and ss_cold, schematic) | After the supply ramp the series trim stacks draw charge from ntrim for hundreds of microseconds, which the follower supplies and the 100 nA feed cannot | The boost holds through the search and lets go at done |
| ntrim 8 to 20 mV off 30 us after a 1 us ramp at ss_cold (bias bench, schematic and extracted array) | The pole tied to vdd carried the drain to the rail with the ramp, ntrim overshot to 0.55 V, the drain was pulled to ground and recovered on the 100 nA feed into 2.6 pF | Pole split between vdd and vss, so the ramp leaves the drain at two thirds of the rail; 0.45 mV at ss_cold on the extracted array |
| ntrim rose 1.4 to 1.7 mV when the boost let go, on the extracted array against 0.4 mV on the schematic (bias bench) | Closing the diode poured the drain's charge, 43 fC on 57 fF of extracted wiring, into ntrim, whose effective capacitance in weak inversion is about 30 pF, not the 150 pF of its gate area | 25 fF from ntrim to boost takes back the charge as boost falls; largest step 1.14, 1.30 and 0.72 mV from the operating point at tt, ss_cold and ff_hot, the held offset included |
| Parking the copier at done moved pb 161 mV and the unit current 27% for a cycle, and ntrim 1.57 mV (probe at ss_cold, extracted array) | The held gate and the bus parked on pb, the chip's PMOS bias, and gave it their 0.4 pC | Park on a quarter-scale replica of the copier fed 105 nA from pb; pb moves 4.8 mV, the cell is within 0.005% from the second cycle, and the cal bench reads three cycles after done |
| A stray sel while en was low pulled pb 40 to 50 mV and the array's feed up 42% (operating points, schematic) | A selected cell sank its current from the parked bus | Each unit cell gates sel with en |
| The copier bench's store settling went from 0.050% to 0.080% at ss_cold with the new park | The bench raises the reference's sel at t=0 and en at 1 us, and the stray current pulled the park to ground, so the first store started 0.71 V away | The unit cell's sel gate keeps the cell off until en rises |
| ntrim 8.1 mV off its operating point 30 us after a 1 us ramp at ff_hot with high passives (crossing run of the bias bench, make crossings, schematic bias_gen with the extracted array), against 1.09 mV at tt and 1.36 mV at ff_hot | The split pole still rose with the ramp to 1.17 V at tt and 1.24 V at ff_hot, above its working level of 1.10 and 0.98 V. ntrim overshot to 0.53 to 0.57 V, the diode emptied the pole, the follower shut and the sink pulled ntrim to ground, and the pole then climbed back on the 100 nA feed, which ended near 29 us at ff_hot and after 30 us with 10% more capacitance (probe decks of the bias bench's 1 us ramp at six corners, extracted array) | The pole split 25/27 um in place of 30/21 um, the same 2.7 pF, so the ramp leaves it at 0.77 to 0.87 V, below its working level at every corner, and the feed lifts it without an overshoot. ntrim then lies within 0.09 mV of its 60 us level at 30 us at the six corners (probe decks), and the bias bench's row ntrim_settle reads 0.49, 0.46 and 0.49 mV from the operating point at tt, ss_cold and ff_hot, the held offset of the boost (signoff sim, schematic bias_gen with the extracted array) |
| Unit current error after trim of 1.109% and 1.049% at ff_hot samples 7 and 8, against 0.3% (CI run of .ci/run on commit 7852039, cal bench, extracted array) | The copier's output latch lost its decision as sense fell. Trap carries each capacitor's current from one step into the next, and in the 1 ns step in which the keeper closed, the latch's nodes of a few fF took their other state while the pass gate and the keeper both drove the old one. In sample 7, 16 of the 28 decisions at which the cell sank more than the reference were held as less, so the codes climbed: cell 5 took all five bits and ended at code 31. In sample 8, 32 of 34 were lost. Timepoints every 0.05 ns through one such edge kept the state there, so the flip is the integration's and not the circuit's (probe decks of the CI netlists with signoff's ngspice settings, decisions read from cmp before and after each falling edge of sense) | The cal bench integrates by gear, which carries no capacitor current across a step: no decision lost at ff_hot sample 7 (probe deck), and the residual reads 0.065% to 0.131% at tt, 0.050% to 0.172% at ss_cold and 0.060% to 0.201% at ff_hot over the 24 runs, worst at ff_hot sample 7 (signoff sim of the cal bench of commit ba353ee, extracted array). Gear costs about 15% more CPU a run (tt sample 1, 264 against 229 s side by side). The start-up bench keeps trap, and at ff_hot it held all 14 of its decisions of 1 through the falling edge of sense (probe of its CI netlist with cmp and sense saved, to 760 us); no row of that bench reads the trim codes |

## 5. Benches

| Failure | Cause | Fix |
|---|---|---|
| Leak pole of 5.3 kHz and noise of 675 pA in the balanced benches | Steering one cell both ways makes its switch pair a differential pair whose gm loads integ1 | Balance three cells against three, with the fourth dumping to vdd |
| Full-scale windows moved by up to 4 codes in 128 | ngspice's device bypass, tried to cut CPU time, skips devices whose terminals barely move, and the integrators sum the error | Dropped. The dc bench at tt read 0.58% at full scale with it and 0.14% without (signoff sim) |
| A control block in an included file printed empty variables | ngspice substitutes the variables of an included control block when it reads the deck | The CPU-time reader is sourced at the end of each control block (benches/cpu_time.sp) |
| Start-up window ran past the end of the record at ss_cold (cycles 585 to 713 of 708) | The first store of the search was held longer, which moved done ten cycles later | The deck runs to 1400 us |
| The noise bench's comment said cell 3 dumped to vdd | The comment was left from an earlier steering pattern; the deck steers cell 3 to inp | Comment corrected, and the bench prints the servo current (-208.6 nA at tt) |
| The cal bench's 24 runs took 376 to 555 s of CPU each at ss_cold | A supply ramp and 222 cycles waited for ntrim, each cell was read over three cycles, and the pulse clock put four breakpoints in every cycle | The bench starts from the powered operating point with reset held, checked against ranges of ntrim, pb and the parked bus, and the logic's clock is a sine, since no analog block of that bench takes the clock: 134 to 239 s |
| A whole sign-off of 223 core-minutes | The three start-up runs take 1711 to 1822 s of CPU each, of which 205 cycles wait in reset for ntrim, and each cycle in reset or calibration takes about 97 timepoints against 71 in conversion | Open (section 8) |
| The bias bench met its row against a load that was not the unit array | It loaded bias_gen with two diode fingers of 4.795 um with their cascode gates at vdd and a lumped gate for the cells, without the array's pgate, ncas and ntrim branches | The bench places the unit array, extracted where signoff gives its layout, trimmed and steered as in conversion, and reads the feed through a 0 V source. The row reads 0.074, 0.064 and 0.084 mV at tt, ss_cold and ff_hot against 0 mV before (signoff sim, schematic bias_gen with the extracted array) |
| make datasheet wrote doc/datasheet.md from a run that held only the cal rows | Missing rows were listed as not run, and the default folder was doc | The datasheet refuses a run without every row of the specification, stretch rows included, names make signoff, and writes into build/doc unless DOC_DIR is given |
| make sim, make cal and make model printed only the worst figure or a range, and SEED=abc was refused only after the build | The targets showed signoff's summary line alone, and only signoff read the seed | The targets print each level, each ramp window, each unit current before and after trim and each sample's SNDR and SFDR by name, and fail on a missing figure. SEED is checked as a positive integer when the Makefile is read |
| make -n cal ran the cal bench | make runs a recipe line that names $(MAKE) even under -n | The figures are printed inline, with no $(MAKE) in the recipe |
| Codes read half a period after the rising edge hid latch changes between edges | The whole-modulator decks sampled the latch outputs every 244.140625 ns and took the fifth sample of each cycle, just before the falling edge, where the flips of section 2 reach q. In the dc bench at tt, 4 window cycles read differently at the end of the cycle (signoff sim, latch before the mend) | Each deck writes the latch outputs at their own timepoints, and each code is read 2 ns before the next rising edge, as a register clocked by that edge would read it. The dc, ramp and start-up benches count the changes in their windows outside the first fifth of a period after a rising edge, held to 0 by rows of the project's own |
| The start-up bench took a third more timepoints a cycle than the dc bench | Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit, and the trim search is co-simulated | The start-up and cal benches set xtrtol to 7, as the dc bench runs; 150 against 204 timepoints a cycle in reset, and 389 against 535 s of CPU for the cal bench at ss_cold sample 7 with the same codes |
| The cal bench took 678 s of CPU at tt against 430 s | A digital OR of the logic's cal and a start pulse, which held the array's cal high from the operating point, slowed the whole transient | A line of the bench's own, high from the operating point and falling at done's clock edge |
| Probe decks drew a mismatch unlike signoff's and ran on several threads, and two were ended by the kernel for memory | They ran without the project's ngspice settings, and each whole-modulator copy held 1.1 GB | Probes read the settings that signoff writes, one thread each |
| The planted fault small_integ1_capacitor could not be applied in the CI run of commit 7852039 | Its patch still named integ1's capacitors at 52.4 um, as they were before the integrators were redrawn at 46.87 um | The patch is rewritten against the present integ1 |
| The rewritten small_integ1_capacitor was not caught: the CI run of commit cd2bbd4 with the same patch ended SIGNOFF FAIL, faults 2 of 3, since spec:sndr gave no value in any of its nine runs, which is an error and not a fail | The model bench refuses a fitted leak pole outside the integrator rows' 0 to 1600 Hz, and with a hundredth of the capacitance integ1's pole lies at 2806 Hz at tt sample 1. Capacitors at a half, a quarter and a tenth of their area did not help: at a half the poles stayed within range and the model's SNDR rose to 80.2 to 82.5 dB, at a quarter and a tenth the model refused the poles at 1717 to 2895 Hz (model bench at tt, ss_cold and ff_hot, three samples each, signoff sim on patched copies) | The fault now declares spec:integrator_stability, which it turns from pass to fail: the integ bench reads integ1's pole at 2116, 2380 and 1794 Hz at tt, ss_cold and ff_hot (signoff sim on a patched copy). The model's figure is moved by a new circuit fault, crossed_integ1_outputs, whose feed-forward pair drains into the wrong lines: the model's SNDR falls to -12.6 dB at all nine runs while both leak poles stay within 511 to 1154 Hz (signoff sim of the model bench on a patched copy). A reference mirror drawn at a decimal slip of its width is below the kit's 0.42 um and was not tried further. Both faults were caught in the CI run of commit b3a5e69, faults 4 of 4 |
| The split agree bench read 24.55% of full scale at tt, the model at codes 0 and 7 for -1.5 and +1.5 uA | The model's input file was written in uA where the model reads amps, and the new test compared the deck's times only | The model's input is written in amps, and the test holds its currents to the deck's levels. The rerun reads 0.11%, 0.11% and 0.22% of full scale at tt, ss_cold and ff_hot (signoff sim of the agree bench, schematic with the extracted array) |
| The agree bench's ngspice runs counted 1958 to 2070 s of CPU a corner where /usr/bin/time read 1599 to 1706 s for the whole bench, and the CI run of commit 830b1d0 summed 598.1 core-minutes from the runs' counts against 550.2 for every process | rusage's analysis time, which every deck printed as cpu_seconds, is elapsed time. Sixteen copies of one deck on eight cores each counted 27 s against 13.5 s of user and system time (probe outside the project). It equals CPU only when no more runs than cores go together, as in CI before the agree bench ran three runs and a fit a corner | Every deck reads its process's user and system ticks from /proc through benches/cpu_time.sp. The figures of earlier CI runs in these documents are the old count |

## 6. Unit array layout

| Failure | Cause | Fix |
|---|---|---|
| 350 LU.2 and 97 LU.3 latch-up errors in the first drawing | The substrate tap sat 12 to 19 um from the devices, and the n-tap at the far end of 14 PMOS | The substrate tap runs under vss directly above the devices, and an n-tap strip runs along every well |
| 3749 Magic DRC errors and vdd shorted to vss in a second drawing | Magic's load read the previous drawing from build/layout, so the new one was painted over it | The script deletes its own output first |
| diff/tap.3 and poly.5 errors at the array diode | Its 4.795 um diffusion reached the tap | The upper channel moved up 0.6 um (row pitch 36.2 um) |
| outp, outn and cal_bus extracted at 336, 428 and 330 fF | Their trunks ran along the left edge | Trunks beside the switches, 101, 118 and 100 fF |
| The trim-step row was judged on the schematic | bias_gen, listed without a layout in the array's configuration, made the bench count as schematic | The trim-step deck includes bias_gen itself as its bias source |
| ngspice values lost after each op in the trim-step deck | Every op makes a new plot, and vectors set earlier vanish with the old one | The running values are kept in variables |
| Schematic width 4.765 um drawn as 4.77 um | The kit's generator centres each finger, so a width off the 0.01 um grid is rounded (4.765 to 4.77, 4.775 to 4.78 in the extracted netlist) | Widths on the 0.01 um grid. The schematic's devices match the extracted netlist's in W and L one for one, beside the 56 dummies, with zero DRC errors in Magic |

## 7. Model and logic flow

| Failure | Cause | Fix |
|---|---|---|
| Every point of the model bench's DC sweeps took about 2.5 s | optran's first argument of 1 skips Newton's method and starts every point with gmin stepping | The model's decks give optran 0 as their first argument |
| The state staircase ran for minutes without end | The servo inductors were shrunk to 1 uH for the staircase, and with the integrators' 16 pF they rang near 40 MHz | The staircase is a deck of its own with the forcing sources straight across the integrators, and the same blocks in the same order as the loop deck |
| A table of every trim code took 87 to 115 s a run | 224 operating points of the extracted array | Code 0, each bit alone and code 31: an idle bit dumps its current to vdd, so the rest follow by sum. The full table at tt differs from the sum by 0.0007% of Iu at most, and each run checks code 31 (19 s) |
| The model refused two of three samples at tt | Mismatch can overshoot integ2's cross-coupled cancellation, which leaves a right half-plane leak pole (-354 and -845 Hz in the fitted samples) that the loop holds | The model accepts leak poles of either sign up to a quarter of the clock |
| The copier's bisection read every trial alike | alter of a pulse source's vector left the source unchanged | The trial current is a behavioural source scaled by a DC voltage, which alter sets |
| Planted circuit faults that the model did not catch | A hold capacitor drawn at a hundredth of its area and a copier degeneration drawn at a tenth of its length raised the copier's noise only to 0.049% and 0.045% of Iu, since the copier's gate carries 0.26 pF of its own. integ2's cross devices drawn one micron long leaked at a few kilohertz, and the model's SNDR stayed at 74 dB, which input noise sets. integ2's capacitors at a hundredth made its admittance inductive at 100 Hz, so the bench failed rather than read low (model bench at tt on patched copies) | integ1's capacitors drawn at a hundredth: the loop no longer holds a full-scale sine and the model's SNDR falls to 9.7 to 58.4 dB at tt |
| Detailed routing of the trim search stopped at five met3 spacing violations | The last met4 power strap's via stack sat beside the right-edge pins with the flow's default core margin | A core margin of 10 um: no violation after four iterations |
| Icarus split a parameter key at a carriage return | Icarus reads the escape in a string literal as a plain r | The model writes it as 8'd13 |
| Icarus misread a case on strings, and Verilator refused a %+ format | Simulator limits | An if chain, and the sign written by hand |
| 24% less CPU for the dc bench, but two full-scale windows moved | A step bound of 100 ns with trap damped (xmu of 0.45) ran the dc bench at tt in 484 s against 638 s and left no latch flip, but the windows at -2 and +2 uA moved by one and two codes in 128 (signoff sim, tt) | Dropped |
| 8% to 21% less CPU for the dc bench by gear integration, but latch flips came back | Gear at a 25 ns bound ran the dc bench in 2530 s at tt and 2556 s at ff_hot, and at 50 ns in 2375 s and 2212 s, against 2755 s and 2793 s for trap at its 12.5 ns bound (signoff sim on commit 380fe60, seven runs side by side on eight cores). At 25 ns one latch output changed between clock edges at each corner, at 0.83 and 0.62 of the period, and the ff_hot windows at -1.5 and +2 uA moved by two and one codes in 128, so full_scale_stability read 0.420% of full scale against 0.308%. At 50 ns 3 outputs at tt and 11 at ff_hot changed between edges, and ff_hot held 3 cycles that were not thermometer codes. At tt the 25 ns windows with gear equal those of trap at 25 ns (doc/crossings.md, section 3). So gear, which kept the copier latch's decisions in the cal bench (section 4), does not end the flips of section 2 | Dropped. The dc bench keeps trap at 12.5 ns |
| Model and transistors 1.45% of full scale apart at ff_hot (agree bench, CI run of commit d2dfaa1) | The transistor codes were read half a period after the rising edge, where latches that had flipped at the falling edge (section 2) already showed their next code, and the array diode had been narrowed to answer that reading (section 4). No loss of unit current lay behind it | With the clock edges resolved, the codes read at the end of each cycle and the diode back at 4.77 um, the agree bench reads 0.22%, 0.11% and 0.11% of full scale at tt, ss_cold and ff_hot (CI run of .ci/run on commit 1876dcc, schematic with the extracted array) |
| integ1's leak pole in the model at 245.9 to 312.3 Hz at ff_hot against 143.3 Hz in the integ bench | The model bench fits mismatch samples and the integ bench runs nominal devices. On the same devices they agree: 143.07 Hz nominal in both (4.77 um array), and the integ deck under the model's samples reads 245.9, 260.1 and 312.3 Hz, the fitted values (integ bench and the model's loop deck at ff_hot, schematic with the extracted array). Over ten seeds integ1's pole spans -252 to +312 Hz | The model bench prints both integrators' poles of each sample, and a test holds the fit to the integ bench on the same devices. The model's SNDR moves 0.13 dB over that range of integ1's pole (model, sample 3 at ff_hot) |

## 8. Open failures

These are still open and stand in signoff/pending, except the layout couplings, the store settling and the late latch changes of the hold and overload runs, which no row reads and which are kept here only.

| Failure | What is known | Next step |
|---|---|---|
| CI over its budget of 150 core-minutes and 30 minutes | The CI run of .ci/run on a clean clone of commit 210ebc7 took 561.6 core-minutes of ngspice CPU (571.2 for every process) and 79 minutes on eight cores, counted from each process's user and system time: dc 9896 s, cal 6366 s, start-up 5736 s, agree 5186 s, model 2329 s with the fault's reruns, ramp 1429 s, power 1020 s and latch 866 s with the fault's reruns. The CI run of commit b3a5e69 had taken 617.6 core-minutes (638.1 for every process) and 104 minutes, and that of commit cd2bbd4 349 and 59, both from rusage's elapsed count (section 5). The dc bench's 12.5 ns bound (section 2) and the cal bench's gear integration (section 4) made most of the rise. The slowest dc run took 64 minutes, and the agree runs, which signoff starts after the cal runs, 13.4 to 14.9 minutes a corner, where one run of three levels had taken 25. Attempts before: saving only the vectors each measurement reads; KLU in the transient decks; device bypass and a looser reltol (dropped, section 5); the cal bench from the operating point with a sine clock for the logic; a 100 ns bound with trap damped (dropped, section 7); xtrtol 7 in the start-up and cal benches; the power-up boost, which ended the 400 us reset hold; gear integration of the dc bench at 25 and 50 ns (dropped, section 7); a 200 ns bound in the cal bench under gear, 206 s of CPU a run against 231 and 254 s at tt samples 1 and 2 of seed 1 with every unit current after trim within 0.01 nA (signoff sim on commit 380fe60), not taken, since it would save about 3 minutes of CI and the ff_hot samples at which trap lost decisions were not rerun; the agree bench split into one transistor run a level, each reached from 0 uA by the 8-cycle ramp and run side by side with the model's fit, which cut its slowest ngspice run from 1500 s to 635 s of elapsed analysis time and a corner's wall time to 10.8 minutes with the three corners together on eight cores, at 1599 to 1706 s of CPU a corner for every process of the bench, 4927 s in all against 4767 s in the CI run of commit b3a5e69 (signoff sim of the agree bench at tt, ss_cold and ff_hot on the circuit of commit 6584a75 under /usr/bin/time, 0.11%, 0.11% and 0.22% of full scale) | Find a cheaper cure than the 12.5 ns bound for the master and slave flips of section 2, and find an integration cheaper than gear that keeps the copier latch's decisions in the cal bench |
| Trim steps at the major carries of 0.007% of Iu at tt, 0.014% at ss_cold and below zero at ff_hot | The series trim stacks carry more than 1/N of a unit, so the bit weights are 1, 1.94, 3.66, 6.65 and 13.3 against 1, 2, 4, 8 and 16, and the trim range at tt is 3.95% against 4.65%. The trim residual still meets its row (worst 0.201% at ff_hot sample 7, signoff sim of the cal bench on commit ba353ee, extracted array, section 4), and the array's trim-step row, which takes each bit's step as one LSB, reads 0.11% to 0.17% | Size the stacks so that each bit carries its binary share, then redraw the array |
| Couplings in the drawn array | Each cell's q track runs beside the ncas track and couples 18.2 fF to it, 132.7 fF of switching nodes against 458 fF of wiring on ncas. Toggling cell 0 every cycle at tt kicks ncas by +53 and -45 mV at its edges, which moves each other cell's charge by 0.24% of Iu times the period in the sign of the edge, and cell 0's own by +1.14% in the cycle it joins outp and -1.30% in the cycle it joins outn (ff_hot +1.22% and -1.37%). Over a pair of cycles the charge is kept within 0.01%, so this is a charge moved by every change and not a gain error. With the q to ncas capacitors moved to vss the neighbours move 0.04% and cell 0 about 0.95%, which fits the 4.4 fF from its q_bar to its own trim4 node. Cell 0's mid node couples 5.75 fF to the cal bus against 0.13 fF for the other cells (transient deck of the extracted array at tt and ff_hot with cell 0 toggling, outputs at 1.05 V, signoff sim). Whether this activity-dependent charge moves the mean codes has not been tested | Route q away from ncas or shield it, decouple ncas, and even out the trim wiring |
| Store settling of 0.068% at ss_cold on the extracted array | The copier bench's store from a bus left 0.28 V away settles to 0.0099%, 0.068% and 0.0023% at tt, ss_cold and ff_hot with the park replica and the en-gated selects (signoff sim of the copier bench on commit eb95ad4, extracted array), against the 0.03% that review case 2.2 allows; before the park replica it read 0.048% from 0.41 V away. The crossing corners read 0.0068% to 0.068%, with 0.034% at ss_cold and low passives (doc/crossings.md). No row reads it, and the trim residual still meets its row | Shorten the cal bus between the array and the copier, or hold each store a cycle longer |
| Latch outputs that move between clock edges in the hold run | The hold deck bounds its step at 50 ns. The hold record keeps 7 late changes and one cycle that is not a thermometer code at tt, 4 late changes at ff_hot and none at ss_cold, the latest at 0.873 of the period, while every one of its 54 windows lies within 0.287% of full scale (make hold on the circuit of commit 0fcd62c, 6776 to 7388 s of CPU a run, doc/hold.md). These are the flips that the dc bench's 12.5 ns bound ended there (section 2). At the same 50 ns the overload run of sample 2 at tt stopped on a latch output between levels at cycle 209. The overload deck now bounds its step at 12.5 ns, and samples 1 and 2 at tt both recover in 16 cycles with no bubble and no late change (make overload on commit ba985ee, 1185 and 1218 s of CPU, doc/overload.md). The ramp and start-up benches, at 50 ns, read none on this circuit (CI of commit b3a5e69), and no row reads the hold run | Bound the hold deck at 12.5 ns as the dc and overload decks and rerun it, about 1.3 times its CPU by the overload deck's rise, some two and a half hours a run |

## 9. Loop filter

| Failure | Cause | Fix |
|---|---|---|
| Right half-plane leak poles under mismatch, integ2 down to -840 Hz (tt sample 3), -674 Hz (ff_hot) and -600 Hz (ss_cold), integ1 down to -50 Hz (ss_cold sample 7), and integ2 up to 1430 Hz (integ bench, eight samples a corner, schematic) | The diode and cross-coupled devices cancelled to about 0.1%, while the kit's mismatch moved their balance by 1.1% in integ2 (4 um2 devices, 0.5/1 cascodes) and 0.3% in integ1 | Each cross device drawn 81/80 (integ2) or 57/56 (integ1) as long as its diode on a common unit, devices and cascodes enlarged, the MIM reduced by the added gate capacitance; 510.7 to 1130.3 Hz at every corner and sample |
| Counting parallel fingers could not set the shortfall | 15 of 16 fingers would put integ2's pole near 3.9 kHz, and 1/80 at W/L 1/16 needs fingers about 430 um long | Length ratio on a common unit |
| Series stacks of identical segments gave the same deck integ1 poles of 496 Hz or 14236 Hz from run to run | The stacked nodes fell back to gmin stepping in the operating point, and integ2's output current moved from 0.99 to 1.57 uA | Single long devices of the same ratio |
| The overload post failed on a correct record | The normal swing was taken from 32 cycles only, and a full 128-cycle window was asked for after recovery | Swing from before the overload and the last 64 cycles with a margin of 1.25, the last 128 cycles judged apart |
