Design review
=============

The plan was read a second time against the specification, working concrete cases through it.
Each case that held is kept below with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 34 10 34 22

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The dummy column fires the sense strobe a fixed delay after its own read-1. A column whose
       net sense current is two sigma low decides later than the dummy plus that delay, so the
       strobe captures the idle value and a stored 1 reads as 0. The macro bench has no
       mismatch and the margin bench is DC, so no row sees it.
     - high
     - The strobe delay is checked against the columns' own decisions: the macro bench prints the
       least slack between every read-1 decision and SE at each corner, and a transient
       mismatch run of a column with the dummy column together is to set the delay.
     - row strobe_slack_ns (macro bench, every corner); the mismatch run is listed as pending
   * - PD rising just after a clock edge reaches the bias and clock enables only at the fifth
       falling edge (two synchroniser stages, one cycle to drain the access in flight, one more
       before the bias drops). A user stopping CLK after three cycles leaves the comparators,
       reference and bias on for the whole power-down.
     - high
     - The pin table requires at least five CLK cycles after PD rises, after which CLK may stop
       low. The park bench stops the clock after exactly five cycles and checks that bias,
       clock enable, every wordline and Q are low, then takes the current.
     - rows park_high_samples and park_settled_current_ua (park bench)
   * - The wake-up figure taken as the first read after which all reads are right forgives
       wrong data returned by reads accepted with RDY high before it.
     - high
     - The wake bench prints t_wake_ns only when every read accepted with RDY high is right,
       from the first on, and prints the count of wrong ones.
     - rows wake_ns and wake_wrong_reads (wake bench)
   * - Comparator and amplifier outputs cut in power-down float, and over a long power-down at
       ff_1v98_85 leakage can take them to mid-rail, where the gates they drive conduct.
     - medium
     - Every cut node that drives a powered gate is clamped to a rail in power-down (amplifier
       output high, comparator output low, VB, PBIAS and REFP defined). The park bench takes the
       current again after 1 ms of power-down, from the settled state.
     - row park_settled_current_ua (park bench)
