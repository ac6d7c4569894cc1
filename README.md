# Segloc

Segloc is a per-lane clock phase rotator for the receiver of a multi-lane optical link, on IHP SG13G2. It returns the forwarded reference clock shifted by a programmed 6-bit code, in two ranges centred at 8.5 GHz and 10.5 GHz. It is an injection-locked LC oscillator: the reference is injected into an NMOS cross-coupled LC core through a folded-cascode injector, and a resistor-string DAC detunes the core through its varactors. A locked oscillator runs at the reference frequency with a phase against the injected current that follows the locking equation (Ebrahimiseraji, "Enabling Millimeter-wave Circuit Techniques for High Data Rate Communication", sections 2.2 and 2.3), so each code gives its own phase.

The whole lane is hand-written SPICE on sg13_lv devices at 1.2 V, with every analog block as transistors. The core and the injector are drawn (layout/segloc_core.py) and simulated from their extracted netlists in the lane.

```
 refp/refn ─► inbuf ──► inj (PMOS CS ─► fold ─► NMOS CG) ──► tank_p/tank_n ──► outbuf ─► outp/outn (30 fF each)
 100 ohm      rppd        NMOS sinks at the fold nodes       │  NMOS pair, tail  │
 source       loads                                          │  varactors ◄── tune ◄── dac (string, row and column selection, follower) ◄── code[5:0], range
                                                             │  cmim bank ◄── range
                                                             └─ coil model, 2 x 1.2 nH, Q 12, centre tap to vdd
 iref ─► bias (plain mirrors to every block)
```

## Status

Every block is transistors, and the core and injector are drawn with DRC clean and an LVS match and simulated from their extracted netlists. The lane locks at its 0 deg code in both ranges at every corner, and the locking range meets its budget at every corner with the reference minimum at the pins raised to 600 mV peak-to-peak differential. The Verilog-A model and the datasheet are not built yet, so the specification's span, step, +-60 deg, re-lock and model rows wait for them. The calibration search logic and its bench are built and meet their rows, and the flow rows of the logic are still on the pending list. Several design budgets are missed (tuning coverage, DAC settling, tune and core mismatch budgets, mirror headroom, CI time), and signoff/pending lists every open row with its measured value. The DAC settles slowly between middle codes at the slow corners, which will bear on the re-lock and +-60 deg rows. doc/failures.rst holds what was tried.

## Results

The figures below name their run. "Schematic" means the SPICE netlists with estimated wire loads, "extracted" the drawn core and injector from their extracted netlists (capacitance only, parallel fingers merged) with the other blocks on their schematics. None comes from the model, which does not exist yet. The run of `signoff run` that CI makes prints every row with its status and corner, and leaves build/signoff/segloc/spec/table.md.

### Lane bench and block benches at the four corners (extracted core)

These figures come from one run of `.ci/run` (`make test`) on a clean clone of this tree at commit f691cd0, whose `signoff run signoff/segloc.toml` simulated the drawn core and injector from their extracted netlists and every other block from its schematic. The lane bench starts each range at the stand-in's 0 deg code from its operating point, the reference alone starting the tank, and then steps to the +30, +60 and -60 deg codes.

