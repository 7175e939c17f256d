Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
requirements and the plan. They worked concrete cases by hand and reported faults that they could show.
A second reading of the plan and the specification added cases R1 and R2. Measurements of the first
channel gave R3 to R9, and the plan's Revision 1 was read once more by a reviewer given only the
specification and the plan, which added DR10 to DR12. Operating points and runs of the drawn channel over
the whole supply and temperature range gave R10 to R15, and Revision 2 was read in the same way as Revision 1
and gave DR18 to DR22. A review of the landed channel with the clamp and the ALR gave R16 to R23, and a
reading of the documents against the runs gave R24. The table keeps each finding, what was done about it
and the run that covers it. Runs are ``signoff run signoff/metia.toml`` unless
another command is named, and every figure quoted here comes from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR1
     - The open-loop post amplifier distorts the THD input. With 59 mV DC plus 59 mV peak at its input an
       undegenerated pair makes about 2.5 % HD2 at tt.
     - high
     - Split tails with an rppd resistor between the sources. The post amplifier was later resized for
       both temperature ends (DR12).
     - Row ``thd`` at every corner. ``make stages`` and ``make postamp-alone``.
   * - DR2
     - The Z_core equation left out the feed-through of R_f, which puts the step at 20.5 dB.
     - high
     - R_f sized as Z_core (1 + a) / a + 1 / g_m and trimmed by unit counts against the ac bench. The step
       is 19.94 to 20.20 dB over 30 samples with the extracted core.
     - Rows ``zt_sens``, ``zt_over`` and ``step`` (30 samples). The planted fault ``rf_unit_missing``
       must fail ``step``.
   * - DR3
     - Photocurrent drawn from inp lowers the core's input common mode by I R_f / 2, which squeezes the
       tail and the follower sinks at slow.
     - high
     - Every bench draws current from inp, and the pair runs near weak inversion. The CM reference was
       first raised to 0.80 V and later set by the operating range (R10, DR18). The tails keep V_DS at
       or above V_DSAT at the peaks and the sinks 0.28 V at the pulse extreme at slow (extracted core).
     - Own rows ``tail_margin`` (headroom bench, in place of the fixed 0.15 V row ``tail_headroom``),
       ``sink_headroom_p`` and ``sink_headroom_n`` from the pulse bench.
   * - DR4
     - Range switches are weak near 0.7 V. An NMOS switch there measured 1.9 kOhm for 20 um.
     - high
     - PMOS switches with their n-well on the source. The RL segment is switched at its centre, and the
       R_f switch sits at the output end.
     - Rows ``thd``, ``pm_sens``, ``pm_over`` and the ac rows at slow and fast.
   * - DR5
     - A start-up bench judged on supply current passes a bias that never starts.
     - medium
     - The start-up bench measures the time until ib_core first exceeds 10 uA, and a run that never
       crosses has no figure and fails. The 1 ms ramp and the start-up branch's residual are own rows.
     - Rows ``startup``, ``startup_slow_ramp`` and ``startup_residual``.
   * - DR6
     - A latched or wrong-way loop could pass the stab and offset rows.
     - medium
     - The stab post script exits non-zero unless the loop gain at 10 kHz has a positive real part above 1.
       The idle bench prints vcm - vref and the core's bias diode voltage, each with its own window.
     - Rows ``pm_sens``, ``pm_over``, ``pm_cmfb``, ``vcm_error`` and ``bias_diode``. The stab tests in
       ``tests/test_post.py``. The planted fault ``cmfb_inputs_swapped`` must fail ``main``.
   * - DR7
     - A 6 % bias-current sigma moves the step through the overload loop gain.
     - medium
     - The bias mirrors use large devices (sigma 1.24 % in a 30-sample run of the start-up bench outside
       CI). The 30 step samples lie from 19.92 to 20.23 dB.
     - Row ``step`` (30 samples).
   * - DR8
     - At minimum length r_o sets the loop gain rather than RL.
     - medium
     - The loads use L = 1 um and the pair L = 0.5 um near weak inversion. In the overload range the RL
       segment and the degeneration set the loop gain. The sensitive range
       is still limited by r_o, which is recorded in the design notes.
     - Rows ``pm_sens``, ``pm_over`` and the ac rows at every corner.
   * - DR9
     - The Z-over-corners budget had no room for the switch resistance.
     - medium
     - Switch resistance is counted inside R_f and RL. The stack is tabulated for each corner in the
       design notes.
     - Rows ``zt_sens`` and ``zt_over`` at slow and fast.
   * - R1
     - At 1.08 V and 85 C the post amplifier's load drop grows with the constant-gm current, which no
       corner covers, and the follower sinks lose their headroom.
     - high
     - The case holds. Own rows at 1.08 V and 85 C for each process corner were added. The followers
       were widened and the post amplifier got a bleed that holds its load drop when hot (DR12).
     - Own rows ``sink_hot_low``, ``main_hot_low`` and ``thd_hot_low``.
   * - R2
     - The transimpedance and bandwidth rows can pass on the schematic core while the extracted core,
       which binds them, has more feedback capacitance.
     - high
     - The case held. Extracted, the off R_f switches put 31 fF from outp to xp, which acts as
       feedback capacitance in the sensitive range, so the bandwidth fell from 84 to 67 MHz and the
       ratio reached 1.58 at fast. Cross-coupled capacitors (xp to outn, xn to outp) cancel it. With the
       extracted core the sensitive bandwidth is 78.7 to 80.3 MHz and the ratio at most 1.34.
     - Rows ``zt_sens``, ``zt_over``, ``bw_sens``, ``bw_over``, ``bw_ratio``, ``step`` and the phase
       margins, every bench on the extracted core (the core's layout key in signoff/metia.toml).
   * - R3
     - The single-ended photocurrent swings the core's input common mode by I R_f / 2 at 1 MHz (155 mV
       p-p at tt on the first core). Held by ideal injection in a bench copy, the first core still
       made 0.95 % HD2 at tt and 1.83 % at slow, so about a third of its 1.42 % and 3.44 % came from the
       CM swing at the tail and the rest from the pair.
     - high
     - Revision 1 core: degenerated split tails and a pair near weak inversion, so the CM swing reaches
       the gain only through 1 / D. The input CM still swings 133 mV p-p at tt, and the core makes
       0.06 % HD2 at tt and 0.27 % at slow.
     - ``make stages`` (doc/records/stages.txt). Row ``thd`` at every corner.
   * - R4
     - The first core made 1.42 % HD2 at tt and 3.44 % at slow. Its pair ran from 0 to 110 mV of
       differential input at full scale, on one side of balance, with 1 + a_over of only 2.8. The post
       amplifier added 0.3 % at tt and 1.3 % at slow.
     - high
     - Revision 1 as planned: one rppd unit between the split tails' sources (D of 3.6), shorted by an
       NMOS switch in the sensitive range, RL over raised to 3 units a side, CM reference raised to
       0.80 V. The post amplifier was resized for both temperature ends. Channel THD 0.29 % at tt,
       0.77 % at slow, 0.27 % at fast, and 0.23 to 0.56 % at 1.08 V and 85 C (extracted core).
     - Rows ``thd`` and ``thd_hot_low``. ``make stages`` prints each stage's HD2 and HD3 at tt, slow,
       fast and 1.08 V / 85 C for each process corner.
   * - R5
     - Shorting the three range switches ideally moved Z_core over by 8 % at tt and 14 % at slow,
       against 3 % planned.
     - medium
     - The R_f switch is 90 um wide and sits where the output CM is now 0.80 V, the RL switch sees
       3 kOhm a side. Shorting all three moves Z_core over by -2.05 % at tt and -3.38 % at slow, the R_f
       switch alone by -2.92 % at slow (schematic).
     - ``make switches`` (doc/records/switches.txt).
   * - R6
     - The CMFB loop gain of about 13 dB let the core's output CM swing 43 mV p-p at full scale, which
       adds to the tail's swing.
     - medium
     - Error pair 288 um / 0.5 um with a 0.53 mA tail. The swing is 12.4 to 12.8 mV p-p at the three
       corners, and the CM margin is 58 degrees.
     - Own row ``core_cm_swing`` from the thd bench. Row ``pm_cmfb`` at every corner, and the CMFB
       margin at ss, 1.32 V, -40 C in ``make crossings``.
   * - R7
     - Margins for extraction were thin. zt_over at slow sat 0.23 dB inside its window and main at
       slow 0.24 dB.
     - medium
     - Centred on the schematic with at least 0.6 dB to spare. With the extracted core zt_over runs
       from 64.97 to 67.46 dBOhm and zt_sens from 85.17 to 87.35 dBOhm, and main is at most 1.45 dB.
     - Rows ``zt_sens``, ``zt_over`` and ``main`` on the extracted core at every corner.
   * - R8
     - The stab bench opened the loop in a copy of the schematic netlist, so it would never see the
       drawn core.
     - medium
     - The stab bench is a command bench. It opens the loop in a copy of the netlist that signoff
       simulates for that run, schematic or extracted, and fails when the pair is not found.
     - Rows ``pm_sens``, ``pm_over`` and ``pm_cmfb``. tests/test_loop_break.py and
       tests/test_stab_bench.py.
   * - R9
     - requirements.txt pinned nothing, so a new release could break CI on a clean machine.
     - low
     - Exact versions of numpy, spicelib and pytest.
     - .ci/run on a clean clone.
   * - DR10
     - Degeneration raises R_o,over by about D, so the loads' r_o and drain capacitance weigh more. Wide
       loads at low V_SD can pull the sensitive output pole down and push the bandwidth ratio up.
     - high
     - The loop gain comes mostly from g_m1 (5.2 mS near weak inversion), RL over is 3 kOhm a side.
       The loads are 160 um / 1 um for their V_SD at 1.08 V. Sensitive bandwidth 78.7 to 80.3 MHz on the extracted core (R2),
       ratio at most 1.35 (fast), sources at 0.32 V or more at rest at slow.
     - Rows ``bw_sens``, ``bw_over``, ``bw_ratio``, ``pm_sens`` and ``pm_over`` at every corner, on the
       extracted core.
   * - DR11
     - 25 dB of CM loop gain at 1 MHz leaves more than 10 mV p-p of output CM swing, and an error
       amplifier dominant pole would cut the margin to about 48 degrees.
     - medium
     - The output CM node stays the dominant pole. The error pair's gate capacitance against the sense
       capacitors rolls the loop off above a few MHz, so the crossover stays below the vcmfb pole
       (near 100 MHz, set by the load gates). Swing 12.4 to 12.8 mV p-p, margin 58 degrees.
     - Own row ``core_cm_swing`` and row ``pm_cmfb`` at every corner.
   * - DR12
     - Under the constant-gm bias the post amplifier's HD2 grows toward -40 C, and its load drop toward
       85 C squeezes its pair and the followers.
     - medium
     - Post amplifier load 1.12 kOhm (0.31 V drop at -40 C), and a PMOS bleed into each load whose
       current rises faster than the bias when hot, so the drop stays near 0.33 V at 1.08 V and 85 C.
       Followers 250 um / 0.25 um. Alone with the core's full-scale output it makes 0.23 % at tt,
       0.36 % at slow and 0.40 % at fast, and 0.52 % at ff, 1.08 V, 85 C (missed in that record). In the
       channel with the extracted core the hot low-supply THD is 0.23 to 0.56 %.
     - ``make postamp-alone`` (doc/records/postamp_alone.txt). Rows ``thd``, ``thd_hot_low``,
       ``main_hot_low`` and ``sink_hot_low``.

