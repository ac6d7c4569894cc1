Offset shares of the core's device groups
=========================================

The offset bench splits each lane's phase offset into the shares from tune, from the core's own f0 and from the injection strength. The core's share is split further by ``make shares`` (benches/shares.py), which estimates how much of the free-running f0 sigma each device group holds and turns it into degrees with the offset bench's own slope. The figures are sensitivity estimates at tt and 27 C, not sampled sigmas.

Method
------

We run the lane free-running at the offset bench's typical code as the offset bench does before its reference starts, but for the DAC (below): the same netlist (drawn core and injector from their extracted netlists, every other block on its schematic), the same tank start of 0.3 V a side, trapezoidal integration at 3 ps, and f0 from the rising zero crossings of the tank between 1.0 and 2.5 ns. In one ngspice run a range, every local mismatch parameter of the kit is then moved in turn with ``alter``, and each run's f0 is compared with the nominal run's.

The kit draws its local mismatch per instance. Each sg13_lv MOS device draws a threshold shift and a mobility factor whose sigmas scale with one over the square root of its area (3.9 and 2.2 mV um for the NMOS and PMOS threshold), and a length and a width shift of 2 and 4 nm whatever its size. An rppd resistor draws its sheet resistance, width and length, and a cap_cmim capacitor its value (1% um). The bench reads these sigmas from the kit's mismatch libraries and stops if a model draws its mismatch in another form. signoff's mismatch samples use the same libraries, so the split and the offset bench share one mismatch model.

Taking f0 as linear in every parameter, the variance of a group is the sum over its parameters of (df0/dp times sigma) squared. Devices that move f0 alike by the circuit's symmetry are moved together in one run: the parallel fingers of one size, their mirror images on the other tank side, and the bars of one extracted resistor. Such a lump is moved by twice its own sigma, so that each run's change of f0 is twice that lump's sigma of f0. That gives 141 runs a range. The share in degrees is root two times the offset bench's slope, (1 + K) / fL at the typical K and fL, times the group's sigma of f0, as in the offset bench.

The DAC is cut down to its output stage, because the whole DAC costs about 83% of a lane transient. The follower, its four sink devices and their wire loads stay as in the schematic, the follower's gate sits at its operating point behind the resistance of the row and column selection (3.3 kohm at code 41 in the 10.5 GHz range, 5.4 kohm at code 30 in the 8.5 GHz range), and the DAC's bias input is held at its operating point, all three taken from the whole lane's operating point at the code. The DAC's own mismatch and the bias block's output to the DAC move tune's DC level, which is the offset bench's tune share, so they are left out here.

The groups are these:

========== ====================================================================================
Group      Devices
========== ====================================================================================
varactors  the 24 varactor fingers (xv1, xv2)
pair       the cross-coupled pair (xm1, xm2) and its tail mirror (xmd, xmt, xmt2, xsw)
bank       the bank capacitors (xcb1, xcb2), bank switch, hold switches, bias resistors, range inverter
injector   every device of segloc_inj
outbuf     every device of segloc_outbuf
bias       segloc_bias but xmp4, through the block currents of the core, injector and buffers
inbuf      every device of segloc_inbuf
========== ====================================================================================

The first four are the devices of the drawn core and injector. The output buffer loads the tank and the bias block sets the core's current, so both belong to the offset bench's core share as well.

Results
-------

``make shares`` on commit 91775a6 (tt, 27 C, codes 41 and 30, extracted core and injector):

===========================  ==================  ==================  ==================  ==================
Group                        f0 sigma, 10.5 GHz  Share, 10.5 GHz     f0 sigma, 8.5 GHz   Share, 8.5 GHz
===========================  ==================  ==================  ==================  ==================
varactors                    1.86 MHz            0.36 deg            1.18 MHz            0.35 deg
pair                         4.83 MHz            0.94 deg            2.72 MHz            0.80 deg
bank                         0.26 MHz            0.05 deg            1.44 MHz            0.42 deg
injector                     0.84 MHz            0.16 deg            0.51 MHz            0.15 deg
the four in quadrature       5.26 MHz            1.02 deg            3.34 MHz            0.98 deg
outbuf                       2.98 MHz            0.58 deg            1.81 MHz            0.53 deg
bias                         2.09 MHz            0.41 deg            0.95 MHz            0.28 deg
inbuf                        0.01 MHz            0.00 deg            0.01 MHz            0.00 deg
all in quadrature            6.39 MHz            1.24 deg            3.92 MHz            1.15 deg
===========================  ==================  ==================  ==================  ==================

