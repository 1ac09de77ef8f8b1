Design review findings
======================

The plan was reviewed twice before design work, by reading it against the specification.
Nothing was simulated in either review. The first review's findings were fixed in the plan; the
second review's cases arrived after the first cut was built and were checked against it. The
tables give each finding, how it was resolved, and the bench or run of this project that covers
it. Row names are those of ``signoff/algshuntvga.toml`` and its included limits.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Two binary-weighted degeneration branches cannot give three 6 dB steps, because branch
       conductances add. The best choice still leaves a 2.8 dB step error.
     - high
     - G1 and G0 are decoded by kit cells into a thermometer code, one degeneration branch per
       step (``gain_stage``, ``algshuntvga``).
     - rows gain_step and gain_max at every corner (steps and ac benches); the planted fault
       ``swapped_degeneration_gates`` must fail gain_step
   * - 2
     - The follower's VCE with its collector at VDD reaches 1.55 V at full scale and up to
       1.97 V in overload.
     - high
     - The follower collectors share a decoupled rail 0.58 V below VDD (``output_buffer``).
     - row vce_max at every corner and code (op bench at rest, full scale and 10 dB past
       compression)
   * - 3
     - Opening a switch in series with an ideal current source does not stop it, so
       power-down current misses its limit or the simulator drives the pin to an absurd
       voltage.
     - high
     - The bench reference is an sg13_hv_pmos mirror with its own supply. In power-down a
       transmission gate opens and an sg13_hv_pmos ties IREF to VDD (``bias_distributor``).
     - row pd_current (pd bench, a transient with the transistor-level sequencer)
   * - 4
     - A boost current into a unit diode overshoots every tail to eleven times its current
       until BOOST falls, which never happens without a clock.
     - high
     - BOOST switches in a diode ten times wider with the tenfold current, so the line aims at
       its final voltage (``bias_distributor``).
     - row wake_up at every corner; the wake bench prints peak supply current and the highest
       VCE during wake-up; the stopped-clock case of the logic bench (row logic_bench), with CLK
       held low and held high
   * - 5
     - A cross-coupled level shifter keeps its state when VDDL is absent, so the bias may turn
       on with VDD alone, or stay on after VDDL is lost.
     - high
     - A VDDL-present detector in the VDD domain forced every shifter output to the
       power-down state below about 0.7 V of VDDL. Since the review of the first cut the
       shifter has no state for these signals: ratioed stages rest in the power-down state
       whenever their VDDL input is low or absent (``level_shifter``).
     - rows pd_current and pd_base, each over a second phase at VDDL = 0 V, and own row
       wake_vdd_first, whose bench holds VDD up for 20 ns before VDDL arrives
   * - 6
     - With one Nx = 8 device per side the noise figure is about 4 dB at typical and 4.8 dB at
       ss_hot, because the budget left out the RF share at finite loop gain.
     - medium
     - Two repeated Nx = 8 devices per side, RF near 450 ohm (``input_stage``).
     - row noise_figure at every corner (noise bench); the noise contribution listing at
       typical shows every kit resistor and switch with a positive share
   * - 7
     - The noise budget placed the optimum source resistance near 90 to 100 ohm per side,
       0.28 from the conjugate of S11.
     - medium
     - Input devices and RF sized so that base-resistance and RF noise are about equal.
     - row gamma_match at typical (noiseparam bench, which prints the optimum reflection and
       S11 at every corner), and the extractor's tests in ``tests/test_noiseparam.py``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - #
     - Case
     - Resolution
     - Covered by
   * - 1
     - A clock that keeps running in power-down charges the flip-flop clock pins, which alone
       could exceed the 20 uA limit.
     - Fixed. The sequencer's clock passes through the kit's latch clock gate
       (sg13g2_lgcp_1), enabled only while PD is low, so no flip-flop clock pin toggles in
       power-down.
     - row pd_current: the pd bench runs the synthesised sequencer as kit cells at transistor
       level on VDDL with CLK running at 200 MHz
   * - 2
     - Capacitance on the gain-stage emitters raises the gain of the low codes towards 3 GHz,
       so a 1 GHz step check hides steps of only 2.4 dB there.
     - Partly fixed. Each degeneration branch is a T with its switch in the middle, sized to
       its branch, which cuts the emitter capacitance. The worst step error across the band
       stayed above 1 dB until npn tails took the nmos drains off the emitters (review of the
       first cut, repair 5). It was then met on the schematic, and is missed again with the
       drawn gain stage (design notes, Drawn core), after three recorded attempts.
     - own row gain_step_wide (steps bench, 100 MHz to 3 GHz)
   * - 3
     - With PD low while a supply arrives, the sequencer is never reset, so READY can be high
       while the bias is still settling.
     - Held, and resolved by a rule: PD must be high until VDD and VDDL are both in range, and
       raised again after either is lost (README, Pins). The level shifter's ratioed stages
       hold the macro off while VDDL is missing.
     - own rows wake_vdd_first and wake_vddl_first (benches of the same names): each supply
       first by 20 ns, PD high during the ramps, with the transistor-level sequencer and CLK
       running
   * - 4
     - Coupling capacitors at the inputs are discharged in power-down and charge through about
       620 ohm on wake-up, which can stretch wake-up well past 100 ns.
     - Held for large capacitors. The README limits the common-mode capacitance to 100 pF per
       input pin, which by hand calculation costs 0.1 dB at 100 MHz. With 100 pF it woke in
       58 ns at typical; with 300 pF, in 108 ns (a copy of the wake bench, schematic, outside
       CI).
     - rows wake_up and function, and own rows wake_vdd_first and wake_vddl_first: every wake
       bench drives the inputs through 100 pF per pin, discharged at the start