Review of the post amplifier bleed
----------------------------------

The bleed in the post amplifier (DR12) goes beyond Revision 1. It was built and measured first, and then
read by one reviewer with no part in it, given only the specification, the plan and a one-page
description of the change. The reviewer ran single-device ngspice checks and no channel deck. The runs
named below were made on the schematic after the review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR13
     - The bleed's output conductance (11 to 49 uS at rest) shunts R_D and lowers the post amplifier's
       gain by an estimated 0.11 to 0.46 dB over the corners, so Z at tt is no longer centred within
       0.1 dB.
     - medium
     - No change. With R_S at 556 Ohm the schematic channel held every Z window with at least 0.7 dB to
       spare (zt_sens 85.09 to 87.27 dBOhm, zt_over 64.89 to 67.38 dBOhm). R_S was then lowered to
       547 Ohm for Z over at ff, 1.08 V, 85 C. With the extracted core Z at tt sits 0.27 dB
       (sensitive) and 0.20 dB (overload) above the centre, and every window keeps at least 0.56 dB.
     - Rows ``zt_sens``, ``zt_over``, ``main`` and ``main_hot_low``.
   * - DR14
     - The bleed rises about 10 % from 1.08 to 1.32 V, so at 85 C and 1.32 V its PMOS has 0.18 to
       0.25 V of V_SD and its own HD2 was estimated at 0.5 to 0.7 %.
     - medium
     - The case was run on the channel. THD at 85 C and 1.32 V is 0.22 % (tt), 0.22 % (ss) and
       0.26 % (ff) with the transimpedance inside its windows. A bleed cut by 20 % was also run and
       raised the hot low-supply THD from 0.15 to 0.20 % to 0.28 to 0.59 %, so the bleed was kept.
     - ``signoff sim signoff/metia.toml thd --at vdd=1.32 --at temp=85`` and ``ac`` likewise, at tt,
       slow and fast, on the schematic with R_S at 556 Ohm (a run made once, outside CI, not repeated
       after the last R_S trim).
   * - DR15
     - The bleed's temperature slope rests on the kit's threshold step between L = 0.5 um and 2 um,
       which no corner varies. With 20 mV more on the short device the reviewer estimated THD over 1 %
       at 85 C and 1.32 V.
     - high
     - Measured in a scratch copy of the post amplifier (R_S at 556 Ohm) with 20 mV in series with M6's gate: THD 0.64
       to 0.91 % and both Z inside their windows at tt and ff at 1.32 V, 85 C, at ff at 1.08 V, 85 C
       and at slow; with -20 mV, 0.12 to 0.72 %. The margin is thin, and a bleed from a branch with a
       defined temperature coefficient is the better design for a later revision.
     - The sensitivity run above, recorded in the design notes. sf and fs corners not run.
   * - DR16
     - Each bleed device adds about 45 nA rms at the post amplifier's output, 3.0 nA at the photodiode,
       the whole noise share of the post amplifier.
     - low
     - No change. The noise row is a stretch row at 20 nA, and the channel gives 14.4 nA at tt with the extracted core
       (1 kHz to 50.1 MHz; 13.3 nA before the noise sweep was extended from its 44.7 MHz end).
     - Row ``noise`` (stretch).
   * - DR17
     - The change's text said the load drop stays at 0.31 V cold. The bleed takes 38 uA there, so the
       drop is 0.27 V and the bleed PMOS keeps about 0.13 V of V_SD at the highest output.
     - low
     - Text corrected. The post amplifier alone gives 0.36 % HD2 at slow.
     - ``make postamp-alone`` at slow; row ``thd`` at slow.
   * - DR19
     - f_HP = Z(0) g_m,int g_m,src / (2 pi C_int) follows the range's transimpedance, so an ALR sized for
       the sensitive range settles too slowly in the overload range (over 1 ms for a 0 to 50 uA step).
     - high
     - The error amplifier's tail, and with it g_m,int, is switched by ten with the range pin; C_int is
       fixed. f_HP at 100 uA is 3.11 and 3.17 kHz at tt in the two ranges, and the overload range settles
       in 234 to 311 us at the three corners. With 45 um sources f_HP at ff, 1.32 V, -40 C is 4.49 and
       4.67 kHz, and the sensitive range settles in 984 us at ss, 1.08 V, 85 C.
     - Rows ``alr_settle_sens``, ``alr_settle_over``, ``alr_fhp_sens`` and ``alr_fhp_over`` at every
       corner; ``signoff sim`` of alr_step and alr_fhp at ss, 1.08 V, 85 C and ff, 1.32 V, -40 C.
   * - DR21
     - A single source into inp can only lower the output, so a part with a negative offset parks the
       integrator at a rail and moves the output by its offset when ambient arrives.
     - medium
     - Two matched sources, the inn one driven as 0.75 uA less three times the inp one through 1/15 and
       1/45 copies, with about 0.2 uA each at balance. Negative offsets are nulled down to -12.3 mV
       (ff, 1.32 V, -40 C) to -22.0 mV (fast) in the sensitive range, a tenth less than before the start
       clamp; the rest is left until ambient arrives.
     - Rows ``alr_residual_sens``, ``alr_residual_over`` and ``alr_noise``; rows ``alr_offset`` and
       ``alr_hold`` over 30 mismatch samples (R18).
   * - DR22
     - A fault with the error amplifier's inputs swapped is invisible to AC and to an operating point,
       which can land on the right equilibrium.
     - medium
     - The residual is read at the end of a transient, against the output read with the ALR off in a short
       run before it. With the loop on, the operating point of the faulty copy started latched at a
       rail, where a reference read with the loop on also hid it. The long run now raises alr from the
       operating point with alr low, because on the reworked core the operating point with the loop on
       failed at slow and the transient started from a state of ngspice's own.
     - Fault ``alr_inputs_swapped`` against row ``alr_residual_sens``; the ALR stab bench fails a loop
       without negative feedback at 1 Hz.
   * - R10
     - At ss, 1.08 V, 85 C the core's PMOS loads sat at 0.243 V of V_SD against a V_DSAT of 0.250 V with
       no photocurrent, because the CM reference rose 92 mV from -40 to 85 C. The extracted channel
       there gave bw_sens 52.5 MHz, a ratio of 1.53 and a step of 20.66 dB.
     - high
     - Loads 320 um / 0.8 um and a PMOS replica in the CM reference (0.50 mV/K at ss). The loads keep
       112 mV over V_DSAT at rest and 47 mV at the peaks there (design notes, operating range).
     - Rows ``load_rest_margin``, ``load_peak_margin``, ``tail_margin`` at 1.08 and 1.32 V, -40 and
       85 C at every process corner, and the rows ``*_hot_low``.
   * - R11
     - The crossing record ran the schematic netlists, so no AC row had been run at 1.08 V and 85 C with
       the drawn core, and its figures there (CM loop 7 dB, CM swing 40 mV) were from the schematic.
     - medium
     - Own rows at 1.08 V and 85 C at every process corner on the extracted core (zt, bw, bw_ratio at
       most 1.4, CM swing). ``make crossings`` runs the netlist that signoff simulates and adds ss at
       1.08 V and 85 C.
     - Rows ``zt_sens_hot_low``, ``zt_over_hot_low``, ``bw_sens_hot_low``, ``bw_over_hot_low``,
       ``bw_ratio_hot_low``, ``core_cm_swing_hot_low``; doc/records/crossings.txt.
   * - R12
     - The overload output folds above about 300 uA (tt) and 200 uA (slow); at slow a 400 uA pulse
       reads with the wrong sign.
     - high
     - Input clamp metia_clamp, DR20.
     - The clamp rows and ``make compression``.
   * - R13
     - 20 uA of ambient fills the sensitive range, and nothing removed it.
     - high
     - Ambient-light rejection loop, metia_alr (DR19, DR21, DR22).
     - The ALR rows.
   * - R14
     - Thin margins: the stretch bandwidth missed in the sensitive range (78.7 and 78.8 MHz), pm_cmfb was
       55.7 degrees at fast against the plan's 60, and the tails kept 0.154 V at slow against 0.15 V.
     - low
     - The fixed tail rule is replaced by V_DS less V_DSAT (row ``tail_margin``, thinnest +2.4 mV at
       slow). pm_cmfb fell to 47.9 degrees at fast with the wider loads, above the row's 45 degrees
       and below the plan's 60. The stretch bandwidth is followed in the design notes.
     - Rows ``tail_margin``, ``pm_cmfb`` and ``bw_sens_stretch``.
   * - R15
     - The own window of zt_over_core sat 0.17 dB under the fast corner's value.
     - low
     - No change of window. With the new loads the core alone gives 60.51 dBOhm at fast, 0.21 dB inside.
     - Row ``zt_over_core`` in signoff/metia_tia_core.toml.
   * - DR18
     - The core's stack at ss, 1.08 V, 85 C, overload, 100 uA peak does not close with the landed sizes:
       the loads need vcm at or below about 0.70 V while the tails need 0.74 V or more, so the reference
       alone cannot close it.
     - high
     - Closed on paper first (design notes, operating range), then with wider loads and a reference
       whose rise with temperature is 0.50 instead of 0.74 mV/K. Wider tails were tried and raised the
       core's HD2 at slow (0.27 to 0.36 %), so they stayed. ``thd_hot_low`` is 0.15 to 0.27 % and
       ``main_hot_low`` at most 1.36 dB.
     - Rows ``tail_margin``, ``load_rest_margin``, ``load_peak_margin``, the ``*_hot_low`` rows,
       ``thd_hot_low`` and ``main_hot_low``; doc/records/crossings.txt on the extracted core.

