Design notes
============

Failures met while building the first cut, each with its cause and the fix that went in.
All runs are schematic runs of ``signoff sim signoff/algshuntvga.toml BENCH --corner CORNER``
unless a line says otherwise.

Benches and measurement
-----------------------

Input balun with the wrong sign
   The first ac run showed S11 of +15 dB. The current-controlled source that closes the ideal
   1:1 balun fed the source current back with the wrong sign, so the port looked active. With
   the sign corrected, S11 at typical is -18 dB or lower at every code.

Balun that passed common-mode current to the source
   With coupling capacitors in the wake benches, the output showed a differential step of
   -116 mV when the clamp released at ss_hot, decaying over 100 ns, and the VDD-first wake-up
   read 105 ns. The balun's primary took the current of the positive secondary alone, so the
   capacitors' common-mode charging current appeared as a differential signal at the source.
   The primary now takes half of each secondary current, which is the differential current
   only. Gain, S11 and noise at typical did not move; the spread of the mismatch gain fell
   from 0.51 dB to 0.39 dB.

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
   Icarus starts every flip-flop unknown, and d_cosim sets the inputs before the processes of
   the RTL have started, so a PD already high at time zero never reset the flip-flops and the
   bridges drove mid-rail into the level shifter. The co-simulation wrapper holds PD low on the
   digital side for the first 10 ps, so that PD rises there and resets the sequencer.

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

First step too small at ss_hot
   At ss_hot the step from code 0 to code 1 was 4.98 dB at 1 GHz and 5.18 dB at 100 MHz, a
   1.02 dB error against the 1 dB row, while the other corners were within 0.2 dB. The tails
   run with about 0.7 V of overdrive at ss_hot and only 0.78 V across them, so their output
   resistance, which sits across the fixed branch at code 0, falls. Tails of twice the length
   or twice the width moved the step by only 0.1 to 0.2 dB and added emitter capacitance. The
   fixed branch was raised by about 10 %, which centres the steps over the corners: the worst
   error is now 0.72 dB at ss_hot and 0.50 dB at ff_cold, and the wide-band error at typical
   fell to 1.15 dB.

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
   It was written again, and its delays and detector threshold were measured on their own at
   every corner before it went back into the chain.

Slow level-shifter edges
   With latch pmos of 1 um by 0.8 um the shifter took 1.6 to 3.7 ns, most of it in the latch's
   rising node. Latch nmos of 16 um and pmos of 2 um by 0.45 um still win at 1.08 V of VDDL at
   ss_cold, and the outputs now follow within 0.5 to 1.2 ns, except EN_B into its 3 pF of
   headers, which takes 1.3 ns at typical and 1.8 ns at ss_hot.

Detector too slow when VDD comes up first
   In the first run of the supply-order bench, with VDD up 30 ns before VDDL, VDD drew 231 uA:
   the detector node started at 0 V and its 0.5 uA load took tens of nanoseconds to raise it,
   so the latches came up at random and the bias distributor turned on. A cap_cmim from the
   detector node to VDD now lifts it with VDD. With that capacitor alone, the weak detector
   nmos then took up to 126 ns (ss_cold) to release the latches once VDDL arrived, and the
   VDD-first wake-up read 113 ns at ss_hot. The detector nmos and its load were made stronger
   (3 to 7 uA), with a 37 fF capacitor. A standalone run of the shifter at every corner shows
   LOST high from the end of a 10 ns VDD ramp, EN below 0.41 V throughout, 40 nA from VDD
   while VDDL is missing, release within 1.8 ns (ff_cold) to 11 ns (ss_cold) of VDDL arriving,
   and a detector threshold of 0.73 V (ss_hot) to 0.85 V (ss_cold).

Coupling capacitors at the inputs
   The inputs sit at 0 V in power-down, and a source with coupling capacitors must recharge
   them through the input stage on wake-up. A copy of the wake bench with 100 pF per pin woke
   in 58 ns at typical, the same as without, and with 300 pF in 108 ns. The README limits the
   common-mode capacitance to 100 pF per pin, and the wake benches now drive the inputs through
   100 pF.

