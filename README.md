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

Every block is transistors, the lane locks in both ranges, and the core and injector are drawn with DRC clean and an LVS match. The locking range now meets its budget at every corner, with the reference minimum at the pins raised to 600 mV peak-to-peak differential. The Verilog-A model, the calibration logic and the datasheet are not built yet. The lane's 8.5 GHz range still fails the lock test at its 0 deg code at every corner, because its phase keeps creeping for several ns after the start, so the function rows are open. Several design budgets are also missed (tuning coverage, DAC settling, tune and core mismatch budgets, mirror headroom, CI time), and signoff/pending lists every open row with its measured value. doc/failures.rst holds what was tried.

## Results

The figures below name their run. "Schematic" means the SPICE netlists with estimated wire loads, "extracted" the drawn core and injector from their extracted netlists (capacitance only, parallel fingers merged) with the other blocks on their schematics. None comes from the model, which does not exist yet. The run of `signoff run` that CI makes prints every row with its status and corner, and leaves build/signoff/segloc/spec/table.md.

### Lane bench and block benches at the four corners (extracted core)

These figures come from one `make test` on a clean clone of this tree, whose `signoff run signoff/segloc.toml` simulated the drawn core and injector from their extracted netlists and every other block from its schematic. The lane bench's 48 ns transients ran past the bench's 40-minute limit at tt and ss_hot in that run, so only the 8.5 GHz range's transient finished there, and the figures of those two runs were read from its waveform with the lane bench's own measurement. The 10.5 GHz range's deck of the tt run was then run alone to its end (about 15 minutes of wall time on an idle machine): locked at the 0 deg code, 1002 mV at the latch and 11.6 mW. The limit is now 90 minutes.

| Figure | Budget or limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| fL/f0, 8.5 / 10.5 GHz range | at least 2.5% | 6.43 / 8.39% | 7.63 / 10.16% | 5.26 / 6.09% | 5.35 / 6.40% | lane (locked) |
| Iinj/Iosc at the tank, 8.5 / 10.5 GHz | at least 0.65 | 1.00 / 1.11 | 1.03 / 1.16 | 0.82 / 0.90 | 0.92 / 1.02 | lane (locked) |
| Coverage low / high margin, 8.5 GHz | at least 0 | -0.77 / -1.05% | -4.92 / +1.18% | +1.70 / -2.87% | +2.85 / -3.22% | lane |
| Coverage low / high margin, 10.5 GHz | at least 0 | +1.19 / -3.26% | -2.06 / -3.83% | +2.81 / -2.04% | +4.37 / -2.63% | lane |
| Steepest over mean step k, 8.5 / 10.5 GHz | at most 1.5 | 1.32 / 1.23 | 1.36 / 1.26 | 1.34 / 1.20 | 1.33 / 1.23 | lane |
| Largest step within 45 deg, stand-in, 8.5 / 10.5 GHz | at most 15 deg | 4.3 / 4.1 deg | 3.8 / 3.6 deg | 3.8 / 4.4 deg | 4.1 / 4.8 deg | lane |
| Span of the stand-in's locked codes, 8.5 / 10.5 GHz | (model row: 120 deg) | 168 / 168 deg | 139 / 150 deg | 168 / 190 deg | 170 / 187 deg | lane |
| Codes around +-60 deg apart, 10.5 GHz | at most 9 deg | 3.3 deg | 2.7 deg | 3.8 deg | 4.2 deg | lane |
| 8.5 GHz range locked at the 0 deg code (drift over the last 5 ns) | locked | no (2.9 deg) | no (3.1 deg) | no (8.6 deg) | no (2.5 deg) | lane |
| 10.5 GHz range locked at the 0 deg code | locked | yes (0.31 deg) | yes (0.09 deg) | timed out | yes (0.38 deg) | lane |
| Swing at the latch, 8.5 GHz range | at least 400 mV | 1069 mV | 1082 mV | 1015 mV | 1028 mV | lane |
| Power, 8.5 GHz range | at most 14 mW at tt | 11.9 mW | 10.6 mW | 10.9 mW | 13.2 mW | lane |
| Start-up time / amplitude, injection off | at most 20 ns / at least 400 mV | 3.39 ns / 671 mV | 3.06 ns / 664 mV | 4.57 ns / 567 mV | 3.87 ns / 655 mV | startup |
| DAC settling to 0.2 LSB, worst of the full-scale steps | at most 3 ns | 3.33 ns | 4.35 ns | 4.24 ns | 2.69 ns | dac |
| DAC overshoot | at most 10% | 0.01% | 0.01% | 0.01% | 0.01% | dac |

