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

Tuning DAC tree loads its own string (open)
-------------------------------------------

The hand-written DAC replaces the transmission-gate tree with single-device switches, NMOS under taps 0 to 15, PMOS over taps 32 to 63 and transmission gates between, where the taps sit near mid-supply and neither device conducts well alone. The tree went from 252 to 158 MOS devices, and the DAC from 283 to 191. The dac bench now drives the DAC onto the core's varactors and the lane's 15 fF on tune, and segloc/settling.py measures the waveform that the deck writes.

The row dac_settling is still missed. Each attempt below was run with full-scale steps at tt, in the 10.5 GHz range unless stated:

1. Single switches 2 um wide, a 30 um2 follower, the 4 um string: 6.5 ns up and 8.6 ns down.
2. Switches 4 um (NMOS) and 6 um (PMOS): 7.1 and 7.9 ns with the follower at 20 um2, 7.0 and 7.8 ns at 12 um2, and 6.7 and 7.6 ns with an ideal 150 uA sink in place of the mirror. Wider switches did not help because the slow part is the string. An AC run at code 63 shows 1.7 kohm at tap 63 falling off from about 60 MHz, which is about 1.5 pF of tree capacitance on the string (gate and junction capacitance of every switch, not only of the selected path). A full-scale step moves every tree node at once, the whole string sags by up to 35 mV, and it recovers with a time constant of about 2.5 ns.
3. A string of 8 um units (half the resistance, twice the current) with switches tapered from 0.5 um at the taps to 4 um at the follower: not settled within 10 ns, because the follower's gate capacitance is no longer bootstrapped while tune slews and the narrow switches charge it slowly.
4. The 8 um string, 2 um switches and a 10 um2 follower: 3.4 ns up and 5.5 ns down, before the set points were moved to the tune windows. Doubling the sink to 300 uA made it worse (8.0 and 8.3 ns), because tune then reaches the sink's triode region at code 0 and the larger sink couples the tune step into its own gate node, which recovers slowly.

The design is left at attempt 4 with the set points moved. The dac bench gives 7.6 ns at tt (the 8.5 GHz range, whose span is larger, is the worst), and tune is not settled within 10 ns at ss_cold, which the post script reports as a failure. At ss_cold the taps near mid-supply (0.5 to 0.7 V) leave both switch types under 0.1 V of overdrive at 1.14 V, so mid-scale steps there are slower still. The remaining levers are a string of lower resistance, a buffer with a small, bootstrapped input in place of the plain follower, and a tree whose unselected branches do not switch.

Tune mismatch budget not met (open)
-----------------------------------

The follower that settles fastest is small, and its own Vt sigma alone (3.9 mV um over the square root of 10 um2, 1.2 mV) is above the 0.5 mV budget for tune. The bias chain was given four times its area at the same W/L, and the DAC's mirror is 60 um2 a device. The seeded mismatch run is in the next paragraph.