| Figure | Budget or limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| fL/f0, 8.5 / 10.5 GHz range | at least 2.5% | 6.51 / 8.40% | 7.51 / 10.16% | 5.16 / 6.09% | 5.47 / 6.41% | lane (locked) |
| Iinj/Iosc at the tank, 8.5 / 10.5 GHz | at least 0.65 | 1.00 / 1.11 | 1.03 / 1.16 | 0.81 / 0.90 | 0.92 / 1.02 | lane (locked) |
| Coverage low / high margin, 8.5 GHz | at least 0 | -1.12 / -1.22% | -5.14 / +1.20% | +1.56 / -2.79% | +2.55 / -3.43% | lane |
| Coverage low / high margin, 10.5 GHz | at least 0 | +1.26 / -3.47% | -2.00 / -4.04% | +2.89 / -2.24% | +4.44 / -2.85% | lane |
| Steepest over mean step k, 8.5 / 10.5 GHz | at most 1.5 | 1.28 / 1.22 | 1.31 / 1.25 | 1.28 / 1.20 | 1.30 / 1.23 | lane |
| Largest step within 45 deg, stand-in, 8.5 / 10.5 GHz | at most 15 deg | 4.0 / 4.0 deg | 3.6 / 3.6 deg | 3.6 / 4.3 deg | 3.8 / 4.7 deg | lane |
| Codes around +-60 deg apart, stand-in, 10.5 GHz | at most 9 deg | 3.2 deg | 2.6 deg | 3.9 deg | 4.1 deg | lane |
| Locked at the 0 deg code, 8.5 / 10.5 GHz (drift over the last 5 ns) | locked, under 1 deg | yes / yes (0.09 / 0.05 deg) | yes / yes (0.14 / 0.08 deg) | yes / yes (0.20 / 0.13 deg) | yes / yes (0.06 / 0.04 deg) | lane |
| Swing at the latch, worst range | at least 400 mV | 1000 mV | 1007 mV | 956 mV | 968 mV | lane |
| Power | at most 14 mW at tt | 11.9 mW | | | | lane |
| Start-up time / amplitude, injection off | at most 20 ns / at least 400 mV | 3.39 ns / 670 mV | 3.06 ns / 664 mV | 4.57 ns / 570 mV | 3.87 ns / 656 mV | startup |
| DAC settling to 0.2 LSB, worst step | at most 3 ns | 4.96 ns | 15.99 ns | 8.51 ns | 2.83 ns | dac |
| DAC settling, full-scale steps alone | | 3.33 ns | 4.34 ns | 4.24 ns | 2.69 ns | dac |
| DAC overshoot, full-scale steps | at most 10% | 0.01% | 0.01% | 0.01% | 0.01% | dac |
| Output buffer swing into 30 fF, 8.5 / 10.5 GHz | at least 600 mV | 816 / 755 mV | 845 / 776 mV | 746 / 680 mV | 748 / 697 mV | outbuf |

The lane-to-lane offset from the same run (offset bench, one whole lane a sample, 30 fixed-seed samples a temperature at tt, root two times one lane's spread) is 1.30 to 1.31 deg sigma in the 10.5 GHz range and 1.04 to 1.10 deg in the 8.5 GHz range over -20, 27 and 85 C, against at most 4 deg (and the stretch row's 2 deg). Of the 10.5 GHz figure, tune (bias chain, DAC and follower) gives 0.38 to 0.39 deg, the core's own f0 1.15 to 1.25 deg and the injection strength 0.04 to 0.11 deg. The nominal runs put the offset bench's constant codes on the codes nearest zero detuning at all three temperatures.

The core's share is split by device group with `make shares`, whose method and checks are in the note "Offset shares of the core's device groups". Its figures are not sampled: the free-running f0 of the offset bench's deck, with the DAC cut to its output stage, is moved by every mismatch parameter of the kit in turn, and each group's sensitivities times the kit's sigmas add in quadrature. The run below was made on commit 91775a6 at tt and 27 C, at the offset bench's typical codes.

| Group | Share, 10.5 GHz range | Share, 8.5 GHz range |
|---|---|---|
| Varactors | 0.36 deg | 0.35 deg |
| Cross-coupled pair and its tail mirror | 0.94 deg | 0.80 deg |
| Bank (capacitors, switches, bias resistors, range inverter) | 0.05 deg | 0.42 deg |
| Injector | 0.16 deg | 0.15 deg |
| The four above, in quadrature | 1.02 deg | 0.98 deg |
| Output buffer | 0.58 deg | 0.53 deg |
| Bias block, through the block currents | 0.41 deg | 0.28 deg |
| Input buffer | 0.00 deg | 0.00 deg |
| Every group, in quadrature | 1.24 deg | 1.15 deg |

