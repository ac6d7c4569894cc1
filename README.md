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

Every figure below comes from the schematic (SPICE netlists with estimated wire loads), run by `signoff sim signoff/segloc.toml BENCH --corner CORNER` on the bench named in the table. None comes from the model or from an extracted layout, since neither exists yet.

RESULTS_TABLE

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

The tuning bench runs the DAC at all 64 codes, the core's f0 at nine tune values and the locked core-and-injector bench, and it prints the budgets at each corner. The figures below are from the schematic, `signoff sim signoff/segloc.toml tuning` at each corner. Margins are those of f0 at code 0 below fref - fL - one step and of f0 at code 63 above fref + fL + one step, with the fL measured at tt, and k is the steepest over the mean f0 step.

| Range | Corner | tune, code 0 to 63 (V) | f0, code 0 to 63 (GHz) | Low margin (%) | High margin (%) | k | Zero-detuning code |
|---|---|---|---|---|---|---|---|
| 8.5 GHz | tt | 0.101 to 0.599 | 7.927 to 9.179 | 5.29 | 6.54 | 1.17 | 29.6 |
| 8.5 GHz | ss_cold | 0.040 to 0.495 | 8.168 to 9.466 | 2.45 | 9.91 | 1.20 | 19.2 |
| 8.5 GHz | ss_hot | 0.089 to 0.536 | 7.830 to 8.900 | 6.39 | 3.22 | 1.25 | 40.5 |
| 8.5 GHz | ff_hot | 0.178 to 0.707 | 7.717 to 8.903 | 7.68 | 3.22 | 1.17 | 40.7 |
| 10.5 GHz | tt | 0.150 to 0.500 | 9.594 to 11.278 | 7.31 | 6.10 | 1.13 | 36.4 |
| 10.5 GHz | ss_cold | 0.076 to 0.402 | 9.713 to 11.411 | 5.98 | 7.16 | 1.15 | 32.3 |
| 10.5 GHz | ss_hot | 0.129 to 0.445 | 9.683 to 11.125 | 6.61 | 4.78 | 1.15 | 39.1 |
| 10.5 GHz | ff_hot | 0.232 to 0.602 | 9.473 to 11.117 | 8.43 | 4.53 | 1.12 | 41.4 |

Coverage and linearity hold at every corner. The locking range does not: the locked block bench measures fL/f0 of 1.17% (8.5 GHz) and 1.03% (10.5 GHz) at tt with Iinj/Iosc of 0.26, against 2.5 to 3.5% and 0.65. With fL at its budget, the coverage margins above would each shrink by about 2.4%, which the low margin of the 8.5 GHz range at ss_cold would only just survive. With the present fL the code step is 0.20 to 0.28 fL, which is about 20 deg through equation 2.15, so the stand-in's step misses 15 deg until the injection is fixed. doc/failures.rst says why the injection is weak.

### Core and injector

The core is an NMOS cross-coupled pair (20 um by 0.13 um) with a tail mirror that gives 1.0 mA in the 10.5 GHz range and 1.4 mA in the 8.5 GHz range, where the bank switch costs Q. We run the core at the lowest current that keeps about 0.5 V of free-running swing, because the locking range rises as Iosc falls against a fixed injector. The 234 fF MIM bank is switched by a 100 um NMOS whose junctions are held at vdd through 20 kohm when it is off.

The injector is the folded cascode: a PMOS common-source pair on a 1.4 mA tail, driven through 216 fF coupling capacitors from the input buffer, pushes its current into fold nodes that NMOS sinks pull down with 1.64 mA each. Small NMOS common-gate devices (12 um) carry the difference into the tank, so only their drains touch it. The input buffer is an NMOS pair with 520 ohm rppd loads on a 1.5 mA tail, behind an on-chip 100 ohm termination whose centre tap is decoupled.

### Output buffer and bias

The output buffer is an 8 um NMOS CML pair on a 2 mA tail with 250 ohm loads, which adds about 9 fF a side to the tank and gives 0.87 to 0.91 V peak-to-peak differential into 30 fF at tt. The bias block turns the 100 uA reference into 50 uA for every block through plain mirrors, and every block mirrors its own tails from that.

## Verification

`make test` is what CI runs. The measurement code (segloc/phase.py and segloc/locking.py) has its own pytest suite of signals with known answers. `signoff run signoff/segloc.toml` then runs every bench at the corners of the specification (tt, ss_cold, ss_hot and ff_hot, which pair process, supply, temperature and the passive corners as the limits file states), and 30 fixed-seed mismatch samples at -20, 27 and 85 C for the offset rows.

| Bench | Kind | What it runs | Corners |
|---|---|---|---|
| lane | command, benches/lane.py | block benches for the stand-in's codes, then the whole lane locked at the stand-in's -60, 0, +30 and +60 deg codes, one 68 ns transient a range at a 1 ps step | all four |
| startup | deck | the whole lane free-running with the reference at DC, codes 0 and 63, both ranges, from a 1 mV kick | all four |
| dac | deck | full-scale code steps both ways onto the core's varactors | all four |
| offset | command, benches/offset.py | two lanes' DAC outputs, free-running f0 and injection strength, through equation 2.15, both ranges | tt, 30 samples at three temperatures |
| tuning | command, benches/tuning.py | dac_codes, core_tune and locked, and the tuning budgets from them | all four |
| locked | deck | core, injector and input buffer locked at f0 +-0.5%, Iinj/Iosc and fL | all four |
| outbuf | deck | output buffer swing, gain and phase into 30 fF | all four |
| core_tune, dac_codes, inbuf | deck | block benches that the command benches run, and inbuf's gain and phase | run inside tuning and lane; inbuf on its own |

Until the Verilog-A model exists, the lane bench places its codes with a stand-in, which puts the block figures of its own corner (DAC output per code, f0 against tune, and the locked fL and Iinj/Iosc) through equation 2.15. Its code-dependent figures are printed under names of their own (locked_pm60_est, apart_pm60_est_deg, relock_est_ns, standin_error_est_deg) for rows that gate nothing, and the specification's rows locked_pm60, apart_pm60, relock and model_error stay on the pending list until the model chooses the codes.

CPU_SECTION
