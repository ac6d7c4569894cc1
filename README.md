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

Every block is transistors, the core and injector are drawn (DRC clean, LVS match) and simulated from their extracted netlists, the Verilog-A model is fitted at every corner to that corner's block benches, and the calibration logic passes its bench, its reset test and the stock flow. The lane locks at its 0 deg code and at the model's -60 and +60 deg codes in both ranges at every corner, its step is under 3.4 deg, its offset sigma 1.0 to 1.3 deg and its power 11.9 mW. The lane's own span over every code, on transistors, is 99.6 deg in the 10.5 GHz range and 101.9 deg in the 8.5 GHz range at ff_hot, and 121 to 190 deg at the other corners (rows lane_span_*, clean-clone sign-off run at commit a438708), while the model locks every code at every corner and gives 129.1 deg in the 10.5 GHz range at ff_hot, so the model's locked run reaches past the lane's. The specification's rows that are not met are the span of the 8.5 GHz range (100 to 118 deg at tt, ss_cold and ff_hot, model), the model against the transistors at the range ends, the phase between the +-60 deg codes and the re-lock at ss_cold. Each is on signoff/pending with its figures, beside the project's own open rows (tuning coverage, DAC settling) and budgets (mirror headroom, tune and core mismatch, CI time). The tuning window does not cover fL and the corners' f0 spread, which cuts the 8.5 GHz range's locked run at code 0 or 63, and where Iinj/Iosc is 1 or more the lane's phase at the range ends runs far past what the model gives. doc/failures.rst holds what was tried, and doc/datasheet.rst the full results.

## Results

Every figure below names its run and its view. "Model" is the Verilog-A model fitted at the corner, "schematic" the SPICE netlists with estimated wire loads, and "extracted" the drawn core and injector from their extractions (capacitance only, fingers merged) with every other block on its schematic. Unless stated, figures come from the clean-clone run of `.ci/run` at commit 2271dbd, whose `signoff run signoff/segloc.toml` ended SIGNOFF FAIL on span_8g5, which was not yet on the pending list, and on the coil fault's first version (design failures), and they give the worst of the four corners (tt, ss_cold, ss_hot, ff_hot) with its corner. The schematic column holds the crossed-corner run of `make crossings` (commit a748bc8), the only schematic run of this tree's lane blocks; the other rows were not run on the schematic. A second clean-clone run at commit 7a7afc7, with the locked bench's free-running runs 1 ns longer and the coil fault reworked, gave every figure that the lane and model benches print within 0.23 deg (phases and spans) of the first, and the same verdict on every row.

| Row (specification) | Limit | Model | Schematic | Extracted |
|---|---|---|---|---|
| Locked span, 8.5 GHz range | at least 120 deg | 99.9 deg (ss_cold), 116.5 at tt: missed (run a438708) | not run | lane's own span 101.9 deg (ff_hot): missed (run a438708) |
| Locked span, 10.5 GHz range | at least 120 deg | 122.9 deg (ss_cold), 123.5 at tt (run a438708) | not run | lane's own span 99.6 deg (ff_hot): missed (run a438708) |
| Largest step within +-45 deg, 8.5 / 10.5 GHz | at most 15 deg | 2.78 / 3.33 deg (ss_hot) | not run | not run |
| Model's -60 and +60 deg codes locked, 10.5 GHz | both | | not run | both, every corner |
| Phase between them, 10.5 GHz | at least 110 deg | | not run | -177 deg (ss_cold), 110.0 at tt: missed (run a438708) |
| Re-lock, 0 to +30 deg code, worst range | at most 10 ns | | not run | not locked at the end of the +30 deg segment (ss_cold, 8.5 GHz range), 3.07 ns at tt: missed (run a438708) |
| Model against transistors at -60, 0, +60 deg | at most 5 deg | | not run | 64.3 deg (ss_cold), 4.34 at ff_hot: missed (run a438708) |
| Lane-to-lane offset, sigma, untrimmed | at most 4 deg (2 stretch) | | not run | 1.31 deg (tt, -20 C, 10.5 GHz range) |
| Power | at most 14 mW at tt | | not run | 11.88 mW |
| Locked at the 0 deg code, both ranges | both | | | both, every corner |
| Swing at the latch | at least 400 mV | | | 970 mV (ss_hot, run a438708) |
| Start-up, injection off | at most 20 ns, at least 400 mV | | 4.58 ns, 554 mV (ss_swapped) | 4.57 ns, 570 mV (ss_hot) |
| DAC overshoot | at most 10% | | | 0.01% |
| Calibration: lanes centred, unknown outputs after reset | at least 95%, 0 | 99% and 0 (Icarus, lane model) | | |
| Calibration flow: setup, hold slack, violations | at least 0, 0, 0 | | | 0.476 ns, 0.098 ns, 0 (routed logic) |