At 10.5 GHz the sum of every group lies within the offset bench's core share of 1.15 to 1.25 deg, while the four groups of the drawn cells alone fall 0.13 to 0.23 deg short of it. A 200-seed Monte Carlo run of the same deck gave 11% (10.5 GHz) and 7% (8.5 GHz) less than the sums, about 2 and 1.3 times its own standard error of 5%. The largest part is the length draw of the 0.13 um cross-coupled pair, which the kit makes once for each instance whatever its width.

The span and step of the stand-in (the block figures through equation 2.15) say where the model's rows will land, but they gate nothing. The coverage margins are negative wherever the locking range is large, because the top or bottom codes then lie inside lock. The stand-in's +-60 deg codes are locked in both ranges only at ff_hot: its -60 deg codes land near -35 deg at tt, the DAC settles slowly between middle codes at ss_cold, and at several corners the +60 deg code is code 63 or lies beyond the lock edge (doc/failures.rst).

### Block benches on the schematic

Before the drawn cells lost their estimated wire loads, each block bench was run on its own with `make bench BENCH=... CORNER=...`: the output buffer gave 786 / 727 mV (tt), 804 / 739 mV (ss_cold), 701 / 639 mV (ss_hot) and 730 / 680 mV (ff_hot) peak-to-peak differential into 30 fF in the 8.5 / 10.5 GHz ranges, against at least 600 mV, and the locked bench gave fL/f0 of 4.6 to 8.1% and Iinj/Iosc of 0.74 to 0.92 over the four corners.

### Crossed corners (schematic)

`make crossings` runs the shortest bench of each block at the crossings that the specification's ranges allow (crossings/segloc_crossings.toml), outside CI. The run below was made on the schematic with estimated wire loads, on this tree's cells (the core with its bank holds) and with the dac bench's steps across the row boundaries.

| Crossing | Process, vdd, temp, res, cap | Start-up (ns, mV) | DAC settling, worst step | fL/f0 8.5 / 10.5 GHz | Iinj/Iosc 8.5 / 10.5 GHz | Outbuf swing 8.5 / 10.5 GHz |
|---|---|---|---|---|---|---|
| ss_cold_high | ss, 1.26 V, -20 C, wcs, bcs | 2.98, 674 | 8.01 ns | 6.62 / 8.16% | 1.00 / 1.04 | 881 / 809 mV |
| ff_hot_low | ff, 1.14 V, 85 C, bcs, wcs | 4.08, 595 | 3.39 ns | 5.59 / 6.93% | 0.78 / 0.80 | 726 / 677 mV |
| ff_cold | ff, 1.26 V, -20 C, bcs, bcs | 2.88, 697 | 3.13 ns | 7.04 / 8.89% | 0.98 / 1.01 | 847 / 794 mV |
| ss_swapped | ss, 1.14 V, 85 C, bcs, wcs | 4.58, 554 | 8.38 ns | 4.55 / 5.13% | 0.69 / 0.70 | 680 / 630 mV |
| ff_swapped | ff, 1.26 V, 85 C, wcs, bcs | 3.46, 640 | 3.12 ns | 5.52 / 6.46% | 0.86 / 0.94 | 816 / 757 mV |
| tt_swapped | tt, 1.2 V, 27 C, wcs, bcs | 3.21, 652 | 5.06 ns | 6.49 / 8.19% | 0.91 / 0.96 | 858 / 791 mV |

Every block works at every crossing, and every row holds but dac_settling, which misses at all six (3.12 to 8.38 ns) as it does at the corners of the limits file (pending). The slow crossings' worst DAC steps are those across the row boundaries. Iinj/Iosc reaches 1.04 at ss, -20 C and 1.26 V, where every detuning locks in equation 2.15 (the stand-in handles it), and the smallest margins are at ss with the passive corners swapped (Iinj/Iosc 0.69 against 0.65, outbuf swing 630 mV against 600 mV).

### Calibration logic (Icarus)