Crossings of the ranges
-----------------------

The chain's shortest benches (ac without mismatch samples, steps, noise, stab and op) were run
once outside CI on the schematic, with ``signoff sim`` on a scratch configuration that adds three
corners to the locked four. The slow and cold crossing is the locked ss_cold corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conditions
     - Gain, code 11
     - Worst S11
     - Step error
     - NF
     - mu_min
     - VCE max
   * - ff_hot_low
     - ff, 100 C, VDD 2.375 V, VDDL 1.08 V, passives and hbt bcs
     - 19.71 dB
     - -18.5 dB
     - 0.34 dB
     - 3.61 dB
     - 1.46
     - 1.36 V
   * - ss_passives_fast
     - ss, 27 C, VDD 2.375 V, VDDL 1.08 V, passives bcs, hbt wcs
     - 17.91 dB
     - -17.0 dB
     - 0.07 dB
     - 3.74 dB
     - 1.63
     - 1.31 V
   * - ff_passives_slow
     - ff, 27 C, VDD 2.625 V, VDDL 1.32 V, passives wcs, hbt bcs
     - 24.00 dB
     - -19.0 dB
     - 0.27 dB
     - 2.55 dB
     - 1.41
     - 1.48 V

At ss_passives_fast the gain at code 11 is 0.09 dB short of 18 dB. The low resistors cut the
input stage's loop gain, and the 2/gm of the gain stage does not scale with them. Raising the
loads would push the follower's VCE towards 1.5 V at ff_passives_slow, which already reads
1.48 V, so the case is listed as pending rather than traded against headroom here.


Corners, crossings and mismatch
-------------------------------

The failures met while closing the review of the first cut on the schematic. Runs are
``signoff sim signoff/algshuntvga.toml BENCH --corner CORNER`` unless a line says otherwise.
Convergence counts come from an operating-point deck run outside CI: the chain with the
static bench's sources, five corners (the locked four and ff at 100 C) at every code, and 30
mismatch samples at code 11 at each of them.

Noise source at 317 K
   In ngspice-45 an instance ``temp=16.85`` on a plain resistor gives noise at 317 K, because
   the instance temperature adds 300.15 K. Every noise figure read about 0.2 dB high. The
   sources now carry ``temp=-10.15``, which with this offset is 290 K; each noise bench prints
   the noise temperature of its own source (``source_k``), held by the rows source_temperature
   and source_temperature_noiseparam. A lone 100 ohm resistor in tests/test_noiseparam_bench.py
   reads 290 K.

Noise-parameter N that was Rn/Z0
   The extractor used the |1 + Gopt|^2 form of Te but called its coefficient N = Rn Gopt, so it
   printed Rn/100 (0.447 at typical) and bounded Tmin too loosely. It now fits the N form,
   Te = Tmin + 4 N T0 |Gs - Gopt|^2 / ((1 - |Gs|^2)(1 - |Gopt|^2)), and prints rn_ohm as well.
   Two tests cover it: synthetic N-form data with |Gopt| = 0.25 at 60 degrees, and a resistive
   two-port through the real decks, whose noise parameters follow from its own S-parameters.

Tails 19 % low at ss_hot
   The sg13_hv_nmos tails sat 0.08 to 0.09 V above saturation at ss_hot and their reference leg
   did not share their VDS. Every tail is now an npn13G2 with emitter degeneration of 0.15 V,
   a copy at 500 uA per emitter of one reference leg with the same degeneration, whose collector
   a diode holds near the tails' collector voltage. The largest departure from the ratio of IREF
   (row bias_error) is 0.56 % at typical, 3.58 % at ss_hot, 2.08 % at ss_cold and 3.34 % at ff_cold
   in the last CI run, with the nmos helper of the later entries.
   An npn tail puts a few fF on each gain-stage emitter where the nmos put about 100 fF.

