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

Injection too weak
------------------

The locked block bench at tt measures Iinj/Iosc of 0.26 in both ranges and a locking range fL/f0 of 1.03% (10.5 GHz) and 1.17% (8.5 GHz), against 0.65 and 2.5 to 3.5%. The input buffer's gain-bandwidth limits it: the buffer gives only about 0.21 V of differential swing on the PMOS gates at 10.5 GHz, so the common-source pair switches about half of its tail, and about 74% of that current survives the fold. Smaller buffer and PMOS devices, a larger buffer current, a tail-less PMOS pair and a two-stage buffer each gave at most 10% more injected current into an AC-grounded tank (0.55 to 0.6 mA). The core tail was lowered instead, to 1.0 mA in the 10.5 GHz range and 1.4 mA in the 8.5 GHz range, which took fL/f0 from 0.87 and 1.07% to the figures above, until start-up at ss_hot needed more current (next entry). Over the four corners the locked bench now measures 0.89 to 1.22% (10.5 GHz) and 0.81 to 0.93% (8.5 GHz). The rows locking_range_* and injection_ratio_* stay pending. Candidate fixes are a larger coil inductance with a lower core current, and an input buffer with peaking.

The larger coil, the resized injector and the 600 mV reference closed it; the section on the locking range with the larger coil, below, holds those attempts.

DAC settles in 8 ns
-------------------

The dac bench at tt settles to 0.2 LSB in 8.1 ns after a full-scale step, against 3 ns. The follower's gate charges through six transmission gates in series, which conduct poorly at the 0.5 to 1.0 V taps, and the charge that the tree dumps on the string recovers through about 1.6 kohm. A 300 uA follower sink, 8 um string units and tapered or wider transmission gates each moved the worst step by less than 1 ns, and wider gates raised the overshoot. The row dac_settling stays pending.

The binary tree was later replaced (sections on the tuning DAC below), and dac_settling is still open there.

Start-up swing at ss_hot
------------------------

With the core tail at 1.0 and 1.4 mA, the start-up bench at ss_hot settled at 298 mV of peak differential tank swing in the 8.5 GHz range, against at least 400 mV, and at 411 mV in the 10.5 GHz range. The slow, hot corner loses transconductance and Q together. The tail went to 1.15 mA and 2.0 mA and the bank switch to 140 um, which gives 488 mV at ss_hot. The cost is injection: Iinj/Iosc in the 8.5 GHz range fell from 0.26 to about 0.17.

Lane not locked at the 0 deg code at ss_cold and ss_hot
-------------------------------------------------------

The lane bench first stepped from the -60 deg code to the 0 deg code, and at ss_cold and ss_hot one range still drifted 1.5 to 3.6 deg over the last 5 ns of the 16 ns segment, because the DAC had not settled. The bench now starts at the 0 deg code, which locks from start-up within its segment at every corner. The slow DAC is still open (above), and it shows in the stand-in re-lock times of 5.5 to 10.9 ns.

Lane phase not converged in the time step (open)
------------------------------------------------

The lane bench integrates with gear at a 1 ps step. Run again at 0.5 ps (tt, 10.5 GHz range, the same codes), the locked phase at the pins moved by 6.0 deg at the 0 deg code, 8.8 deg at +30, 9.5 deg at +60 and 4.8 deg at -60, and the phases relative to the 0 deg code moved by 2.8, 3.6 and 1.2 deg. The limit is 0.5 deg. The integration error shifts the simulated oscillator's f0 against the ideal reference by about 0.1%, which is a tenth of the locking range. The same run with trapezoidal integration gave, at 1 ps, nearly the gear figures at 0.5 ps, and at 0.5 ps it moved the locked phase by a further 1.3 to 2.4 deg and the relative phases by 0.3 to 0.8 deg. Trapezoidal integration at 0.5 ps or less is the likely fix, at twice the lane's CPU time or more, and it must still pass the halving test before the lane's phases are compared with the model.

DAC bench read 0% overshoot for a DAC that did not move
-------------------------------------------------------

The first dac bench measured overshoot and settling inside its own control loop, and it printed 0% overshoot for a DAC that ran backwards or did not move at all, because it clipped a negative overshoot to zero and never checked the direction of the step. The dac_codes bench printed every code before its own check for a failed operating point, so a reader of its log could take stale points. The dac bench now writes the tune waveform, and segloc/settling.py measures it. It raises on a step in the wrong direction, on a span under 50 mV, on a record that has not settled in its last nanosecond, and on a missing or garbled file, and the post script then exits with an error, so the rows fail. The dac_codes bench keeps its points until every operating point has converged, and otherwise prints an error line and no points.

Tuning DAC settles in 4 to 9 ns, and over 10 ns at ss_cold
----------------------------------------------------------

The DAC netlist is now hand-written, with PMOS switches alone on the upper half of the tree and transmission gates on the lower half. The tree holds 189 MOS devices against 252, and the DAC 221 against 283. The total switch width (378 um) is the same as before, so the tree's capacitance did not halve. The dac bench drives the DAC onto the core's varactors and the lane's 15 fF on tune, with 50 ps code edges through 1 kohm.

The row dac_settling is still missed. The attempts, each with full-scale steps in the 10.5 GHz range at tt unless stated:

