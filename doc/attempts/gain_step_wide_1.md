# Band-wide gain step, attempt 1: less emitter capacitance, kept

The first drawing of the gain stage put 19 fF on each emitter node, E1 and E2, with 4.3 fF
between them, where the schematic had assumed 6 fF. Capacitance at the emitters bypasses the
1080 ohm code-00 degeneration at high frequency, so the first step shrinks towards 3 GHz.

The tail row was moved right under the pair, so that only a short link carries the 3 mA tail
current, the buses along the degeneration carry no DC and are 0.3 um wide, and E1 and E2 cross
once. That brought the emitters to 12.0 and 11.8 fF, with 0.8 fF between them, and
step_error_wide_db from 1.27 to 0.93 dB at tt (extracted). It still reads 1.28 dB at ss_hot and
1.16 dB at ss_cold, where the first step falls from 6.60 dB at 100 MHz to 4.72 dB at 3 GHz. Most
of what is left is the tails' own collector capacitance. The drawing was kept.