Operating point unsolved with the npn13G2 bias loop
   With the npn tails, Newton iteration failed at some corners and samples, always with the
   VBIC self-heating node receiving NaN. ngspice-45 then falls back to a transient operating
   point, which settles to the right node voltages but leaves the following AC analysis wrong
   (15.5 dB instead of 18.6 dB at code 11 in one sample), and no error line shows it. The
   count was 4 of 50 nominal runs and 12 of 150 samples. Bisection with ideal sources found
   the cause in the level shifter: with its VDDL-present detector and latches replaced by
   ideal signals every run converged. The detector's weak node and the latches' forcing made
   the level shifter's outputs, and with them every header and pull-down gate, jump during
   the first iterations. The shifter now passes BIAS_ON, BOOST and CLAMP through ratioed stages
   (an nmos from VDDL against a weak always-on pmos) that hold no state and rest in the
   power-down state when VDDL is absent, so the detector went; only the thermometer bits keep
   latches, whose state does not matter while the amplifier is off. Power-down current fell
   from 6.6 to 2.5 uA at typical and 100 C. With the shifter alone changed, all 50 nominal
   runs and 150 samples converged by Newton iteration without gmin or source stepping; with
   the final circuit (the later entries) the 50 nominal runs converge, and of the 150 samples
   of the 40 um helper one at ff and 100 C, outside the sign-off corners, did not. The transient fallback itself cannot
   be switched off from the deck (an ``optran`` line with a zero stop time is reported as an
   error and the default still runs), so a bench whose operating point falls back would not
   fail by itself; the counts above are what stands against it.

Gain steps of 7.5 dB after the npn tails
   The branches had been sized with the nmos tails' 6 kohm in parallel between the emitters.
   With the npn tails code 00 read 2.9 dB low at typical. A fit of the four codes gave about
   20 ohm of re, rb/beta and wiring a side; the branches are now 1080, 930, 430 and 165 ohm,
   half of each its switch, with code 11 about 1 dB higher than before for the crossings. The
   fixed branch sits 0.4 dB high, so that the first step reads 6.4 dB at 1 GHz and falls to
   5.5 dB at 3 GHz. The wide-band step row (gain_step_wide), pending after three attempts on
   the first cut, now reads 0.62 dB at typical and 0.82 dB at ss_hot in CI: the capacitance that
   lifted code 00 towards 3 GHz was the nmos tails' drains.

