Segloc lane datasheet
=====================

Segloc is a per-lane clock phase rotator for the receiver of a multi-lane optical link, on IHP SG13G2. It takes the forwarded reference clock and returns it shifted by a phase that a static 6-bit code sets, in two ranges centred at 8.5 and 10.5 GHz. The lane is an injection-locked LC oscillator. The reference is injected into an NMOS cross-coupled LC core through a folded-cascode injector, and a resistor-string DAC detunes the core through its varactors, so the locked core runs at the reference frequency with a phase that the code sets through the locking equation (Ebrahimiseraji, "Enabling Millimeter-wave Circuit Techniques for High Data Rate Communication", sections 2.2 and 2.3). A CML buffer drives the rotated clock into the receiver's latch. A calibration search (rtl/segloc_cal.sv) finds the centre of the locked codes at power-up.

::

   refp/refn --> inbuf --> inj (PMOS CS -> fold -> NMOS CG) --> tank_p/tank_n --> outbuf --> outp/outn (30 fF each)
                                                                 |  NMOS pair, varactors <-- tune <-- dac <-- code[5:0], range
                                                                 |  cmim bank <-- range
                                                                 +- coil, 2 x 1.2 nH, Q 12
   iref --> bias (plain mirrors to every block)

Pins
----

========================  =========  ================================================================================
Pin                       Direction  Range
========================  =========  ================================================================================
vdd, vss                  supply     1.14 to 1.26 V
refp, refn                input      forwarded clock at 8.5 or 10.5 GHz, at least 600 mV peak-to-peak differential at
                                     the pins, 0.9 V common mode, from a 100 ohm differential source, terminated on chip
outp, outn                output     CML clock into a 30 fF latch input on each side
code5 to code0            input      static CMOS; a higher code raises f0 and advances the output's phase
range                     input      static CMOS; 1 selects the 8.5 GHz range (bank on), 0 the 10.5 GHz range
iref                      input      100 uA sunk into the lane
========================  =========  ================================================================================

The calibration logic's own pins (clk at 250 MHz, rst_n, restart, sample, offset[5:0], code[5:0], busy, done and fail) are tabled in the README.

Default conditions
------------------

Unless a table says otherwise, a figure is taken at the typical corner (tt, 1.2 V, 27 C, typical resistors and MIM capacitors) with the reference at the centre of the range in use, 600 mV peak-to-peak differential at the pins with 20 ps edges from a 100 ohm differential source, the code and range pins driven from CMOS levels through 1 kohm, 100 uA into iref, and 30 fF on each output. The other corners are these:

========  =======  ======  ======  =========  ===================================
Corner    Process  vdd     temp    res, cap   What it bounds
========  =======  ======  ======  =========  ===================================
ss_cold   ss       1.14 V  -20 C   wcs, bcs   highest f0, least headroom
ss_hot    ss       1.14 V  85 C    wcs, wcs   weakest start-up
ff_hot    ff       1.26 V  85 C    bcs, wcs   lowest f0
========  =======  ======  ======  =========  ===================================

Views
-----

Three views of the lane are reported, and every figure below names its view and its run.

- Model: model/segloc_ilo.va, a Verilog-A model of the locked tank (tank with the code's capacitance and its loss, a tanh core, and an injection transconductor with two buffer poles, the fold node's pole and the tank-side Cp), compiled by OpenVAF and fitted at each corner to that corner's block benches by the model bench.
- Schematic: the hand-written SPICE netlists of every block, with estimated wire loads.
- Extracted: the drawn core and injector (layout/segloc_core.py) from Magic's extraction, capacitance only, and every other block from its schematic. The MOS fingers are merged into their devices, except the varactors' fingers and the resistor bars, which stay devices of their own. Every extracted figure holds for this netlist only. Because the kit's model gives each device its own outer fringe capacitance, Magic's netlist simulated finger by finger runs lower in f0, and on it the lane fails the span and +-60 deg rows. The lane, offset, start-up, DAC and model benches all simulate this view, since the drawn cells' configuration names their extractions.

Model view
----------

