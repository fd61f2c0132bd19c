# Latch and driver: rise and fall skew that moved with the corner

## Seen

The first cut (minimum set and reset devices, a four-stage driver of fan-out 3) gave skew_ps of 27.6, 70.5 and 12.9 at typ, slow_cold and fast_hot in bench latch_skew. Retuning only the p to n ratios of a two-stage driver brought typ to zero but left slow_cold and fast_hot about 7 ps apart. A later version that met the three corners was checked at the skewed process corners sf and fs (not signoff corners) and gave 3.6 and 5.4 ps.

## Cause

Slow internal edges (q took 160 ps to rise at slow_cold) made every stage sensitive to thresholds near vdd/2 at cold. With edges fixed, the rising path (latch pull-up, driver first pull-down, output pull-up) still held more p device delay than the falling path (one p stage), so any shift of p against n strength moved rise against fall.

## Fix

Set and reset devices of 4.6 um and 2.7 um on two fingers make q fast. The driver's first stage is small (1.5 um n, 3 um p, fan-out near 9), so that its delay about equals the latch's and the output stage's together, and the p delay in both paths matches. The output stage ratio (12 um n, 26.6 um p) then centres the skew. latch_skew now gives 0.30, 1.34 and 0.31 ps at typ, slow_cold and fast_hot, and the same deck at sf and fs gives 0.7 and 1.6 ps.

The slow first stage took over 300 ps to settle at slow_cold, and the driver now has four stages balanced the same way (note "inl at slow_cold: driver still settling from the edge one tap before").