Load resistors above the rppd current density
   The gain-stage loads carried 1.44 to 1.49 mA/um at rest and the follower collector resistor
   1.43 to 1.47 mA/um. All loads were widened (input 10 um, gain 8 um, follower collector
   16 um). The highest density (row rppd_density) is 0.76 mA/um at typical and 0.89 mA/um at
   ss_hot, in the follower collector resistor.

   One run outside CI set ``sw_et=1`` (the kit's resistor self-heating) on every rppd, with the
   operating-point and AC deck of the convergence counts at code 11. The 1 GHz gain moved by
   +0.008 dB at typical, +0.018 dB at ss_hot and +0.004 dB at ff_cold; the bias line by
   -0.08 mV and the output common mode by -0.45 mV (typical) and -1.2 mV (ss_hot). CI keeps the
   resistors without self-heating.

Gain-stage VCE in overload at ss_hot
   After the branch change, op at ss_hot and code 11 read 1.546 V on the gain stage's xq1 at
   the last tone step, 10 dB past compression. The gain stage's common-mode drop went from 30
   to 45 ohm, which lowers its rail by 0.09 V: 1.45 V in CI (now on a follower). The cost is
   headroom at the output: at ss_hot the outputs rest at 0.44 V, so the follower tails sit
   0.29 V above their degeneration; their current is still within 2.7 % of its ratio.

Wake-up overstress, three attempts
   The wake benches now probe every npn13G2. With every tail on the bias line and the bias
   line released with PD, three groups pass 1.5 V while carrying more than 10 uA: the bias
   helper as its base line rises from 0 V with its collector near VDD (2.48 V at typical), the
   input pair while the coupling capacitors charge through RF (2.0 V for 36 ns), and the
   follower tails and followers as the output nodes, left high, come down (1.97 and 2.44 V).

   1. Tails and headers enabled in stage order after the clamp's release, through series
      switches in each stage's tail base line, with delays from long weak inverters: the
      operating point then failed in 30 of 50 nominal runs (the weak nodes again).
   2. The same with stronger delay inverters, an nmos bias helper, the gain stage's emitters
      and the outputs and follower collectors held low until their tails run, and the gain
      stage's header after its tails: wake_vce read 1.45 V at typical (the input pair at the
      input tails' turn-on) with a 67 ns wake-up; with starting guesses for the shifter's
      nodes the active-state counts were 0 of 50 and 2 of 150, but the power bench's
      operating point in power-down, with the transistor-level sequencer, no longer converged
      at typical, and which small change fixed it varied from case to case.
   3. Enables at the release of power-down, as in the first cut, with the bias helper an
      sg13_hv_nmos follower: kept, because every bench converges. wake_vce stays pending with
      the figures of signoff/pending; the input pair while the coupling capacitors charge and
      the follower tails remain.

   The stage order of attempt 2 is the design that holds the row; what it lacks is an
   operating point that ngspice finds at every state. It is not in the circuits.

Power-down operating point and the wake bench
   After the return to attempt 3, the first clean-clone CI run stopped on the wake bench at
   ss_cold: its operating point in power-down was not found, with ngspice in trouble at the
   reference diode. The reference collector and the input stage's tail node are reached only
   through junctions in power-down; each now has a 1 um pull-down on EN_B. The next run
   stopped at ss_hot on the same operating point, and at ss_cold in the transient, 23.5 ns
   after PD fell, on the npn13G2 bias helper as its base line rose. The helper is now an
   sg13_hv_nmos follower, and the wake bench reaches power-down as the supply-order benches do,
   by ramping both supplies in 10 ns with PD high, PD falling at 50 ns and the run ending
   100 ns later, instead of by an operating point.

Crossings of the ranges, second cut
   ``signoff run signoff/crossings.toml`` holds the rows that missed at four crossings on the
   first cut, with their benches.

   .. list-table::
      :header-rows: 1

      * - Crossing
        - Conditions
        - Row
        - First cut
        - Now
      * - ss_bcs_hot
        - ss, res and cap bcs, hbt wcs, 2.375 V, 100 C
        - crossing_gain, code 11
        - 16.59 dB
        - 18.54 dB
      * - ss_bcs_hot
        - as above, woken by the sequencer
        - crossing_tone, code 11
        - 16.87 dB
        - 18.91 dB
      * - ss_bcs_hbtbcs_hot
        - ss, res, cap and hbt bcs, 2.375 V, 100 C
        - crossing_gain, code 11
        - 17.79 dB
        - 19.82 dB
      * - ff_wcs_hot
        - ff, res, cap and hbt wcs, 2.625 V, 100 C
        - crossing_vce, codes 00 to 11
        - 1.574 V, code 00 stopped
        - 1.415 V
      * - ff_wcs_hbtbcs_hot
        - ff, res and cap wcs, hbt bcs, 2.625 V, 100 C
        - crossing_vce, codes 00 to 11
        - 1.566 V
        - 1.439 V

   The gain came back from the npn tails, which hold their currents at slow and hot, and from
   the branches' 1 dB; the VCE from the lower collectors of the widened loads. The op bench
   now steps on until it has gone 10 dB past compression (51 or 61 steps where compression
   comes late), and completed every code at ff_wcs_hot.

CI time on the schematic
   The last clean-clone run of ``.ci/run`` before the drawn core took 10 min 34 s on 8 cores and 69 core-minutes
   (user and system time of every process). Seconds per bench and corner below are from the
   file times of that run's folders, summed over a bench's codes and samples (runs in
   brackets); they overlap, as the sign-off runs several at once.

   .. list-table::
      :header-rows: 1

      * - Bench
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - ac
        - 40 (34)
        - 10 (4)
        - 7 (4)
        - 7 (4)

      * - steps
        - 3
        - 5
        - 3
        - 3

      * - noise
        - 1
        - 1
        - 1
        - 1

      * - noiseparam
        - 6
        - 5
        - 3
        - 3

      * - stab
        - 7 (2)
        - 12 (2)
        - 6 (2)
        - 6 (2)

      * - op
        - 164 (4)
        - 173 (4)
        - 141 (4)
        - 135 (4)

      * - p1db
        - 52
        - 47
        - 41
        - 44

      * - loop
        - 8
        - 12
        - 8
        - 8

      * - wake
        - 52
        - 51
        - 46
        - 46

      * - wake_vdd_first
        - 195
        - 201
        - 184
        - 186

      * - wake_vddl_first
        - 185
        - 188
        - 190
        - 181

      * - pdbase
        - 170
        - 175
        - 172
        - 184

      * - pd
        -
        -
        -
        - 191

      * - power
        - 205
        -
        -
        -

      * - offset
        - 26 (30)
        -
        -
        -


   The crossings configuration adds ac (3 s), op (342 s over eight runs) and wake (49 s). The
   supply-order runs now end 100 ns after PD falls and take about 3 minutes each, against 13 to
   14 minutes on the first cut, so all eight take about 25 core-minutes of the 69. The drawn
   core will rerun every row on extracted netlists; if they cost twice the schematic, the spec
   check comes to about 140 core-minutes of the 240, which leaves room for the model's block
   runs and the logic benches.

Drawn core
----------

The input stage and the gain stage are drawn by layout/input_stage.py and layout/gain_stage.py
on the kit's PCells, checked by the kit's DRC deck and by Magic and netgen as signoff runs them,
and simulated from Magic's extraction (capacitance only) in every row of the main and crossings
configurations. The failures below were met while drawing them. Runs are
``signoff sim signoff/algshuntvga.toml BENCH --corner CORNER`` on the extracted netlists unless
a line says otherwise.

Gain steps over the band after extraction
   The first drawing put 19 fF on each of E1 and E2, with 4.3 fF from E1 to E2, where the
   schematic had assumed 6 fF. Capacitance at the emitters bypasses the 1080 ohm code-00
   degeneration at high frequency, so code 00 gains more at 3 GHz than the other codes and the
   first step shrinks (6.62 dB at 100 MHz, 4.73 dB at 3 GHz at typical). The band-wide step
   error (own row gain_step_wide) went from 0.62 to 1.27 dB at typical. The tail row now sits
   right under the pair, so only a short link carries the 3 mA tail current, the buses along
   the degeneration carry no DC and are 0.3 um wide, and E1 and E2 cross once. That brought the
   emitters to 12.0 and 11.8 fF, with 0.8 fF between them, and the row to 0.93 dB at typical. It
   still reads 1.28 dB at ss_hot and 1.16 dB at ss_cold, where the first step falls from 6.60 to
   4.72 dB. Most of what is left is the tails' own collector capacitance. Two more attempts did
   not close it. Lengthening the fixed branch from 0.79 um to 0.83 and 0.95 um to centre the
   first step gave 0.89 and 0.93 dB at typical, because the droop grows with the fixed branch.
   A schematic trial with 40 fF across each t1 branch resistor (ideal capacitors, 12 fF a side
   added at E1 and E2) helped by 0.16 dB at ss_hot, too little because half of the branch is its
   switch. The row stays in signoff/pending with its figures. The locked step row at 1 GHz is
   met at every corner.

Wake bench stopped at ss_cold
   With the extracted input stage, the wake bench stopped at ss_cold with 'timestep too small'
   at 78.6 ns, as the input stage's tails turned on (28.6 ns after PD falls). Starting every
   npn13G2's thermal node at zero, as the schematic's nodesets did, removed ngspice's warning
   of a NaN in the temperature limiting during the start but not the stop, and trtol=1 did not
   help either. A maximum step of 5 ps or reltol=5e-5 both carry the run through; the wake
   deck sets reltol=5e-5, which took 4.7 minutes where 5 ps took 6.5 (copies of the run folder,
   run once each outside CI).

Block benches with undrawn fixtures
   A row of a configuration of kind analog fails when its bench holds a listed cell that has no
   layout, even when the row is on a drawn cell. The block benches need the bias line and, for
   the gain stage, the output buffer as their load. Both are included from their schematic
   files as fixtures of the bench and are not listed as cells, so the rows judge the drawn
   blocks and signoff notes the fixtures' kit devices as devices in no layout.

Via arrays and small shapes
   The kit's via_stack PCell spaces its columns at 0.48 um once an array is 4 by 4 or larger,
   not at 0.41 um. The first arrays ran past their plates and joined RAIL to VSS and ET1 to
   TAIL, which LVS reported. A via centred on an npn13G2 emitter strip lands off the 5 nm grid
   (via2_drw_Offgrid), and a lone Metal1 to Metal3 stack leaves too small a Metal2 pad (M2.d).
   The scripts size arrays to the kit's pitch, snap centres to the grid and add a Metal2 patch.
   Two neighbouring PCells that each draw their own pSD leave a gap below pSD.b (0.31 um), so
   one pSD box covers both headers and the npn13G2 rings overlap their ties.

Coupling between the two halves
   The first routing of the input pair, with Metal2 straps under both tracks and no shield, put
   21 fF between INP and INN and 25 fF between OUTP and OUTN. The tracks now run on Metal3 with
   a VSS shield between the two nets of a pair, cross at the centre line so that each net has
   one near and one far device, and reach each device through three short Metal2 fingers. The
   coupling is 2.0 fF and 6.7 fF, and each half of INP/INN, OUTP/OUTN and ET1/ET2 lies within
   0.3% of the other.

Emitter balance with split tails
   With the tails in A B B A order, E1 joins the outer tails and has the longer bar, about 16 um
   more than E2. Shortening E1 alone left the halves 15% apart, beyond the balance row's 5%.
   The E2 branch bus runs the whole column, its riser is 1.5 um wide and its bar 2 um tall, so
   E2 carries about 1 fF more than it needs and the halves lie within 2.1%.

Rules that the kit's deck passes
   The project measures LU.b and the wide-line spacing rules in layout/rules.py, with a case
   that breaks each rule and one that keeps it in tests/test_layout_rules.py. Three cases that
   break a rule pass the kit's deck as signoff runs it (an analog configuration outside the
   repository holding the three case layouts, ``signoff run --only drc``): an N+ area of which
   only a part lies beyond 20 um of a tie, because the deck flags an area only when no part of
   it is in reach; a p+ tie without a contact, which the deck counts as a tie; and two wide
   Metal5 lines 0.22 um apart, where each line's wide copy shields the other from the space
   check. signoff/pending holds this as a 'tool:' row, and the project's script runs on both
   drawn blocks in ``make test``, where it finds no violation.

