# Wake-up VCE, attempt 1: stage-ordered enables with long inverters

Tails and headers were enabled in stage order after the clamp's release, through series
switches in each stage's tail base line, with the delays taken from long weak inverters. The aim
was to turn each stage on only once the stage before it had settled, so that no npn13G2 sees its
collector high while its current rises.

The operating point failed in 30 of 50 nominal runs of the operating-point deck (schematic, tt,
outside CI), on the weak nodes of the delay inverters. No wake-up figure was measured, because
the benches did not start. The change was taken out.
