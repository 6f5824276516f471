Design review
=============

The plan was reviewed before design work, by reading the requirements and the plan only, and fixed
where a case failed. A second reading added N1. Each row gives the failing case, its severity, the fix
or the reason for none, and the run that covers it. Figures are from the schematic in the CI run
(``signoff run signoff/erdgilbertmixer.toml``) unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bleeding half of a 1.6 mA tail leaves 0.8 mA a quad side, and the two-tone peak swings about 1 mA,
       so one side cuts off at every envelope peak.
     - High
     - No bleeding. Each quad side carries its whole 2 mA tail.
     - twotone prints the least gm-device current. At -13 dBm tones it is 0.54 to 0.80 mA over the
       corners. At the settled tone level (-2.6 to -6.8 dBm) it falls to 0.003 to 0.05 mA, so the
       quad is starved at the level the specification sets.
   * - R2
     - The stack budget left out the IF swing, the source swing and the LO lift, which coincide at the
       IF trough at ss, 1.71 V, -40 C.
     - High
     - Moderate inversion throughout, the replica bias, a quad widened to W=45. Still open.
     - twotone prints min(Vds - Vdsat). At -13 dBm tones at tt the conducting quad switch is 151 mV
       below Vdsat at the trough and the gm device 26 mV, with the tails 16 mV above. Listed in
       signoff/pending (headroom). The crossing runs outside CI have not been made.
   * - R3
     - Active-high enables wired to active-low ports left the CMFB off and the clamp on, with no gain.
     - High
     - Every enable active high. Complements come from kit inverters in mixer_analog.
     - conversion and wake run the macro's own enables: final gain 9.10 dB at tt, READY 323.5 ns after
       PD falls.
   * - R4
     - The model had no load parameter and would read 0.9 dB high.
     - Medium
     - R_p and C_p from a load_cmfb run at each corner.
     - Pending: comes with the model.
   * - R5
     - A series L and shunt C at a high-impedance node measure another loop.
     - High
     - Middlebrook double injection at the amplifier output, both sides loaded, LO frozen in each state.
     - cmfb_loop with the bias block, gm stage and quad below the loads: 65.6 to 73.9 degrees over the
       corners, 69.1 degrees at worst over 20 mismatch samples. The transient CM step moves VCMFB
       with 16 to 23 % overshoot.
   * - R6
     - A single output cap meeting 55 degrees slews for over 1 us at wake.
     - High
     - Split load (the loop steers 28 of 88 fingers a side), Miller compensation to the IF nodes with
       nulling resistors, VCMFB parked at VDD while disabled.
     - wake: gain 500 ns after release within 0.027 dB of final at every corner.
   * - R7
     - Clamping the IF to VDD/2 opens the CMFB loop, which winds up during the clamp.
     - High
     - The clamp shorts IFP to IFN only, and the loop runs closed from BIAS_EN.
     - wake prints the IF common mode at release and at 500 ns: 0.899 and 0.894 V at tt, 0.855 and
       0.849 V at ss_hot.
   * - R8
     - Resistors high, hot gm, slow LO edges and extra capacitance put ss_hot at 5.8 to 6.2 dB.
     - High
     - R_deg cut to about 115 ohm, quad W=45. Budget at least 6.7 dB at ss_hot before extraction.
     - conversion: 7.39 dB at ss_hot, 8.90 dB at worst over 10 mismatch samples at tt. The extracted
       core is pending.
   * - R9
     - The model's cubic term from the gm stage alone would sit 10 dB high, and with clipping one rerun
       does not land the tones 10 dB below the intercept.
     - Medium
     - a3 and a clip level fitted to the core's two-tone run. The twotone bench searches the level,
       at most four runs, to within 0.5 dB of IIP3 - 10 dB, or prints no figure.
     - twotone settles at tt, ss_cold and ff_hot. At ss_hot no level settles (three attempts in the
       design notes), and the row is open. The model half is pending.
   * - N1
     - PD is the only reset. Held low while the supply rises, it leaves the flip-flops in any state,
       and enables set on exact counts could never come.
     - High
     - Saturating counter, and every enable and READY reloaded each cycle from a count-at-least
       comparison.
     - Start-state test in Icarus, all 512 register states with PD held low: every one is awake for
       good by edge 12 (row sequencer_start_states).