CI time with the drawn core
   A clean-clone run of ``.ci/run`` with both stages extracted in every row took 12 min 16 s on
   8 cores and 80 core-minutes (user and system time of every process, from ``/usr/bin/time``),
   against 10 min 34 s and 69 core-minutes on the schematic; a second clean-clone run of the
   same design, with only these notes changed, took 10 min 55 s and 71 core-minutes. The main configuration's rows took
   559 s of it and the crossings' 130 s; the two block configurations take under 15 s each with
   their DRC, LVS and extraction. Seconds per bench and corner below are the spans of the file
   times in each run folder of that run, summed over a bench's codes and samples (runs in
   brackets); they overlap and include waiting for a core, so they add up to more than the
   core-minutes.

   .. list-table::
      :header-rows: 1

      * - Bench
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - ac
        - 63 (34)
        - 10 (4)
        - 8 (4)
        - 7 (4)
      * - op
        - 232 (4)
        - 291 (4)
        - 241 (4)
        - 195 (4)
      * - p1db
        - 57
        - 63
        - 60
        - 51
      * - pdbase
        - 117
        - 122
        - 176
        - 126
      * - wake
        - 196
        - 205
        - 261
        - 202
      * - wake_vdd_first
        - 468
        - 490
        - 555
        - 481
      * - wake_vddl_first
        - 481
        - 497
        - 570
        - 513
      * - power, pd, offset
        - 153, -, 35 (30)
        -
        -
        - -, 174, -
      * - loop, noiseparam, stab, steps, noise
        - 35
        - 44
        - 34
        - 35

   The wake benches cost most: a supply-order run takes about 8 minutes here against about 3 on
   the schematic, with the extracted input stage and the reltol of 5e-5 that it needs at ss_cold
   (above) both in the deck; which of the two costs more was not measured.