The lane-to-lane offset from the same run (offset bench, 30 fixed-seed samples a temperature at tt, root two times one lane's spread) is 1.51 to 1.60 deg sigma in the 10.5 GHz range and 1.10 to 1.24 deg in the 8.5 GHz range over -20, 27 and 85 C, against at most 4 deg (and the stretch row's 2 deg). Its nominal runs put the offset bench's constant codes on the codes nearest zero detuning at all three temperatures. The share rows of that run used a per-sample slope that made the tune and core shares read 2.5 to 4 deg each with opposite signs; they now use the typical lane's constant slope and have not been rerun.

The span and step of the stand-in (the block figures through equation 2.15) say where the model's rows will land, but they gate nothing. The coverage margins are negative wherever the locking range is large, because the top or bottom codes then lie inside lock. The missed 0 deg lock of the 8.5 GHz range is the slow creep of the lane's phase after its start (doc/failures.rst), and it is on the pending list with the function row.

### Block benches on the schematic

Before the drawn cells lost their estimated wire loads, each block bench was run on its own with `make bench BENCH=... CORNER=...`: the output buffer gave 786 / 727 mV (tt), 804 / 739 mV (ss_cold), 701 / 639 mV (ss_hot) and 730 / 680 mV (ff_hot) peak-to-peak differential into 30 fF in the 8.5 / 10.5 GHz ranges, against at least 600 mV, and the locked bench gave fL/f0 of 4.6 to 8.1% and Iinj/Iosc of 0.74 to 0.92 over the four corners.

### Crossed corners (schematic)

`make crossings` runs the shortest bench of each block at the crossings that the specification's ranges allow (crossings/segloc_crossings.toml), outside CI. The run below was made on the schematic with estimated wire loads.

| Crossing | Process, vdd, temp, res, cap | Start-up (ns, mV) | DAC settling | fL/f0 8.5 / 10.5 GHz | Iinj/Iosc 8.5 / 10.5 GHz | Outbuf swing 8.5 / 10.5 GHz |
|---|---|---|---|---|---|---|
| ss_cold_high | ss, 1.26 V, -20 C, wcs, bcs | 3.15, 666 | 3.60 ns | 6.42 / 7.85% | 0.98 / 1.02 | 881 / 809 mV |
| ff_hot_low | ff, 1.14 V, 85 C, bcs, wcs | 4.28, 588 | 3.00 ns | 5.39 / 6.59% | 0.76 / 0.79 | 726 / 677 mV |
| ff_cold | ff, 1.26 V, -20 C, bcs, bcs | 2.92, 691 | 2.74 ns | 6.75 / 8.65% | 0.96 / 1.00 | 847 / 794 mV |
| ss_swapped | ss, 1.14 V, 85 C, bcs, wcs | 4.92, 547 | 3.81 ns | 4.42 / 4.81% | 0.68 / 0.68 | 680 / 630 mV |
| ff_swapped | ff, 1.26 V, 85 C, wcs, bcs | 3.64, 633 | 3.12 ns | 5.28 / 6.32% | 0.84 / 0.93 | 816 / 757 mV |
| tt_swapped | tt, 1.2 V, 27 C, wcs, bcs | 3.38, 645 | 3.56 ns | 6.28 / 7.85% | 0.88 / 0.94 | 858 / 791 mV |

