# Segloc

Segloc is a per-lane clock phase rotator for the receiver of a multi-lane optical link, on IHP SG13G2. It returns the forwarded reference clock shifted by a programmed 6-bit code, in two ranges centred at 8.5 GHz and 10.5 GHz. It is an injection-locked LC oscillator: the reference is injected into an NMOS cross-coupled LC core through a folded-cascode injector, and a resistor-string DAC detunes the core through its varactors. A locked oscillator runs at the reference frequency with a phase against the injected current that follows the locking equation (Ebrahimiseraji, "Enabling Millimeter-wave Circuit Techniques for High Data Rate Communication", sections 2.2 and 2.3), so each code gives its own phase.

The whole lane is hand-written SPICE on sg13_lv devices at 1.2 V, with every analog block as transistors.

```
 refp/refn ─► inbuf ──► inj (PMOS CS ─► fold ─► NMOS CG) ──► tank_p/tank_n ──► outbuf ─► outp/outn (30 fF each)
 100 ohm      rppd        NMOS sinks at the fold nodes       │  NMOS pair, tail  │
 source       loads                                          │  varactors ◄── tune ◄── dac (string, tree, follower) ◄── code[5:0], range
                                                             │  cmim bank ◄── range
                                                             └─ coil model, Q 12, centre tap to vdd
 iref ─► bias (plain mirrors to every block)
```

## Status

This is the first cut of the whole lane. Every block is transistors and the lane locks at typical, but the Verilog-A model, the calibration logic and the drawn core are not built yet. Several design budgets are missed, the locking range above all, and signoff/pending lists every open row with its measured value. See the table below and doc/failures.rst.

## Results

Every figure below comes from the schematic (SPICE netlists with estimated wire loads), from one `signoff run signoff/segloc.toml` of the whole configuration on the bench named in the table, at tt, ss_cold, ss_hot and ff_hot. None comes from the model or from an extracted layout, since neither exists yet. In the offset samples one lane's tune varies by about 1.5 mV sigma and its f0 by 10 to 13 MHz.

| Row | Limit | Worst figure (where) | Over the corners | Bench | Status |
|---|---|---|---|---|---|
| Ranges locked at the 0 deg code, tt (function_tt) | 2 | 2 | | lane | met |
| Ranges locked at the 0 deg code (function) | 2 | 2 | 2 at every corner | lane | met |
| Power per lane, tt, 1.2 V, 27 C | at most 14 mW | 10.58 mW | | lane | met |
| Swing at the 30 fF latch input, worst range | at least 400 mV | 698 mV (ss_hot) | 698 to 853 mV | lane | met |
| Start-up time, injection off | at most 20 ns | 5.86 ns (ss_hot) | 3.57 to 5.86 ns | startup | met |
| Start-up amplitude, injection off | at least 400 mV | 488 mV (ss_hot) | 488 to 588 mV | startup | met |
| DAC overshoot, full-scale steps | at most 10% | 2.26% (ss_cold) | 0.59 to 2.26% | dac | met |
| Lane-to-lane offset sigma, 30 samples | at most 4 deg | 12.2 deg (-20 C) | 11.1 to 12.2 deg | offset | missed, pending |
| Span, step (model rows) | 120 deg, 15 deg | | | model | not built, pending |
| Codes at +-60 deg locked, apart, re-lock, model error | | | | lane at the model's codes | waits for the model, pending |
| Calibration and its flow | | | | calbench, flow | not built, pending |

The lane's own figures at the stand-in's codes gate nothing. At tt the 0 to +30 deg step re-locks within 2 deg in 7.9 ns (8.5 GHz) and 9.8 ns (10.5 GHz), and the stand-in's -60 and +60 deg codes lie 82 deg apart in the 10.5 GHz range, because the stand-in places its codes 20 to 30 deg off the lane's phase.

The design budgets that the block benches hold at every corner:

| Budget | Target | Measured over the corners | Bench | Status |
|---|---|---|---|---|
| f0 coverage beyond fref +- (fL + one step), both ranges | margin at least 0 | 1.7 to 9.5% | tuning | met |
| Steepest over mean f0 step | at most 1.5 | 1.09 to 1.16 | tuning | met |
| Locking range fL/f0 | 2.5 to 3.5% | 0.81 to 0.93% (8.5 GHz), 0.89 to 1.22% (10.5 GHz) | locked | missed, pending |
| Iinj/Iosc at the tank | at least 0.65 | 0.16 to 0.18 (8.5 GHz), 0.19 to 0.24 (10.5 GHz) | locked | missed, pending |
| Code step through equation 2.15 | at most 15 deg | 17.8 to 24.9 deg | tuning | missed, pending |
| Codes around +-60 deg, 10.5 GHz | at most 9 deg apart | 22 to 34 deg | tuning | missed, pending |
| DAC settling to 0.2 LSB | at most 3 ns | 6.6 ns (tt) to over 10 ns (ss_cold) | dac | missed, pending |
| Output buffer swing into 30 fF | at least 600 mV | 792 to 914 mV | outbuf | met |
| Offset sigma in each range | at most 4 deg | 8.5 deg (8.5 GHz), 12.2 deg (10.5 GHz) | offset | missed, pending |