Model, logic and flow
---------------------

The failures met while building the real-number model, its bench, the logic benches and the
sequencer's flow. Runs are ``signoff sim signoff/algshuntvga.toml model --corner tt`` with the
input and gain stages extracted, unless a line says otherwise.

Two poles that could not follow the low codes
   The first fit of the composed block responses with a gain and two real poles put both poles
   of codes 00 and 01 at the top of the search grid (731 GHz), because the response of code 00
   rises from 3.1 dB at 100 MHz to 9.2 dB at 10 GHz. The emitter capacitance of the gain stage
   makes a zero with the 1080 Ω branch. The model now has one zero per code besides the two
   poles, and the fit follows the composed response within 0.05 dB from 100 MHz to 10 GHz at
   every code at tt.

Clamp read across the node it shunts
   The first run gave clamp_db = 0 dB, because the deck divided the output by the output
   buffer's input, which the clamp pulls together with the output. The ratio is now taken from
   the gain stage's input, and reads −5.4 dB at tt.

A circuit fault that the model sees
   The fault must take the model's code-11 gain below 18 dB. Two slips in the output buffer did
   not: its collector-rail resistor at 7.21 µm instead of 2.71 µm moved the composed gain by
   0.5 dB, and its four follower emitter resistors at 8.9 µm instead of 0.89 µm by 2.6 dB (19.4 dB
   at tt). The clamp's gate wired to EN_B instead of CLP_B holds the clamp on while the macro is
   biased and gives 16.5 dB at tt, which the row on model_gain_db catches.