Review of the first cut
-----------------------

A third review read the first cut's netlists and ran the operating points of every device, the
wake-up waveforms, the noise benches against a direct multi-impedance noise fit, and 19
crossings of process, passives, supply and temperature, all on the schematic. Each repair below
names its failing case, its fix and what covers it; the design notes give the runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The noise sources were at 317 K, not 290 K: an instance temperature on a resistor adds
       300.15 K in ngspice-45. Every noise figure read about 0.2 dB high.
     - Sources at ``temp=-10.15``; each noise bench prints its own source's noise temperature.
     - own rows source_temperature (noise) and source_temperature_noiseparam (noiseparam) at
       every corner; tests/test_noiseparam_bench.py, a lone resistor at 290 K
   * - 2
     - The extractor's N was Rn/Z0 (0.447 at typical against Rn Gopt = 0.296), so its bound on
       Tmin was loose.
     - The N form of Te; rn_ohm printed beside n.
     - tests/test_noiseparam_bench.py: synthetic N-form data (N within 2 %) and a resistive
       two-port through the real decks (Tmin within 2 %, N within 5 %, Gopt within 0.02)
   * - 3
     - Wake-up overstresses the input pair, the followers, the follower tails and the bias
       helper: above 1.5 V while carrying current.
     - Every wake bench probes every npn13G2. Not mended: three attempts are recorded in the
       design notes; the stage-ordered wake-up that holds the row (1.45 V at typical) left the
       power-down operating point unsolved in ngspice and is not in the circuits.
     - rows wake_vce, wake_vdd_first_vce and wake_vddl_first_vce, locked and judged from the
       start of the supply ramp, pending; the pending row wake_follower_vce went
   * - 4
     - Load resistors above the rppd current density, 1.44 to 1.49 mA/um at rest.
     - Loads widened; one run with the kit's resistor self-heating on, outside CI (design
       notes).
     - own row rppd_density (op, at rest and over the tone steps) at every corner
   * - 5
     - Tails 19 % low at ss_hot; the reference legs did not share the tails' VDS.
     - npn13G2 tails with 0.15 V of emitter degeneration, copies of one reference leg with the
       same degeneration. The level shifter lost its latches and VDDL detector for ratioed
       stages, because with them the operating point of the npn bias was not found at some
       corners and samples.
     - own row bias_error (op) at every corner; gain_step_wide rerun and met on the schematic
   * - 6
     - Crossings that miss: gain at slow transistors with low resistors, VCE at fast and hot
       with high resistors, and the op bench stopping before 10 dB past compression.
     - The bias repair, degeneration branches with 1 dB more gain at code 11, a 45 ohm
       common-mode drop in the gain stage.
     - signoff/crossings.toml: rows crossing_gain, crossing_tone and crossing_vce at their own
       four corners
   * - 7
     - The drift of the noise optimum was printed at typical only.
     - Printed at every corner, with NF - NFmin (nf_excess_db); the README gives the table.
     - own stretch row gamma_match_corners (noiseparam) at every corner
   * - 8
     - The shunt-feedback loop's own stability was not shown; mu judges only the ports.
     - Middlebrook's double injection at the pair's collectors, differential and common mode,
       matched, 200 ohm and coupled sources, 10 MHz to 50 GHz.
     - own row feedback_margin (loop) at every corner, and tests/test_loop.py
   * - 9
     - CI spent 110 of 182 core-minutes on the eight supply-order wake runs.
     - Supply-order runs end 100 ns after PD falls; a time table per bench and corner in the
       design notes.
     - the time table in the design notes
   * - 10
     - READY rises with the clamp's release, 2 to 3 ns before the tone is within 1 dB, so a
       logic bench that asks for a settled output at READY fails a faithful model.
     - The logic testbench asks for the model's output within 1 dB of its final amplitude by
       100 ns after PD falls, over whole cycles of the tone.
     - row logic_bench (benches/logic_tb.sv, 1,000 seeded phases of PD against CLK)
   * - 11
     - A model fitted to a run and compared with the same run measures only its discrete-time
       poles, so model_gain could never fail, and a circuit fault would move both sides.
     - The model bench builds the model from block runs (each block loaded by its next stage)
       and compares it with a whole-chain transistor run of the same 1 GHz tone. The planted
       circuit fault for the model takes the model's own code-11 gain below 18 dB.
     - row model_gain and own row model_gain_code3 (model) at every corner; the fault
       tests/faults/clamp_on_enable.patch
   * - 12
     - One step of the work held four circuit repairs, six new rows, a new configuration and two
       drawn blocks, about seven sign-off runs of time with none left for design.
     - The drawing of the input and gain stages was done as a step of its own, after the
       corners were closed on the schematic.
     - no test: a planning finding; the clean-clone CI time of each step is in the design notes


