# Loop gain with the operating-point inductors

## Cause

The stability bench holds the operating point of the switched circuits with large inductors that are open at every analysed frequency. After the ICMFB gain was raised, the ICMFB loop showed 155 degrees of phase at 10 Hz, as if it were positive feedback. The 1 TH inductor from the ICMFB output to its input and the 0.5 pF on that input closed a second loop around the amplifier, whose gain of about 1000 kept it above unity up to about 7 Hz.

## Fix

That inductor is 1 PH, which moves the effect below 1 Hz. The bench checks the sign of every loop at 1 kHz, above what is left of the inductors, and stops without printing any margin when a loop there is 100 degrees or more away from negative feedback. The bound is not tighter because the ICMFB amplifier has its dominant pole near 1 kHz at ff and 125 C, where the loop lags by 52 degrees at that frequency.

Three traps of the ngspice control language met in the same bench: `<` and `>` in an `if` are redirections (use `lt` and `gt`), vectors have `vecmax` but no `max`, and `$name[0]` indexes a list variable rather than a vector.
