# Wake-up VCE, attempt 2: stage order with held emitters and outputs

The stage order of attempt 1 was kept with stronger delay inverters, an nmos bias helper, the
gain stage's emitters, the outputs and the follower collectors held low until their tails run,
and the gain stage's header switched after its tails.

The wake bench read wake_vce = 1.45 V at tt (schematic), the highest being the input pair as the
input tails turn on, with a 67 ns wake-up, so this design meets the row. With starting guesses
for the shifter's nodes the active-state operating point failed in 0 of 50 and 2 of 150 runs,
but the power bench's operating point in power-down, with the transistor-level sequencer, no
longer converged at tt, and the small change that fixed it differed from case to case. The
change was taken out because a bench whose operating point is not found fails the sign-off.
