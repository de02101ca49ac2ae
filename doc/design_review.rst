.. ============================================================================
.. design_review.rst    findings of the plan's design review
.. ============================================================================

==========================
nitclk design review table
==========================

1 Findings on the plan
======================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below has its failing case, its
severity, the fix taken into the plan, and the test or run that covers it.
Where that test comes with later work, the last column says so plainly.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - ff with trimmed gain at the top of its window: a replica loop near
       37 MHz cuts the margin to 48 degrees and lifts the bandwidth to
       15.2 MHz, while a static oscillator fit still agrees within 14%.
     - high
     - replica_bias bandwidth of at least 100 MHz at ss, pole measured by a
       step at the VIC input and carried by the model.
     - Not yet covered. The replica-pole measurement and the bandwidth and
       margin rows come with the model (pending).
   * - DR-2
     - 450 MHz half-range over 0.25 V needs 1.8 GHz/V; a 1.5 to 1 spread then
       allows 2.7 GHz/V, which gives 14.4 MHz at ff.
     - high
     - Trim target 2.15 GHz/V within 10%, half-range rule per corner,
       Iu = 30 uA.
     - Not yet covered. Bandwidth and margin rows over N at every corner come
       with the model (pending).
   * - DR-3
     - N = 19 and Vcal = 0.25 V give a target difference of 27 counts known to
       2 counts, with linear codes 13 to 21% apart, so one band trims to a
       spread of 1.41.
     - high
     - Divider at 12 during TRIM, geometric gain codes of about 10%, trimmed
       figures from the logic's own rule applied to transistor counts.
     - Not yet covered. kvco_trim rows and the logic test at the ends of the
       code range come with the logic (pending).
   * - DR-4
     - ss, N = 18 to 19 with the VIC 0.8% short: each window reads 126 or 127,
       lock stays set while the divided clock slips a cycle every 0.5 us.
     - high
     - Loss of lock from running totals of reference and divided edges that
       differ by 2.
     - Not yet covered. The logic bench's slow-slip case comes with the logic
       (pending).
   * - DR-5
     - A preset 0.1% off in frequency makes model and transistors differ by 21
       to 28% of the step. A logic released from reset forces the filter and
       restarts the ring. A symmetric ring started from .op does not
       oscillate.
     - high
     - ring_rst start, 8 reference cycles with the pump off to measure the
       ring, then the step. The model starts from the measured frequency and
       the logic is preloaded into LOCK.
     - The loop bench (lock_typical at tt). The model comparison
       (model_agreement) is pending.
   * - DR-6
     - A ring at 0.45 mA a stage gives 2.8 ps at N = 19 and 3.6 ps at N = 12,
       and ring and band-reference noise alone reach 4.6 ps.
     - high
     - Ring at 1.4 mA a stage at 4.75 GHz, band reference filtered below
       1 MHz with a bypass in RESET, replica amplifier of at least 0.4 mA.
     - Not yet covered. The budget bench (jitter by source at N = 12 and 19)
       is pending.
   * - DR-7
     - 65 fF of ideal capacitance per node scaled by cscale: band 15 at ss
       reaches only 4.4 GHz and band 0 at ff bottoms at 3.3 GHz.
     - high
     - The ring's load is device capacitance in fins, exempt from cscale.
     - The ring cells (MOS loads in fins). The f_low, f_high and band_overlap
       rows at ss and ff are pending.
   * - DR-8
     - ss, band 15 centred at 4.74 GHz reads below target at N = 19 and fails
       calibration, though it reaches 5.15 GHz.
     - medium
     - cal_fail only when the target lies outside the final band's reach at
       plus and minus Vcal less one N step.
     - Not yet covered. The logic bench cases at each end of the band range
       come with the logic (pending).
   * - DR-9
     - ss with the lowest trimmed gain, N = 13 to 12: peak error 2.3 ns and
       0.75 us to stay under 10 ps, where the plan said 0.3 us.
     - medium
     - The plan carries 0.75 us at ss and 0.8 us for ACQUIRE.
     - Not yet covered. The relock row with that named case comes with the
       model (pending).
   * - DR-10
     - A full oscillator sweep of 110 points of 25 ns takes 17 to 57 minutes a
       corner, and the loop bench rerunning it 27 to 83 minutes.
     - medium
     - One-deck reduced sweep with 10 ns windows, loop bench measuring only
       the preset band, CI time measured.
     - The CPU time of each bench and of CI, recorded in the README.