The model bench fits the model at each corner to that corner's block benches and runs all 64 codes of both ranges through it, reference at the range centre. The figures below come from the clean-clone run of ``.ci/run`` at commit 2271dbd (``signoff run signoff/segloc.toml``, model bench, extracted core). Span is taken across the run of locked codes around zero detuning, and step is the largest between adjacent codes either of which lies within 45 deg of zero detuning. A second clean-clone run at commit 7a7afc7, with the locked bench's free-running runs 1 ns longer and the coil fault reworked, gave every figure that the lane and model benches print within 0.23 deg (phases and spans) of the first, and the same verdict on every row.

=========================================  ===========  ========  ========  ========  ========
Figure                                     Limit        tt        ss_cold   ss_hot    ff_hot
=========================================  ===========  ========  ========  ========  ========
Span, 8.5 GHz range (deg)                  at least 120 116.6     100.2     131.3     117.6
Span, 10.5 GHz range (deg)                 at least 120 123.2     122.7     148.2     129.1
Largest step, 8.5 GHz range (deg)          at most 15   2.53      2.26      2.78      2.43
Largest step, 10.5 GHz range (deg)         at most 15   2.83      2.88      3.33      2.79
Code of zero detuning, 8.5 GHz range                    30.8      11.6      46.5      49.5
Code of zero detuning, 10.5 GHz range                   43.5      39.6      47.0      48.7
Model f0 against the locked bench (fL)     at most 0.01 0.0025    0.0003    0.0014    0.0023
Model fL against the locked bench (%)      at most 2    0.79      0.13      0.61      0.72
=========================================  ===========  ========  ========  ========  ========

The fit rows give the worse range. Every code of both ranges locks in the model at every corner, so the span of the 8.5 GHz range is set by the ends of the code range. Its zero-detuning code moves from 11.6 at ss_cold to 49.5 at ff_hot with the corners' f0 spread, and the locked run is cut at code 0 or 63 at -17 or +18 deg from zero detuning, which leaves the span under 120 deg at tt, ss_cold and ff_hot. That is the open coverage of the tuning window (rows cover_*), and the lane itself reaches further at the ends than the model (below).

.. image:: phase_code.png

The phase of every code at every corner is tabled below. The plots and tables are made by `make datasheet` (doc/figures.py) from that run's model and lane benches.

.. include:: phase_tables.rst

Extracted view
--------------

The lane bench runs the whole lane (drawn core and injector extracted, every other block from its schematic) at the model's codes, three transients a range, each from its operating point with the reference alone starting the tank. The figures come from a clean-clone sign-off run at commit a438708 (``signoff run signoff/segloc.toml`` on a fresh clone, extracted core); its lane bench runs the same transients as at commit 2271dbd. Phases are at the pins, output against reference, and the model's phase adds the output buffer's phase measured on the locked tank.

==================================================  ============  ==========  ==========  ==========  ==========
Figure                                              Limit         tt          ss_cold     ss_hot      ff_hot
==================================================  ============  ==========  ==========  ==========  ==========
Ranges locked at the 0 deg code                     2             2           2           2           2
Swing at the latch, worst range (mV pp diff)        at least 400  1014        1018        970         984
Power (mW)                                          at most 14    11.88       10.56       10.40       13.15
Codes locked of the model's -60 and +60 deg         2             2           2           2           2
Phase between them, 10.5 GHz range (deg)            at least 110  110.0       -177.0      106.7       82.1
Re-lock, 0 to +30 deg code, worst range (ns)        at most 10    3.07        (none)      3.31        1.42
Model against lane, worst of -60, 0, +60 (deg)      at most 5     49.3        64.3        14.5        4.34
fL/f0, 8.5 / 10.5 GHz range (%)                     at least 2.5  7.21 / 9.05 7.33 / 8.94 5.35 / 6.25 6.44 / 8.16
Iinj/Iosc, 8.5 / 10.5 GHz range                     at least 0.65 0.98 / 1.06 1.02 / 1.11 0.82 / 0.93 0.88 / 0.97
Lane's locked span, 8.5 / 10.5 GHz range (deg)      at least 120  176 / 121   142 / 190   132 / 134   102 / 100
==================================================  ============  ==========  ==========  ==========  ==========

Power is held to its limit at tt alone and printed at the other corners. At ss_cold the 8.5 GHz range's stepped run is not locked at the end of its +30 deg segment (3.25 deg of drift over its last 5 ns), so it has no re-lock time; the 10.5 GHz range re-locked in 2.77 ns there.