Density markers in the flow's DRC
   With the deck's density rules on, the routed sequencer gave 15 markers, all global or 800 µm
   window density rules of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2, and no
   other rule failed. Density is judged on the filled chip, so the flow script runs the deck
   with its density rules off, and says so.

Bias transient stopped at ss_hot
   The first clean-clone CI run with the model bench stopped at ss_hot, where ngspice found no
   operating point of the chain in power-down for the bias transient (every node NaN). The
   transient now reaches power-down as the wake benches do, by ramping both supplies in 10 ns
   with BIAS_ON low, and BIAS_ON and BOOST rise at 40 ns. The outputs, which only junctions
   reach in power-down, then sit at 1.31 V at tt and 0.12 V at ss_hot (out_pd_v), where the
   operating point had put them at 0 V at tt.

CI time with the model, logic and flow
   The clean-clone CI run with the model bench, the logic and reset benches, the flow and the
   two new faults took 25 min 39 s and 144 core-minutes on 8 cores, against 12 min 18 s and 81
   core-minutes before. The main configuration's spec group took 951 s and its faults 271 s
   (the model fault runs the model bench at all four corners); the flow runs twice, once in
   ``make setup`` for the SPICE sequencer and once as the flow bench, about 70 s each. Which
   bench sets the spec group's critical path was not measured; the margin to 30 minutes is
   4 min 21 s.

Supply ramps
------------

