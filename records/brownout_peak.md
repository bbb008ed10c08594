# brownout_peak: the dip just above the lockout's trip

The row holds the output at 1.89 V at most after the input falls to 0, 0.5, 1.0, 1.5 or 1.84 V
for 10 or 100 us with 10 us edges, slow mode at 1 mA. With the brown-out lockout every dip to
1.5 V or lower is a cold start and stays at the level before the fall. The dip to 1.84 V lies
just above the lockout's highest trip (1.801 V, slow corner at -40 C, lockout bench), so the
regulator keeps running through it with the pass device in triode, and on the return the slow
EA cannot take the gate the last 60 mV up in time. In the CI run at commit c2f685d the
regulator peaks at 1.992 V (tt, 10 us hold), 2.023 V (fast, 10 us) and 1.848 V at the slow
corner (schematic with the extracted bandgap core); before the slope cell's last change it
peaked at 2.003 and 2.065 V (`signoff sim signoff/jinsupply.toml brownout --corner C --samples 0
--at vlow=1.84`). The mechanism is in the design failures ("Return from a dip just above
the trip").

Every attempt below was run on a modified copy of the cell named and not kept. The figures are
the peaks after the dip to 1.86 V (attempts 1 to 3, before the lockout moved its highest trip)
or 1.84 V (attempt 4), for a 10 us and a 100 us hold.

| # | change | command | tt | fast | other rows |
|---|---|---|---|---|---|
| 0 | none (lockout and slope feed-forward in) | `signoff sim signoff/jinsupply.toml brownout --corner tt,fast --samples 0` | 1.991 / 1.959 V | 2.050 / 2.014 V | |
| 1 | slope cell's CY from 55 to 65 um (ngspice on copies of the sign-off's decks) | `ngspice -b run.sp` in copies of the brownout and linestep runs | 2.142 V (10 us) | 2.261 V (10 us) | line step 138 mV at tt |
| 1b | CY from 55 to 45 um, as 1 | as 1 | 1.946 V (10 us) | 1.992 V (10 us) | line step 116 mV at tt, over our 90 mV |
| 2 | EA's lift limit MPBL four times wider (64 uA), as 1 | as 1 | 1.990 V (10 us) | 2.049 V (10 us) | line step unchanged |
| 3 | a lift on a fast output rise in the EA, trip at 1.5 times a 44 nA idle | `signoff sim signoff/jinsupply.toml brownout --corner tt,slow,fast --samples 0` | 1.857 / 1.869 V | 1.899 / 1.913 V | `dc --corner fast`: two of 30 samples latched at 0 V, vout_low missed |
| 4 | the lift of 3, trip at 3 times a 22 nA idle with larger ratio devices (`brownout_peak-lift.patch` against cells/ea.cir) | as 3, at vlow=1.84 | 1.934 / 1.926 V | 1.975 / 1.968 V | dc at tt, slow and fast and startup_mismatch met with their samples |
| 5 | the output window (`output-window.patch`, cells/window.cir and the slope cell's two new ports; taken out): VOUT above +2.2 % steers 32 times a native pair's excess into PG | `signoff sim signoff/jinsupply.toml brownout --corner tt,slow,fast --samples 0` | 1.913 / 1.885 V | 1.959 / 1.910 V | slow corner 1.818 / 1.802 V; line step with 5 us edges 98.3 mV (tt), 132.1 mV (fast) |
| 6 | the slope cell as a class-AB FVF, sink gate held by a native at VGS = 0 (`linestep_slow-fvf.patch` against cells/slope.cir with the window patch applied) | `signoff sim signoff/jinsupply.toml brownout --corner tt --samples 0 --at vlow=1.84` | 1.884 / 1.907 V | not run | power good fell during the dip; line step with 5 us edges 143.8 mV (tt) |
| 6b | only the sink side of the slope cell as an FVF, MPD kept as a diode (`linestep_slow-fvf-sink.patch` against cells/slope.cir with the window patch applied) | as 6 | 1.912 / 1.912 V | not run | line step with 5 us edges 148.8 mV (tt) |
| 6c | as 6b, the sink's gate pulled down by a quarter of MPD's current (`linestep_slow-fvf-sink-ab.patch`) | not run | not run | not run | line step with 5 us edges 184.6 mV (tt), the sink's gate oscillates |
| 7 | not a design: ideal 3·CY·dVIN/dt into PG instead of the slope cell's output | `ngspice -b run.sp` in copies of the run folders of 5 and of `--corner fast` | 1.831 / 1.831 V | 1.850 V (10 us) | with a first-order lag of 0.3 us, 1.874 V at tt (10 us) |

The lift of attempt 4 is safe at rest with mismatch but still misses the row at tt and fast,
so it is left out (design failures, "Lift on a fast output rise firing at rest under
mismatch"). What is left to try: a lift that cannot hold itself on (released once VOUT has
fallen, or limited in time), mirrors in strong inversion, or a slow-mode EA with more current
to move the gate while the pass device leaves triode.

Attempt 5 narrowed the miss without a trip that mismatch can set at rest, but it was taken out
again: with the window and the current limit both on the pass gate, the operating points of
the dc, dropout and loop benches fell into the reference's off state or jumped between
solutions (design failures, "Operating points lost with the window and the limit together").
Its remaining delay is the time its pair needs to pull its output node 0.6 V under VIN before the
copy into PG conducts (design failures, "Line step with 5 us edges and the return from
1.84 V").

Attempts 6, 6b and 6c are left out. In 6 the sense node sticks above VIN after the fall (design
failures, "Held sense node with a capacitively coupled sink"), and in 6b and 6c the sink's gate
winds up or oscillates (design failures, "Sink-side FVF winding up"). Row 7 shows that a
feed-forward without lag would meet the row at tt and at the fast corner, and that a lag of 0.3
us would still meet it at tt.
