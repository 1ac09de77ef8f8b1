Design notes
============

Failures met while building the first cut, each with its cause and the fix that went in.
All runs are schematic runs of ``signoff sim signoff/algshuntvga.toml BENCH --corner CORNER``
unless a line says otherwise.

Benches and measurement
-----------------------

Input balun with the wrong sign
   The first ac run showed S11 of +15 dB. The current-controlled source that closes the ideal
   1:1 balun fed the source current back with the wrong sign, so the port looked active. The
   gain of that source is now -1, and S11 at typical is -18 dB or lower at every code.

Bandwidth measure failing at the low codes
   At codes 0 to 2 the response rises slightly towards 3 GHz and never falls 3 dB below its low
   frequency value inside the sweep, so the ``when`` measure failed. Bandwidth is a row at the
   highest code only, and the deck now measures it there alone, reading the code from a node
   value after the operating point.

Noise-parameter source line with a ragged reflection
   The 70-section LC line first had whole capacitors at both ends. Its reflection magnitude
   rippled between 0.24 and 0.38 instead of staying at 1/3, which the extractor took for a
   change in the noise parameters. Half capacitors at both ends make the sections a proper
   ladder, and the source reflection is now measured from the bench's own AC run.

Noise output indexing
   ``inoise_spectrum`` at one frequency was read by index before the vector existed in the
   plot, which returned the first point of the sweep. The deck now interpolates the spectrum
   at 1 GHz after the run.

Co-simulation time step
   The sequencer's d_cosim instance and the kit's standard cells stopped with "timestep too
   small" under the trapezoidal method. The configuration sets ``method=gear reltol=1e-4`` for
   every bench.

Co-simulated flip-flops unknown until reset
   Icarus starts every flip-flop unknown, and the bridges map unknown to mid-rail, so the level
   shifter saw 0.6 V inputs. The sequencer's reset is PD, which the macro requires high while
   the supplies come up, so every transient bench starts with PD high. The co-simulation
   wrapper adds a 10 ps PD pulse at time zero so that the digital side starts from reset even
   when a bench begins with PD already low.

Gain stage
----------

Tail currents 12 % low
   The first tails used 2.4 um fingers against a 6 um reference diode. The narrow-width effect
   of sg13_hv_nmos made the tails carry 88 uA per unit. Every mirror unit now has the same
   finger width (2 um at 0.45 um) as the diode it copies.

Gain steps of 5.3 dB
   Branch resistors taken from the plan's hand values gave steps of 5.3 to 6.8 dB. The plan
   left out the output resistance of the two tails (about 6 kohm between the emitters) and the
   2/gm + re term (about 39 ohm). The branches were recalculated with both, and the step error
   at 1 GHz is now 0.2 dB at typical.

Low codes peaking towards 3 GHz
   An off degeneration switch and the tail drain capacitance put about 150 fF on each emitter,
   which lifts the gain of code 0 by several decibels at 3 GHz. Each branch is now a T with
   the switch in the middle and half of the branch resistance on each side, and the switch
   width follows its branch so that its on resistance tracks the resistor. The worst step
   error from 100 MHz to 3 GHz fell from 4.6 dB to 1.35 dB at typical. It still misses the
   project's 1 dB row, and the remaining rise comes mainly from the tail drain capacitance.

Gain-stage VCE in overload
   With the whole gain-stage current steered to one side, the follower's VCE reached 1.58 V.
   A 30 ohm common-mode resistor now feeds the gain stage's load rail, and the follower
   collector rail drops 0.58 V instead of 0.4 V. The highest VCE is 1.41 V at typical and
   1.43 V at ss_hot.

Bias and control
----------------

Reference switch out of compliance
   A single sg13_hv_nmos series switch dropped 0.8 V at ss_hot with 124 uA, so the bench's
   pmos mirror left saturation and the reference current fell. The series switch is a
   transmission gate.

Level shifter lost with the scratch area
   The first cut of the level shifter lived in a scratch folder and was lost with the machine.
   It was drawn again from its description, and its delays and detector threshold were
   measured on their own at every corner before it went back into the chain.