Runs are ``measure/ramp_bench.py benches/ramp.sp`` on the header and netlist of a
``signoff sim signoff/algshuntvga.toml ramp`` run at the named corner, with the input and gain
stages extracted. The bench ramps both supplies linearly from 0 V with PD high, together and
each one first, with the sequencer's power-down outputs from kit buffers on VDDL, IREF from a
pmos mirror on VDD and the inputs through 100 pF a pin, and judges EN, EN_B, every npn13G2
base and every npn13G2 VCE while VDD is above 1 V.

Amplifier on during a fast supply ramp
   No bench judged the supply ramp itself. The wake benches ramp both supplies in 10 ns but
   judged VCE from PD falling, and the pd bench measures after its 5 ns ramp has settled. Each
   ratioed stage of the level shifter raises its node X only through its 0.5/10 um pmos, a
   few uA into some tens of fF, so X lags a fast VDD ramp. The inverters behind it then read X
   as low, drive EN high and EN_B low, turn the load-rail headers on and release the base
   pull-downs. With 10 ns ramps at tt, EN reached 2.53 V, the gain-stage collectors (the
   followers' bases) 2.56 V, and a follower tail carried 14 uA above 1.5 V of VCE; at ss_hot
   with VDD first, 514 uA, with the gain pair at 1.88 V while it carried current. With 100 ns
   ramps at tt, EN_B fell 1.48 V below VDD and the followers' bases reached 1.58 V; with
   300 ns at ss_hot, 1.18 V and 1.26 V. At ss_cold, 1 us ramps left EN_B 0.37 V below VDD and
   a follower base at 0.60 V as VDD passed 1 V, and 1.5 us ramps lifted the reference diode's
   node Y in the bias distributor to 0.44 V; what lifts Y there was not traced. Ramps of 2 us
   held at the four corners, and 3 us held at every corner with every base within 15 mV of
   VSS. The circuit is unchanged: the README and the datasheet name 3 us as the shortest
   allowed supply rise time and say what faster ramps do, and the own rows ramp_enable, ramp_base
   and ramp_overstress hold the bench at 3 us at every corner. The power-on hold of the
   wake-up plan is not built.

Step control at ss_hot
   The first ramp bench with 10 us ramps stopped at ss_hot with VDD first, at 16.5 us, as VDDL
   passed 0.7 V: timestep too small on the reference diode xdy, at zero current. A reltol of
   5e-5, as in the wake benches, got it through at 10 us but not at 3 us, where it stopped at
   the same VDDL. With trtol=1 as well, every corner and order runs. A step cap of a 250th of
   the ramp gives the figures of a 1000th within 1 % at tt and ss_hot, and the same failures at
   1 us, 1.5 us and 10 ns, in about half the time; each corner now takes 40 to 60 s of CPU for
   its three orders.

CI time with the ramp bench
   The clean-clone CI run on the commit that added the ramp bench (``.ci/run`` under
   ``/usr/bin/time``, empty HOME, 8 cores) was green and took 35 min 42 s and 213
   core-minutes (12,664 s user and 109 s system), over the budget of 30 minutes and 200
   core-minutes. The main configuration's spec group took 1,377 s, its faults 328 s and the
   crossings' rows 240 s. Every bench it shares with the earlier run printed the same figures,
   but each took longer: the supply-order wake runs 385 to 528 s each, the wake runs 148 to
   284 s, pdbase 277 to 372 s, power 417 s and pd 379 s. The ramp bench took 67 to 95 s a
   corner in that run, about 5 core-minutes in all, and about half of that since its step cap.
   The architecture (Budgets) records 41.5 minutes and 251 core-minutes for the whole check on
   a quiet clean clone before this work, so the overrun comes from the benches that were there
   before. What to cut was not settled here. A second clean-clone run, on the head with the
   step cap and the review table, was green in 34 min 30 s and 204 core-minutes (12,108 s user
   and 108 s system), with the spec group at 1,255 s and the faults at 356 s.
   A third, on the head with this note's previous form, was green in 32 min 39 s and 199
   core-minutes (11,791 s user and 126 s system), with the spec group at 1,279 s and the
   faults at 309 s: under the core-minute budget, still over 30 minutes of wall time.