The model against the lane, in degrees, at each of its -60, 0 and +60 deg codes:

========  ========================  ========================
Corner    8.5 GHz range             10.5 GHz range
========  ========================  ========================
tt        10.4, 0.7, 49.3           2.3, 3.0, 11.0
ss_cold   5.5, 1.8, 43.8            9.5, 2.4, 64.3
ss_hot    3.1, 1.8, 8.4             4.2, 3.1, 14.5
ff_hot    4.3, 0.4, 0.9             4.1, 1.7, 1.0
========  ========================  ========================

The model meets the lane within 3.7 deg at every 0 deg code and within 4.8 deg everywhere at ff_hot, but misses at the +60 deg codes where Iinj/Iosc is near or above 1 (tt and ss_cold). There the lane leads by far more than equation 2.15 gives for the model's detuning (107 deg at code 63 of the 8.5 GHz range at tt, where the model puts 57 deg), and its phase is not symmetric about zero detuning. The model, fitted from locked runs 0.15 fL either side of f0, does not carry that. The attempts are recorded in the design failures.

The lane bench also runs every code of both ranges under the lock test (span runs: the core with its real loads and tune from the DAC's output stage at each code's gate voltage, stepped, then fresh starts of 30 ns at the ends of the locked run). In the run at commit a438708 (extracted core; table above) the 10.5 GHz range locked codes 13 to 63 at tt (121.2 deg), 8 to 63 at ss_cold, 18 to 63 at ss_hot and 19 to 63 at ff_hot (99.6 deg), and the 8.5 GHz range codes 0 to 63 at tt and ss_cold, 3 to 63 at ss_hot and 9 to 63 at ff_hot (101.9 deg), so both ranges miss 120 deg at ff_hot (rows lane_span_*, pending), while the model locked every code of both ranges at every corner.

.. image:: relock.png

Start-up with injection off (codes 0 and 63, both ranges, from a 1 mV imbalance, same run):

========  =====================  ==================
Corner    Time to 90% (ns)       Amplitude (mV pk)
========  =====================  ==================
tt        3.39                   670
ss_cold   3.06                   664
ss_hot    4.57                   570
ff_hot    3.87                   656
========  =====================  ==================

The limits are 20 ns and 400 mV. The DAC (dac bench, same run) settles to 0.2 LSB in 4.96 ns at tt, 15.99 ns at ss_cold, 8.51 ns at ss_hot and 2.83 ns at ff_hot over its worst step, against the plan's 3 ns, and in 3.33, 4.34, 4.24 and 2.69 ns over its full-scale steps, with 0.01% of overshoot at most. The output buffer gives 816 / 755 mV (tt), 845 / 776 mV (ss_cold), 746 / 680 mV (ss_hot) and 748 / 697 mV (ff_hot) peak-to-peak differential into 30 fF in the 8.5 / 10.5 GHz ranges.

Lane-to-lane offset (offset bench, same run, extracted core): one whole lane a sample at the typical code nearest zero detuning, its free-running f0 with its own DAC and follower and its injection strength at the tank through equation 2.15, 30 fixed-seed samples at tt at each temperature, and root two times one lane's spread.

======================================  ==========  ==========  ==========
Figure (deg, sigma)                     -20 C       27 C        85 C
======================================  ==========  ==========  ==========
Offset, 10.5 GHz range (limit 4)        1.31        1.30        1.31
Offset, 8.5 GHz range (limit 4)         1.04        1.05        1.10
From tune, 10.5 / 8.5 GHz               0.38 / 0.35 0.39 / 0.36 0.39 / 0.36
From the core's own f0, 10.5 / 8.5 GHz  1.25 / 1.03 1.20 / 1.01 1.15 / 0.99
From the injection strength, 10.5 GHz   0.04        0.05        0.11
======================================  ==========  ==========  ==========

The core's share is split by device group with ``make shares`` (at tt, 27 C, commit 91775a6, before the DAC's output stage became a cell of its own, and not run since), from the free-running f0's sensitivity to every mismatch parameter of the kit, as the note "Offset shares of the core's device groups" describes. In the 10.5 / 8.5 GHz ranges it gives 0.36 / 0.35 deg for the varactors, 0.94 / 0.80 deg for the pair and its tail mirror, 0.05 / 0.42 deg for the bank, 0.16 / 0.15 deg for the injector, 0.58 / 0.53 deg for the output buffer and 0.41 / 0.28 deg for the bias block, 1.24 / 1.15 deg in quadrature.