Review of revision 2: the input clamp
-------------------------------------

Revision 2 of the plan was read by one more reviewer given the specification, the plan and the landed
schematics. Of its findings, DR20 concerns the input clamp and is kept here. The others concern the
core's operating range and the ambient-light loop.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - DR20
     - A clamp small enough for the input's capacitance (30 fF) cannot go from 1 uA at the 100 uA peak
       to about 5 mA within the 0.25 V that the core leaves at slow before it folds, and at ss,
       1.08 V, 85 C a 5 mA pulse takes inp below 0.1 V. Carrying 5 mA needs about 180 fF per input.
     - high
     - Pulses are limited to 2 mA and the clamp to 80 fF per input. The clamp is an NMOS follower
       driven by an integrating loop, so its own slope no longer has to span the window: it carries
       at most 25 nA at the 100 uA peak and holds inp at 0.35 to 0.44 V with 2 mA, with 73.5 fF per
       input at worst. Edges faster than 10 ns still take inp below 0.1 V at slow.
     - Rows ``clamp_hold_sens`` to ``clamp_capacitance`` at every corner; ``make compression`` to
       2 mA in both ranges; ``make clamp-edges``.

Review of the landed channel: margins and the ALR
-------------------------------------------------

The channel with the clamp and the ALR was run as a new user would run it, on a clean clone with an empty
HOME, and its last whole run was read row by row. The fixes were run with ``signoff run
signoff/metia.toml`` on the extracted core unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R16
     - Rows that pass by a hair: tail_margin 2.4 mV at slow, 1.08 V, -40 C; pm_cmfb 47.7 degrees at fast
       against the plan's 60; core_cm_swing_hot_low 14.66 mV of 15 at slow; zt_sens_hot_low and
       zt_over_hot_low 0.91 and 0.68 dB inside their floors at fast; the ALR residual 8.75 mV of 10 at
       ss, 1.08 V, 85 C; clamp_hold_over 0.97 at slow.
     - medium
     - The CMFB gains an integrating path into vcmfb and a short, faster diode on twice the current:
       pm_cmfb 70.1 / 73.7 / 66.3 degrees, 74.9 / 78.5 / 70.8 at 1.08 V, 85 C, CM swing there 6.4 /
       8.2 / 5.1 mV. Tails and their diode at L = 3.5 um and vref 25 mV higher: tail margin at least
       23.9 mV, load peak margin at least 40.6 mV. A lower vc in the ALR: residual 4.51 mV at ss,
       1.08 V, 85 C, but 7.23 mV at ff, 1.08 V, 85 C (pending). The Z windows keep 0.65 / 0.55 dB
       (overload) and 0.88 / 0.67 dB (sensitive) below and above; moving them down would take the
       rows with ambient further out. clamp_hold_over is 0.967 at slow. Costs: power 4.15 mW at tt
       (3.12 before), THD 0.85 % at slow (0.75).
     - Rows ``pm_cmfb``, ``core_cm_swing_hot_low``, ``tail_margin``, ``load_peak_margin``,
       ``alr_residual_sens_hot_low`` and ``alr_residual_over_hot_low``; stab at 1.08 V, 85 C with
       ``signoff sim``.
   * - R17
     - With the ALR carrying 100 uA the sensitive Z at 1 MHz falls by 0.85 dB at tt and 1.33 dB at slow,
       from the inp source's own output conductance, and at ff, 1.08 V, 85 C it would leave its window.
     - high
     - Own rows from the alr_fhp bench's AC: Z with ambient inside the windows and its change from alr
       low at most 0.5 dB. The sensitive change is 0.90 / 1.38 / 0.60 dB and 83.83 dBOhm at ff, 1.08 V,
       85 C, pending. Three cascoded sources were run; the best gave 0.56 dB at ss, 1.08 V, 85 C but
       61.6 nA of noise with ambient and was not kept (design notes).
     - Rows ``zt_sens_ambient_*`` and ``zt_over_ambient_*`` at every corner and at 1.08 V, 85 C.
   * - R18
     - DR21 named the ALR residual over mismatch as its cover, and no such run existed.
     - medium
     - Bench alr_mismatch: 30 samples at tt, alr high, offset sigma 8.15 mV with the loop on, read
       9.8 ms after alr rises, every sample within 7.04 mV of its own zero-ambient output with 50 uA of
       ambient.
     - Rows ``alr_offset`` and ``alr_hold`` (30 samples).
   * - R19
     - The offset row went from 4.04 to 4.96 mV sigma with no change to the core, and the notes did not
       say why.
     - low
     - Four seeds on one netlist give 4.58 to 6.05 mV, and the ALR and clamp removed leave 4.96 mV. The
       fifth bias output re-deals every later device's mismatch draw (design notes, checks made once).
     - Row ``offset``.
   * - R20
     - A pending line carried a stale figure, and the design notes' stretch section the same.
     - low
     - Every pending line now carries the last whole run's figure.
     - signoff/pending against the last run.
   * - R21
     - The ALR and clamp benches had not run at sf and fs, nor at the crossings.
     - medium
     - ``make crossings`` runs the clamp and alr_step benches too, at twelve crossings including sf and fs
       at 1.08 V, 85 C and 1.32 V, -40 C.
     - doc/records/crossings.txt.
   * - R22
     - Resistive degeneration of the ALR's sources, named as the next step for alr_noise_ambient, was not
       tried.
     - low
     - Tried on the cascoded source's top device: 43.6 nA at tt and 0.51 dB of Z with ambient, not kept.
       The floor 4kT I / V needs 66 mV of drop at 50 uA for 25 nA, which the headroom at 1.08 V cannot
       give. The row stays pending.
     - Row ``alr_noise_ambient``.
   * - R23
     - ``make main`` on a fresh clone failed for want of the core's layout, and the stages, switches and
       postamp-alone records still came from the first drawn channel's schematic.
     - low
     - ``make main`` and ``make test`` build the netlists and the layout first. Stages and switches run
       the netlist that signoff simulates, the switches as every extracted finger, and the three
       records were rerun.
     - ``make main`` on a fresh clone; doc/records/stages.txt, switches.txt and postamp_alone.txt.
   * - R24
     - The datasheet gave the ALR's start and the outputs' common mode for fewer conditions than the
       range, and alr_offset read unsettled samples (6.52 against 8.15 mV).
     - low
     - Both given over corners and crossings; the offset is read 9.8 ms after alr rises.
     - Rows ``alr_offset``, ``alr_hold``; ``make crossings``.