The offset row is specified on the schematic. Its bench simulates the extracted core, as every bench of the configuration does, and adds only the core's wire capacitance (design review R12).

| Project row or budget | Limit | tt | ss_cold | ss_hot | ff_hot | View |
|---|---|---|---|---|---|---|
| fL/f0, 8.5 / 10.5 GHz | at least 2.5% | 7.19 / 9.06% | 7.29 / 8.91% | 5.33 / 6.29% | 6.42 / 8.20% | extracted (lane) |
| Iinj/Iosc, 8.5 / 10.5 GHz | at least 0.65 | 0.98 / 1.06 | 1.02 / 1.11 | 0.82 / 0.92 | 0.88 / 0.97 | extracted (lane) |
| Coverage low / high, 8.5 GHz | at least 0 | -1.86 / -1.88% | -5.02 / +1.45% | +1.30 / -2.93% | +1.56 / -4.37% | extracted (lane) |
| Coverage low / high, 10.5 GHz | at least 0 | +0.63 / -4.31% | -0.73 / -2.99% | +2.74 / -2.60% | +2.70 / -4.77% | extracted (lane) |
| Steepest over mean step, 8.5 / 10.5 GHz | at most 1.5 | 1.26 / 1.20 | 1.29 / 1.23 | 1.26 / 1.19 | 1.28 / 1.21 | extracted (lane) |
| Model f0 against the locked bench, worse range | at most 0.01 fL | 0.0025 | 0.0003 | 0.0014 | 0.0023 | model |
| Model fL against the locked bench, worse range | at most 2% | 0.79% | 0.13% | 0.61% | 0.72% | model |
| DAC settling to 0.2 LSB, worst step | at most 3 ns | 4.96 ns | 15.99 ns | 8.51 ns | 2.83 ns | extracted (dac) |
| Output buffer swing, 8.5 / 10.5 GHz | at least 600 mV | 816 / 755 mV | 845 / 776 mV | 746 / 680 mV | 748 / 697 mV | schematic (outbuf) |

The model puts the 8.5 GHz range's zero detuning at code 30.8 at tt, 11.6 at ss_cold, 46.5 at ss_hot and 49.5 at ff_hot, so at three corners its locked run is cut by code 0 or 63 short of 60 deg on one side. The model meets the lane within 3.7 deg at every 0 deg code and within 4.8 deg at every code at ff_hot, but where Iinj/Iosc is 1 or more (tt and ss_cold) the lane leads at its +60 deg codes by far more (107 deg at code 63 of the 8.5 GHz range at tt, where the model puts 57 deg). In the 8.5 GHz range at tt the lane's phase runs from -67 deg at code 0 to +107 deg at code 63 against its 0 deg code, both locked; the codes between were not run on transistors.