Schematic view
--------------

The crossed corners ran on the schematic with estimated wire loads (``make crossings`` at commit a748bc8, before the model and the locked bench's tune levels). Every block works at every crossing, and every row but dac_settling holds, with the smallest margins at ss with the passive corners swapped.

=============  ===============================  ==============  ========  ====================  ====================  ====================
Crossing       Process, vdd, temp, res, cap     Start-up        DAC       fL/f0 8.5 / 10.5 GHz  Iinj/Iosc             Outbuf swing (mV)
=============  ===============================  ==============  ========  ====================  ====================  ====================
ss_cold_high   ss, 1.26 V, -20 C, wcs, bcs      2.98 ns, 674    8.01 ns   6.62 / 8.16%          1.00 / 1.04           881 / 809
ff_hot_low     ff, 1.14 V, 85 C, bcs, wcs       4.08 ns, 595    3.39 ns   5.59 / 6.93%          0.78 / 0.80           726 / 677
ff_cold        ff, 1.26 V, -20 C, bcs, bcs      2.88 ns, 697    3.13 ns   7.04 / 8.89%          0.98 / 1.01           847 / 794
ss_swapped     ss, 1.14 V, 85 C, bcs, wcs       4.58 ns, 554    8.38 ns   4.55 / 5.13%          0.69 / 0.70           680 / 630
ff_swapped     ff, 1.26 V, 85 C, wcs, bcs       3.46 ns, 640    3.12 ns   5.52 / 6.46%          0.86 / 0.94           816 / 757
tt_swapped     tt, 1.2 V, 27 C, wcs, bcs        3.21 ns, 652    5.06 ns   6.49 / 8.19%          0.91 / 0.96           858 / 791
=============  ===============================  ==============  ========  ====================  ====================  ====================

Calibration logic
-----------------

rtl/segloc_cal.sv scans the 64 codes at power-up on the 250 MHz logic clock, counts toggles of the latch sample through a two-flop synchroniser over 512 cycles a code after 64 ns of settling, keeps the longest run of locked codes with holes of up to two codes bridged, and sets the code to its centre plus a programmed signed offset, saturated. It raises fail when the run spans fewer than 8 codes or touches code 0 or 63. In the same clean-clone run (calbench, Icarus):

===========================================================  ==============  ========
Figure                                                       Limit           Result
===========================================================  ==============  ========
Random lanes within one code of their centre plus offset     at least 95%    99%
Named cases failing (static sample, dead oscillator, ...)    0               0
Output bits unknown after reset                              0               0
Worst setup slack, slow and fast corners, 5% derate (ns)     at least 0      0.476
Worst hold slack (ns)                                        at least 0      0.098
Routing DRC and antenna violations                           0               0
===========================================================  ==============  ========

The routed block (flow bench, OpenROAD-flow-scripts on the kit's stock platform) holds 659 cells in 8359 um2. The bench's lane model draws lanes with fL/f0 of 2.5 to 5.3% and Iinj/Iosc up to 0.92, so that both ends of the code range lie outside lock. The transistor lane's locked run reaches code 0 or 63 at every corner in both ranges (rows cover_*), so the search raises fail there until the coverage rows are met.

Layout
------

The core and the injector are drawn by layout/segloc_core.py: the pair and the varactors as common-centroid cross-quads, the bank mirrored about the tank's axis, and the tank and fold nets on symmetric spines. The drawn core's own configuration (signoff/segloc_core.toml) holds its DRC (clean), its LVS (match) and its extraction, and in the same clean-clone run it passed with SIGNOFF PASS.

.. image:: layout_core.png

Open items
----------

signoff/pending lists every row that is not met, with its figures: span in the 8.5 GHz range, the model against the lane, the phase between the +-60 deg codes and the re-lock at ss_cold among the specification's rows, and the tuning coverage and DAC settling among the project's own, with the budgets for mirror headroom, tune and core mismatch and CI time.
