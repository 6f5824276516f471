Design review
=============

The plan was reviewed before design work, by reading the requirements and the plan only, and fixed
where a case failed. A second reading added N1, and a reading of the first circuit's netlists and
waveforms added R10 to R16. A third reading, of the drawn core at points of the specification's
ranges that the four first corners missed and of the plan for the whole macro, added R17 to R24. Each
row gives the failing case, its severity, the fix or the reason for none, and the run that covers it.
In rows R1 to R16 and N1 the figures are from ``signoff run signoff/erdgilbertmixer.toml`` at commit
63e0344 (the circuit of commit a11cb53), and in rows R17 to R24 from the same command at commit
92a943e, at five corners. The Gilbert core is extracted from its layout and the limiter and bias
block are simulated from their schematics, unless the row says otherwise.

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
     - ``make headroom`` prints the least gm-device current at -13 dBm tones: 0.39 to 0.78 mA over the
       corners and crossings (schematic).
   * - R2
     - The stack budget left out the IF swing, the source swing and the LO lift, which coincide at the
       IF trough at ss, 1.71 V, -40 C.
     - High
     - Moderate inversion throughout, the replica bias, and the changes of R11.
     - See R11.
   * - R3
     - Active-high enables wired to active-low ports left the CMFB off and the clamp on, with no gain.
     - High
     - Every enable active high. Complements come from kit inverters in mixer_analog.
     - conversion and wake run the macro's own enables: final gain 9.24 dB at tt, READY 323.5 ns after
       PD falls.
   * - R4
     - The model had no load parameter and would read 0.9 dB high.
     - Medium
     - R_P and C_P from a run of the extracted core at its IF port (R16).
     - model prints each parameter and both gains at every corner. The model lies within 0.011 to
       0.024 dB of the transistors (row model_gain_agreement). A first version of the bench that took
       R_P and C_P from the frozen-LO run read 0.92 to 1.60 dB high (doc/design_notes.md).
   * - R5
     - A series L and shunt C at a high-impedance node measure another loop.
     - High
     - Middlebrook double injection at the amplifier output, both sides loaded, LO frozen in each state.
     - cmfb_loop: 67.5 to 72.2 degrees over the corners, 65.8 degrees at worst over 20 mismatch
       samples, with the loop broken between VCMFB and VSTEER around the extracted core (R14).
   * - R6
     - A single output cap meeting 55 degrees slews for over 1 us at wake.
     - High
     - Split load (the loop steers 28 of 88 fingers a side), Miller compensation to the IF nodes with
       nulling resistors, VCMFB parked at VDD while disabled.
     - wake: gain 500 ns after release within 0.007 dB of final at every corner.
   * - R7
     - Clamping the IF to VDD/2 opens the CMFB loop, which winds up during the clamp.
     - High
     - The clamp shorts IFP to IFN only, and the loop runs closed from BIAS_EN.
     - wake prints the IF common mode at release: 0.899 V at tt, 0.857 V at ss_hot.
   * - R8
     - Resistors high, hot gm, slow LO edges and extra capacitance put ss_hot at 5.8 to 6.2 dB.
     - High
     - R_deg about 115 ohm, gm devices W=180, quad W=60, IF wiring kept short. Budget at least 6.7 dB
       at the worst corner and crossing, extracted.
     - conversion: 7.21 dB at ss_hot, 8.99 dB at worst over 10 mismatch samples. The fast, hot,
       low-supply crossing reads 6.57 dB (doc/crossings.md), below the budget, and stays listed.
   * - R9
     - The model's cubic term from the gm stage alone would sit 10 dB high, and with clipping one rerun
       does not land the tones 10 dB below the intercept.
     - Medium
     - A3 fitted to the core's two-tone run at -19 dBm and the clip level to its run at -13 dBm, at each
       corner. The twotone bench reads as in R10.
     - twotone gives a figure at every corner. model prints its intercepts at -19 and -13 dBm beside the
       transistors': within 0.02 dB at both levels and every corner, except 1.51 against 1.97 dBm at
       -13 dBm at ff_hot, where the transistors' intercept rises with level and a clip can only lower it.
   * - R10
     - The upward level search walked into clipping and read 5.44 dBm at tt, against 2.3 to 2.5 dBm
       read at -25 to -13 dBm tones, and found no level at ss_hot.
     - High
     - Read at -19 and -13 dBm, then at most three steps up. The figure is the lowest intercept read up
       to the first level where the tones stand closer than 10 dB to the intercept, with the
       interpolated intercept there.
     - tcltest cases in tests/measure.test (rising, falling, never settling, overshoot, crossing between
       -19 and -13 dBm, both orders, garbled input). twotone prints g at each level. The figure reads
       0.43 dBm (ss_hot) to 1.51 dBm (ff_hot).
   * - R11
     - At -13 dBm tones the gm devices left saturation by 26 mV at tt and 66 mV at ss_hot, the tails by
       24 mV at ff_hot, and the fundamental compressed by 0.5 dB.
     - High
     - Tails at L=0.15, gm devices W=180, quad W=60, quad gates lifted 0.27 V above the replica level,
       limiter inputs on the replica level itself. Nine recorded attempts in the design notes.
     - ``make headroom`` (schematic): tails at least 23.7 mV and gm devices at least 5.9 mV above Vdsat
       at every corner and crossing. IIP3 is at least 0 dBm at the four corners but reads -0.44 dBm at
       ss_cold_rlow, and the gain reads 6.57 dB at ff_hot_low, so the aim stays listed (headroom).
   * - R12
     - LO_EN stepped the quad-gate common mode to about 0.3 V for up to 100 ns at ss_hot.
     - High
     - The limiter's tail is steered into both loads while LO_EN is low. The LO replica runs 200 uA,
       so VLOCM settles before LO_EN.
     - wake prints the least quad-gate common mode after LO_EN, over whole LO periods: 1.28 V (ff_hot)
       to 1.41 V (ss_hot), held to at least 1.1 V by row quad_gate_common_mode.
   * - R13
     - Device probes and hierarchical names inside the core vanish on the extracted netlist.
     - High
     - Figures of locked rows come from ports and from mixer_analog's own nets. Stack margins come
       from a schematic run (``make headroom``). Command benches list mixer_core in ``cell``.
     - Every bench runs on the extracted core at every corner. signoff's notes list only the limiter,
       the bias block and kit cells as simulated from SPICE.
   * - R14
     - The CMFB loop bench never saw the drawn core.
     - High
     - VCMFB and VSTEER are separate ports of mixer_core, joined in mixer_analog. cmfb_loop injects
       between them.
     - cmfb_loop on the extracted core: 67.5 degrees at worst, 65.8 over mismatch. With Magic's wiring
       the margin first read 57.6 degrees at ss_hot, and the Miller caps went from 6 x 6 to 7 x 7 um.
   * - R15
     - Per-finger extraction might push a wake run past the bench time limit.
     - Medium
     - The benches sign off on Magic's extraction with each device's fingers merged (``extracted`` key),
       every wiring capacitor kept.
     - One wake run at ss_hot took 10 min 46 s on Magic's per-finger netlist (380 instances) and 3 min
       3 s merged (45 devices), before the IF wiring was reworked. The CI wall time is printed at the
       end of ``.ci/run``.
   * - R16
     - Model parameters from schematic leaves miss the core's own loading.
     - Medium
     - Parameters from runs of the extracted core at its IF port, at the corner being run. R_P and C_P
       are read with a 250 MHz current into the IF port while the limiter's LO switches the quad,
       because the frozen-LO run misses the source nodes that the quad connects to each IF side in turn
       (582 against 734 ohm a side at tt). The frozen run gives R_CLAMP.
     - model at every corner (R4). The tail-reference fault (tests/faults/tail_reference_slip.patch)
       drops the model's gain below 6 dB and is caught by row model_gain.
   * - N1
     - PD is the only reset. Held low while the supply rises, it leaves the flip-flops in any state,
       and enables set on exact counts could never come.
     - High
     - Saturating counter, and every enable and READY reloaded each cycle from a count-at-least
       comparison.
     - Start-state test in Icarus, all 512 register states with PD held low: every one is awake for
       good by edge 12 (row sequencer_start_states).
   * - R17
     - The four first corners missed the least gain. At ff, 1.71 V, 105 C with resistors and
       capacitors high the extracted core read 5.47 dB (at least 6) and 0.598 V of LO (own row, at
       least 0.6).
     - High
     - Fifth locked corner ff_hot_lowv in every configuration. gm devices W=240 L=0.18, the quad-gate
       lift from a narrow replica, and a limiter that biases its inputs from its own loads.
     - At ff_hot_lowv: conversion 7.68 dB, whole-circuit final gain 7.67 dB, model gain 7.65 dB, LO
       0.728 V. Every row holds at the five corners.
   * - R18
     - The core's own IF port takes the gain: R_own 1.39 kohm a side at tt and 704 ohm at ff_hot_lowv,
       half of it lost to DP and DN commutated while the quad is in triode.
     - High
     - Longer gm devices for their output resistance, and VLOCM from the extra Vov of a narrow quad
       replica, which follows temperature instead of the resistor corner. Seven attempts are in
       doc/design_notes.md (Gain at the IF port).
     - model prints R_own and C_own at every corner. R_own reads 945 ohm at ff_hot_lowv and 1.09 to
       1.49 kohm at the other corners (README).
   * - R19
     - The first gain formula counted the IF load twice, and put 6.14 dB where 5.47 dB was measured.
     - Medium
     - Gc = (4/pi) Gm_eta abs(R_P parallel C_P). R_own and C_own are R_P and C_P with the load taken out.
     - model prints composed_gain_db beside the transistors' gain: 0.017 to 0.036 dB apart over the
       corners. tests/model_fit.test holds known answers for the load's removal.
   * - R20
     - Listing the drawn analog level alone strands the benches that instantiate the leaves.
     - Medium
     - The leaves stay listed with their layouts, and mixer_analog is listed beside them once drawn.
     - Built at be0f475. Both configurations list mixer_analog with its layout beside the three leaves.
       In ``signoff run signoff/erdgilbertmixer.toml`` each run folder's cells.spice shows the netlist:
       conversion, twotone, wake, powerdown and the model's whole-circuit runs take mixer_analog's flat
       extraction, and cmfb_loop, noise and the model's frozen-LO runs the leaves' own. The run read
       SIGNOFF PASS at the five corners, and ``signoff run signoff/mixer_analog.toml`` matches all four
       cells in LVS.
   * - R21
     - The macro's configuration as first planned is refused, and a gain row on its flat extraction
       costs about 11 minutes a corner.
     - Medium
     - Area and a short power-down run on the macro's extraction. Gain and wake stay on mixer_analog.
     - Built. signoff/erdgilbertmixer_macro.toml lists the macro alone at the five corners, with its
       area (43,034 um2 against 50,000) and a power-down run on its own extraction with CLK and the LO
       running (bench/macro_powerdown.sp: 0.9 nA at tt to 776 nA at ss_hot, against 2 uA). It read
       SIGNOFF PASS in 5 min 46 s of wall time and 26.4 CPU-minutes at e6fadac. Gain and wake stay on
       mixer_analog.
   * - R22
     - The routed sequencer can't be placed and checked as the flow stands (licon.8a on the flow's
       cell copies, no fixed pins, no final netlist in build/).
     - Medium
     - A make target runs the flow with IO constraints, the block is read as DEF with the kit's cells,
       and LVS runs against the flow's final netlist.
     - Built. ``make flow`` runs the stock flow into build/flow with flow/pins.tcl as IO constraints, on a
       38.64 x 48.96 um die (0 routing violations, slack 0.716 ns slow and 0.100 ns fast).
       layout/erdgilbertmixer.tcl reads its DEF with the kit's cells and stops when a pin has moved. In
       the macro's sign-off run DRC is clean in KLayout and Magic, LVS matches 576 devices and 12 ports
       against the flow's final netlist, and tests/faults/macro_pins_exchanged.patch (PD and CLK
       exchanged) fails lvs.
   * - R23
     - Closing ff_hot_lowv on a schematic limiter leaves no room for the limiter's extraction, which
       sits on the same nets.
     - High
     - Aims with margin before the limiter is drawn: at least 7 dB, 0 dBm and 0.65 V of LO at every
       corner and crossing, with the limiter's output wiring and MIM bottom plates estimated in
       lo_wiring (spice/mixer_analog.spice).
     - With the whole analog level extracted (be0f475): gain at least 7.63 dB and LO at least 0.661 V at
       the five corners, and at least 8.37 dB and 0.657 V at the three crossings (``make crossings``).
       The intercept at ss_cold_rlow (-0.73 dBm) misses the aim and stands under headroom in
       signoff/pending.
   * - R24
     - CI time more than doubled, and CI may get two cores.
     - Medium
     - Budget of 150 CPU-minutes for the whole of ``.ci/run``, which prints its wall and CPU time.
       The slowest benches are shortened first, never rows or corners.
     - The macro's whole sign-off took 66 CPU-minutes at 92a943e (``/usr/bin/time``, ``-j 6``). A clean
       clone's ``.ci/run`` at b53edb4 with an empty HOME passed in 834 s of wall time and 65.7
       CPU-minutes on this 8-core machine. With the whole analog level extracted, a clean clone's
       ``.ci/run`` at 5137315 with an empty HOME passed in 801 s and 59.7 CPU-minutes.