## Using it

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.

On a fresh machine these two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lane` | runs the whole lane at the typical corner and prints its phase at the stand-in's -60, 0, +30 and +60 deg codes in both ranges |
| `make test` | runs the measurement tests (pytest), then `signoff run signoff/segloc.toml` whole, then prints signoff/pending |

`make bench BENCH=startup CORNER=ss_hot` runs any one bench at one corner. The Python packages are numpy, scipy and pytest (requirements.txt), which `make` installs.

## Pins

| Pin | Direction | Range |
|---|---|---|
| vdd, vss | supply | 1.14 to 1.26 V |
| refp, refn | input | forwarded clock, at least 300 mV peak-to-peak differential at the pins, 0.9 V common mode, 100 ohm differential source, terminated on chip |
| outp, outn | output | CML clock into a 30 fF latch input on each side |
| code5 to code0 | input | static CMOS tuning code, a higher code raises f0 and advances the output |
| range | input | static CMOS, 1 selects 8.5 GHz (bank on), 0 selects 10.5 GHz |
| iref | input | 100 uA sunk into the lane |

## Design

### Tuning

The tuning was settled before the DAC was sized, from the core's free-running f0 against tune at full swing (the core_tune block bench, with the injector, the output buffer and the lane's wire loads on the tank). The varactors are PMOS devices, 62 um by 0.5 um a side, with the gate on the tank and the channel and n-well on tune. With the gate at vdd through the coil's centre tap, their accumulation edge lies at tune 0.05 to 0.65 V, so an NMOS source follower can reach it at every corner without AC coupling. We did not AC-couple the varactor gates, because the coupling network's RC would add a slow tail to every code step.

The follower does more than drive tune. Its Vgs rises at the slow, cold corner, where the core's f0 at a fixed tune is about 4% high, and falls at the fast, hot corner, where f0 is about 4% low, so most of the corner spread cancels at a fixed code. The string is uniform, its set points are ratios of vdd, and the range bit selects one pair of set points a range. At tt, codes 0 to 63 give tune 0.10 to 0.60 V in the 8.5 GHz range and 0.15 to 0.50 V in the 10.5 GHz range.

The tuning bench runs the DAC at all 64 codes, the core's f0 at nine tune values and the locked core-and-injector bench, and it prints the budgets at each corner. The figures below are from the schematic, the tuning bench of the same `signoff run` as the results above. Margins are those of f0 at code 0 below fref - fL - one step and of f0 at code 63 above fref + fL + one step, with the fL that the locked bench measures at that corner, and k is the steepest over the mean f0 step.

| Range | Corner | tune, code 0 to 63 (V) | f0, code 0 to 63 (GHz) | Low margin (%) | High margin (%) | k | Zero-detuning code |
|---|---|---|---|---|---|---|---|
| 8.5 GHz | tt | 0.101 to 0.599 | 7.998 to 9.107 | 4.78 | 6.02 | 1.09 | 28.6 |
| 8.5 GHz | ss_cold | 0.040 to 0.495 | 8.254 to 9.392 | 1.72 | 9.33 | 1.12 | 16.0 |
| 8.5 GHz | ss_hot | 0.089 to 0.536 | 7.916 to 8.866 | 5.86 | 3.29 | 1.12 | 39.2 |
| 8.5 GHz | ff_hot | 0.178 to 0.707 | 7.770 to 8.836 | 7.48 | 2.84 | 1.10 | 42.1 |
| 10.5 GHz | tt | 0.150 to 0.500 | 9.492 to 11.063 | 8.33 | 4.10 | 1.13 | 42.5 |
| 10.5 GHz | ss_cold | 0.076 to 0.402 | 9.613 to 11.201 | 6.96 | 5.18 | 1.15 | 38.1 |
| 10.5 GHz | ss_hot | 0.129 to 0.445 | 9.559 to 10.921 | 7.83 | 2.88 | 1.16 | 45.7 |
| 10.5 GHz | ff_hot | 0.232 to 0.602 | 9.367 to 10.898 | 9.55 | 2.55 | 1.12 | 48.0 |

Coverage and linearity hold at every corner. The locking range does not: the locked block bench measures fL/f0 of 0.81 to 0.93% (8.5 GHz) and 0.89 to 1.22% (10.5 GHz) over the corners, with Iinj/Iosc of 0.16 to 0.24, against 2.5 to 3.5% and 0.65. With fL at its budget, each coverage margin above would shrink by about 2%, which the low margin of the 8.5 GHz range at ss_cold (1.7%) would not survive, so the set points will move when the injection is fixed. With the present fL the code step is 0.23 to 0.27 fL, about 20 deg through equation 2.15, against 15 deg. doc/failures.rst says why the injection is weak.

### Core and injector

The core is an NMOS cross-coupled pair (20 um by 0.13 um) with a tail mirror that gives 1.15 mA in the 10.5 GHz range and 2.0 mA in the 8.5 GHz range, where the bank and the varactors cost Q. We run the core at the lowest current that keeps more than 0.4 V of free-running swing at ss_hot, because the locking range rises as Iosc falls against a fixed injector. The 234 fF MIM bank is switched by a 140 um NMOS whose junctions are held at vdd through 20 kohm when it is off.

The injector is the folded cascode: a PMOS common-source pair on a 1.4 mA tail, driven through 216 fF coupling capacitors from the input buffer, pushes its current into fold nodes that NMOS sinks pull down with 1.64 mA each. Small NMOS common-gate devices (12 um) carry the difference into the tank, so only their drains touch it. The input buffer is an NMOS pair with 520 ohm rppd loads on a 1.5 mA tail, behind an on-chip 100 ohm termination whose centre tap is decoupled.

### Output buffer and bias

The output buffer is an 8 um NMOS CML pair on a 2 mA tail with 250 ohm loads, which adds about 9 fF a side to the tank and gives 0.87 to 0.91 V peak-to-peak differential into 30 fF at tt. The bias block turns the 100 uA reference into 50 uA for every block through plain mirrors, and every block mirrors its own tails from that.

## Verification

`make test` is what CI runs. The measurement code (segloc/phase.py and segloc/locking.py) has its own pytest suite of signals with known answers. `signoff run signoff/segloc.toml` then runs every bench at the corners of the specification (tt, ss_cold, ss_hot and ff_hot, which pair process, supply, temperature and the passive corners as the limits file states), and 30 fixed-seed mismatch samples at -20, 27 and 85 C for the offset rows.

| Bench | Kind | What it runs | Corners |
|---|---|---|---|
| lane | command, benches/lane.py | block benches for the stand-in's codes, then the whole lane locked at the stand-in's 0, +30, +60 and -60 deg codes in that order, one 72 ns transient a range at a 1 ps step | all four |
| startup | deck | the whole lane free-running with the reference at DC, codes 0 and 63, both ranges, from a 1 mV kick | all four |
| dac | deck | full-scale code steps both ways onto the core's varactors | all four |
| offset | command, benches/offset.py | two lanes' DAC outputs, free-running f0 and injection strength, through equation 2.15, both ranges | tt, 30 samples at three temperatures |
| tuning | command, benches/tuning.py | dac_codes, core_tune and locked, and the tuning budgets from them | all four |
| locked | deck | core, injector and input buffer locked at f0 +-0.5%, Iinj/Iosc and fL | all four |
| outbuf | deck | output buffer swing, gain and phase into 30 fF | all four |
| core_tune, dac_codes, inbuf | deck | block benches that the command benches run, and inbuf's gain and phase | run inside tuning and lane; inbuf on its own |

Until the Verilog-A model exists, the lane bench places its codes with a stand-in, which puts the block figures of its own corner (DAC output per code, f0 against tune, and the locked fL and Iinj/Iosc) through equation 2.15. Its code-dependent figures are printed under names of their own (locked_pm60_est, apart_pm60_est_deg, relock_est_ns, standin_error_est_deg) for rows that gate nothing, and the specification's rows locked_pm60, apart_pm60, relock and model_error stay on the pending list until the model chooses the codes.

### Run time

`.ci/run` on a clean clone took 26 minutes of wall time on 8 cores, of which the test command took 1570 s and about 202 CPU minutes, against 180 CPU minutes budgeted for CI. On 2 cores the same run would take about 100 minutes, close to the 120 minutes that CI allows, so the offset and lane benches must get cheaper before CI can move to a smaller machine. The figures in the results above are those of that run.

| Bench | Runs | CPU minutes a run |
|---|---|---|
| lane | 4 | 28 |
| startup | 4 | 8.3 |
| tuning | 4 | 6.0 |
| locked | 4 | 1.9 |
| dac | 4 | 0.6 |
| offset | 90 | 0.46 |
| inbuf, outbuf | 4 each | 0.1 |

The lane bench spends about 6 minutes of each run on the block benches that place its codes, and the rest on two 72 ns transients at a 1 ps step with about 400 devices. A run at half the step (0.5 ps, tt, 10.5 GHz range) moved the lane's phase at the pins by up to 9.5 deg and its phase relative to the 0 deg code by up to 3.6 deg, so the lane's phases are not yet converged in the time step (pending, and in doc/failures.rst).