Review of the landed design
---------------------------

A further review read the netlists and waveforms of a clean-clone sign-off run of the design
with the drawn core, the model and the datasheet, and ran single decks and Icarus runs of its
own. Most of its findings belong to the wake-up plan and the common-centroid drawing, which are
not built yet. The table says what covers each finding now, and where nothing does.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The speed-up path does not exist; BST and BST_B drive nothing.
     - blocks the specification
     - Not built.
     - pending row speed_up_path
   * - 2
     - Every wake-up overstresses npn13G2 (2.01 V at tt, 2.45 V at ss_hot).
     - blocks the specification
     - Not mended; the rows are now locked and judged from the start of the supply ramp.
     - rows wake_vce, wake_vdd_first_vce and wake_vddl_first_vce, pending
   * - 3
     - With PD high, a 10 ns supply ramp turns the macro on.
     - blocks the specification
     - Not mended (no power-on hold). Supply ramps of 3 µs or longer are required and are held.
     - own rows ramp_enable, ramp_base and ramp_overstress at 3 µs; the 10 ns ramp inside
       wake_vce
   * - 4
     - The clamp attenuates only 1.8 to 7.1 dB.
     - wrong figure
     - Not mended; README and datasheet give the depth.
     - none yet; the model bench prints clamp_db
   * - 5
     - The outputs float in power-down.
     - margin
     - Not mended.
     - none yet; the model bench prints out_pd_v
   * - 6
     - The band-wide step is recorded as out of reach, though a switched load capacitor at code
       00 gave 0.66 dB in a trial.
     - wrong figure
     - Not mended.
     - own row gain_step_wide, pending
   * - 7
     - The resistors and the gain pair are not in common-centroid form.
     - blocks the specification
     - Not mended; the README no longer calls them interdigitated.
     - pending row common_centroid
   * - 8
     - The ac bench's last point below 3 GHz is 2.889 GHz.
     - wrong figure
     - Not mended.
     - none yet
   * - 9
     - The model compresses 1.4 to 1.5 dB too late (static-peak rule).
     - wrong figure
     - Not mended.
     - none yet
   * - 10
     - The model row compares code 11 at 1 GHz alone, so a wrong response shape passes.
     - check that cannot fail
     - Not mended.
     - none yet
   * - 11
     - The model's bandwidth is 10 to 11 % high and its input noise 8 to 10 % low.
     - wrong figure
     - Not mended.
     - none yet
   * - 12
     - The logic bench misses half-cycle slips of READY and BOOST.
     - check that cannot fail
     - Not mended.
     - none yet

The five findings on the wake-up plan (follower rail, supply ramp, transmission gate across
RF, gain tails on in precharge, slow BST) concern circuits that are not built, and no test
covers them yet.

Later findings
--------------

Findings made on the landed design after the reviews above, each with what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 44 26 26

   * - #
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The overload level of the VCE row, the clamp's depth, READY and the latches without VDDL
       were overstated, and the speed-up path was missing from the pending list.
     - Documents corrected; pending row speed_up_path.
     - rows vce_max and wake_up; signoff/pending
   * - 2
     - With PD high, supply ramps of 300 ns or less turned the amplifier on, and no bench
       judged the ramp or named its limit.
     - Supply ramps of 3 µs or longer are required; faster ramps are documented.
     - own rows ramp_enable, ramp_base and ramp_overstress (ramp bench)