`signoff sim signoff/segloc.toml calbench` ran the search (rtl/segloc_cal.sv) against 200 random lanes of the bench's lane model and 11 named cases, and then the reset test. 99% of the lanes ended within one code of the centre of their locked run plus the offset, against at least 95% (row cal_centred). The two misses ended 1.5 codes off, one where two codes at the run's end fell within the latch's aperture and one where a code just past the lock edge read as locked while a code at the other end fell within the aperture. Every named case passed (row cal_cases), and no output bit was X or Z after reset in 67633 checks (row cal_reset). With holes of one code bridged instead of two (tests/faults/cal_bridge_one.patch, run on a copy of the tree) the same lanes gave 87%, because 25 of them hold a two-code hole inside the run.

A run over 1000 other seeds gave 99.1% with the 512-cycle window and 99.6% with a 1024-cycle window, which doubles the search time. Seven of the nine misses at 512 cycles held an unlocked code 3 codes outside the run whose beat lies within 1 MHz of a multiple of 250 MHz, which the two-code bridging joins to the run, and the other two held a hole of three codes within the aperture.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, KLayout, Magic and Netgen and the IHP SG13G2 kit under `$PDK_ROOT`, and OpenROAD-flow-scripts under `$FLOW_HOME` for the calibration logic's flow. Only a run whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make lane` | draws and extracts the core, then runs the whole lane at the typical corner and prints its phase at the stand-in's -60, 0, +30 and +60 deg codes in both ranges, with the tuning and locking budgets of its block benches |
| `make test` | runs the measurement tests (pytest), builds the layout and its extraction, then `signoff run` on signoff/segloc.toml and signoff/segloc_core.toml, then prints signoff/pending |
| `make bench BENCH=startup CORNER=ss_hot` | any one bench at one corner |
| `make halving` | the lane and the core's f0 at the lane's time step and at half of it (tt, 10.5 GHz range) |
| `make shares` | the split of the offset's core share by device group, from f0 sensitivities at tt (outside CI) |
| `make crossings` | the shortest bench of each block at the crossed corners |
| `make flow` | routes the calibration logic through the stock OpenROAD flow and prints its worst setup and hold slack and its routing and antenna violations |
| `make calbench` | the calibration search against 200 random lanes and the named cases, and its reset test, in Icarus |

The Python packages are numpy, scipy and pytest (requirements.txt), which `make` installs in build/venv. The calibration bench needs Icarus Verilog (iverilog and vvp).

## Pins

| Pin | Direction | Range |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| refp, refn | input | forwarded clock, at least 600 mV peak-to-peak differential at the pins, 0.9 V common mode, 100 ohm differential source, terminated on chip |
| outp, outn | output | CML clock into a 30 fF latch input on each side |
| code5 to code0 | input | static CMOS tuning code, a higher code raises f0 and advances the output |
| range | input | static CMOS, 1 selects 8.5 GHz (bank on), 0 selects 10.5 GHz |
| iref | input | 100 uA sunk into the lane |

The reference minimum was 300 mV. With the input buffer bound by its gain-bandwidth, the PMOS injector gates see only about 0.17 V peak differential at 10.5 GHz from 300 mV, and the larger coil and the resized fold together reached Iinj/Iosc of 0.36 to 0.47 against 0.65 (doc/failures.rst), so the minimum was raised to 600 mV, the most the plan allows.

## Design

### Injection and core

The coil is 2 x 1.2 nH with Q 12 at both ranges. At a fixed swing fL/f0 is about w0 L Iinj / (2 V), so the larger coil is the main lever on the locking range. The core pair is 12 um on a 0.65 mA tail (10.5 GHz range) and 0.9 mA (8.5 GHz range, where the bank costs Q), just above what start-up needs at ss_hot. The injector's PMOS pair runs on a 1.8 mA tail, its fold sinks carry 2.25 mA each, and 28 um by 0.2 um common-gate devices keep the fold nodes at 0.32 to 0.34 V at the slow corners. The off bank nodes are held at two thirds of vdd so that the bank switch's gate oxide stays within the kit's 1.65 V rating (SG13G2 Process Specification, sections 2.1 and 2.2) with the tank peaking at 1.82 to 1.87 V at ff_hot. The smallest margin is +0.25 V, across the varactors at tune 0.35 V.