Every block works at every crossing, and every row holds but dac_settling, which misses at five of the six as it does at the slow corners of the limits file (pending). Iinj/Iosc reaches 1.0 at the fast and cold crossings, where every detuning locks in equation 2.15 (the stand-in handles it).

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, KLayout, Magic and Netgen and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make lane` | draws and extracts the core, then runs the whole lane at the typical corner and prints its phase at the stand-in's -60, 0, +30 and +60 deg codes in both ranges, with the tuning and locking budgets of its block benches |
| `make test` | runs the measurement tests (pytest), builds the layout and its extraction, then `signoff run` on signoff/segloc.toml and signoff/segloc_core.toml, then prints signoff/pending |
| `make bench BENCH=startup CORNER=ss_hot` | any one bench at one corner |
| `make halving` | the lane and the core's f0 at the lane's time step and at half of it (tt, 10.5 GHz range) |
| `make crossings` | the shortest bench of each block at the crossed corners |

The Python packages are numpy, scipy and pytest (requirements.txt), which `make` installs in build/venv.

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

## Verification

`make test` is what CI runs. The measurement code (segloc/phase.py, segloc/locking.py, segloc/injection.py, segloc/settling.py, segloc/probes.py, segloc/fingers.py and segloc/sim.py) has its own pytest suite of signals with known answers. `signoff run signoff/segloc.toml` then runs every bench at the corners of the specification (tt, ss_cold, ss_hot and ff_hot), and 30 fixed-seed mismatch samples at -20, 27 and 85 C for the offset rows.

| Bench | Kind | What it runs | Corners |
|---|---|---|---|
| lane | command, benches/lane.py | the DAC, core-tune and locked block benches side by side, the stand-in's codes through equation 2.15, then the whole lane started at the stand-in's 0 deg code from its operating point by the reference alone and stepped to its +30, +60 and -60 deg codes (10, 15, 9 and 10 ns), one 44 ns transient a range at a 1 ps step with both ranges side by side | all four |
| startup | deck | the whole lane free-running with the reference at DC, codes 0 and 63, both ranges, from a 1 mV kick, 15 ns | all four |
| dac | deck and post script | code steps both ways onto the core's varactors, 0 to 63 and across three row boundaries (12 to 20, 20 to 28, 28 to 36) | all four |
| offset | command, benches/offset.py | one whole lane a sample: free-running f0 with its own DAC and follower, then the injection strength at the tank once the reference starts, through equation 2.15 at the typical code nearest zero phase | tt, 30 samples at three temperatures, and a nominal run at each |
| outbuf, inbuf | deck | buffer swing, gain and phase with their real loads | all four |
| core_drawn | deck, signoff/segloc_core.toml | the drawn core with its coil, free-running | tt, ss_hot, ff_hot |

Until the Verilog-A model exists, the lane bench places its codes with a stand-in, which puts the block figures of its own corner (DAC output per code, f0 against tune, the locked fL and Iinj/Iosc) through equation 2.15. Its code-dependent figures are printed under names of their own (locked_pm60_est, apart_pm60_est_deg, relock_est_ns, standin_error_est_deg) for rows that gate nothing, and the specification's rows locked_pm60, apart_pm60, relock and model_error stay on the pending list until the model chooses the codes.

Every bench that measures a frequency or a phase integrates trapezoidally. `make halving` runs the lane's 10.5 GHz transient at 1 and 0.5 ps, and the core_tune bench at 1 and 0.5 ps, at tt on the extracted core. Its run on this tree's cells (lane codes in the order -60, 0, +30 and +60 deg with the tank started from an initial condition, the lane bench's order before its last change) moved the lane's phase at the +30, +60 and -60 deg codes relative to the 0 deg code by 0.05, 0.35 and 0.01 deg, against 0.5 deg, and the core's free-running f0 by at most 0.0032 fL (8.5 GHz range) and 0.0041 fL (10.5 GHz range), against 0.02 fL, so the 1 ps step stands. The offset bench runs at 3 ps, because only differences between samples enter its sigma; the integration error (about 0.33% of f0 at 10.5 GHz) moves every sample alike and is taken up by the typical codes of its nominal runs.

### Run time

`make test` through `.ci/run` on a clean clone of this tree (8 cores, empty HOME) took about 54 minutes of wall time, of which the spec check of signoff/segloc.toml took 3009 s and signoff/segloc_core.toml about one minute. In that run the lane bench stopped at its 40-minute limit at tt and ss_hot: its three block benches take about 10 minutes side by side, and each range's 48 ns transient on the drawn cells about 14 CPU minutes, which a loaded machine stretched past 27 minutes of wall time. The limit is now 90 minutes, twice what the slowest corner needs on such a machine. The run's CPU minutes per bench were not recorded. The plan's budget of 200 CPU minutes for CI, 25 a corner for the lane and 15 minutes of wall time for `make lane` are not met, and a 2-core machine would not finish inside CI's 120 minutes (pending item ci-time).

