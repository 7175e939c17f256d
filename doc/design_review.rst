Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the
requirements and the plan. They worked concrete cases by hand and reported faults that they could show.
A second reading of the plan and the specification added cases R1 and R2. The table keeps each finding,
what was done about it and the run that covers it. Runs are ``signoff run signoff/metia.toml`` unless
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
     - Split tails with an rppd resistor between the sources, 1 + g_m R_S / 2 of 2.2 at tt. The channel
       still misses the THD row, for the reason under R3.
     - Row ``thd`` at every corner (open). A scratch copy of the thd deck that also writes the core's and
       the post amplifier's outputs, used while designing and not part of CI.
   * - DR2
     - The Z_core equation left out the feed-through of R_f, which puts the step at 20.5 dB.
     - high
     - R_f sized as Z_core (1 + a) / a + 1 / g_m and trimmed by unit counts against the ac bench. The step
       is 19.91 dB at tt.
     - Rows ``zt_sens``, ``zt_over`` and ``step`` (30 samples). The planted fault ``rf_unit_missing``
       must fail ``step``.
   * - DR3
     - Photocurrent drawn from inp lowers the core's input common mode by I R_f / 2, which squeezes the
       tail and the follower sinks at slow.
     - high
     - Every bench draws current from inp. The tail is 480 um / 4 um, and the followers are 72 um wide to
       lower their V_GS. At slow the tail keeps 0.11 V and the sinks 0.16 V at the pulse extreme.
     - Own rows ``tail_headroom``, ``sink_headroom_p`` and ``sink_headroom_n`` from the pulse bench.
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
       CI). The 30 step samples lie from 19.80 to 20.01 dB.
     - Row ``step`` (30 samples).
   * - DR8
     - At minimum length r_o sets the loop gain rather than RL.
     - medium
     - The pair and loads use L = 1 um. In the overload range the RL segment sets R_o. The sensitive range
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
     - The case holds. Own rows at 1.08 V and 85 C for each process corner were added, and the sink
       V_DS there is 0.11 V at ss, so the rows stand open.
     - Own rows ``main_hot_low``, ``sink_hot_low`` and ``thd_hot_low`` (open).
   * - R2
     - The transimpedance and bandwidth rows can pass on the schematic core while the extracted core,
       which binds them, has more feedback capacitance.
     - high
     - The case holds for the plan. The core is not drawn yet, so its rows are judged on the schematic
       and the extracted run is listed as not built.
     - Pending item ``ac_extracted``.
   * - R3
     - The single-ended photocurrent swings the core's input common mode by I R_f / 2 at 1 MHz. The tail's
       finite output resistance turns that swing into gain modulation, so the core alone makes more than
       1 % HD2 in the overload range.
     - high
     - Found on the transistors. Four attempts are recorded in the design notes. The THD row is open.
     - Row ``thd`` (open).