When the bank is on, a 2 um switch holds each of its nodes at ground. Through its bias resistors alone, the bank switch's junctions rectified the start's swing, and the nodes crept back over 15 ns, moving the 8.5 GHz range's locked phase by several degrees after the lock seemed done (doc/failures.rst).

The locking range spreads about 1.8 times over the corners, because the injected current follows the input buffer's gain and the PMOS tail while the core's current is held by its mirror. That spread, with the corners' f0 spread of about 4.8% that the follower does not cancel, is more than the tank's tuning span can cover, so the coverage rows are open.

### Tuning DAC

The DAC is a uniform rppd string whose range set points are resistor ratios of vdd, a row and column selection of its 64 taps with two switches in series (one-hot decodes of the lower and upper three bits), and an 80 um2 NMOS follower onto tune with a 200 uA mirror sink. At tt the windows are 0.08 to 0.80 V (8.5 GHz range) and 0.08 to 0.75 V (10.5 GHz range).

### Drawn core

layout/segloc_core.py places the kit's PCells one at a time: the pair and the varactors as cross-quads in common centroid, the bank mirrored about the tank's axis, and the tank and fold nets on symmetric spines. The Makefile builds the GDS, Magic's extraction through signoff, and a netlist with each finger merged into its device (segloc/fingers.py), which the lane's benches simulate. signoff/segloc_core.toml holds the drawn cells' DRC, LVS and their own row (free-running amplitude of the core with its coil). The extracted core runs 0.9% (8.5 GHz range) and 2.6% (10.5 GHz range) below its schematic in free-running f0 at tt.

![Drawn core](doc/layout_core.png)

### Calibration logic

rtl/segloc_cal.sv runs once at power-up on the 250 MHz logic clock and picks the code that the lane keeps. It steps the code from 0 to 63. At each code it waits 16 cycles (64 ns) for the DAC and the re-lock, which take up to 16 ns and 10 ns, and then counts toggles of the latch sample over 512 cycles through a two-flop synchroniser. A code with at most two toggles reads as locked. A locked code gives a steady sample and an unlocked one beats, but the 250 MHz sampling aliases a beat near a multiple of 250 MHz to almost DC. With a 512-cycle window, a beat within about 0.5 MHz of such a multiple reads as locked.

The longest run of locked codes is kept as the codes go by, with holes of up to two codes bridged, because a locked phase within the latch's aperture of its threshold toggles the sample too. The final code is the run's centre, rounded down, plus the signed offset, saturated to 0..63. Fail is raised, with the code at 32, when the run spans fewer than 8 codes or touches code 0 or 63. A missing reference or a dead oscillator gives a sample that never toggles, so every code reads as locked and the search fails instead of settling near code 31. A search takes 64 x 528 cycles, about 135 us, and a restart pulse runs it again, as when the reference arrives.

| Port | Direction | Function |
|---|---|---|
| clk | input | 250 MHz logic clock |
| rst_n | input | reset, asserted low asynchronously and released through two flops |
| restart | input | synchronous to clk, high for at least one cycle to restart the search at code 0 |
| sample | input | the receiver's latch output, asynchronous to clk |
| offset[5:0] | input | two's complement, -32 to 31, added to the centre |
| code[5:0] | output | to the DAC, the scanned code during the search and then the result |
| busy | output | high from reset or restart until the search ends |
| done | output | high once the search has ended, with or without fail |
| fail | output | valid while done is high |

In reset the outputs are code 0, busy high, done and fail low. The parameters are SETTLE_CYCLES (16), COUNT_CYCLES (512) and TOGGLE_LIMIT (2).

## Verification

