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

DESIGN_SECTION

## Verification

VERIFICATION_SECTION