The largest single lumps at 10.5 GHz are the length draw of the cross-coupled pair (3.97 MHz), the threshold of the core's tail mirror diode (2.52 MHz, through the tail current and the swing), the length draw of the output buffer pair (2.52 MHz), the bias block's reference mirror (1.58 and 1.10 MHz) and the output buffer's tail diode (1.52 MHz). The varactors' length and threshold draws give 1.25 and 1.16 MHz. At 8.5 GHz the bank capacitors' value adds 1.42 MHz. Every run's lump and its sigma of f0 is listed in lumps.txt in each range's run folder.

Both pairs on the tank are 0.13 um long, and the kit draws one 2 nm length shift for each instance, however many fingers it holds. The merged extracted netlist has one instance for each pair device, while the varactors keep 24 single-finger instances, whose length draws average out. A netlist with each finger an instance of its own would give the pairs a smaller share from the same layout.

Checks
------

The quadrature sum of all groups, 1.24 deg at 10.5 GHz, lies within the offset bench's core share of 1.15 to 1.25 deg in the last clean-clone run (30 samples at each of -20, 27 and 85 C, whose sigma is itself uncertain by about 13%). The four groups of the drawn cells alone give 1.02 deg, 0.13 to 0.23 deg short of it, and the output buffer and the bias block make up the rest. The last run's 8.5 GHz core share is not recorded, so the 8.5 GHz sum was compared with nothing from the offset bench.

These checks were run once at 10.5 GHz (8.5 GHz where named), outside the bench:

- Moving seven lumps (six of the seven largest and the bank capacitors) by minus instead of plus two sigmas changed f0 by the same amount within 1.2%, but for the core's tail mirror diode (5.05 against 4.73 MHz), whose one-sided estimate is about 3% high.
- Moving the devices of a lump one at a time gave each device or tank side half of the lump's change within 1.3%, for the pair's length draw and the varactors' length and threshold draws. The pair's threshold draws split 0.53 and 0.63 MHz, which changes the pair's variance by under 1%. Moving the pair's two lengths in opposite directions by two sigmas moved f0 by 0.22 MHz, so the second-order term is negligible.
- The whole lane with its DAC gave the same change of f0 as the cut-down deck within 1% for five lumps (the pair's and the output buffer pair's length, the varactors' length and threshold, the tail mirror diode), and its nominal f0 was 0.15% higher. For the bias block's reference mirror it gave 29% more, the part that moves the DAC's current and so tune's DC level. A first deck with tune from an ideal source behind the follower's output resistance (186 ohm) gave 21% less than the whole lane for the tail mirror diode, whose share comes through the swing, so it was not kept.
- A Monte Carlo run of the same deck with the kit's mismatch libraries (seeds 1 to 200, the DAC's output stage without mismatch and its gate and bias input at the nominal operating point) gave an f0 sigma of 5.78 MHz (1.12 deg) at 10.5 GHz and 3.66 MHz (1.07 deg) at 8.5 GHz, 11% and 7% below the sensitivity sums, with a standard error of about 5%. With mismatch on the pair group alone (100 seeds, 10.5 GHz) it gave 5.36 MHz, 11% above the pair's 4.83 MHz, with a standard error of about 7%.

The split was not run at -20 or 85 C, nor at the other corners.

Run time
--------

Each range takes one ngspice run of 142 transients of 2.5 ns, and the two ranges run side by side. ``make shares`` took 9.7 CPU minutes (9.5 of them in ngspice) and 5.0 minutes of wall time on an 8-core machine shared with other runs. That is more than the 5 CPU minutes that CI could take for it, so the bench has no rows in signoff/segloc.toml and CI does not run it.
