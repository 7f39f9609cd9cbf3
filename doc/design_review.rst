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
       IN is shielded with VSS metal in the drawn core.
     - ``psrr`` at every corner with the extracted core.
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
     - ``noise``, row noise_shot_check (finding 16).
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
     - ``channel``; ``discriminator`` at slow_cold and fast with five mismatch samples at VBL + 1 ke, + 12 ke and
       + 0.45 V (rows discriminator_trip and discriminator_decisions); ``threshold`` with 30 samples at every corner
       (row threshold_offset).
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
     - The charge amplifier and the Krummenacher network are drawn as one core cell, ``frontend``, with its own
       analog configuration, and every bench of the channel runs its extracted netlist. The wiring adds about
       0.75 fF from IN to OUT, and the shaper's gain was raised to keep the corners inside the window.
     - ``noise`` and ``linearity`` on the extracted core at every corner; ``signoff/frontend.toml`` (DRC, LVS,
       loop_stability).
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
   * - 16
     - The shot-noise resistor of the noise bench names ``temper`` in its value, so ngspice makes it a behavioural
       resistor, which makes no noise. ENC read 123.6 e at typical and 141.9 e at slow without the leakage's noise.
     - serious
     - The resistor is a constant 2kT/(q Ileak) at 27 C with tc1 = 1/300.15 K, so it gives 2q Ileak at every
       corner's temperature and appears in ngspice's per-source list.
     - ``noise``, row noise_shot_check: the leakage's own ENC, from the per-source integrated noise, against the
       CR-RC value at the measured peaking time, within 10%.
   * - 17
     - The shaper amplifier's NMOS mirror (W = 2 um, L = 0.5 um) was 33% of the output noise and its input pair 9%,
       which kept ENC above the 130 e stretch row at slow.
     - moderate
     - The mirror is lvt with 64 kohm of source degeneration, which cuts its share to about 6%.
     - ``noise`` at every corner (rows enc and enc_stretch); ``make noise-budget`` records the shares by device on
       the schematics.
   * - 18
     - Peaking time was not printed, and spread from 30 ns (fast) to 59 ns (slow) at 20 ke.
     - moderate
     - The noise bench prints the peaking time at 1 ke and the recovery bench at 20 ke. The time constants were
       re-centred on 45 ns at typical for the extracted core.
     - ``noise`` at every corner, row peaking_time (31.5 to 58.5 ns at 1 ke).
   * - 19
     - VTH followed VBL through an ideal B source, so the threshold carried VBL's ripple and noise.
     - minor
     - VTH is a static level. The idle benches set it from VBL's operating point with a first ``.op`` and
       ``alter``. The co-simulated benches hold VBL's operating point on a bench capacitor, because the
       co-simulated sequencer does not survive a second analysis.
     - ``psrr``, ``channel``, ``count_high``.
   * - 20
     - A ``.nodeset`` named a node that does not exist and was ignored in every idle bench.
     - minor
     - HIT is set at the channel's pin, and node C is named as the extracted core names it.
     - The logs of the idle benches show no such warning.
   * - 21
     - Once the core is extracted its devices are renumbered, so ``@m`` probes inside it void the baseline and
       compensation runs at every corner.
     - serious
     - The benches of ``signoff/channel.toml`` probe nets only. The compensation current is read back from node C
       through a DC sweep of node C against leakage. The device currents are a recorded run on the schematics.
     - ``baseline`` and ``compensation`` on the extracted core at every corner; ``make krummenacher-currents``.
   * - 22
     - A schematic fault planted inside the drawn core is never simulated once its layout stands in for it.
     - moderate
     - The circuit fault is planted in the bias block, which stays a schematic. The layout fault is planted in the
       layout script and caught by LVS.
     - The fault entries of ``signoff/channel.toml`` and ``signoff/frontend.toml``.
   * - 23
     - A model built from Q/Cf and the shaper's nominal gain reads about 10% above the transistors at 10 ke, because
       R1 loads OUT (C_T/(Cf gm R1) is about 14%), so the agreement row would fail at every corner.
     - serious
     - The model bench takes every parameter from block runs with their real loads: the extracted frontend with
       the shaper on OUT, and the shaper driven from the frontend. The 10 ke peak of the channel is never fitted.
     - ``model`` at every corner, rows model_agreement and bisection.
   * - 24
     - A circuit fault that moves a figure of the model cannot be caught by the agreement rows, since the model
       reads the same faulty netlist and moves with it.
     - serious
     - The model's parameters are printed by a short bench of their own at typical, and the project row
       return_current bounds the return current IK that the bias block sets.
     - The fault bias_ik_stack_short of ``signoff/channel.toml``.
   * - 25
     - Six bisection steps of the whole channel at 300 cycles are about 18 us, 10 to 17 minutes a corner, which with
       the channel bench and the fault reruns could take CI past 30 minutes on 8 cores.
     - serious
     - Every fault is aimed at a short bench at typical (supply rejection, the model's parameters, the logic
       testbench). The model bench measures how long OUT and SHOUT take to settle within 5 mV after an injection at
       code 63. With the return ramp from cycle 150 that was 3.19 us at slow, longer than the 3 us step, so the
       ramp now starts at cycle 125, just after the last sample, and a step is 330 cycles: 2.86 us against 3.3 us
       at slow. No step is shorter than the return needs.
     - The CPU table of the README and the time of the whole CI run.
   * - 26
     - The threshold seen by a hit reads -598 e at slow in one of 30 mismatch samples, against 500 e. The shaper
       amplifier's input offset (4.7 mV sigma at slow, from its lvt input pair and its lvt mirror) reaches SHOUT at
       unity DC gain, and the preamplifier adds 2.8 mV. Larger devices in the amplifier slow its loop at slow
       (shaper peaking 1.4 to 12 dB in the runs recorded in the failure notes).
     - serious
     - The shaper holds a baseline holder: a 20 nA transconductor with a 400 um2 pair and an 80 um2 mirror compares
       SHOUT, low-passed at about 3 us, with VBL and sets the fast amplifier's reference VR on 2 pF. Its loop
       crosses near 25 kHz. The shaper is AC coupled, so a pulse and its undershoot have no net area, and inside
       the holder's linear range the baseline does not move with the rate. With the holder, the planted VBL fault
       reads 30.2 dB of supply rejection at slow and is no longer caught, so it is listed.
     - ``threshold`` at every corner (30 samples), ``stability``, ``startup`` and ``recovery`` at every corner, and
       the fault shaper_holder_inputs_swapped.
   * - 27
     - Finding 23 of the third round. Supply rejection was held only at 1 MHz and read 17.8 dB at 10 kHz and 15.5 dB
       at 31.6 MHz at typical. Below 100 kHz VFB and VBL followed the supply through the mirror gates' filter, and
       the baseline holder made SHOUT follow VBL; in the shaper's band its own output stage carried the supply.
     - serious
     - The mirror gates' filter has its pole near 400 Hz and the string copies an lvt cascode. The pull-up of the
       shaper's output stage and its cascode share a gate IBL that follows the supply, so the pull-up keeps its
       drain-source voltage at every corner; the tail reaches TAIL through a cascode held to VSS. The injection
       capacitor's bottom plate is held at rest through a switch.
     - Row supply_rejection_band at every corner, beside the locked 1 MHz row; the fault bias_vbl_filter_to_vdd;
       ``make psrr-band`` and the curve in the datasheet.
   * - 28
     - Finding 24 of the third round. No bench loaded the shared supply: VDD came through 1 ohm from an ideal
       source and the sequencer drew nothing.
     - serious
     - The bench ``supply_loaded`` feeds VDD through the impedance of a pixel array's grid, bond wire and its share
       of decoupling, and draws the comparator's clock and the routed sequencer's switching current (a seeded
       waveform sized from the flow's power report) from it. The power bench draws the comparator's clock through a
       kit buffer on VDD.
     - Rows supply_false_hits, supply_near_count and supply_near_count_ideal at every corner; the locked power row.
   * - 29
     - Finding 25 of the third round. Shaped pulses met a threshold 10 to 17% above VTH - VBL, since the
       preamplifier's pole sat at 6.8 to 9.2 MHz; the model's one offset and the bisection row shared the 5 ke
       threshold.
     - serious
     - The preamplifier's loads are shorter, its outputs carry no MIM and the StrongARM inputs are smaller, which puts
       its pole near 33 MHz at slow. The model's comparator is a gain and an offset fitted at two thresholds. The
       baseline holder's mirror has self-cascodes, so SHOUT sits within about 0.5 mV of VBL at every corner.
     - Row threshold_shaped at 1 and 12 ke at every corner; row bisection_2ke at every corner; ``make scurve``.
   * - 30
     - Finding 26 of the third round. A 100 ke hit pumped the baseline holder, and SHOUT's baseline stayed 3 mV off
       for more than 15 us.
     - moderate
     - The holder's input switch opens within a few ns when OUT falls below VBL (an lvt PMOS from VBL) or SHOUT
       rises a threshold voltage above OUT (a second PMOS), and closes again after a delay set by a capacitor, so
       the holder keeps its state through the overload.
     - Row overload_baseline at every corner; ``make overload`` and the recovery plot in the datasheet.
   * - 31
     - Finding 27 of the third round: the holder's filter in res_xhigh_po (behavioural in ngspice), the
       preamplifier's load gates at VSS, the Krummenacher tail cascode 43 to 52 mV from triode, the Krummenacher
       pair side by side, the clock not drawn from VDD in the power bench, the core's area not stated.
     - minor
     - The holder's filter is res_high_po; the preamplifier has resistive loads; the pair has fingers of L = 0.5 um
       and is drawn common-centroid (MKa MKb MKb MKa with dummies); the power bench's clock comes through a kit
       buffer on VDD; the datasheet states the core's area from ``signoff/frontend.toml``.
     - ``make noise-budget`` lists the holder's resistors; ``make margins`` at slow and slow_cold; the locked power
       row; ``signoff/frontend.toml``.
   * - 32
     - Simulated from the kit's extracted layout, the two latch-based clock gates raised acquisition power to
       64.1 uW.
     - serious
     - OR gates park stopped clocks high; BUSY and STROBE must settle while CLK is high.
     - Power row, kit cells extracted.
   * - 33
     - The documents misstated DONE after a sequence, the start-up row's ramp, when IREF must be present, the
       gain at OUT and the ``$ROOT`` path in ``channel_cosim``.
     - minor
     - Pin table, operating conditions, start-up row and README corrected.
     - Datasheet and README.
