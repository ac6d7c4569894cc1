Design failures
===============

Each entry is a failure met while building the lane, with its cause and the fix, or the reason it is still open.

Core did not start in the 8.5 GHz range
---------------------------------------

The first core bench started its transient with ``uic``. The bias mirrors then began at 0 V, and at tune 0.1 V in the 8.5 GHz range the tank had not reached its amplitude after 25 ns. The cause was the bench, not the core. Every bench now starts from the operating point and kicks the tank with a stated 25 uA, 10 ps current pulse (about 1 mV of differential imbalance).

Low tank swing in the 8.5 GHz range
-----------------------------------

With a 60 um bank switch the bank's Q was about 30, the loaded tank Q in the 8.5 GHz range fell to about 8, and the free-running swing was 0.52 V peak differential. The switch was widened to 100 um (about 4 ohm on), which raised the swing to about 0.6 V and lowered the 10.5 GHz range by 1.3%. The varactors were trimmed from 65 to 62 um to put the range centre back.

Range centres too high
----------------------

The first varactor and bank sizes put the 10.5 GHz range centre at 12 GHz and the 8.5 GHz range centre at 9.3 GHz, because the injector and output buffer add about 30 fF a side that the first estimate left out. The varactors went from 40 to 62 um and the bank from 216 to 234 fF a side, so that both range centres sit near tune 0.35 V at tt.

Injection too weak (open)
-------------------------

The locked block bench at tt measures Iinj/Iosc of 0.26 in both ranges and a locking range fL/f0 of 1.03% (10.5 GHz) and 1.17% (8.5 GHz), against 0.65 and 2.5 to 3.5%. The input buffer's gain-bandwidth limits it: the buffer gives only about 0.21 V of differential swing on the PMOS gates at 10.5 GHz, so the common-source pair switches about half of its tail, and about 74% of that current survives the fold. Smaller buffer and PMOS devices, a larger buffer current, a tail-less PMOS pair and a two-stage buffer each gave at most 10% more injected current into an AC-grounded tank (0.55 to 0.6 mA). The core tail was lowered instead, to 1.0 mA in the 10.5 GHz range and 1.4 mA in the 8.5 GHz range, which took fL/f0 from 0.87 and 1.07% to the figures above, until start-up at ss_hot needed more current (next entry). Over the four corners the locked bench now measures 0.89 to 1.22% (10.5 GHz) and 0.81 to 0.93% (8.5 GHz). The rows locking_range_* and injection_ratio_* stay pending. Candidate fixes are a larger coil inductance with a lower core current, and an input buffer with peaking.

DAC settles in 8 ns (open)
--------------------------

The dac bench at tt settles to 0.2 LSB in 8.1 ns after a full-scale step, against 3 ns. The follower's gate charges through six transmission gates in series, which conduct poorly at the 0.5 to 1.0 V taps, and the charge that the tree dumps on the string recovers through about 1.6 kohm. A 300 uA follower sink, 8 um string units and tapered or wider transmission gates each moved the worst step by less than 1 ns, and wider gates raised the overshoot. The row dac_settling stays pending.

Start-up swing at ss_hot
------------------------

With the core tail at 1.0 and 1.4 mA, the start-up bench at ss_hot settled at 298 mV of peak differential tank swing in the 8.5 GHz range, against at least 400 mV, and at 411 mV in the 10.5 GHz range. The slow, hot corner loses transconductance and Q together. The tail went to 1.15 mA and 2.0 mA and the bank switch to 140 um, which gives 488 mV at ss_hot. The cost is injection: Iinj/Iosc in the 8.5 GHz range fell from 0.26 to about 0.17.

Lane not locked at the 0 deg code at ss_cold and ss_hot
-------------------------------------------------------

The lane bench first stepped from the -60 deg code to the 0 deg code, and at ss_cold and ss_hot one range still drifted 1.5 to 3.6 deg over the last 5 ns of the 16 ns segment, because the DAC had not settled. The bench now starts at the 0 deg code, which locks from start-up within its segment at every corner. The slow DAC is still open (above), and it shows in the stand-in re-lock times of 5.5 to 10.9 ns.

Lane phase not converged in the time step (open)
------------------------------------------------

The lane bench integrates with gear at a 1 ps step. Run again at 0.5 ps (tt, 10.5 GHz range, the same codes), the locked phase at the pins moved by 6.0 deg at the 0 deg code, 8.8 deg at +30, 9.5 deg at +60 and 4.8 deg at -60, and the phases relative to the 0 deg code moved by 2.8, 3.6 and 1.2 deg. The limit is 0.5 deg. The integration error shifts the simulated oscillator's f0 against the ideal reference by about 0.1%, which is a tenth of the locking range. The same run with trapezoidal integration gave, at 1 ps, nearly the gear figures at 0.5 ps, and at 0.5 ps it moved the locked phase by a further 1.3 to 2.4 deg and the relative phases by 0.3 to 0.8 deg. Trapezoidal integration at 0.5 ps or less is the likely fix, at twice the lane's CPU time or more, and it must still pass the halving test before the lane's phases are compared with the model.

Drawn core: LVS stops at the schematic's wire loads (open)
-----------------------------------------------------------