`make test` is what CI runs. The measurement code (segloc/phase.py, segloc/locking.py, segloc/injection.py, segloc/settling.py, segloc/probes.py, segloc/fingers.py and segloc/sim.py) has its own pytest suite of signals with known answers. `signoff run signoff/segloc.toml` then runs every bench at the corners of the specification (tt, ss_cold, ss_hot and ff_hot), and 30 fixed-seed mismatch samples at -20, 27 and 85 C for the offset rows.

| Bench | Kind | What it runs | Corners |
|---|---|---|---|
| lane | command, benches/lane.py | the DAC, core-tune and locked block benches side by side, the stand-in's codes through equation 2.15, then the whole lane started at the stand-in's 0 deg code from its operating point by the reference alone and stepped to its +30, +60 and -60 deg codes (10, 15, 9 and 10 ns), one 44 ns transient a range at a 1 ps step with both ranges side by side | all four |
| startup | deck | the whole lane free-running with the reference at DC, codes 0 and 63, both ranges, from a 1 mV kick, 15 ns | all four |
| dac | deck and post script | code steps both ways onto the core's varactors, 0 to 63 and across three row boundaries (12 to 20, 20 to 28, 28 to 36) | all four |
| offset | command, benches/offset.py | one whole lane a sample: free-running f0 with its own DAC and follower, then the injection strength at the tank once the reference starts, through equation 2.15 at the typical code nearest zero phase | tt, 30 samples at three temperatures, and a nominal run at each |
| shares | command, benches/shares.py | the offset bench's free-running lane with the DAC cut to its output stage, once nominal and once for every lump of devices with one kit mismatch parameter moved by two sigmas, 142 transients of 2.5 ns a range | tt at 27 C, outside CI (`make shares`) |
| outbuf, inbuf | deck | buffer swing, gain and phase with their real loads | all four |
| core_drawn | deck, signoff/segloc_core.toml | the drawn core with its coil, free-running | tt, ss_hot, ff_hot |
| flow | command, benches/flow.py | flow/run.sh, OpenROAD-flow-scripts from synthesis to a routed and filled block, then the worst slack of each corner and the detailed router's DRC and antenna counts from the final reports | the standard cells' slow and fast Liberty, once |

The flow bench runs OpenROAD-flow-scripts (platform ihp-sg13g2) on rtl/segloc_cal.sv with flow/config.mk and flow/segloc_cal.sdc, in a work folder under the bench's own output folder. It repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with 5% derates early and late on cells and nets. The static pins are timed against clk with a quarter period of outside delay. Sample and the release of rst_n are asynchronous and land on the first flop of their own two-flop synchronisers, so they have no hold check and only a bound of half a period on their wires. The bench fails when the flow fails, when a report is missing or unreadable, or when the flow's own worst slack disagrees with its per-corner report.
| calbench | command, benches/calbench.py | the calibration search in Icarus against 200 random lanes of a lane model (seeds in tests/cases/cal_seeds.txt) and 11 named cases, and the reset test with unknown and random inputs during reset | none |

Until the Verilog-A model exists, the lane bench places its codes with a stand-in, which puts the block figures of its own corner (DAC output per code, f0 against tune, the locked fL and Iinj/Iosc) through equation 2.15. Its code-dependent figures are printed under names of their own (locked_pm60_est, apart_pm60_est_deg, relock_est_ns, standin_error_est_deg) for rows that gate nothing, and the specification's rows locked_pm60, apart_pm60, relock and model_error stay on the pending list until the model chooses the codes.

