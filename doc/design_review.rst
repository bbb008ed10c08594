Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and
the plan, and worked concrete cases through it without simulation. A second reading of the plan and the
specification added cases 12 and 13. Cases 14 to 21 come from the review of the plan for the
drawn core, the trim, the enable and the model, and cases 22 to 25 from runs of the first
circuit outside the project. Cases 26 to 32 are the third round of the design review (line
feed-forward, brown-out lockout, power good, CI time and the loop drawn), whose first two came
from runs of the landed circuit on the extracted core with cases the project had not seen.
Cases 33 to 42 are the fourth round (protection, supply rejection at 1 MHz, every block
drawn): 33, 34, 41 and 42 came from runs of the landed regulator with cases the project had not
seen, and 35 to 40 from one fresh reading of the specification and the plan. Each row gives the failing case, its severity, what the
design does about it and the sign-off row or run that covers it. Rows are the names in
``signoff/jinsupply.limits.toml`` and ``signoff/jinsupply.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Supply rejection at 100 kHz had counted open-loop rejection that the Miller loop does
       not have, because the gate and the output both follow VIN through C1 and Cc. With
       β = 1/3 the loop alone gives 20 to 24.5 dB, under 26 dB.
     - serious
     - Cff across Rtop lifts β to about 0.9 above 60 kHz, and the fast tail follows the
       bandgap's bias current so GBW holds over temperature.
     - ``psrr_100k`` at every corner, both input ends and both temperature ends; the loop
       bench prints f_c of each case.
   * - 2
     - The load-step estimate left out the pass gate capacitance C1. With C1 = Cc = 20 pF and
       β = 1/3 the output inductance is about 8 uH and a 9 mA/us edge dips 55 to 80 mV.
     - serious
     - Pass device cut to W of about 5 mm (C1 near 7 pF), Cc near 20 pF, and Cff raises β in
       the MHz band.
     - ``load_step_dip`` at every corner, both input ends and both temperature ends.
   * - 3
     - The input pair's gate capacitance on FB with the divider's 133 kΩ makes a pole near or
       under the fast crossover, and the phase margin at 1 mA falls to 15 to 33°.
     - serious
     - Cff across Rtop compensates the divider.
     - ``pm_fast``; the loop bench prints p2 and f_c of each case.
   * - 4
     - The phase-margin rule was written against GBW, not against the crossover at β·GBW.
     - minor
     - Sized to p2 ≥ 2.5·f_c with f_c = β(f)·GBW.
     - ``pm_fast``, ``pm_slow``.
   * - 5
     - In slow mode the loop could not follow the load back to zero. With only the divider's
       3 uA, p2 sits near 40 kHz and releasing 1 mA in 100 us overshoots by 0.14 to 0.3 V.
     - serious
     - A 10 uA bleeder on VOUT, a slow tail of about 1/80 of the fast one, and slow-mode load
       changes limited to (I + 10 uA)/50 us in the stated conditions.
     - ``function_tt`` and ``function`` (0.1 to 1 mA and back over 500 us); the
       out-of-contract 1 us slow-mode step in ``slow_step_dip`` and ``slow_step_overshoot``.
   * - 6
     - A slow tail 100 to 300 times below the fast one was either unstable at no load or took
       over 1 ms to slew the gate at start-up.
     - serious
     - With the bleeder the slow tail is about 1/80 of the fast one.
     - ``pm_slow``, ``startup``.
   * - 7
     - An ideal 1 mA sink on an unpowered output pulls it far negative in the start-up run.
     - serious
     - Every load present while VOUT is unpowered is a resistor or a sink that falls to zero
       below 0.3 V, in startup, function and every other transient bench.
     - ``startup``, ``function``.
   * - 8
     - The bandgap start-up could release while the core is still in its low-current band; at
       −40 °C with an op-amp offset of the wrong sign, VREF can park near 0.3 V.
     - serious
     - The start-up keeps injecting until the core carries about 70 % of its branch current.
     - ``startup_mismatch`` (20 fixed-seed samples at the slow corner).
   * - 9
     - With VIN up and VDIG absent, a level shifter without static current keeps its
       power-up state, and fast mode at no load has no phase margin.
     - minor
     - mode_ls falls to slow mode when VDIG is absent.
     - ``startup`` (third case, VDIG 200 us late); ``novdig`` prints the output with VDIG
       missing.
   * - 10
     - The output-error stack used ×5 for the op-amp offset instead of
       R3·(1/RPTAT + 1/R1) ≈ 6.2, and the mirrors' matching area was not in the core area.
     - minor
     - Budget carried at 74 mV of 90 mV, with the mirrors' area inside the core.
     - ``vout_low``, ``vout_high`` with 30 samples; ``bgr_opamp_offset``.
   * - 11
     - The model row has no temperature points, while the model must agree across
       temperature.
     - minor
     - The model bench sweeps −40 to 85 °C itself at each corner.
     - ``model_match`` (five temperatures from −40 to 85 °C, both modes, every corner).
   * - 12
     - In slow mode at no load, a 1 V input step in 20 us needs Cc·dV/dt = 1 uA at the gate,
       twice the slow tail, so VOUT could follow VIN out of its ±5 % window. No bench moved
       VIN in time after start-up.
     - serious
     - The case held: the linestep bench measured 172 to 189 mV over the corners, and three
       gate-drive changes did not help (design failures, "Output follows a fast input ramp in
       slow mode"). The slope feed-forward (see 28) now feeds Cc·dVIN/dt into the gate from the
       input's slope, and the row is met at every corner.
     - ``linestep_slow`` (1 V in 20 us, up and back, at every corner).
   * - 13
     - No time was defined between MODE rising and the first burst; a 10 mA step right after
       MODE rises meets an EA whose bias has not settled.
     - serious
     - The pin conditions allow the 10 mA step from 2 us after MODE rises, and the loadstep and
       function benches step the load exactly then. The first EA missed this at the slow corner
       (134 mV), because its fast tail turned on through a weak pass device. The fast legs now
       have source switches, and the tail is at its full current about 0.5 us after MODE.
       The wake dip is now 15 to 21 mV over the corners.
     - ``wake_dip`` in the loadstep bench, and ``function`` (the burst follows MODE by the same
       time).
   * - 14
     - A short EN low (1 to 3 clocks) leaves the bandgap dead for 6 to 60 ms at the slow corner,
       because DONE keeps its charge and the switched supply stops about 1.1 V above ground, and
       EN low does not turn VOUT off at −40 °C.
     - serious
     - While EN is low, bgr_switch opens the bgr's header and pulls its switched supply and
       DONE to VSS; EN-driven devices in the ea and the divider pull IFLAT and IBLEED low, HOLD
       low and the gate to VIN, and an NMOS with 40 kOhm of res_high_po discharges VOUT. DONE
       is a port of the drawn start-up, so nothing inside the drawn cells changed.
     - ``restart`` (EN low for 1, 3 and 300 clocks of 32.768 kHz, slow corner, 20 mismatch
       samples), ``turn_off`` (VOUT 50 us after EN falls, 0.1 and 10 mA, −40 and 85 °C,
       every corner), ``off_current`` and ``wake`` of the enable bench.
   * - 15
     - READY is a timer that cannot see VIN or the reference, so with VIN late it rises over a
       dead rail.
     - serious
     - A power good (a tap 2.5 % above FB against VREF, so FB at 97.6 % of the reference, and
       DONE) reaches ldo_ctrl through two flops and gates READY, whose count restarts when it
       drops. The plan's 95 % would trip at 1.71 V, the band's edge, so the tap sits higher
       (design notes, "Power good").
     - ``pgood_vout`` (VOUT at the PGOOD rise with VIN arriving 100 us after EN, every corner);
       the function bench measures its error from the rise of READY; ``logic_bench`` has a
       VIN-after-EN case on the regulator model.
   * - 16
     - The model takes VEB at a fixed current, while the core's pnp current is PTAT, so it
       errs by +7.4 and −5.1 mV at VOUT at the temperature ends.
     - serious
     - VEB(I, T) from IS and the ideality at two currents, with IQ solved first, measured
       offset gain, mirror output conductance and switch resistance, and a term-by-term budget
       of the 3 mV in the model's notes.
     - ``model_match`` (``model.vout_err_mv``, five temperatures, both modes, every corner).
   * - 17
     - Equal resistor strips cannot be drawn from the schematic's sizes without moving VOUT
       by +29 mV and the R1/RPTAT ratio.
     - serious
     - Every strip is drawn at its schematic length (114, 118 and 26.5 um) in one interleaved
       array, with a dummy of its own length beside each odd strip and a dummy at each end.
     - ``lvs`` of the bgr configuration (sizes within 1 %), and every row of the regulator on
       the extracted core.
   * - 18
     - The trim sense was reversed as written, so code 8 was one step low and the range ran
       the wrong way.
     - minor
     - In r3_trim a high bit opens its switch and puts its units in, so the trim adds code × u.
       The core's short R3 unit is shortened by the trim's resistance at code 8.
     - ``trim_step_min`` (every step upward), ``trim_step_max``, ``trim_low`` and
       ``trim_high`` of the trim bench at every corner.
   * - 19
     - With the enable, the VDIG-missing row loses its meaning.
     - minor
     - With VDIG missing the EN latch is forced off, as the mode latch is forced to slow
       mode, so the regulator is off.
     - ``novdig_vout`` (under 0.1 V) and ``novdig_current`` (under 1 uA) of the ooc bench,
       every corner.
   * - 20
     - The logic testbench took figures that the model does not have.
     - minor
     - The wake-up time (279 us, the slowest of the ``wake`` row) and the trim step (0.48 to
       0.53 %, from the trim bench) are typed into the testbench with their source.
     - ``logic_bench``; the function bench runs the RTL itself with the transistors.
   * - 21
     - The bandgap core does not fit 200 × 200 um.
     - minor
     - Budget of about 250 × 250 um for the three drawn cells.
     - The drawn cells measure 173.8 × 136.0, 106.0 × 85.9 and 83.7 × 70.3 um (38,640 um² in
       all), from ``lvs`` of the bgr configuration.
   * - 22
     - Brown-out in slow mode at 1.8 kΩ: VIN from 3.3 V to 0.5 V for 100 us and back, both in
       10 us. HOLD follows VIN down, the gate is left near 0 V, and VOUT peaks at 2.17 V as VIN
       returns, then sags to 0.9 V while REF recharges.
     - serious
     - A MIM capacitor holds HOLD low while VIN returns with the bias gone, HOLD is lifted by
       eight times the folding bias, and the gate lift is 16 uA through a stronger switch
       (design failures, "Output overshoot after a brown-out"). A brown-out lockout now holds
       the regulator off below about 1.8 V, so every deeper dip returns as a cold start. A dip
       to 1.84 V, above the trip, still overshoots at tt and fast and is open. The
       lockout's thresholds are set by a resistor ratio and hold at every corner and crossing.
     - ``brownout_peak`` (falls to 0, 0.5, 1.0, 1.5 and 1.84 V for 10 and 100 us, every
       corner); ``lockout_release`` and ``lockout_margin`` (every corner, -40 and 85 °C).
   * - 23
     - The slow-mode line step misses at 1 mA as well (about 145 to 181 mV).
     - serious
     - The slope feed-forward (see 28) brings both cases under 90 mV at every corner. The
       linestep bench has a 1 mA case under the same row.
     - ``linestep_slow`` (no load and 1 mA).
   * - 24
     - IPTAT is a copy of the flat leg current, not a PTAT current.
     - minor
     - Renamed IFLAT in the cells, the SPICE levels, the benches and the documents.
     - A name only; nothing to run.
   * - 25
     - ``startup_peak`` covered only a 100 us input ramp.
     - minor
     - The startup bench takes the ramp as a parameter, and the row runs it at 100 us and 10 ms.
     - ``startup_peak`` (``ramp`` of 100 us and 10 ms, every corner).
   * - 26
     - PGOOD fell to 0 V for about 1 us in 7 of 30 mismatch samples at ss, 85 °C, 2.1 V in fast
       mode, on a 1 to 10 mA step with 1 us edges, settled and 2 us after MODE rises, in dips of
       30 to 33 mV. ldo_ctrl samples PGOOD through two flops, so a glitch on a clock edge drops
       READY and MODE, and the regulator carries 10 mA in slow mode for 12 clocks.
     - serious
     - pgood gains hysteresis at VOUT and a filter on its falling edge, longer than any
       in-contract dip and much shorter than a brown-out (see 32).
     - ``pgood_burst`` (PGOOD's lowest level through both steps, at least 90 % of VDIG, every one
       of 30 mismatch samples at the slow corner at 85 °C).
   * - 27
     - Brown-out at a crossing: ss with low passives, 85 °C, 2.1 V, EN high, slow mode at 1 mA,
       VIN to 1.0 V for 100 us with 10 us edges after a start-up from 0 V. VOUT peaked at
       1.953 V (2.079 V at ff in the project's own crossing run), because the core dies and
       IFLAT floats with EN high.
     - serious
     - The lockout cell acts as EN low on the EA and bleeder bias, on HOLD, on the gate and on
       the slope feed-forward while VIN is too low for the core, and holds PGOOD low, so every
       return is a cold start. The brownout bench gained a dip to just above the trip.
     - ``brownout_peak`` (0, 0.5, 1.0, 1.5 and 1.84 V for 10 and 100 us, every corner, and at
       every crossing in ``make crossings``). The dip just above the trip is still missed at tt
       and fast and is on the open list.
   * - 28
     - A single-ended slope feed-forward that must sink 0.87 uA on a falling input idles at
       that current, and a cancelling copy leaves about 270 nA at 3 sigma on the pass gate,
       where 0.1 uA costs about 27 mV at VOUT in slow mode.
     - serious
     - The slope cell is class AB: one sense capacitor on a node held by a PMOS diode on the
       rise and a common-gate PMOS on the fall, each mirrored three times into the gate at a
       shared idle of 14 to 28 nA, so the two outputs cancel but for their mismatch; the sink
       output is cascoded. FAST and OFFA turn it off.
     - ``slope_idle`` (standing current at the gate, at most 20 nA as mean + 3 sigma of 30
       samples, every corner); ``vout_low`` and ``vout_high`` with their 30 samples in slow
       mode; ``linestep_slow``.
   * - 29
     - Lockout thresholds written at 27 °C rest on a VBE or a threshold and move by 20 % or
       more, so at ss and -40 °C the regulator could stay locked out at 2.1 V; DONE cannot
       stand in, since with no core current the start-up has no tail.
     - serious
     - The thresholds are set at the range ends: release at most 1.95 V at ss and -40 °C, trip
       at least 50 mV above the input where the core's current halves, which falls with
       temperature.
     - ``lockout_release`` and ``lockout_margin`` (every corner, -40 and 85 °C), and both rows
       at every crossing in ``make crossings``.
   * - 30
     - An extracted pass device would come back as 500 fingers and multiply the time of every
       regulator bench.
     - serious
     - The regulator's configuration takes netlists of our own for the drawn loop
       (``make pex``): Magic's extraction with each device's fingers merged back into it and
       all its capacitance kept. The pass device comes back as five devices and the EA as 40
       (with its dummies), and MN1 and MN2 stay separate, since fingers merge only when model,
       length and all four nets agree.
     - The pex check of the regulator's configuration and of ``pass``, ``ea`` and ``divider``
       (match with the schematic, at least half of Magic's capacitance); the tests of
       ``tools/merge_fingers.py``; the CI time table in the design notes, from the sign-off
       run with the loop drawn.
   * - 31
     - Six straight 200 um divider strips do not fit 150 × 150 um.
     - minor
     - The divider is drawn in 216.6 × 118.6 um with straight 200 um strips, T B T T B T with a
       dummy at each end.
     - The ``divider`` configuration: DRC, LVS, ``divider_ratio`` (mean and 3 sigma of 30
       samples within ±0.5 %) and its area, ``divider.area_um2``.
   * - 32
     - The power good's offset was understated about twice: 9.1 mV sigma at VOUT from the pair
       and loads, plus the EA's 3 mV, about 29 mV at 3 sigma.
     - minor
     - Hysteresis of at least 15 mV at VOUT, with the filter of 26 for the dip.
     - ``pgood_hysteresis`` (every corner, -40 and 85 °C); ``pgood_burst``; ``pgood_vout`` for
       the rising threshold.

   * - 33
     - No current limit. VOUT shorted through 1 Ω after start-up in fast mode draws 0.68 A at
       tt and 1.17 A at ff, 4.5 V, 85 °C, while the pass device's metal is drawn for about
       10.5 mA.
     - serious
     - Designed, not yet in the regulator: a 1/1000 replica of the pass device with its drain
       held at VOUT by a cascode, compared with a current from IFLAT, whose excess lifts PG with
       a gain of 40, folding back below about 0.9 V at VOUT. It met its own rows, but near
       dropout it acted below 10 mA in some mismatch samples at 85 °C, so it was taken out and
       kept as ``records/current-limit.patch``.
     - Open list (``current_limit``, ``short_rows``). The rows ``short_current``,
       ``short_recovery``, ``short_recovery_peak`` and ``limit_onset`` and the fault
       ``ilimit_replica_drain`` come back with the cell.
   * - 34
     - Lockout margin under mismatch. 30 samples at fast and -40 °C give 80.7 mV nominal with a
       sigma of 11.7 mV, 45.6 mV at 3 sigma against the 50 mV row.
     - minor
     - Sense devices four times larger (sigma 5.1 mV at fast, -40 °C); the nominal margin
       stays under 85 mV, so the sigma is the route taken.
     - ``lockout_release`` and ``lockout_margin`` with 30 samples at -40 °C at every corner (3
       sigma); ``lockout_release_hot`` and ``lockout_margin_hot`` at 85 °C.
   * - 35
     - An output window at +2 % fires in fast mode, where the 10 to 1 mA release overshoots up
       to 33 mV and the MODE edges are budgeted at 30 mV, and a trip from the power good's tap
       moves with temperature.
     - serious
     - Designed, not yet in the regulator: a window cell for slow mode only, armed 3 to 8 us
       after MODE falls, with its own tap and native pairs the size of the EA's, tripping at
       +2.2 % and -2.5 %. It is kept as ``records/output-window.patch`` (see 36).
     - ``mode_fall_dev`` (load from 10 to 1 mA, then MODE falls) for the MODE fall itself; the
       window's silence in the dc, loadstep, MODE-fall and pgood_burst benches comes back with
       the cell (open list, ``output_window``).
   * - 36
     - A window idling at 0.5 uA is too slow: on a 0.26 V/us return VOUT passes from the trip
       to 1.89 V in about 200 ns, and such a comparator takes 200 to 450 ns to act.
     - serious
     - The window's tails were biased by the event (copies of the slope cell's sensed
       currents and 2 pF capacitors from VOUT). It still needed 0.3 to 0.5 us and brought the
       return to 1.913 V (tt) and 1.959 V (fast), and with the current limit beside it the
       operating points of the dc, dropout and loop benches fell into false states, so it was
       taken out. A held sense node in the slope cell did no better.
     - ``brownout_peak`` at every corner and crossing. Still missed at tt and fast and on the
       open list, with its attempts in ``records/brownout_peak.md``.
   * - 37
     - The 1 MHz feed-forward's pole rule gives about 4 dB, not the 7.25 dB needed. 16 dB needs
       a delay sum of at most 69 ns over its poles.
     - serious
     - Not built yet: a fast-mode stage of its own, one common-gate device per direction and
       no mirror.
     - ``psrr_1meg`` (stretch) and ``psrr_100k``; on the open list.
   * - 38
     - A MODE fall dumps the fast feed-forward's charge on PG, 25 to 40 mV at VOUT against the
       30 mV MODE-edge budget.
     - serious
     - Not built yet: outputs steered to VIN and VSS before the stage's bias goes, or a bias
       ramp of 50 us or more.
     - ``mode_fall_dev`` and ``wake_dip`` once the stage is in; on the open list.
   * - 39
     - A top drawn against ``ldo`` would join FB_DIV and FB_EA, so the loop bench could no
       longer break the loop and ``pm_fast`` and ``pm_slow`` would lose their meaning.
     - serious
     - Not built yet: the top is to be drawn and checked as ``ldo_open`` with both pins.
     - ``pm_fast`` and ``pm_slow`` on the extracted top; on the open list.
   * - 40
     - Smaller budget slips: a short row at 60 mA leaves no room for mismatch, a sustained
       short at 20 to 60 mA is several times what the straps carry, the quiescent rows must
       book the replica, and core-minutes differ up to twice between machines.
     - minor
     - The limit was designed for at most 50 mA at fast and -40 °C with a fold-back, and its
       replica's current booked in the quiescent rows (see 33); the CI budget stays at 150
       core-minutes.
     - ``limit_onset`` (20 to 50 mA) and ``short_current`` once the limit is in; ``iq_fast``,
       ``iq_slow``; the CI time table in the design notes.
   * - 41
     - Fast input steps inside the range in slow mode: from the corner's level to 2.2 V and
       back with 5 us edges, VOUT went from 1.560 to 1.986 V at tt and down to 1.109 V at fast.
     - serious
     - The output window brought it to 98 to 132 mV but is not in the regulator (see 36).
     - ``linestep_fast_edge`` (5 us edges, at most 90 mV, every corner); missed and on the open
       list with its attempts. ``linestep_slow`` keeps the 20 us case.
   * - 42
     - The lockout chatters under a weak source: a 10 Ω source sagging from 2.4 to 1.5 V under
       10 mA in fast mode restarted the regulator 23 to 52 times, because the hysteresis was
       smaller than the 100 mV the load drops across the source.
     - serious
     - Hysteresis from a 2 mm piece of the string (84 to 98 mV at -40 °C, capped by the
       release and margin rows at the crossings), a Schmitt trigger on the decision, and a
       release that waits about 1 ms after a trip, while an EN rise with VIN up is not
       delayed. PGOOD waits 52 to 122 us after its bias is up, so it does not pulse at a
       restart.
     - ``weak_source_restarts`` and ``weak_source_pgood`` (at most 3 each, every corner),
       ``weak_source_pgood_low`` (no PGOOD rise with VOUT under 1.71 V); ``wake``.
