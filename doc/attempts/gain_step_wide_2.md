# Band-wide gain step, attempt 2: a longer fixed branch

The fixed code-00 branch was lengthened from 0.79 um to 0.83 um and to 0.95 um, to lift the
first step at 100 MHz and so centre its fall across the band on 6 dB.

step_error_wide_db read 0.89 dB and 0.93 dB at tt (extracted), no better than 0.93 dB before,
because the droop grows with the fixed branch's resistance: a larger code-00 degeneration is
bypassed by the same emitter capacitance at a lower frequency. The branch was returned to
0.79 um.