The calibration bench's lane model (benches/calbench/segloc_lane_model.sv) gives the latch sample as a function of time. A lane draws its range (8.5 or 10.5 GHz), an f0 curve over the 64 codes of 12 to 16% of fref end to end with a steepest over mean step of up to 1.5, the code of zero detuning 31.5 +- 4, fL/f0 of 2.5 to 10%, Iinj/Iosc of 0.6 to 0.95, a latch phase of 0 to 360 deg and an aperture of 2 to 8 deg. A code within the lock edge of equation 2.15 holds the locked phase, which the latch turns into a steady level, or a random one within the aperture. An unlocked code slips by Adler's beat, sqrt(d^2 - e^2) for a detuning d and lock edge e, with the phase lingering where the injection pulls hardest. The model is evaluated just before each clock edge, so aliasing comes from the sampling itself, and every code change draws a settling time of up to 26 ns with a random sample. Draws whose locked run reaches code 0, 1, 62 or 63 are drawn again, so the lanes kept have fL/f0 of 2.5 to 5.3% and Iinj/Iosc up to 0.92 (about one draw in seven is kept), with locked runs of 22 to 60 codes. The transistor lane, with fL/f0 of 5.2 to 10.2% and Iinj/Iosc of 0.81 to 1.16, locks past code 0 or 63 wherever a coverage row misses, and there the search raises fail. A lane passes when the search ends with fail low within one code of the centre of its true locked run plus the offset, saturated. The named cases are a sample stuck low and stuck high, a dead oscillator, no lock, no lock with one code aliased to DC, a late reference with a restart, a restart in the middle of a search, offsets of -32 and +31 that saturate, and locked runs that reach code 0 and code 63.

Every bench that measures a frequency or a phase integrates trapezoidally. `make halving` runs the lane's 10.5 GHz transient at 1 and 0.5 ps, and the core_tune bench at 1 and 0.5 ps, at tt on the extracted core. Its run on this tree's cells (lane codes in the order -60, 0, +30 and +60 deg with the tank started from an initial condition, the lane bench's order before its last change) moved the lane's phase at the +30, +60 and -60 deg codes relative to the 0 deg code by 0.05, 0.35 and 0.01 deg, against 0.5 deg, and the core's free-running f0 by at most 0.0032 fL (8.5 GHz range) and 0.0041 fL (10.5 GHz range), against 0.02 fL, so the 1 ps step stands. The offset bench runs at 3 ps, because only differences between samples enter its sigma; the integration error (about 0.33% of f0 at 10.5 GHz) moves every sample alike and is taken up by the typical codes of its nominal runs.

### Run time

The clean-clone run above took 1771 s of wall time for `make test` on an 8-core machine with an empty HOME, and 229.5 CPU minutes (user and system time of every process that `.ci/run` waited for). The command benches print the CPU minutes of their own simulator runs. The deck benches print none, so the table gives the wall time of each of their single-threaded ngspice runs in that loaded run, which is more than their CPU time, and their CPU time together is the total less the two command benches.

| Bench | Time in that run |
|---|---|
| lane, four corners | 99.5 CPU minutes (24.2 to 25.8 a corner) |
| offset, 90 samples and 3 nominal runs | 94.4 CPU minutes (about 1 a sample) |
| startup, dac, inbuf, outbuf, the drawn core's configuration, layout, extraction and pytest | 35.6 CPU minutes together |
| startup, each corner | 8.2 to 8.7 minutes of wall time |
| dac, each corner | 4.5 to 5.3 minutes of wall time |
| inbuf and outbuf, each corner | under 0.4 minutes of wall time |

A second clean-clone run, on commit 8368cb7 after the dac bench's code pins were rewritten to one code parameter and two bench time limits were raised, printed the same figures and took 1957 s of wall time and 254 CPU minutes (lane 27.4 to 28.9 CPU minutes a corner, offset 101.6), on a machine that was busier during the run. The plan's 200 CPU minutes for CI are not met, and a 2-core machine would need about two hours (pending item ci-time). The lane bench alone at tt on a quiet machine took 22.6 CPU minutes and 11 minutes of wall time (`make lane`). The DAC, with 226 MOS devices and 67 string resistors in the lane's netlist, costs about 83% of a lane transient (a 2 ns run at tt took 25.7 s with the DAC and 4.3 s with tune from a source). `make shares` is not part of CI, and it took 9.7 CPU minutes and 5.0 minutes of wall time on a shared machine.

The calibration bench, which is not yet part of a clean-clone run, took 35 s of wall time and 0.58 CPU minutes of Icarus in its own `signoff sim` run, with its search and its reset test side by side.
