Design review
=============

The plan was broken by hand calculation before any circuit existed, and again in a second reading of the plan and the
specification. Each finding below is a concrete failing case. The right column names the bench, row or run that
covers it now, or the pending row that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the Krummenacher pair in the VDD n-well, the drain junction of MKb and the tail node couple VDD into IN.
       At 1 MHz about 0.25 fF from VDD to IN uses the whole 30 dB, so supply rejection reads 19 to 26 dB.
     - serious
     - MKa and MKb sit in their own n-well tied to the tail node, MKb has a minimum drain, resistor bodies go to VSS.
       IN is to be shielded with VSS metal in the layout.
     - ``psrr`` at every corner on the schematic with junction areas; the extracted core is pending.
   * - 2
     - R2 (about 5,000 squares) carries about 57 fF to substrate that the kit lumps at its ends. Lumped, the shaper
       reads about 22% off, and the fast corner leaves 35 mV/ke. Cf moves by -18% and +21% at the cap corners.
     - serious
     - R2 is built from eight series segments so that the substrate capacitance lands at each inner node, and C2 is
       split into four capacitors, each across a pair of segments. The gain is aimed near the middle of the window.
     - ``linearity`` at every corner; ``make r2-segments`` records the gain with 8 and 16 segments at typical.
   * - 3
     - At the low cap corner a 4 fF Cinj gives only 19 ke at code 63, and regular PMOS transmission gates pass poorly
       above 0.8 V at 1.62 V.
     - serious
     - Cinj is 5 fF and the transmission gates use lvt PMOS, with VDAC at 1.0 V.
     - ``injection`` at every corner with five mismatch samples (row injection_range).
   * - 4
     - With IK = 2 nA a 0 to 5 nA leakage step saturates OUT, node C slews and the compensation current overshoots
       by about 60%.
     - serious
     - IK is 4 nA. Loop stability is judged on a 1 to 3 nA step, and the run is void unless OUT returns within 5 mV
       and node C moves up. The full 0 to 5 nA range is judged by the baseline row.
     - ``compensation`` at every corner; ``baseline`` at 70 C.
   * - 5
     - About 45 flip-flops clocked at 100 MHz draw about 200 uW, three times the whole power budget.
     - serious
     - The sequencer clock passes a kit clock gate that is open from START until the sequence has ended.
     - ``power`` runs ``channel_cosim``, so the gates and interface cells are counted.
   * - 6
     - A channel that never starts (OUT pinned, SHOUT flat) looks settled, and a clocked 1 ms start-up costs hours.
     - serious
     - A ramped copy of the channel is compared with a copy at its operating point, whose OUT must lie within 20 mV
       of VFB or the run gives no figure. CLK is static and the run is 1.5 ms.
     - ``startup`` at every corner.
   * - 7
     - Twelve 20 us runs of the clocked channel did not fit CI on two cores.
     - serious
     - CLK is static in every deck but ``channel`` and ``power``, the comparator is clocked only in the strobe window
       in test mode, and every deck sets ``.nodeset`` so that no run starts from the transient fallback.
     - The CPU time of the long runs is kept in the README. A whole ``signoff run`` took 19.5 minutes on 8 cores and
       54 minutes with ``-j 2`` on two cores.
   * - 8
     - The shot-noise resistor of the noise bench, tied to VSS, pulls about 10 nA out of IN and the operating point
       is lost.
     - moderate
     - The resistor of 2kT/(q Ileak) at the corner's temperature returns through 10 nF.
     - ``noise``; the check against the analytic shot-noise ENC is pending.
   * - 9
     - StrongARM kickback of 3 to 5 fC moves SHOUT and shifts the threshold by about 1 ke.
     - moderate
     - An lvt-PMOS-input preamplifier sits ahead of the latch.
     - ``channel`` at every corner.
   * - 10
     - With VBL at an NMOS Vgs the comparator runs out of input range at slow_cold, and VBL drifts by 100 mV over
       temperature against an absolute VTH.
     - moderate
     - VBL is 0.45 V from IREF through res_high_po and is brought out, so VTH follows it. The shaper and comparator
       inputs are lvt PMOS.
     - ``channel``; the discriminator range rows are pending.
   * - 11
     - A fast return edge of the injection bottom plate drives SHOUT about 0.5 V below VBL.
     - minor
     - The bottom plate returns as a current-limited ramp.
     - ``channel`` (count mode).
   * - 12
     - RESULT = 63 cannot tell a first hit at 63 from no hit at all.
     - minor
     - A NOHIT output, and an extra step at code 0 when every tried code hit.
     - The sequencer bench is pending.
   * - 13
     - ENC and gain are bound to the extracted core, but every bench runs the schematics. Wiring of 1.3 fF between
       IN and OUT at cap high takes the gain from 22 to 19.9 mV/ke while the schematic still reads 22.
     - serious
     - The charge amplifier and the Krummenacher network are to be drawn as one core cell with its own analog
       configuration, and noise and linearity are to run on its extracted netlist at every corner.
     - Pending until the core is drawn.
   * - 14
     - HIT is held by the SR latch between strobe windows. A sequencer that counts rising edges of HIT sees one
       count for many 20 ke pulses at a 1 ke threshold, since HIT never falls.
     - serious
     - The sequencer keeps one flag a pulse, cleared before the pulse and set by any decision inside the window.
       It samples HIT from two cycles after the window opens, so a value held from an earlier pulse is never read.
     - ``count_high`` at slow (row count_held_hit): two 20 ke pulses at a 1 ke threshold, with HIT high between the
       windows, must count 2.
   * - 15
     - Behind the clock gate a synchronous reset gets no clock edge, so DAC_ON, INJ and STROBE keep their power-up
       values after reset.
     - serious
     - Every sequencer flip-flop has an asynchronous reset.
     - ``channel`` checks BUSY, DAC_ON and INJ after a reset applied with the gate closed; the Icarus reset test with
       the gate is pending.
