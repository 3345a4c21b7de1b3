# Whole-channel simulation notes

## Operating point with floating hold nodes

The first track run at tt stopped with "Transient op failed, timestep too small". With SHT low at
t = 0 the hold nodes float, and neither gmin nor source stepping converged, with or without the
trim array and the pad diodes (op-only runs of each variant). Every whole-channel deck now sets
rshunt=1e12. A 1 Tohm shunt drains a 5 pF hold node at 1.9 V by at most about 9 uV in the 20 us
droop window, which makes the droop figure pessimistic by that amount.

## Run time

With abstol=1e-14, vntol=1e-7 and chgtol=1e-17 one short cycle of the channel ran past 500 s at
tt. With the default abstol, vntol and chgtol and gear at reltol=1e-4, 4 us of the same cycle took
6 s. The decks now use the relaxed set. The convergence check at ten times tighter reltol has not
been run yet.

## Plot-local vectors

Vectors made by let and meas belong to the plot of their analysis, so they were gone after the
next reset and tran in the start-up deck. Values that later runs need are now kept as control
variables (set name = "$&vector").