Of the offset sigma in the 10.5 GHz range, tune (bias chain, DAC and follower) gives 0.38 to 0.39 deg, the core's own f0 1.15 to 1.25 deg and the injection strength 0.04 to 0.11 deg over -20, 27 and 85 C. `make shares` splits the core's share by device group from the f0 sensitivities at tt, 27 C (run on commit 91775a6, before the DAC's output stage became a cell of its own, and not run since). Its method and checks are in the note "Offset shares of the core's device groups".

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

### Crossed corners (schematic)

`make crossings` runs the shortest bench of each block at the crossings that the specification's ranges allow (crossings/segloc_crossings.toml), outside CI. The run below was made at commit a748bc8 on the schematic with estimated wire loads, with the core's bank holds and the dac bench's steps across the row boundaries, before the model and the locked bench's tune levels; it was not repeated on this tree. The configuration now also holds the lane's span runs (rows lane_span_*, on the schematic there), which have not been run at the crossings.

| Crossing | Process, vdd, temp, res, cap | Start-up (ns, mV) | DAC settling, worst step | fL/f0 8.5 / 10.5 GHz | Iinj/Iosc 8.5 / 10.5 GHz | Outbuf swing 8.5 / 10.5 GHz |
|---|---|---|---|---|---|---|
| ss_cold_high | ss, 1.26 V, -20 C, wcs, bcs | 2.98, 674 | 8.01 ns | 6.62 / 8.16% | 1.00 / 1.04 | 881 / 809 mV |
| ff_hot_low | ff, 1.14 V, 85 C, bcs, wcs | 4.08, 595 | 3.39 ns | 5.59 / 6.93% | 0.78 / 0.80 | 726 / 677 mV |
| ff_cold | ff, 1.26 V, -20 C, bcs, bcs | 2.88, 697 | 3.13 ns | 7.04 / 8.89% | 0.98 / 1.01 | 847 / 794 mV |
| ss_swapped | ss, 1.14 V, 85 C, bcs, wcs | 4.58, 554 | 8.38 ns | 4.55 / 5.13% | 0.69 / 0.70 | 680 / 630 mV |
| ff_swapped | ff, 1.26 V, 85 C, wcs, bcs | 3.46, 640 | 3.12 ns | 5.52 / 6.46% | 0.86 / 0.94 | 816 / 757 mV |
| tt_swapped | tt, 1.2 V, 27 C, wcs, bcs | 3.21, 652 | 5.06 ns | 6.49 / 8.19% | 0.91 / 0.96 | 858 / 791 mV |

Every block works at every crossing, and every row holds but dac_settling, which misses at all six (3.12 to 8.38 ns) as it does at the corners of the limits file (pending). The slow crossings' worst DAC steps are those across the row boundaries. Iinj/Iosc reaches 1.04 at ss, -20 C and 1.26 V, where every detuning locks in equation 2.15, and the smallest margins are at ss with the passive corners swapped (Iinj/Iosc 0.69 against 0.65, outbuf swing 630 mV against 600 mV).

### Calibration logic (Icarus)

The clean-clone run at 2271dbd gave the same figures as this section's own `signoff sim signoff/segloc.toml calbench` run, which ran the search (rtl/segloc_cal.sv) against 200 random lanes of the bench's lane model and 11 named cases, and then the reset test. 99% of the lanes ended within one code of the centre of their locked run plus the offset, against at least 95% (row cal_centred). The two misses ended 1.5 codes off, one where two codes at the run's end fell within the latch's aperture and one where a code just past the lock edge read as locked while a code at the other end fell within the aperture. Every named case passed (row cal_cases), and no output bit was X or Z after reset in 67633 checks (row cal_reset). With holes of one code bridged instead of two (tests/faults/cal_bridge_one.patch, run on a copy of the tree) the same lanes gave 87%, because 25 of them hold a two-code hole inside the run.

A run over 1000 other seeds gave 99.1% with the 512-cycle window and 99.6% with a 1024-cycle window, which doubles the search time. Seven of the nine misses at 512 cycles held an unlocked code 3 codes outside the run whose beat lies within 1 MHz of a multiple of 250 MHz, which the two-code bridging joins to the run, and the other two held a hole of three codes within the aperture.

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, KLayout, Magic and Netgen and the IHP SG13G2 kit under `$PDK_ROOT`, and OpenROAD-flow-scripts under `$FLOW_HOME` for the calibration logic's flow. Only a run whose last line reads SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make lane` | draws and extracts the core, compiles the model, then runs the lane bench at the typical corner: its block benches, the model's phase at every code of both ranges, the whole lane's phase at the model's -60, 0, +30 and +60 deg codes, and the lane's locked span over every code of both ranges, with the tuning and locking budgets of its block benches |
| `make test` | runs the measurement tests (pytest), builds the layout and its extraction, then `signoff run` on signoff/segloc.toml and signoff/segloc_core.toml, then prints signoff/pending |
| `make bench BENCH=startup CORNER=ss_hot` | any one bench at one corner |
| `make halving` | the lane's stepped run and the core's f0 at the lane's time step and at half of it (tt, 10.5 GHz range) |
| `make datasheet` | the phase-versus-code tables and plots of doc/datasheet.rst from the last sign-off run, and the layout picture |
| `make shares` | the split of the offset's core share by device group, from f0 sensitivities at tt (outside CI) |
| `make crossings` | the shortest bench of each block, and the lane's span runs, at the crossed corners (schematic) |
| `make flow` | routes the calibration logic through the stock OpenROAD flow and prints its worst setup and hold slack and its routing and antenna violations |
| `make calbench` | the calibration search against 200 random lanes and the named cases, and its reset test, in Icarus |

The Python packages are numpy, scipy and pytest (requirements.txt), which `make` installs in build/venv, and matplotlib for `make datasheet` (doc/requirements.txt). The model needs OpenVAF, the calibration bench Icarus Verilog (iverilog and vvp), and the flow Yosys and OpenROAD.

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

The coil is 2 x 1.2 nH with Q 12 at both ranges. At a fixed swing fL/f0 is about w0 L Iinj / (2 V), so the larger coil is the main lever on the locking range. The core pair is 12 um on a 0.65 mA tail (10.5 GHz range) and 0.9 mA (8.5 GHz range, where the bank costs Q), just above what start-up needs at ss_hot. The injector's PMOS pair runs on a 1.8 mA tail, its fold sinks carry 2.25 mA each, and 28 um by 0.2 um common-gate devices keep the fold nodes at 0.32 to 0.34 V at the slow corners. The off bank nodes are held at two thirds of vdd so that the bank switch's gate oxide stays within the kit's 1.65 V rating (SG13G2 Process Specification, sections 2.1 and 2.2) with the tank peaking at 1.82 to 1.87 V at ff_hot. At tune 0.35 V the smallest margin is +0.25 V, across the varactors; at code 0, where tune is lowest, their margin is much smaller.

When the bank is on, a 2 um switch holds each of its nodes at ground. Through its bias resistors alone, the bank switch's junctions rectified the start's swing, and the nodes crept back over 15 ns, moving the 8.5 GHz range's locked phase by several degrees after the lock seemed done (doc/failures.rst).

The locking range spreads about 1.8 times over the corners, because the injected current follows the input buffer's gain and the PMOS tail while the core's current is held by its mirror. That spread, with the corners' f0 spread of about 4.8% that the follower does not cancel, is more than the tank's tuning span can cover, so the coverage rows are open.

### Tuning DAC

The DAC is a uniform rppd string whose range set points are resistor ratios of vdd, a row and column selection of its 64 taps with two switches in series (one-hot decodes of the lower and upper three bits), and an 80 um2 NMOS follower onto tune with a 200 uA mirror sink. At tt the windows are 0.08 to 0.80 V (8.5 GHz range) and 0.08 to 0.75 V (10.5 GHz range).

### Model

model/segloc_ilo.va models the locked tank for OpenVAF: the coil and the code's tank capacitance with a parallel loss, a tanh pair, and an injection transconductor made of two buffer poles, a tanh steering stage, the fold node's pole and the common-gate device's capacitance on the tank. It uses only continuous-time terms, so in transient it settles where the tank's own equation puts it at any injection ratio, not on the weak-injection arcsine. The Makefile compiles it into build/model, and signoff loads it into every simulation.

segloc/model.py fits it at each corner to that corner's block benches. The locked bench's free-running and locked runs (0.15 fL either side of f0) give fL, Iinj/Iosc, the swing and the tank's phase at zero detuning, and the model runs the same protocol through the same measurement code while its loss, currents and buffer pole are adjusted, until its f0 is within 0.004 fL and its fL within 0.8% of the transistors'. The locked tank swings more than the free-running one and its varactors follow the swing, so the locked bench also locks the tank at its free-running f0 at five tune levels. Each level's phase gives the locked tank's shift of f0 against the first level, and the model's tank capacitance per code is set from the free-running f0 (DAC bench and core_tune bench) less that shift. All 64 codes of a range then run side by side through the model for 60 ns, reference at the range centre, with the lane's lock test over the last 5 ns, and a run at zero detuning gives the phase that span, step and the chosen codes are measured from. The output buffer's phase, which the model adds when it is compared with the lane at the pins, comes from the locked bench's outputs with their latch loads.

### Drawn core

layout/segloc_core.py places the kit's PCells one at a time: the pair and the varactors as cross-quads in common centroid, the bank mirrored about the tank's axis, and the tank and fold nets on symmetric spines. The Makefile builds the GDS, Magic's extraction through signoff, and a netlist with the fingers merged (segloc/fingers.py), which the lane's benches simulate. The MOS fingers are merged into their devices, except the varactors' fingers and the resistor bars, which stay devices of their own. Every extracted figure holds for this netlist only. Because the kit's model gives each device its own outer fringe capacitance, Magic's netlist simulated finger by finger runs lower in f0, and on it the lane fails the span and +-60 deg rows. signoff/segloc_core.toml holds the drawn cells' DRC, LVS and their own row (free-running amplitude of the core with its coil). The extracted core runs 0.9% (8.5 GHz range) and 2.6% (10.5 GHz range) below its schematic in free-running f0 at tt.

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

`make test` is what CI runs. The measurement code (segloc/phase.py, segloc/locking.py, segloc/injection.py, segloc/model.py, segloc/blocks.py, segloc/settling.py, segloc/probes.py, segloc/fingers.py, segloc/shares.py, segloc/flowreports.py, segloc/icarus.py, segloc/span.py and segloc/sim.py) has its own pytest suite of signals with known answers. `signoff run signoff/segloc.toml` then runs every bench at the corners of the specification (tt, ss_cold, ss_hot and ff_hot), and 30 fixed-seed mismatch samples at -20, 27 and 85 C for the offset rows.

| Bench | Kind | What it runs | Corners |
|---|---|---|---|
| lane | command, benches/lane.py | the DAC, core-tune and locked block benches side by side, the model fitted to them and run at every code of both ranges, then the whole lane in three transients a range at the model's codes, each started from its operating point by the reference alone: 0 then +30 deg (10 and 15 ns, the re-lock), +30 then +60 deg (10 and 11 ns, the re-lock's final phase), and -60 deg (10 ns), at a 1 ps step. Beside them, the span runs: every code of both ranges on the core with its real loads and tune from the DAC's output stage, its gate at each code's voltage from the DAC's operating point behind the selection's median resistance, in four stepped runs a range (2 ns to settle and the 5 ns lock window a code, the middle runs stepping outward from codes 31 and 32, the outer ones inward from codes 0 and 63), then fresh starts of 30 ns at the codes beyond the ends of the longest locked run that did not slip a cycle, round by round, at a 2 ps step | all four |
| model | command, benches/model.py | the same block benches (within one sign-off run, a block bench's run that the lane bench has made at the same corner on the same cells is taken from it, or the other way round, rather than made twice; segloc/sim.py), the model's fit to them, and all 64 codes of both ranges through the model, 60 ns a code, reference at the range centre | all four |
| startup | deck | the whole lane free-running with the reference at DC, codes 0 and 63, both ranges, from a 1 mV kick, 15 ns | all four |
| dac | deck and post script | code steps both ways onto the core's varactors, 0 to 63 and across three row boundaries (12 to 20, 20 to 28, 28 to 36) | all four |
| offset | command, benches/offset.py | one whole lane a sample: free-running f0 with its own DAC and follower, then the injection strength at the tank once the reference starts, through equation 2.15 at the typical code nearest zero phase | tt, 30 samples at three temperatures, and a nominal run at each |
| shares | command, benches/shares.py | the offset bench's free-running lane with the DAC cut to its output stage, once nominal and once for every lump of devices with one kit mismatch parameter moved by two sigmas, 142 transients of 2.5 ns a range | tt at 27 C, outside CI (`make shares`) |
| outbuf, inbuf | deck | buffer swing, gain and phase with their real loads | all four |
| core_drawn | deck, signoff/segloc_core.toml | the drawn core with its coil, free-running | tt, ss_hot, ff_hot |
| flow | command, benches/flow.py | flow/run.sh, OpenROAD-flow-scripts from synthesis to a routed and filled block, then the worst slack of each corner and the detailed router's DRC and antenna counts from the final reports | the standard cells' slow and fast Liberty, once |
| calbench | command, benches/calbench.py | the calibration search in Icarus against 200 random lanes of a lane model (seeds in tests/cases/cal_seeds.txt) and 11 named cases, and the reset test with unknown and random inputs during reset | none |

The flow bench runs OpenROAD-flow-scripts (platform ihp-sg13g2) on rtl/segloc_cal.sv with flow/config.mk and flow/segloc_cal.sdc, in a work folder under the bench's own output folder. It repairs and times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with 5% derates early and late on cells and nets. The static pins are timed against clk with a quarter period of outside delay. Sample and the release of rst_n are asynchronous and land on the first flop of their own two-flop synchronisers, so they have no hold check and only a bound of half a period on their wires. The bench fails when the flow fails, when a report is missing or unreadable, or when the flow's own worst slack disagrees with its per-corner report.

The calibration bench's lane model (benches/calbench/segloc_lane_model.sv) gives the latch sample as a function of time. A lane draws its range (8.5 or 10.5 GHz), an f0 curve over the 64 codes of 12 to 16% of fref end to end with a steepest over mean step of up to 1.5, the code of zero detuning 31.5 +- 4, fL/f0 of 2.5 to 10%, Iinj/Iosc of 0.6 to 0.95, a latch phase of 0 to 360 deg and an aperture of 2 to 8 deg. A code within the lock edge of equation 2.15 holds the locked phase, which the latch turns into a steady level, or a random one within the aperture. An unlocked code slips by Adler's beat, sqrt(d^2 - e^2) for a detuning d and lock edge e, with the phase lingering where the injection pulls hardest. The model is evaluated just before each clock edge, so aliasing comes from the sampling itself, and every code change draws a settling time of up to 26 ns with a random sample. Draws whose locked run reaches code 0, 1, 62 or 63 are drawn again, so the lanes kept have fL/f0 of 2.5 to 5.3% and Iinj/Iosc up to 0.92 (about one draw in seven is kept), with locked runs of 22 to 60 codes. The transistor lane, with fL/f0 of 5.2 to 10.2% and Iinj/Iosc of 0.81 to 1.16, locks past code 0 or 63 wherever a coverage row misses, and there the search raises fail. A lane passes when the search ends with fail low within one code of the centre of its true locked run plus the offset, saturated. The named cases are a sample stuck low and stuck high, a dead oscillator, no lock, no lock with one code aliased to DC, a late reference with a restart, a restart in the middle of a search, offsets of -32 and +31 that saturate, and locked runs that reach code 0 and code 63.

Four planted faults, each a patch that `signoff run` applies to a copy of the tree, check that the rows catch a designer's slip: the output buffer's loads drawn twice as wide (tests/faults/outbuf_loads_wide.patch, row outbuf_swing_10g5), each coil half given 1.35 nH instead of 1.2 nH (tests/faults/coil_halves_long.patch, the model bench's row span_10g5), holes of one code bridged instead of two in the calibration search (tests/faults/cal_bridge_one.patch, row cal_centred), and the pair's top row left uncrossed in the drawn core (tests/faults/pair_gates_uncrossed.patch, the core's LVS). The coil fault first gave each half the whole 2.4 nH, which moved f0 out of the core_tune bench's measurement window, so the bench stopped instead of measuring a span; at 1.35 nH a run of the model bench at ff_hot on a patched copy gave a span of 70.7 deg in the 10.5 GHz range against 120.

Every bench that measures a frequency or a phase integrates trapezoidally. `make halving` runs the lane's stepped 10.5 GHz transient (the 0 and +30 deg codes of the model) at 1 and 0.5 ps, and the core_tune bench at 1 and 0.5 ps, at tt on the extracted core. Its run at commit 7a7afc7 (48 minutes of wall time on a machine shared with a clean-clone run) moved the lane's phase at the pins by 0.33 deg at the 0 deg code and 0.48 deg at the +30 deg code, against 0.5 deg, and the core's free-running f0 by at most 0.0029 fL (8.5 GHz range) and 0.0037 fL (10.5 GHz range), against 0.02 fL, so the 1 ps step stands, with little margin on the lane's phase. The offset bench runs at 3 ps, because only differences between samples enter its sigma; the integration error (about 0.33% of f0 at 10.5 GHz) moves every sample alike and is taken up by the typical codes of its nominal runs.

### Run time

The clean-clone run of `.ci/run` at commit 88d2715, with an empty HOME on an 8-core machine, took 5077 s of wall time for `make test` and 514.1 CPU minutes (user and system time of every process that `.ci/run` waited for); segloc.toml ended SIGNOFF OPEN (every failing row on the pending list, all three of its faults caught) and segloc_core.toml SIGNOFF PASS. For its last 30 minutes a lane bench of another tree at tt shared the machine. The command benches print the CPU minutes of their own simulator runs; where the lane and model benches of a corner share a block bench's run, the bench that made it counts it:

| Bench | CPU minutes in that run |
|---|---|
| lane, four corners | 330.4 (75.0 to 87.5 a corner, 44.9 to 51.6 of it the span runs of every code) |
| model, four corners | 46.4 (8.1 to 17.1 a corner) |
| startup, four corners | 7.9 |
| offset, 90 samples and 3 nominal runs | 23.7 |
| flow | 6.2 |
| calbench | 0.8 |
| the coil fault's four model runs | 68.5 (its span in the 10.5 GHz range 64.5 to 87.2 deg, against 120) |

The plan's 200 CPU minutes and 30 minutes for CI are far from met (pending item ci-time), and on a 2-core machine the run would take over four hours. The lane bench's span runs take 45 to 52 CPU minutes a corner, and a lane transient spends about 83% of its time in the DAC's 226 MOS devices and 67 string resistors (a 2 ns run at tt took 25.7 s with the DAC and 4.3 s with tune from a source). When the benches of all four corners run side by side, a run takes several times its CPU time in wall time, so the ngspice runs of the command benches stop at a limit of CPU time, and the benches' time-outs stand at twice their wall time on such a machine (signoff/segloc.toml). `make shares` is not part of CI, and it took 9.7 CPU minutes and 5.0 minutes of wall time on a shared machine.