LVS of the drawn core does not reach the comparison: signoff refuses the schematic because its three cparasitic wire loads (xcw1 to xcw3 in segloc_core) are ideal elements that no layout can hold. The extracted core carries its own wiring capacitance, so the schematic must drop its estimated loads once the drawn core replaces it, and segloc_inj's six loads (xcw1 to xcw6) likewise, since the injector is drawn too. Run against copies of the two schematics without those lines, both layouts match. Until the schematic changes, the drawn core's configuration fails LVS and its fault is caught by the core's own row, not by LVS.

Drawn core: first DRC and LVS errors
------------------------------------

The first drawing of the core had five kinds of DRC error and two LVS shorts or opens, each from the script rather than from a PCell:

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Check
     - Cause
     - Fix
   * - Cnt.g (16)
     - The gate straps' poly ended at the edges of the outer 0.13 um gates, so the 0.16 um contacts over them stuck out of the poly.
     - Each strap runs 0.15 um past its outer contact centres.
   * - pSD.b (2)
     - The two varactor rows left a 0.1 um gap between their pSD layers.
     - One pSD shape covers the whole varactor array.
   * - M5.d, M5.b (12 each)
     - The bank_n via stacks stopped 0.1 um short of the capacitor's bottom plate, so each stack left a small Metal5 island.
     - The bank capacitors moved down 0.3 um, so every stack lands in its plate.
   * - M2.d (6)
     - Via pads on the tank spines where no line arrived.
     - Each spine gets vias only at its own lines.
   * - LVS, range and range_b shorted
     - The range stack onto the inverter's gates and the range_b riser overlapped in Metal3.
     - The range_b riser moved 1.2 um to the right.
   * - LVS, inverter source
     - The inverter's NMOS source reached ground only through its substrate tie.
     - A Metal3 riser ties the tie to the vss line.

Drawn core: tank wiring capacitance above the estimate (open)
--------------------------------------------------------------

The schematic estimates 10 fF of wire on each tank node. With the tank spines placed outside the varactor array, 19.5 um from the axis, the extracted core added 36 fF to tank_p and 38 fF to tank_n, because every pair line ran 16 um out to its spine. The spines now run 4.3 um from the axis, beside the pair, and the capacitor top plates come down to them in TopMetal1. With the pair's tail bar moved between the two crossing drain bars of the lower row, the extracted core (capacitance only) now adds 26.7 fF to tank_p and 27.1 fF to tank_n, of which 12.1 and 12.7 fF are to tune (the varactors' gate straps and lines lie over their own n-well, which is tune) and 3.7 fF from one tank node to the other. That is still about 17 fF a side more than the estimate, and the entry on f0 below gives its effect.

Drawn core bench: f0 moved with the time step
---------------------------------------------

The core_drawn bench first took f0 from its 25th to its 50th rising crossing. Halving the 1 ps step (tt, trapezoidal) moved the 8.5 GHz figure from 8.847 to 8.864 GHz, 0.2%, because that window lay partly in the start-up, whose timing after the 1 mV kick shifted by 0.7 ns with the step. The bench now counts 15 cycles from 3.5 ns, after the amplitude has settled, and stops at 5.5 ns. At tt, 1 ps and 0.5 ps then give 8.851 and 8.853 GHz (8.5 GHz range) and 10.451 and 10.454 GHz (10.5 GHz range), and the amplitude moves by less than 0.01%.

Drawn injector: pref shorted to vdd
-----------------------------------

In the first drawing of the injector, LVS found pref joined to vdd. The pref riser from the bias mirror climbs the left side to the PMOS tail's gate strap, and its via stack at the top landed on the Metal1 of the tail's left well tie. The tie moved 1.4 um further out. The same drawing had a pSD notch between the PMOS tail and the PMOS reference beside it (one pSD shape now covers both rows) and a Metal1 notch and a small Metal1 area at the bias devices' gate straps (wider Metal1 at both).

Drawn injector: fold nodes heavier than the estimate (open)
------------------------------------------------------------

The schematic estimates 5 fF of wire on each fold node. The extracted injector (capacitance only) adds 17.8 fF to fold_a and 18.1 fF to fold_b, about 8 fF of it to ground, because each fold node spans a 24 um sink's drain bar and a Metal3 spine up to the PMOS pair. The fold pole falls accordingly, which matters for the injected current at the tank, so the locked block bench must be run on the extracted injector before its figures are trusted. The tank nodes see 1.8 fF (tank_p) and 1.7 fF (tank_n) of the injector's wire, close to the 1 fF estimate.

Drawn core: f0 below the schematic's, most in the 10.5 GHz range (open)
-------------------------------------------------------------------------

The core_drawn bench (core and coil alone, tune 0.35 V, tt) gives 8.926 and 10.991 GHz on the schematic with its estimated wire loads, and 8.851 and 10.451 GHz on the extracted core, 0.8% and 4.9% lower. In the 10.5 GHz range the bank switch is off and the bank capacitors hang in series with whatever joins bank_p to bank_n. The extraction finds 18.5 fF between them, which the schematic does not hold: the bank switch's 71 Metal1 finger stripes alternate between the two nets over its 36 um, and its two Metal2 bars cross the other net's stripes. With that one capacitor taken out of the extracted netlist, the same run gives 10.684 GHz, so it accounts for about 2.2% of the drop, and the tank wiring (previous entries) for the rest. The varactor and bank sizes must be set again from the extracted core, or the bank switch must be drawn with less coupling across it.