1. Single switches 2 um wide (NMOS under tap 16, transmission gates from 16 to 31, PMOS above), a 30 um2 follower and the first-cut string of 4 um units: 6.5 ns up and 8.6 ns down.
2. Wider switches (4 um NMOS, 6 um PMOS): 7.1 and 7.9 ns with a 20 um2 follower, 7.0 and 7.8 ns with 12 um2, and 6.7 and 7.6 ns in a diagnostic run with an ideal 150 uA sink. An AC run at code 63 shows 1.7 kohm at tap 63 rolling off from about 60 MHz, which is about 1.5 pF of tree capacitance on the string. A full-scale step moves every tree node at once, and the whole string sagged by up to 35 mV and recovered with a time constant of about 2.5 ns.
3. String units 8 um wide (half the resistance, twice the current), with switches tapered from 0.5 um at the taps to 4 um at the follower: not settled within 10 ns. Switches of 2 um everywhere gave 5.4 ns up and 7.6 ns down with a 30 um2 follower, and 3.4 and 5.5 ns with a 10 um2 follower. A 300 uA mirror sink made it worse (8.0 and 8.3 ns), because its large gate node takes a kick from every tune step through the drain overlap, and the 50 uA diode restores it slowly (about 3 ns, from its gate capacitance and the diode's gm).
4. A sink of 100 uA from the mirror and a 3.6 kohm resistor, and transmission gates on the whole lower half (an NMOS switch alone turned on too slowly from the old taps near mid-supply, 5.5 against 4.5 ns down in the 8.5 GHz range). This is the present design.
5. The three upper bits decoded into eight group selects (NAND3 gates), so that four switches stand between a tap and the follower: 2.0 ns up and 4.3 ns down, and 2.7 and 3.8 ns in the 8.5 GHz range, and 7.9 ns down at ss_hot. The steps down then wait for tap 0 itself, which the charge of the tree and the follower's gate lifts by 80 mV and which recovers through about 1 kohm of string. The decode adds 47 devices for 20%, so it was not kept.
6. A follower of minimum length (20/0.13 um, a quarter of the gate capacitance): 5.1 ns down, and 4.5 ns in the 8.5 GHz range, so the follower's gate no longer sets the time. In the first form of attempt 4 (2.4 kohm sink resistor), a string of 12 um units gave 4.3 against 4.5 ns in the 8.5 GHz range, so neither does the string's resistance alone.

Settling and overshoot of the present design from the dac bench:

========  =================================  =================================  ==============
Corner    8.5 GHz range, up / down (ns)      10.5 GHz range, up / down (ns)     Overshoot (%)
========  =================================  =================================  ==============
tt        2.30 / 4.26                        2.83 / 5.32                        0.75
ss_cold   2.74 / 8.87                        not settled in 10 ns               (no figure)
ss_hot    3.12 / 7.46                        3.11 / 8.96                        0.48
ff_hot    3.05 / 3.28                        2.46 / 3.23                        1.46
========  =================================  =================================  ==============

A scratch run of the same deck with 30 ns segments at ss_cold measured 2.9 ns up and 21.3 ns down in the 10.5 GHz range.

The steps up take 2.3 to 3.1 ns at every corner, because the PMOS switches at the upper taps have 0.6 to 0.7 V of overdrive. The steps down are limited by the lower half of the tree. The lower taps sit at 0.45 to 0.55 V, tune plus the follower's Vgs, where an NMOS switch with its gate at vdd has about 0.25 V of overdrive at tt and far less at ss_cold, and the PMOS half of each gate almost none. Six such switches in series charge the tree's own nodes and the follower's gate, and the time constant grows with the square of the number of levels. Wider switches add as much capacitance as they remove resistance (attempt 2), and narrower ones lose more than they gain (attempt 3). At ss_cold (1.14 V) both switch types are nearly off between 0.5 and 0.7 V, and the bottom of the 10.5 GHz range (tap 0 at about 0.52 V) lies inside that band.

The fix needs a change of architecture, not of sizing. The candidate is an output stage that puts the lower taps below 0.45 V at every corner, for example a PMOS follower ahead of the NMOS follower for the lower half of the codes, with a PMOS diode in the string between taps 31 and 32 to track its Vsg. Its current source then needs headroom at code 31, which is not yet solved. The longer string costs current, and the DAC now draws 0.70 mA at tt against 0.4 mA in the plan.

The tree was replaced by a row and column selection (see the section on two switches in series below).

Tune mismatch over its budget with the binary tree
--------------------------------------------------

The budget allows a tune sigma of 0.5 mV, counting the whole chain from iref to the follower. Seeded mismatch runs (30 samples, seeds 1 to 30, typical corner, 27 C, the code bench's load) at code 32 give these figures:

=================================  ==================  ===================
Mismatch in                        10.5 GHz range      8.5 GHz range
=================================  ==================  ===================
everything                         1.12 mV             1.22 mV
follower (xmf)                     1.03 mV             1.04 mV
DAC mirror (xmd, xmk1, xmk2)       0.51 mV             0.51 mV
bias chain (segloc_bias)           0.42 mV             0.41 mV
string and set points (rppd)       0.23 mV             0.24 mV
=================================  ==================  ===================

Each group's share comes from the same 30 seeds with mismatch switched off everywhere else (mm_ok=0 on every other instance). The follower dominates. It is 10 um2 because its gate capacitance is charged through the tree, and a 30 um2 follower settled 2 ns more slowly (attempt 3 above), so the budget and the settling row pull against each other until the tree is faster. The bias chain has four times its first-cut area for the NMOS devices and 48 um2 PMOS devices, the DAC's mirror devices have 60 um2 each, and a resistor now carries part of the follower's current, so that part has no mismatch from the chain. The figures for the present DAC are in the section on tune mismatch with the 80 um2 follower below.

Follower sink in triode at the lowest codes at slow corners (open)
------------------------------------------------------------------

The set points are ratios of vdd, and the follower's Vgs is about 55 mV larger at ss_cold than at tt, so the bottom of the 8.5 GHz range falls from 0.10 V at tt to 0.045 V at ss_cold and 0.081 V at ss_hot. The mirror part of the sink (xmk1, xmk2) then has Vds - Vdsat of -63 mV at ss_cold and -68 mV at ss_hot, against at least 50 mV. Its current falls at those codes and the resistor keeps sinking, so the codes stay monotonic, but the headroom budget is missed. At ss_cold it is met from about code 16 up (tune of 0.16 V or more). A sink saturated at 0.045 V is not possible, so the fix is a tune window whose bottom stays higher at the slow corners. Every other mirror output in the DAC and the bias block keeps at least 0.14 V at ss_cold and ss_hot (xmn1 0.22 and 0.14 V, xmp3 0.28 and 0.22 V, xmd 0.24 and 0.14 V), with the other blocks' bias inputs held at 0.6 V in the test deck.

The present DAC makes this worse, because the tune windows now reach down to 0.08 V at tt and the follower's Vgs still grows at the slow corners. At code 0 the sink devices (xmk1 to xmk4) see a Vds of 19 mV at ss_cold and 78 mV at ss_hot, against a Vdsat of 157 and 214 mV, so Vds - Vdsat is -138 and -136 mV in both ranges. Each sink device then carries 11 uA at ss_cold and 29 uA at ss_hot instead of 50 uA. The codes stay monotonic (next sections). No current source can be saturated at a tune of 20 mV, so the budget can only be met by a sink without a saturation voltage (a resistor), which the settling row does not allow today (attempt 2 of the next section).

Tuning DAC with two switches in series, still over 3 ns at the slow corners (open)
----------------------------------------------------------------------------------

The binary tree is replaced by a row and column selection. The 64 taps form eight rows of eight. A one-hot decode of the three lower bits closes one switch in every row onto that row's bus, and a one-hot decode of the three upper bits closes one bus onto the follower's gate, so two switches lie between any tap and the gate. The decoders are static CMOS (NAND3 gates and inverters). The tap switches are NMOS on rows 0 to 2, transmission gates on row 3 and PMOS on rows 4 to 7, and the bus switches are transmission gates on rows 0 to 3 and PMOS above. The DAC holds 226 MOS devices against 221.

The follower is now 200/0.4 um (80 um2) for matching, and its sink is a 200 uA mirror (four copies of a 50 uA diode, 20 um2 each) with a 6 pF MIM capacitor on the mirror's gate. The string carries 0.35 mA and its units are 38 ohm. The dac bench's segments are now 20 ns long, so that a slow DAC gives a slow figure instead of no figure.

The attempts of this pass, each at tt:

1. Bus switches NMOS alone on rows 0 to 2, a 96 um2 follower and a 2 kohm rppd sink: 2.5 and 2.8 ns up and 5.3 ns down in the two ranges. On a step down the charge from the follower's gate lifts the row bus to 0.55 V, the NMOS bus switch's source, so the switch runs out of overdrive and passes about 140 uA. Transmission gates on the lower buses let the PMOS half take the charge while the gate is still high.
2. A sink that is a resistor alone, as the headroom budget would like. The follower carries the sink's current at the top of the window, and at a tune of 0.80 V an 80 um2 follower needs its gate at 1.17 V for 300 uA, so the resistor can be no less than about 2.7 kohm. That resistor passes only 30 uA at a tune of 0.08 V, where the varactors are largest (0.25 pF on tune at 0.8 V and 0.70 pF at 0.05 V). A step down then took 5.6 ns with 2.7 kohm and 5.0 ns with 1.8 kohm (8.5 GHz range). A 250 uA mirror sink discharges the same varactors in about 1.3 ns, but its gate took a kick through the drain overlap of the sink devices on every step and recovered through the diode over about 8 ns (4.5 ns up). The 6 pF capacitor on the mirror's gate cut that to 1.6 ns up.
3. Narrower bus switches (3 um NMOS, 4 um PMOS, half the gate node's junction capacitance) and a string current of 0.35 mA instead of 0.29 mA (tap 0 at about 0.7 kohm instead of 0.8 kohm): 2.9 ns at tt, the present design. A 48 um2 follower settled about 15% faster than the 80 um2 one in the same runs, a 150 uA sink was slower than 200 uA (3.2 against 2.8 ns), and sink devices of four times the area (for matching) cost 0.15 ns. The sink devices then went from 10 to 20 um2 each, the least area that the design review allows for the follower's mirror, which cost 0.07 ns (2.91 to 2.98 ns at tt).

Settling and overshoot of the present design from the dac bench:

========  ================================  ================================  ==============
Corner    8.5 GHz range, up / down (ns)     10.5 GHz range, up / down (ns)    Overshoot (%)
========  ================================  ================================  ==============
tt        1.97 / 2.92                       2.62 / 2.98                       0.02
ss_cold   2.96 / 4.26                       3.80 / 4.36                       0.01
ss_hot    2.71 / 3.94                       3.44 / 4.04                       0.01
ff_hot    1.34 / 3.24                       1.82 / 3.14                       0.48
========  ================================  ================================  ==============

The row dac_settling is met at tt only, and dac_overshoot is met at every corner. The steps down are the slow ones. On a step down the gate's charge (about 0.3 pF of effective gate capacitance over 0.85 V) flows into tap 0 and lifts it by 0.13 to 0.15 V, and tune cannot fall faster than the 200 uA sink discharges the varactors. At ss_cold the bottom of the window falls to 19 mV, where the sink is in deep triode (previous section), so the last part of the step is slow as well. The time grows with the follower's area and falls with the string's current, so the settling row pulls against both the tune mismatch budget (next section) and the DAC's current (0.58 mA at tt). After three attempts the row is out of reach with this architecture at the present budgets, and the worst step of the present design takes 4.36 ns (ss_cold, 10.5 GHz range).

The tune at codes 0 and 63 from the dac_codes bench, with 64 monotonic codes in each range at every corner:

========  ===========================  ============================  ==================  ========
Corner    8.5 GHz range, code 0 / 63   10.5 GHz range, code 0 / 63   Smallest step (mV)  DAC (mA)
========  ===========================  ============================  ==================  ========
tt        0.080 / 0.800 V              0.080 / 0.750 V               9.4 / 8.8           0.58
ss_cold   0.019 / 0.678 V              0.019 / 0.631 V               5.4 / 5.0           0.52
ss_hot    0.078 / 0.737 V              0.077 / 0.692 V               8.2 / 7.6           0.53
ff_hot    0.165 / 0.929 V              0.164 / 0.876 V               11.5 / 10.7         0.65
========  ===========================  ============================  ==================  ========

The smallest step is given for the 8.5 and 10.5 GHz ranges, and the DAC's current is the largest over the codes of both ranges.

Tune mismatch with the 80 um2 follower (open)
---------------------------------------------

The same seeded runs as before (30 samples, seeds 1 to 30, tt, 27 C, code 32, the code bench's load, each group with mismatch switched off everywhere else) give:

=================================  ==================  ===================
Mismatch in                        10.5 GHz range      8.5 GHz range
=================================  ==================  ===================
everything                         0.77 mV             0.89 mV
follower (xmf)                     0.48 mV             0.48 mV
sink mirror (xmd, xmk1 to xmk4)    0.41 mV             0.41 mV
bias chain (segloc_bias)           0.40 mV             0.40 mV
string and set points (rppd)       0.35 mV             0.35 mV
=================================  ==================  ===================

The follower's share halved, but the budget of 0.5 mV is still missed, while the limit of 1 mV in the design review (R5) is met. With 10 um2 sink devices the sink's share was 0.57 mV and the whole 0.88 and 1.00 mV. The sink and the bias chain add nearly as much as the follower, because at 200 uA the 80 um2 follower is in moderate inversion, so that each 1% of sink current moves tune by about 0.25 mV, and the bias chain's share comes through the same sink. A resistor sink would remove both shares, and it is what attempt 2 of the previous section could not make fast enough. The string's share rose with its shorter units (3.6 um2 against 4.2 um2).

Drawn core: LVS stops at the schematic's wire loads
---------------------------------------------------

LVS of the drawn core does not reach the comparison: signoff refuses the schematic because its three cparasitic wire loads (xcw1 to xcw3 in segloc_core) are ideal elements that no layout can hold. The extracted core carries its own wiring capacitance, so the schematic must drop its estimated loads once the drawn core replaces it, and segloc_inj's six loads (xcw1 to xcw6) likewise, since the injector is drawn too. Run against copies of the two schematics without those lines, both layouts match. Until the schematic changes, the drawn core's configuration fails LVS and its fault is caught by the core's own row, not by LVS.

The wire loads of both drawn cells were then removed from their schematics, and both cells match.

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

Drawn core: tank wiring capacitance above the estimate
------------------------------------------------------

The schematic estimates 10 fF of wire on each tank node. With the tank spines placed outside the varactor array, 19.5 um from the axis, the extracted core added 36 fF to tank_p and 38 fF to tank_n, because every pair line ran 16 um out to its spine. The spines now run 4.3 um from the axis, beside the pair, and the capacitor top plates come down to them in TopMetal1. With the pair's tail bar moved between the two crossing drain bars of the lower row, the extracted core (capacitance only) now adds 26.7 fF to tank_p and 27.1 fF to tank_n, of which 12.1 and 12.7 fF are to tune (the varactors' gate straps and lines lie over their own n-well, which is tune) and 3.7 fF from one tank node to the other. That is still about 17 fF a side more than the estimate, and the entry on f0 below gives its effect.

The lane's benches now simulate the extracted cells, so the estimate no longer enters any figure. The redrawn core adds 15.3 and 15.7 fF to the tank nodes (section on the resized cells below).

Drawn core bench: f0 moved with the time step
---------------------------------------------

The core_drawn bench first took f0 from its 25th to its 50th rising crossing. Halving the 1 ps step (tt, trapezoidal) moved the 8.5 GHz figure from 8.847 to 8.864 GHz, 0.2%, because that window lay partly in the start-up, whose timing after the 1 mV kick shifted by 0.7 ns with the step. The bench now counts 15 cycles from 3.5 ns, after the amplitude has settled, and stops at 5.5 ns. At tt, 1 ps and 0.5 ps then give 8.851 and 8.853 GHz (8.5 GHz range) and 10.451 and 10.454 GHz (10.5 GHz range), and the amplitude moves by less than 0.01%.

Drawn injector: pref shorted to vdd
-----------------------------------

In the first drawing of the injector, LVS found pref joined to vdd. The pref riser from the bias mirror climbs the left side to the PMOS tail's gate strap, and its via stack at the top landed on the Metal1 of the tail's left well tie. The tie moved 1.4 um further out. The same drawing had a pSD notch between the PMOS tail and the PMOS reference beside it (one pSD shape now covers both rows) and a Metal1 notch and a small Metal1 area at the bias devices' gate straps (wider Metal1 at both).

Drawn injector: fold nodes heavier than the estimate
----------------------------------------------------

The schematic estimates 5 fF of wire on each fold node. The extracted injector (capacitance only) adds 17.8 fF to fold_a and 18.1 fF to fold_b, about 8 fF of it to ground, because each fold node spans a 24 um sink's drain bar and a Metal3 spine up to the PMOS pair. The fold pole falls accordingly, which matters for the injected current at the tank, so the locked block bench must be run on the extracted injector before its figures are trusted. The tank nodes see 1.8 fF (tank_p) and 1.7 fF (tank_n) of the injector's wire, close to the 1 fF estimate.

The locked bench now runs on the extracted injector (section on the drawn cells in the lane below).

Drawn core: f0 below the schematic's, most in the 10.5 GHz range (open)
-------------------------------------------------------------------------

The core_drawn bench (core and coil alone, tune 0.35 V, tt) gives 8.926 and 10.991 GHz on the schematic with its estimated wire loads, and 8.851 and 10.451 GHz on the extracted core, 0.8% and 4.9% lower. In the 10.5 GHz range the bank switch is off and the bank capacitors hang in series with whatever joins bank_p to bank_n. The extraction finds 18.5 fF between them, which the schematic does not hold: the bank switch's 71 Metal1 finger stripes alternate between the two nets over its 36 um, and its two Metal2 bars cross the other net's stripes. With that one capacitor taken out of the extracted netlist, the same run gives 10.684 GHz, so it accounts for about 2.2% of the drop, and the tank wiring (previous entries) for the rest. The varactor and bank sizes must be set again from the extracted core, or the bank switch must be drawn with less coupling across it.

Drawn cells after the resizing: DRC and LVS errors
--------------------------------------------------

Redrawing both cells at the resized devices (varactors of twelve fingers, a 12 um pair, the 1 um tail mirror, the 45 um sinks and 28 um common-gate devices) met four errors, each from the script:

.. list-table::
   :header-rows: 1
   :widths: 22 43 35

   * - Check
     - Cause
     - Fix
   * - M2.b (2), core
     - The varactor fingers are now 1.84 um, so the upper channel bar came within 0.17 um of the gate strap's via pad at each tank spine.
     - The upper varactor bars sit 0.1 um lower.
   * - LVS, injector, pref open
     - The PMOS reference now has four fingers and two drain stripes, and only the first was tied to its gate strap.
     - Every drain stripe of the reference is tied.
   * - M2.d (1), injector
     - With the wider common-gate devices the replica moved next to the casr riser, which left a Metal2 stub under the minimum area.
     - The casr riser sits 0.6 um left of the replica.
   * - Area, core
     - The 154 um and 77 um bank resistors drawn as straight bars took the core to 14,401 um2, most of it empty.
     - Each resistor is a serpentine of 19.25 um bars in series beside its bank capacitor (3,823 um2).

Extraction step read its own output
-----------------------------------

Once the drawn core's configuration named the merged netlist as ``extracted``, ``signoff extract`` wrote that netlist back as build/extracted/CELL.spice (its first line reads "extracted by the project") instead of Magic's. The merge then read its own output, and a clean build had nothing to read at all. The configuration now takes the path from a variable, and the extraction step sets it empty, so the step always gets Magic's netlist.

Layout fault no longer caught by the core's row
-----------------------------------------------

The fault that leaves the pair's top row uncrossed used to fail core_amplitude. Once the row simulates the merged extraction, the fault's build (``make layout``) renews only the GDS, so the row ran on the clean netlist and passed. The extraction step cannot be added to that build, because signoff refuses to extract a layout that fails LVS ("sg13_lv_nmos: 10 in the layout, 8 in the schematic"). The fault is now caught by LVS of segloc_core.

Drawn core and injector: extracted wiring after the resizing
------------------------------------------------------------

The schematics no longer hold estimated wire loads, so LVS reaches its comparison and both cells match. Magic's capacitance (capacitance only) at the nets that matter, against the old estimates and the first drawing:

=============  ============  =================  ====================
Net            Estimate      First drawing      Present drawing
=============  ============  =================  ====================
tank_p, core   10 fF         26.7 fF            15.3 fF
tank_n, core   10 fF         27.1 fF            15.7 fF
tank_p-tune    none          12.1 fF            5.1 fF
tank_n-tune    none          12.7 fF            5.7 fF
bank_p-bank_n  none          18.5 fF            9.4 fF
fold_a         5 fF          17.8 fF            15.4 fF
fold_b         5 fF          18.1 fF            15.6 fF
tank_p, inj    1 fF          1.8 fF             3.7 fF
tank_n, inj    1 fF          1.7 fF             3.5 fF
=============  ============  =================  ====================

Of the core's tank wiring, 2.5 fF is from one tank node to the other and about 2.7 fF to tail. The smaller pair and varactors shortened every line, and the 35-finger bank switch halved the coupling across the bank. The core_drawn bench (core and coil alone, tune 0.35 V, tt) gives 9.258 and 11.770 GHz on the schematic and 9.171 and 11.469 GHz on the extracted core, 0.9% and 2.6% lower. The lowest free-running amplitude of the extracted core is 785 mV, at ss_hot.

Drawn cells in the lane: Iinj/Iosc above 1 at tt (open)
--------------------------------------------------------

With both configurations naming the merged extractions, the lane's block benches simulate the drawn core and injector. At tt the locked bench gives:

==========================  ===================  ===================
Figure (tt)                 Schematic            Drawn, extracted
==========================  ===================  ===================
f0, 8.5 / 10.5 GHz range    8.450 / 10.308 GHz   8.433 / 10.166 GHz
fL/f0                       6.17 / 7.85%         6.43 / 8.39%
Iinj/Iosc                   0.904 / 0.930        1.001 / 1.107
Start-up time               3.40 ns              3.39 ns
Start-up amplitude          654 mV               671 mV
==========================  ===================  ===================

Here the schematic is run without its former wire loads. The drawn cells raise Iinj/Iosc by 11% and 19%, which takes it above the 1.0 that the core tail was sized to stay under at tt. The locked bench also ran 2.3 times longer on the drawn cells (5.3 against 2.3 minutes). The merged core still holds the 24 varactor fingers and the 24 resistor bars as devices of their own (the merge leaves devices whose drain and source share a net), and the two cells bring 345 wiring capacitors. The core tail must be set again on the extracted cells at every corner.

Locking range and injection ratio with the larger coil
------------------------------------------------------

The rows locking_range_* and injection_ratio_* were attacked with the levers of the plan, each attempt run with the locked block bench (trapezoidal integration at 1 ps, real output buffer and latch, the lane's wire loads, a pulse reference with 20 ps edges). The figures of attempts 1 to 3 come from copies of the cells on that bench with the locked runs at f0 -+ 0.8%, and the final design's from the bench itself at f0 -+ 1.2%.

Attempt 1 kept the 300 mV peak-to-peak differential reference. The coil went to 2 x 1.2 nH (Q 12 at both ranges, 5.9 ohm series and 3438 ohm parallel loss). The tank was re-centred (varactors 24 um, bank 130 fF a side with a 70 um switch, core pair 12 um), the core tail fell to 0.7 mA (10.5 GHz) and 1.0 mA (8.5 GHz), and the injector got a 1.6 mA PMOS tail with a 0.1 V gate bias, 2.0 mA sinks of 40 um and 16 um by 0.2 um common-gate devices.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - fL / f0
     - Iinj / Iosc
     - Locked swing (V peak diff)
   * - tt
     - 8.5 GHz
     - 2.92%
     - 0.46
     - 1.04
   * - tt
     - 10.5 GHz
     - 3.31%
     - 0.47
     - 1.04
   * - ss_hot
     - 8.5 GHz
     - 2.52%
     - 0.39
     - 0.80
   * - ss_hot
     - 10.5 GHz
     - 2.20%
     - 0.36
     - 0.88

The coil and fold levers tripled the locking range, but Iinj/Iosc stayed 1.4 to 1.8 times short of 0.65, and the free-running swing at ss_hot (0.52 and 0.60 V) left no room for a smaller core tail. The PMOS gates still see only about 0.17 V peak differential at 10.5 GHz, because the input buffer is gain-bandwidth bound. So the reference minimum at the pins was raised to 600 mV peak-to-peak differential, the most the plan allows.

Attempt 2 was attempt 1 with the 600 mV reference. It gave Iinj/Iosc of 0.71 and 0.78 at tt and 0.58 in both ranges at ss_hot, with fL/f0 of 4.6 to 5.7% at tt and 3.7% at ss_hot. At ss_hot the PMOS tail gave only 1.17 mA, since the bias block's outputs fall to about 42 uA there, and the fold sinks were in triode (Vds 0.28 V against a saturation voltage of 0.30 V).

Attempt 3 raised the PMOS tail to 2.0 mA (40x) with 2.5 mA sinks of 50 um, cut the output buffer to 1.7 mA to hold the lane's power, and cut the core tail to 0.65 mA. Iinj/Iosc at ss_hot came to 0.64 (8.5 GHz) and 0.65 (10.5 GHz).

Attempt 4 kept the core tail at 12x and 18x, moved the core's tail mirror to 1 um and held the off bank nodes at two thirds of vdd (see the oxide entry). Iinj/Iosc was 0.86 and 0.98 at tt, 0.81 and 0.93 at ss_cold, 0.66 and 0.71 at ss_hot and 0.83 and 0.98 at ff_hot, with fL/f0 of 4.1 to 7.7%. The fold sinks were still in triode at ss_hot (next entry but one), because the 16 um common-gate devices needed 0.77 V of Vgs and held the fold nodes at 0.26 V.

The final design widens the common-gate devices to 28 um, which lifts the fold nodes to about 0.33 V at ss_hot and takes the sinks out of triode. The fold transfer rose so much that the injector could shrink to a 1.8 mA PMOS tail (36x) with 2.25 mA sinks, and the core tail went to 13x (0.65 mA) in the 10.5 GHz range and 13x + 5x (0.9 mA) in the 8.5 GHz range, so that Iinj/Iosc stays below 1 at tt. The locked bench gives, at each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - f0 at tune 0.35 V (GHz)
     - fL / f0
     - Iinj / Iosc
     - Locked swing (V peak diff)
   * - tt
     - 8.5 GHz
     - 8.301
     - 5.70%
     - 0.870
     - 1.19
   * - tt
     - 10.5 GHz
     - 10.033
     - 6.97%
     - 0.921
     - 1.19
   * - ss_cold
     - 8.5 GHz
     - 8.747
     - 6.43%
     - 0.862
     - 1.18
   * - ss_cold
     - 10.5 GHz
     - 10.482
     - 8.09%
     - 0.920
     - 1.17
   * - ss_hot
     - 8.5 GHz
     - 8.154
     - 4.58%
     - 0.738
     - 0.94
   * - ss_hot
     - 10.5 GHz
     - 10.064
     - 4.63%
     - 0.740
     - 1.02
   * - ff_hot
     - 8.5 GHz
     - 7.892
     - 4.91%
     - 0.818
     - 1.12
   * - ff_hot
     - 10.5 GHz
     - 9.596
     - 5.58%
     - 0.889
     - 1.15

Both rows are met at every corner, with the least margin at ss_hot (0.738). The price is a locking range that spreads 1.8 times over the corners, because the injected current follows the input buffer's gain and the PMOS tail, while the core current is held by its mirror. A large fL at tt and ss_cold makes coverage harder (see the coverage entry), and the larger locked swing raised the oxide stress (next entry).

Tank peak across the lv gate oxide
----------------------------------

The SG13G2 Process Specification (Rev. 1.2, sections 2.1 and 2.2) states the thin-oxide NMOS and PMOS condition as V_GS at most 1.65 V at 125 C. The locked tank swings above vdd, because the coil's centre tap sits at vdd. With the final cells the locked bench measures tank peaks of 1.82 to 1.87 V at ff_hot (1.26 V), 1.82 to 1.84 V at tt, 1.76 V at ss_cold and 1.58 to 1.65 V at ss_hot.

In the first version of the enlarged core the off bank nodes were held at vdd through 20 kohm, so in the 10.5 GHz range they followed the tank's swing through the bank up to about 1.85 V with the switch's gate at 0 V, 0.2 V over the rating. The off bank nodes are now held at two thirds of vdd by a 40 kohm and 80 kohm divider. A locked run at ff_hot in the 10.5 GHz range (tune 0.35 V, every node of interest saved, the cells of attempt 4 with a tank peak of 1.84 V, 0.03 V below the final cells) then gives:

.. list-table::
   :header-rows: 1

   * - Oxide
     - Peak across the oxide
     - Margin to 1.65 V
   * - off bank switch, gate to drain
     - 1.26 V (bank node 0.39 to 1.26 V)
     - +0.39 V
   * - varactor, gate to channel and well
     - 1.40 V at tune 0.35 V; about 1.55 V at the window's low end near 0.2 V (estimate)
     - +0.25 V, +0.1 V
   * - output buffer, gate to source
     - 1.28 V
     - +0.37 V
   * - core pair, gate to source
     - 1.19 V
     - +0.46 V
   * - common-gate device, gate to drain
     - 0.77 V
     - +0.88 V

The divider cost about 1.4 to 1.8% of f0 in the 10.5 GHz range, because the off switch's junctions now see less reverse bias. The varactor's margin shrinks as the tune window reaches down, and a window starting below 0.1 V (which coverage asks for, below) would leave it near zero.

Mirror headroom at the slow corners (open)
------------------------------------------

An operating point of the final core, injector, both buffers and the bias block (reference at DC, tune 0.35 V, range 0 unless stated) gives Vds - Vdsat (PSP's vdss) at ss_cold and ss_hot as below. The ratio column compares each output with its mirror ratio times the current of its own reference diode.

.. list-table::
   :header-rows: 1

   * - Device
     - Current ss_cold / ss_hot
     - Vds - Vdsat ss_cold
     - Vds - Vdsat ss_hot
     - Output against its ratio
   * - injector PMOS tail (xmt)
     - 1.35 / 1.31 mA
     - +27 mV
     - +3 mV
     - 0.91 / 0.93
   * - fold sinks (xms1, xms2)
     - 2.02 / 1.84 mA
     - +75 mV
     - +36 mV
     - 1.02 / 0.99
   * - cascode bias source (xmpb)
     - 12.7 / 13.1 uA
     - -120 mV
     - -142 mV
     - 0.62 / 0.67
   * - core tail (xmt)
     - 0.56 / 0.54 mA
     - +203 mV
     - +181 mV
     - 0.96 / 0.98
   * - core tail, 8.5 GHz addition (xmt2, range 1)
     - 0.20 / 0.19 mA
     - +173 mV
     - +148 mV
     - 0.89 / 0.91
   * - input buffer tail (xmt)
     - 1.20 / 1.17 mA
     - -9 mV
     - -26 mV
     - 0.84 / 0.86
   * - output buffer tail (xmt)
     - 1.54 / 1.48 mA
     - +24 mV
     - -12 mV
     - 0.86 / 0.88
   * - bias block NMOS output (xbias.xmn1)
     - 45 / 43 uA
     - +34 mV
     - -69 mV
     -  

The 28 um common-gate devices need less Vgs than the first 16 um ones, so the fold nodes sit at 0.32 V (ss_cold) and 0.34 V (ss_hot) instead of 0.25 to 0.26 V, and the sinks now meet the budget at ss_cold and keep +36 mV at ss_hot. The core's tails meet it with room. Still short are the injector's PMOS tail, which shares about 0.9 V between vdd and ground with the PMOS pair and the sinks, the cascode bias stack (PMOS source, 18 kohm, replica and 4 kohm), which is taller than vdd less one saturation voltage, so its source runs in triode at about two thirds of its current, and the input and output buffer tails. The bias block's own NMOS output is in triode at ss_hot, so every block gets about 42 uA instead of 50 uA there. Still open: a cascode bias stack fed from a resistor instead of the PMOS mirror, a PMOS tail with a lower saturation voltage, and input and output buffer tails with more Vds.

The pair's transconductance at the ss_hot operating point is 2.42 mS a device (10.5 GHz range) and 2.94 mS (8.5 GHz range). With Rp taken from the locked bench's effective Q at ss_hot (Q = K f0 / (2 fL), 8.0 in both ranges, so 1.21 and 0.99 kohm differential), gm Rp is 2.9 in both ranges (estimate).

Tuning coverage with the larger locking range (open)
----------------------------------------------------

The core_tune bench (trapezoidal, 1 ps, injector, output buffer, latch and the lane's wire loads on the tank) was run at the four corners with the final cells, and the DAC's dac_codes bench as it stands in this tree. Put through the same margins as the tuning bench (f0 at code 0 below fref - fL - one step, f0 at code 63 above fref + fL + one step, each corner with its own fL from the locked bench), they give:

.. list-table::
   :header-rows: 1

   * - Range
     - Corner
     - tune, code 0 to 63 (V)
     - f0, code 0 to 63 (GHz)
     - Low margin
     - High margin
     - k
   * - 8.5 GHz
     - tt
     - 0.101 to 0.599
     - 7.889 to 8.684
     - +1.32%
     - -3.70%
     - 1.14
   * - 8.5 GHz
     - ss_cold
     - 0.040 to 0.495
     - 8.153 to 8.982
     - -2.52%
     - -0.94%
     - 1.17
   * - 8.5 GHz
     - ss_hot
     - 0.089 to 0.536
     - 7.769 to 8.424
     - +3.88%
     - -5.62%
     - 1.18
   * - 8.5 GHz
     - ff_hot
     - 0.178 to 0.707
     - 7.655 to 8.402
     - +4.87%
     - -6.23%
     - 1.14
   * - 10.5 GHz
     - tt
     - 0.150 to 0.500
     - 9.453 to 10.472
     - +2.84%
     - -7.40%
     - 1.07
   * - 10.5 GHz
     - ss_cold
     - 0.076 to 0.402
     - 9.606 to 10.637
     - +0.25%
     - -6.96%
     - 1.08
   * - 10.5 GHz
     - ss_hot
     - 0.129 to 0.445
     - 9.465 to 10.332
     - +5.08%
     - -6.37%
     - 1.08
   * - 10.5 GHz
     - ff_hot
     - 0.232 to 0.602
     - 9.297 to 10.292
     - +5.72%
     - -7.73%
     - 1.07

The steepness k holds at every corner, but coverage misses on the high side at every corner and on the low side at ss_cold in the 8.5 GHz range. Other tune windows do not close it. Over the whole 0 to 0.8 V that core_tune samples, the core's own f0 (one step taken as 0.3% of fref) gives:

.. list-table::
   :header-rows: 1

   * - Range
     - Corner
     - f0 at tune 0 and 0.8 V (GHz)
     - tune needed for the low side
     - tune needed for the high side
   * - 8.5 GHz
     - tt
     - 7.772, 8.850
     - at most 0.17 V
     - none reaches 9.01 GHz
   * - 8.5 GHz
     - ss_cold
     - 8.091, 9.218
     - none reaches 7.93 GHz
     - at least 0.57 V
   * - 8.5 GHz
     - ss_hot
     - 7.669, 8.625
     - at most 0.31 V
     - none reaches 8.91 GHz
   * - 8.5 GHz
     - ff_hot
     - 7.493, 8.483
     - at most 0.45 V
     - none reaches 8.94 GHz
   * - 10.5 GHz
     - tt
     - 9.144, 11.024
     - at most 0.25 V
     - none reaches 11.26 GHz
   * - 10.5 GHz
     - ss_cold
     - 9.413, 11.307
     - at most 0.08 V
     - none reaches 11.38 GHz
   * - 10.5 GHz
     - ss_hot
     - 9.221, 10.971
     - at most 0.32 V
     - none reaches 11.02 GHz
   * - 10.5 GHz
     - ff_hot
     - 8.907, 10.688
     - at most 0.45 V
     - none reaches 11.12 GHz

So the tank itself sits too low and is short of span. It covers 11 to 13% (8.5 GHz) and 17 to 18% (10.5 GHz) of the range centre over 0 to 0.8 V, while each range needs 2 (fL + one step) of 9.8 to 16.8% at a corner plus the corner spread that the follower does not cancel, and at tune 0.35 V both ranges sit 2 to 4.5% low at tt since the bank divider and the 28 um common-gate devices added capacitance. What is still to be done, in this order: re-centre both ranges 2 to 4% higher (smaller bank and varactors against the fixed parasitics), build the 8.5 GHz range's own varactor section switched with the range bit, and narrow the locking range's spread over the corners (4.6 to 8.1%), where the injected current follows the input buffer's gain and the PMOS tail while the core current is held by its mirror. The tuning bench itself cannot run with these benches yet, because segloc/standin.py still reads the locked figures from the log of the old locked deck instead of calling injection.measure().

Output buffer swing at ss_hot
-----------------------------

With the output buffer cut to 1.7 mA and its bench driven by 0.25 V peak a side (below the free-running swing at ss_hot), the outbuf bench at ss_hot gave 584 mV peak-to-peak differential at 10.5 GHz against 600 mV. The tail went back to 2.0 mA (40x) with the 300 ohm loads, which gives 701 mV (8.5 GHz) and 639 mV (10.5 GHz) at ss_hot. An operating point of the final cells at tt puts the lane without its DAC at 8.43 mA (10.5 GHz range) and 8.62 mA (8.5 GHz range), iref included, so with the DAC's 0.4 mA the lane comes to about 10.6 to 10.8 mW at 1.2 V (estimate; the lane bench was not run).

Not run with these cells
------------------------

The tuning bench (it reads figures the locked deck no longer prints), the lane bench, the core f0 mismatch run and the inbuf bench were not repeated with the final cells; the mismatch figures above are of the cells of attempt 4.

Time step of the locked bench
-----------------------------

The locked bench was run again at half its step (trapezoidal, 0.5 ps against 1 ps) at tt in the 10.5 GHz range. The free-running f0 moved from 10.3942 to 10.3968 GHz, 2.6 MHz or 0.004 fL, and fL/f0 from 6.919 to 6.921%. Both are well inside 0.02 fL, so 1 ps stays.

Core f0 mismatch (open)
-----------------------

The core's own free-running f0 was run with the kit's mismatch models (MOS, rppd and MIM) for 30 fixed seeds (1 to 30) at tt, tune held at 0.35 V through 1 kohm, the injector, input buffer, output buffer, latch load and the lane's wire loads in place, and each block's 50 uA bias from an ideal source so that the bias chain's share stays out. Trapezoidal integration at 1 ps, f0 over 40 cycles.

.. list-table::
   :header-rows: 1

   * - Cells
     - Samples
     - sigma of f0, 10.5 GHz range
     - sigma of f0, 8.5 GHz range
   * - core tail mirror at 0.5 um, bank nodes at vdd
     - 30
     - 8.75 MHz
     - 4.99 MHz
   * - the same with varactors of 11 um by 1 um
     - 12
     - 6.66 MHz
     - 4.00 MHz
   * - core, input and output buffer diodes of 4 um by 1 um, core tails at 1 um
     - 7
     - 4.19 MHz
     - 2.36 MHz
   * - cells of attempt 4 (core tail mirror at 1 um, bank divider)
     - 30
     - 8.24 MHz
     - 5.12 MHz

The budget is 3.5 MHz a lane. Sample by sample, the 1 um varactors moved f0 almost exactly as the 0.5 um ones did (correlation 0.98), so the varactors' length variation is about 2.8 MHz of the 8.75 MHz and the rest comes from other devices. The third row changed three mirrors at once and had only 7 samples, and the final cells kept only the core's mirror change, which gave little.

A split by device group was then run on the cells of attempt 4, with the kit's mismatch switched off (mm_ok=0) on every MOS device outside the group, 10 seeds each. With 10 samples each sigma is uncertain by about a quarter, which is why the groups add up to more than the whole.

.. list-table::
   :header-rows: 1

   * - Group with mismatch
     - sigma, 10.5 GHz range
     - sigma, 8.5 GHz range
   * - varactors
     - 8.3 MHz
     - 4.7 MHz
   * - core pair
     - 5.7 MHz
     - 3.8 MHz
   * - output buffer
     - 3.2 MHz
     - 2.0 MHz
   * - core tail mirror, bank switch and its inverter
     - 2.0 MHz
     - 1.1 MHz
   * - injector
     - 0.9 MHz
     - 1.7 MHz
   * - input buffer
     - 0.1 MHz
     - 1.1 MHz

The varactors and the core pair hold most of it. Since the 1 um varactors moved f0 nearly as the 0.5 um ones did, the varactors' share is not their length but their threshold and mobility draws, which scale with area, and the area is set by the capacitance the tank needs. Larger pair devices, a varactor with less C-V slope at the operating point, and a larger output buffer pair are the candidates, none of them tried yet. The final cells differ from attempt 4 only in the injector and the core tail currents, whose groups held 0.9 to 2 MHz, and their mismatch run was not repeated.

Lane phase creeps after the start
---------------------------------

The first lane run on the present cells (tt, schematic, 0.5 ps) started at the 0 deg code with an 8 ns segment. The 10.5 GHz range locked, but in the 8.5 GHz range the per-cycle phase settled from -129 deg at 1.5 ns to -151 deg at 2.5 ns and then crept on, to -158, -160, -162 and -163 deg at 3.5, 4.5, 5.5 and 7.5 ns, so the lock test read 12.9 deg of drift. The first segment was lengthened to 14 ns, and the clean-clone run on the extracted core still read 2.5 to 8.6 deg of drift over its last 5 ns in the 8.5 GHz range at every corner.

A 16 ns run of the lane at one code (tt, 8.5 GHz range, extracted core) with tune, the DAC's sink bias, the core's tail and the bank nodes saved showed the cause. The sink bias held still to 0.1 mV, and tune and the follower's gate settled by 7 ns, but the phase crept on by 3.8 deg from 9 to 16 ns while the on bank's nodes fell from 0.62 V at 1 ns to 0.05 V at 16 ns, a time constant of about 5 ns. The bank switch's junctions rectify the start's swing and pump the bank nodes up, and only the 27 kohm bias resistors bring them back, so the switch's resistance and junction capacitance, and with them f0, drift for tens of ns. The bank nodes now have a 2 um hold switch each to ground, on with the bank (xpd1, xpd2). The same run then held the bank nodes within 2 mV of ground from 2 ns on, and the phase within 0.05 deg from 5 to 16 ns (locked, 0.009 deg of drift over the last 5 ns).

Two bench effects added to the creep and were removed with it. The lane's reference started from its first pulse level, so the operating point saw the input switched to one side and the input buffer's coupling capacitors started 0.2 V off their running level, which took about 3 ns (10 kohm with 0.25 pF) to leak away through the injector's gate bias. The lane and offset benches now hold each side at 0.9 V at the operating point and swing from there. The tank's initial condition (0.5 V a side) kicked tune and the follower's gate through the varactors' charge. At ss_cold, 10.5 GHz range, code 34, the gate then settled with a time constant of about 2 ns, while the same run without the initial condition, with the reference alone starting the tank, held the gate within 1 mV of its final value from 2 ns on and the phase within 0.3 deg from 4 ns on. The lane bench now starts the tank from the reference alone.

Lane codes after a code step not settled (open)
-----------------------------------------------

With the bank holds in place, the lane ran at tt with the codes in the order 0, +30, +60 and -60 deg (9, 15, 9 and 10 ns) and at ss_hot in the order 0, +30, -60 and +60 deg (9, 15, 10 and 9 ns), schematic with the extracted core. Both ranges locked at the 0 and +30 deg codes at both corners, but the codes reached by a step down failed the lock test (tt, 10.5 GHz: 7.5 deg of drift after the step from code 61 to 22; ss_hot: 6.2 and 6.8 deg after the step from the +30 to the -60 deg code). After a step down the phase approached its final value with a time constant of about 2 ns at ss_hot, and after a step up with about 1 ns. On a step down the follower turns off, tune falls at the sink's 200 uA, and the follower's gate then settles with its full gate-source capacitance behind the row and column switches.

The lane was then run at ss_cold starting from the -60 deg code and stepping up through the 0, +30 and +60 deg codes (11, 10, 15 and 9 ns). There the steps up were slow as well: after the step to the 0 deg code (codes 15 and 34) the phase approached with a time constant of 2 to 3 ns, so neither range passed the lock test at the 0 deg code (1.3 and 11 deg of drift), and the +60 deg codes drifted by 20 deg. At ss_cold the 10.5 GHz range's middle codes sit on row 4, whose taps lie near 0.7 V, where the PMOS row and bus switches have little overdrive at -20 C and 1.14 V, and the DAC bench's full-scale steps, which end on code 0 or 63, do not see these switches. The DAC's settling between middle codes at the slow corners is therefore open beside dac_settling.

The lane now starts at the 0 deg code from its operating point again, so that the function rows judge the code that the lane holds in use, and the codes follow in the order 0, +30, +60 and -60 deg (10, 15, 9 and 10 ns).

DAC settling between middle codes at the slow corners (open)
------------------------------------------------------------

The dac bench stepped only between codes 0 and 63, whose taps sit where the row and bus switches conduct well. A bench of the DAC alone at ss_cold (8.5 GHz range, onto the core's varactors as in the dac bench, settling to 0.2 LSB of the step's own mean code step) gave 12.3 ns up and 6.3 ns down between codes 15 and 24, 10.2 and 4.2 ns between codes 10 and 20, and 6.6 and 12.4 ns between codes 24 and 35. At -20 C and 1.14 V these taps lie near 0.45 to 0.75 V, where the NMOS switches of rows 0 to 2 and the PMOS switches of rows 4 to 7 have almost no overdrive, and even row 3's transmission gates are weak. With row 3's switches and its bus switches four times as wide (16 um NMOS and PMOS in the row, 12 um and 16 um on the bus), the step between codes 15 and 24 settled in 3.5 ns up and 5.3 ns down, but the steps between codes 10 and 20 and between 24 and 35 stayed at 9.2 and 8.8 ns up, so wider switches on one row move the slow step to the next row boundary. That change was not kept. The dac bench now also steps across the row boundaries (codes 12 and 20, 20 and 28, 28 and 36, both ways, both ranges), so dac_settling reads the worst step: 16.0 ns at ss_cold (10.5 GHz range, codes 20 to 28), against 4.3 ns for the full-scale steps alone. Mid-rail switches that conduct at the slow corners need either much wider transmission gates on every row with the bus capacitance that they bring, or taps moved away from mid-rail, which the NMOS follower's 0.3 V of Vgs does not allow at the present tune window.

Stand-in's -60 deg codes land near -37 deg
------------------------------------------

In the same tt run, the stand-in's -60 deg codes (11 in the 8.5 GHz range, 22 in the 10.5 GHz range) locked at -38.6 and about -35 deg from the 0 deg code, while its +60 deg codes landed at +52.5 and +57.3 deg. The stand-in takes f0 from the core_tune bench, whose tune comes from an ideal source through 1 kohm, and the lane's tune comes from the follower, whose sink is near triode at the lowest codes and which sees the tank's second harmonic through the varactors, so tune in the lane can differ from the DAC bench's DC value where the codes are low. The locking equation's symmetry about zero detuning is the other suspect, since Iinj/Iosc is near 1 here. Neither has been measured yet; the model's fit will meet the same question in its model_error row. The stand-in is gone, and the model's codes met the same effect: the section on the model against the transistor lane holds what followed.

Offset bench run time (open)
----------------------------

One lane a sample, as the offset bench simulates it, costs about 6 ms of device evaluation for each Newton iteration, and a 2 ns run of the lane at 1 ps took 25.7 s with the DAC and 4.3 s with tune driven from a source instead (tt, one core), so the DAC's 226 MOS devices and 67 string resistors hold about 83% of the time. With ideal resistors in place of the string's rppd devices, as a measurement only, the same run took 16.8 s. The bench now runs 4.6 ns a range at a 3 ps step, but the truncation error control, not the step limit, sets most of its time points (3358 for 4.6 ns), and a sample took 0.76 to 1.2 CPU minutes (94.4 CPU minutes for 93 runs in a clean-clone run) against the 0.25 that the plan's 22 CPU minutes for 90 samples allow. Loosening reltol from 1e-4 to 1e-3 saved under 20% of a sample and moved each sample's f0 by 0.2 to 0.9 MHz, so it was not kept. Raising trtol from 7 to 25 left every figure and the run time as they were, which points to the breakpoints of the reference's 20 ps edges, four a period, setting the time points once the reference runs (not measured further). A cheaper DAC netlist is what remains.

Locked bench shortened too far
------------------------------

To save lane time, the locked bench was cut from 16 to 10 ns a run with the tank started at its locked swing. The 8.5 GHz range then failed the lock test on at least one side of f0 at tt, ss_cold and ff_hot, and the free-running window at ss_hot held only 20 tank cycles against the 21 that the measurement needs, so the lane bench stopped at every corner of a clean-clone run. The bench went back to 16 ns runs from a 1 mV kick, which lock at tt and ss_hot on the drawn cells (fL/f0 6.43 and 8.39% at tt, 5.26 and 6.09% at ss_hot).

Offset shares: tune from a source, and too slow for CI
-------------------------------------------------------

The first split of the core's offset share ran the lane's blocks with tune from an ideal source at its operating point behind the follower's output resistance (186 ohm), to save the DAC's transient time. Against the whole lane with its DAC at 10.5 GHz it gave the same change of f0 within 3% for the pair's and the varactors' draws, but 21% less for the threshold of the core's tail mirror diode, whose share comes through the swing. The split now keeps the DAC's output stage (the follower and its sink, with the gate held behind the selection's resistance), which matched the whole lane within 1% for those draws. Its 142 transients a range take 9.7 CPU minutes, against the 5 that CI could spend on it, so it runs as ``make shares`` outside CI and its figures are recorded in the note "Offset shares of the core's device groups".

Model against the transistor lane (model_error)
-----------------------------------------------

The model takes f0 per code, fL, Iinj/Iosc, the tank's phase at zero detuning and the output buffer's phase from its own corner's block benches, and the lane bench compares it with the whole lane (extracted core) at the model's -60, 0 and +60 deg codes, at the pins. The limit is 5 deg. Each attempt below ran the lane bench at tt.

1. f0 per code from the core_tune bench (free-running, tune from a source through 1 kohm), the buffer's phase from the output buffer bench: the errors were 13.4, 8.5 and (unlocked) deg in the 8.5 GHz range and (unlocked), 12.6 and 6.9 deg in the 10.5 GHz range, at -60, 0 and +60 deg. The -60 deg codes landed at -41 and -37 deg from the 0 deg code. Three causes were found. On the locked tank the output buffer's phase was 40.4 to 41.8 deg, where its own bench, driven from a source, read 46.8 deg (10.5 GHz). The locked bench run at the lane's tune and reference put the tank within 4.3 deg of the lane, but 17 deg behind where the model put it, because the locked tank swings more than the free-running one and its varactors follow the swing. And the lane's free-running f0 at code 37 was 35 MHz under core_tune's at the same tune, because the 1 kohm source is not the follower (100 ohm moved core_tune's f0 by 12 MHz).
2. Three locked runs around f0 solved for fL, the offset and a locked f0 together. The solve put the locked f0 2.5 to 3.3% under the free-running one, which the lane contradicts: near zero detuning a shift of f0 and a change of the offset give the same phase, so the three points cannot tell them apart. Dropped.
3. The buffer's phase taken from the locked bench's own outputs with their latch loads, and a locked run at the free-running f0 at two more tunes (0.12 and 0.65 V) for the shift of the locked tank's f0 with tune, against 0.35 V, through a parabola: 4.5, 7.9 and 2.2 deg in the 10.5 GHz range. In the 8.5 GHz range the -60 deg code became code 0 (16.0 deg), and the 0 deg code, then reached by a step up from the -60 deg code, had not settled in 10 ns.
4. As 3, with tune in core_tune and the locked bench driven by the DAC's own follower and sink (its gate behind 4 kohm, the two selection switches), and the -60 deg code in a run of its own: 2.0, 2.5 and 12.3 deg in the 10.5 GHz range, and 12.3, 0.7 and 52.5 deg in the 8.5 GHz range. The +60 deg codes are code 63 in both ranges, at 0.75 and 0.80 V of tune, where the parabola ran past its highest tune. In the 8.5 GHz range the lane leads by 107 deg at code 63, with Iinj/Iosc at 1.0, where equation 2.15 allows up to 180 deg.
5. Five tune levels, near 0.06, 0.2, 0.35, 0.5 and 0.78 V at tt, covering the codes' window, through a monotone cubic. The top level has since moved to the follower's gate at vdd (about 0.84 V at tt), because at ss_cold code 63 lay 0.06 V above the old one. With the locked runs cut from 16 to 10 ns, the 8.5 GHz range failed the lock test below f0 at tt (1.27 deg of drift, still settling), as before (section on the locked bench shortened too far), so they are 14 ns from the tank's initial condition. At tt the errors were 3.7, 2.3 and 11.7 deg (10.5 GHz range) and 10.5, 0.6 and 49.6 deg (8.5 GHz range); at ss_cold 9.6, 1.7 and 65.0 deg and 5.6, 2.0 and 43.9 deg.

The model now meets the lane within 2.5 deg at the 0 deg codes at both corners, but not at the ends. The lane leads at its +60 deg codes by 104 to 107 deg in the 8.5 GHz range and by more at ss_cold in the 10.5 GHz range, where the model, fitted 0.15 fL either side of f0, puts 60 deg. With Iinj/Iosc near 1, equation 2.15 gives that much phase only at a detuning the model does not see there, and the transistors' phase is not symmetric about zero detuning: the errors at -60 deg are a fifth of those at +60 deg. The common-gate devices' drains are the tank nodes, so a device whose tank node swings low near its current peak leaves saturation and injects less, which depends on the tank's phase against the injection. The next attempts are to fit the model from locked runs near 0.6 fL either side, where the +-60 deg codes lie, and to give the model's injected current a dependence on its receiving tank node's voltage. The row model_error stays on the pending list, with apart_pm60, which follows it.

Model fault stopped its bench instead of failing a row
------------------------------------------------------

The first planted coil fault gave each coil half the whole differential 2.4 nH. In the clean-clone run at 2271dbd the model bench then stopped at every corner, because the core_tune bench's free-running f0 fell to about 5.6 GHz at its lowest tune, below what its 6 ns runs can count 40 cycles of, so no span was measured and the fault was not caught. The fault now gives each half 1.35 nH, f0 about 6% lower, which the benches still measure; the locked bench's free runs went from 7 to 8 ns for margin at the lowest f0. On a patched copy the model bench at ff_hot gave a span of 70.7 deg in the 10.5 GHz range, against 120.

Locked bench runs crept after a start near the swing
----------------------------------------------------

The locked bench started every run with the tank at 0.4 V a side from an initial condition, and with the reference at one of its levels at the operating point. In the model bench at tt (commit b301dd6, extracted core) the 10.5 GHz range's locked runs still crept by 0.32 to 0.54 deg over the last 5 ns of their 14 ns, the run at zero detuning came within 0.1 deg of its final phase only at 12.3 ns, and the free-running f0 fell by about 1.5 MHz a ns from 4 to 8 ns. A deck of the same blocks at tt (10.5 GHz range, follower gate at 0.63 V behind 4 kohm) showed two causes. The initial condition put the tank's step across the bank capacitors, so the off bank's node bank_p went from 0.80 V at the operating point to 1.10 V at 2 ns and came back through the bank's 27 kohm with a time constant of about 6 ns (0.75 V at 16 ns), moving f0 with it. The reference starting from one of its levels left the injector gates' mean differential voltage at 287 mV at 2 ns and 14 mV at 10 ns, the input buffer's coupling capacitors leaking back through the injector's gate bias. With the reference balanced at the operating point and the tank started by the reference alone, the same locked run came within 0.1 deg of its final phase by 4 ns, and bank_p stayed near 0.72 V. A free-running run started from 0.1 V a side held f0 within 0.2 MHz from 2 to 12 ns.

The core_tune bench now starts the tank from 0.1 V a side and measures f0 over the last 5 ns of 7 ns runs, the locked bench takes its free-running runs from core_tune at its own gate levels, and its locked runs start from the reference alone, balanced at the operating point. Every locked run of the model bench at tt (commit d48c95e with the runs still 14 ns long) then came within 0.1 deg of its final phase by 5 ns, and its phase over a window ending at 10 ns lay within 0.03 deg of that at 14 ns, with at most 0.10 deg of drift, so the locked runs are 10 ns. Run so, the model bench moved its spans by 0.04 and 0.05 deg and kept every code. The lock time grows as fL falls (fL/f0 is 7.2 and 9.1% here), so a design with a smaller locking range needs these runs checked again.

The model's figures at tt moved as follows from commit b301dd6 to d48c95e: the zero-detuning code from 30.85 to 30.63 (8.5 GHz range) and from 43.54 to 43.64 (10.5 GHz range), the span from 116.55 to 116.53 deg and from 123.17 to 123.54 deg, the step from 2.53 to 2.52 deg and from 2.84 to 2.85 deg, and the fit's errors by less than 0.0003 fL and 0.01%. Three of the model's codes moved by one: the 8.5 GHz range's +30 deg code from 44 to 43 and the 10.5 GHz range's -60 and +30 deg codes from 18 to 19 and 57 to 58. Each target lay within 0.5 deg of the midpoint of its two codes before, and the old core_tune, which read f0 during the bank's creep, put f0 up to 13 MHz higher at the ends of the 10.5 GHz range. At ss_cold, run beside the old tree under the same load, every code stayed, the spans moved by -0.11 and +0.39 deg and the steps by at most 0.03 deg. In the lane bench at tt (commit bc6a90f against the run of commit ce4f261) the transistors' phases at the codes that stayed agreed within 0.005 deg, but the 10.5 GHz range's -60 deg code, now 19, took apart_pm60 from 113.0 to 110.0 deg against 110, and the model's error at the 0 deg codes went from 0.98 and 2.51 deg to 0.71 and 3.00 deg.

Offset bench: a sample's draws follow the deck's order
------------------------------------------------------

The offset bench's runs of one sample must draw each shared device alike, because it simulates the DAC's selection and the core in separate decks. ngspice draws a sample's mismatch in the order of the deck's instances, not by name. In a first pair of decks at tt with seed 5, the bias block came first in both and drew alike, but the DAC's follower, placed after the selection in one deck and after the core in the other, drew a threshold shift of +0.077 mV in one and -0.363 mV in the other. With the bias block and the DAC's output stage first in both decks, both drew +0.630 mV for the follower and +2.057 mV for the first sink device. Every deck of the offset bench now starts with those two blocks, and each core run checks that its tune at the operating point is within 30 uV of the DAC's operating point's (7 nV apart at tt, nominal).

Model bench over its CPU budget (open)
--------------------------------------

The plan gives the model bench 6 CPU minutes a corner. Run beside the old tree under the same load at ss_cold, it took 15.2 CPU minutes at commit b301dd6 (DAC bench 1.5, core_tune 4.0, locked bench 9.1, fit 0.1, sweeps 0.5) and 11.0 at commit bc6a90f (DAC bench 1.6, core_tune 3.8, locked bench 5.0, fit 0.1, sweeps 0.5), and 10.4 at tt. The cuts were the locked bench's free-running runs, which core_tune now gives, its locked runs from 14 to 10 ns (section above), and core_tune from ten levels of 6 ns to eight of 7 ns. Three further cuts were weighed on the tt run and not made:

- Fewer tune levels for the locked tank's shift of f0. Leaving out any one of the four levels beside the fit's own moved the interpolated shift by 13 to 38 MHz (0.02 to 0.04 fL) somewhere in the codes' window, against the fit's 0.004 fL, because at Iinj/Iosc near 1 the shift runs from -230 to +166 MHz over the window (10.5 GHz range). The shift is smaller at weaker injection, so this is worth weighing again after the re-balance.
- A shorter sweep. Every code of both ranges was locked with no drift by 35 ns of the 60 ns sweep at tt, but the sweep costs 0.5 CPU minutes a corner and the codes at the lock edges, which set the span, settle most slowly, so it stays at 60 ns.
- Fewer fit iterations. The fit took three or four model runs of 0.02 CPU minutes each.

The DAC bench's 128 operating points (1.5 to 2.7 CPU minutes, each going through gmin stepping) move with the DAC's netlist. What remains is 140 ns of locked runs and 112 ns of free-running runs of the core with its loads at 1 ps, about 1.5 to 2 s of CPU a ns.

Offset bench run time with runs of the lane's blocks (open)
-----------------------------------------------------------

The offset bench now runs the DAC's operating point and the core with its loads in place of the whole lane. Its 93 runs at tt (commit 061655c, one sample at a time) took 23.1 CPU minutes, 21.6 of them in ngspice, against 20: 2.3 s a sample for the DAC's operating points, which go through gmin stepping once a range, and 5.6 and 6.1 s for the two ranges' core runs of 4.6 ns at 3 ps, of whose 3300 time points 72% lie after the reference starts, at 0.88 ps a point between the reference's edges. Their figures were 1.11 to 1.20 deg of offset sigma over the temperatures and ranges.

The free-running window (1.0 to 2.5 ns after a 0.3 V start a side) lies in the tank's start transient: at nominal, f0 over 1.5 to 2.5 ns was 6 to 14 MHz above f0 over the window, and that difference moved by up to 1.5 MHz over two codes either side of the typical code. Only differences between samples enter the sigma, and the start's part of them was not measured.

Lane bench run time against the plan (open)
-------------------------------------------

The plan gives the lane bench 25 CPU minutes a corner. Run at tt beside the old tree under the same load, one ngspice run at a time each, it took 35.9 CPU minutes at commit b301dd6 (block benches, fits and sweeps 16.5, the six transients 19.4) and 27.9 at commit a5f309c (10.6 and 17.2), and 23.5 in an earlier run at commit bc6a90f on a less busy machine. The transients now run with KLU, which gave the same phases at the pins to 1e-4 deg and 11% less CPU time on the 10.5 GHz range's stepped run at tt, run side by side with and without it. What remains is the block benches' share (section on the model bench) and the DAC's share of each transient. With the coil fault (tests/faults/coil_halves_long.patch) on a copy of commit 050e3b9, the model bench at ff_hot ran through in 11.3 CPU minutes and gave a span of 70.2 deg in the 10.5 GHz range against 120.

The 10.5 GHz range's locked span on the transistor lane
-------------------------------------------------------

The span rows are judged on the model, and the lane bench held the model against the lane only at its -60, 0 and +60 deg codes, which all locked on transistors. A run of every code of the 10.5 GHz range on the lane at ff_hot (extracted core, commit f0af1eb) locked only codes 18 to 63, 102.0 deg against 120, while the model locked every code and gave 129.1 deg; the 8.5 GHz range locked codes 9 to 63, 102.8 deg. The range's window ended at code 63 only 3.6% above the reference at ff_hot, where the lane's phase was about 39 deg past zero detuning, and below code 18 the lane slipped cycles, about 64 deg before zero detuning, where the model still locked. The lane bench now runs every code of both ranges at every corner and judges the span of the longest locked run (rows lane_span_*, section on the span runs below).

Two runs at code 15 of the 10.5 GHz range at ff_hot (fresh start, 30 ns) looked for a cause of the early unlock in tune. With 2 pF from tune to ground the code still slipped (106 deg of drift over the last 5 ns, against 119 without it), and with tune held at its operating point by an ideal source, as a measurement only, it slipped by 96 deg, so the tune node's ripple does not set the lower lock edge.

Three attempts raised the top of the 10.5 GHz range's window, and none was kept.

1. The bank switch went from 70 to 50 um, so that its off junctions and overlap, in series with the bank capacitors, load the 10.5 GHz tank less. core_tune at ff_hot gave 1.8 to 2.0% more f0 over that range's window and the same f0 in the 8.5 GHz range, and the switch's on resistance rose from 6 to 8.4 ohm. The drawn bank keeps its ties and holds where they were, because with them moved in beside the narrower switch their ground drops crossed tune and LVS found vss and tune shorted. On the lane at ff_hot (span runs on the cells of commit f48c963) the range then locked codes 13 to 63 for 189.3 deg, code 63 lying 115 deg past code 40, because the lane's phase runs far past 60 deg above zero detuning where Iinj/Iosc is near 1, and the lane bench at ff_hot met every row it met before. But the whole window moved, code 0 with it, and at tt cover_low_10g5 went from +0.77% to -0.69% (block benches of the lane bench at tt), a row that held before.
2. The switch went to 62 um (6.8 ohm on) and the DAC's set points to those of the 8.5 GHz range in both ranges, which dropped the two parts (and their switches) that held the 10.5 GHz range's top 57 mV lower. At tt, tune ran from 0.078 to 0.822 V in both ranges, cover_low_10g5 was +0.23% and cover_high_10g5 -2.78% (from -4.38%), and the steepness rows gave 1.29 and 1.26. On the lane at ff_hot the 10.5 GHz range locked codes 15 to 63 for 129.6 deg, and the 8.5 GHz range codes 9 to 63 for 105.1 deg (span runs alone).
3. The whole lane bench on the cells of attempt 2, at all four corners side by side (commit d006806), found the model's -60 deg code of the 10.5 GHz range at ss_cold drifting 3.10 deg over the last 5 ns of its 10 ns run, so row locked_pm60, met before, missed there. The bank switch and the DAC's range set points went back to 70 um and their own values (the offset bench's typical codes with them), and lane_span_10g5 stays on the pending list. The -60 deg code's run was not tried longer, and the model's lock range, which reaches past the lane's (below), places that code.
4. A third attempt keeps the cells of attempt 2 and runs the lane's -60 deg code for 30 ns from its start, as the span runs' fresh starts, since that code lies near the lower lock edge, where the lane pulls in slowly (branch att3, commit c2f32ca). At ss_cold the model placed the 10.5 GHz range's -60 deg code at code 8, and the lane's run there drifted 3.10 deg over the 5 ns ending at 10 ns, 0.18 deg over the 5 ns ending at 15 ns and 0.001 deg over the last 5 ns, so it locks. The block benches at ss_cold gave cover_low_10g5 -1.19% (-0.64% on the present cells; the row misses there on both) and cover_high_10g5 -1.40% (from -3.06%). The whole lane bench at tt gave a span of 194.1 deg in the 10.5 GHz range (codes 10 to 63, from 121.2) and 176.4 in the 8.5 GHz range, every row of that bench met before still met there, but the phase between the +-60 deg codes went from 110.0 to -174.6 deg: the span runs put code 63 185.8 deg past code 14 (the model's -60 deg code), and the bench reads only the wrapped difference of the two codes' own runs. The whole lane bench at ff_hot gave 129.6 deg in the 10.5 GHz range (codes 15 to 63) and 105.1 in the 8.5 GHz range (codes 9 to 63), with cover_low_10g5 +2.34% and cover_high_10g5 -3.31%, but two rows met there on the present cells missed. locked_pm60 gave 1: the model's +60 deg code, code 63, drifted 1.65 deg over the last 5 ns of its 11 ns segment after the step from the +30 deg code (0.005 deg from a fresh start of 30 ns in the span runs). model_error had no value, as that code was not locked; the span runs put code 63 56.3 deg past the model's 0 deg code (code 41), where the model puts it 41.1 deg past, so the model misses the lane there by about 15 deg against 5 even once the code is given time. The window that gives the span at ff_hot reaches the codes where the lane's phase runs far past the model's, so attempt 3 is not on the main line either, and the model's phase and lock range (below) must follow the lane's before the window can be raised. The start-up, DAC, offset and model benches and ss_hot were not run on attempt 3. On the present cells the -60 deg code drifted 0.81 deg over its 10 ns run at ss_cold, within the lock test by 0.19 deg.

The model locks every code of both ranges at ff_hot, so its locked run reaches past the lane's at the low end, and the lane bench prints by how many codes (model_beyond_lane_*). Three looks at the cause, on the runs of the clean-clone sign-off run at commit a438708 (present cells, extracted core):

- In units of fL, with each code's locked f0 from the lane bench's block benches, the lane's lowest locked code of the 10.5 GHz range lies 0.67 fL below the reference at tt, 0.77 at ff_hot, 0.89 at ss_hot and 0.64 at ss_cold, nearer as Iinj/Iosc rises (1.06, 0.97, 0.93 and 1.11); in the 8.5 GHz range 0.92 fL at ff_hot and 1.08 at ss_hot. The model, refitted from the same block runs, locks every code, down to 1.31 fL below at ss_hot.
- Below the edge the lane does not slip cycles at first: at ff_hot in the 10.5 GHz range, codes 16 and 17 (fresh starts of 30 ns) hold their phase within a band of 89 and 44 deg peak-to-peak, swinging at about 740 MHz, and code 18 rings at 670 MHz with 6 deg left over 15 to 30 ns; codes 14 and below slip. The locked state loses its stability before the locked solution ends, which the model does not do.
- The common-gate devices leaving saturation where their tank node swings low does not account for it: a DC sweep of the injector with its bias block (the tank nodes forced, the inputs at their bias and at full steering, ff_hot and tt; not among the project's benches) gives 94 to 96% of the saturated drain current at 0.6 V, the lowest the tank nodes reach in the locked block bench at ff_hot (0.59 to 0.68 V).

The locked block bench's shift of f0 changes sign along tune (-197 MHz at 0.16 V to +168 MHz at 0.96 V at ff_hot, 10.5 GHz range), as a varactor's conversion of amplitude into frequency does on either side of the bend of its C-V curve. Two sets of runs followed, neither of them among the project's benches:

- The locked block bench alone reproduces the edge (ff_hot, 10.5 GHz range, reference at 10.5 GHz, 30 ns). With the follower's gate at 0.444 vdd, about code 17's tune, the tank's phase swings 47 deg peak-to-peak over 5 to 10 ns and still 18 deg over 25 to 30 ns; at 0.464 vdd, about code 19's, it locks (0.2 deg over 15 to 20 ns). Holding the bias block's five outputs with 100 pF each changed neither. As measurements only, 1 pF more on the core's tail node left 0.464 swinging 63 deg and 0.444 110 deg with no decay, and the tail mirror behind 5 nH (no tail capacitance at twice f0) locked 0.444 within 15 ns while 0.400 swung 113 deg. The edge is the locked tank's own swing-and-phase dynamics, in which the tail node's capacitance takes part, not a bias loop. Run for 100 ns, 0.444 vdd still swung 2.3 deg over its last 5 ns, its swing falling with a time constant of about 35 ns, while 0.420 vdd (about code 15) held 123 deg peak-to-peak to the end: the steady-state edge lies near code 16, two to three codes below where the span runs' 30 ns fresh starts put it, about 6 deg of span at ff_hot.
- A cubic varactor charge in the model (C = c + c3 v^2, c3 at each tune level from that level's shift and its free and locked swings, 0 at the first level, each code's free-running f0 for its tank; a trial, not in the model), refitted and swept from the same block runs, was held against the lane's span runs with both phases taken against the zero-detuning code. At the trial's -60 deg codes it lay 0.9 to 5.1 deg from the lane (0.1 to 11.6 for the model as it stands), and at its +60 deg codes 0.1 to 6.6 deg at ff_hot, ss_hot and tt's 10.5 GHz range (1.4 to 14.0), but 34 to 56 deg at ss_cold and tt's 8.5 GHz range (45 to 66), where the lane's phase jumps near the top codes. It still locked code 4 and up in the 10.5 GHz range at ff_hot, code 7 and up there at ss_hot and every code elsewhere, so it does not make the model's lock range follow the lane's. With that charge and a core of two square-law devices (16 mA/V^2 each, turn-on smoothed over 20 mV) on a tail node of 80 fF fed by twice the fitted tail current, in place of the tanh core (also a trial), the model lay within 3.6 deg of the lane at its -60 deg codes, 2.5 deg at its 0 deg codes and 0.8 to 5.9 deg at its +60 deg codes everywhere but ss_cold and tt's 8.5 GHz range (29 to 54 deg there), and within 2.6 deg of the lane at every code the lane locks in the 10.5 GHz range at ff_hot (-72.8 against -72.3 deg at code 19). It locked every code of both ranges at every corner, and at ff_hot in the 10.5 GHz range every code with a tail node of 200 fF and code 1 and up with 500 fF, so neither the swing of the lane's phase below its lower edge nor its jump near code 60 at ss_cold (fresh starts at ss_cold: code 60 moved 16 deg between 10 and 20 ns and then held 41 deg past code 59) comes out of it.

The model's lock range is as before.

Span runs of every code
-----------------------

A first cut stepped each range's codes with 1 ns of settling before each 5 ns lock window. The phase of a stepped code matched that of a fresh start at the same code within 0.05 deg (ff_hot, 10.5 GHz range, codes 20 to 23), but after each one-code step it settled with a time constant near 1 ns, so codes far from zero detuning drifted 1 to 3 deg in their windows and failed the lock test while they locked from a fresh start with no drift. Mid-range runs that started from a fresh start at a code far from zero detuning (code 48 at tt after the mend) did not lock in their first 10 ns, and each of their codes then had to be run fresh. The runs now settle each code for 2 ns, the middle runs start next to the middle of the code range and step outward, and the outer runs step inward from codes 0 and 63. Codes beyond the ends of the longest locked run that did not slip a cycle are then run from fresh starts of 30 ns, round by round from the new ends. At 2 ps the fresh starts at codes 20 and 23 (ff_hot, 10.5 GHz range) gave phases 0.7 and 1.0 deg from those at 1 ps and code 17 slipped at both, for 30% less CPU time, so the span runs use 2 ps. At ff_hot the span runs took 48.9 CPU minutes, 14 of their runs fresh starts.

Lane bench past its runs' limits in a sign-off run
--------------------------------------------------

In a clean-clone run of ``.ci/run`` at commit 4064a17 the four corners' lane benches, each with its span runs beside its transients, ran together with the other benches on an 8-core machine, at a load of 40 to 60. Every run then took about seven times its CPU time in wall time (the DAC operating points 1.2 CPU minutes in more than 5 minutes, core_tune 3.2 in 13.6), and the 10.5 GHz range's stepped transient stopped at its 40-minute limit at every corner, so the lane bench failed and the run ended red. The model bench of that run finished at every corner. The limits are wall time and only stop a hung run, so the lane's transients and span runs now stand at 150 minutes and the DAC's operating points at 5 minutes plus half a minute a point.

Sign-off benches past their time-outs on a loaded machine
----------------------------------------------------------

The clean-clone sign-off run at commit a438708 ended red (a landing run of the same commit had also failed in its spec check; only that run's last lines were read): the startup bench was stopped at its 10-minute time-out and the dac deck at signoff's default of 30 minutes, at every corner, so rows startup_time, startup_amplitude and dac_overshoot, met before, had no value. For the first 85 minutes the lane and model benches of all four corners ran side by side, each lane bench with up to 16 ngspice runs at once, at a load of 55 to 63 on 8 cores. A run then took about eight times its CPU time in wall time (core_tune 3.7 CPU minutes in 13.9, the 10.5 GHz range's stepped lane transient 8.0 in 55) and about half as much CPU time again as on a quiet machine (core_tune at ff_hot 2.4 CPU minutes alone). The startup bench's transient (1 CPU minute) and the dac deck (5.6 CPU minutes at tt alone) could not end within their limits. The segloc.toml part of that run took 92 minutes; its lane benches took 111 to 124 CPU minutes a corner.

Three changes followed. The ngspice runs of the command benches stop at a limit of CPU time, which load does not stretch, instead of wall time. Within one sign-off run, a bench takes a run that another bench has made of the same deck on the same cells and corner (segloc/sim.py), so the model bench no longer repeats the lane bench's DAC, core_tune and locked runs at each corner (about 18 CPU minutes a corner in that run). The time-outs of the startup, dac and model benches stand at twice their wall time there, or, where a bench was stopped, at twice what the factors above give for its CPU time on a quiet machine (signoff/segloc.toml). The clean-clone run of ``.ci/run`` at commit 88d2715, with these changes, ended SIGNOFF OPEN with every row measured: the segloc.toml spec check took 3562 s against 5526, make test 5077 s and 514 CPU minutes, and the lane benches 75 to 88 CPU minutes a corner.
