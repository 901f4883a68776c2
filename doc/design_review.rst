Design review
=============

The plan was reviewed twice before design, by readers who worked concrete cases through it by hand and ran no simulation, and the landings were reviewed after. Each case that held is kept here with the fix now in the design and the run or test that covers it. The rows with K ids come from the review of the first landing, those with L ids from the review of the second landing, those with M ids from the review of the plan for the work beyond the specification, and those with N ids from the reviews of the third and later landings, which also ran small decks of their own. L5 is covered once the DAC is drawn, and M1, M2, M5, N4 and N5 once the modes are built, so their cover is still to come.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - After sleep the DAC gate line (6 to 15 pF against a 10 uA reference) needs 0.8 to 1.5 us at the slow corner, so the first SAR trials are strobed on a slewing line and a +8 mV wake misses 2 us.
     - serious
     - Stage1's load drop is 0.25 to 0.45 V, so the DAC sources run near gm/Id of 10 with about 30 um2 each (a 5 pF line). The 15 uA reference runs at the cells' current density, and WAKE_CYCLES covers the line as well as the bias.
     - ``wake_time`` and ``cal_lock_time`` at the slow corner, and ``dac_settle_us`` of the startup bench, whose bias carries the reference and every DAC cell.
   * - R2
     - The chain's noise (about 2.4 mV rms at the comparator) was left out of the residual budget, and a noiseless transient cannot show it. A code locked at the fourth reversal came to 17.9 mV at 3 sigma.
     - serious
     - AVG is high in every bench, so the 16-decision mean is locked. The cal and wake benches add a seeded input source whose density is taken from a ``.noise`` run of the same circuit at the same corner.
     - ``cal_residual`` and ``cal_corners``, with ``output_mv`` of the noise bench beside them. The cal bench stops its noise source as LOCK rises and averages the output from 0.5 us to 1.5 us after it. The wake bench stops it at 10 us, after the lock, so that the 15 mV band of its measure judges settling and not noise. ``model_sweep``, whose model carries seeded input noise of the density from ``.noise``.
   * - R3
     - The input-referred DAC range and LSB grow with temperature, up to 2.7 mV an LSB at the fast corner in strong inversion, which broke the residual budget there.
     - serious
     - The bias and stage1 stay in weak to moderate inversion, and the DAC reference is flat over temperature (see S1), so the range no longer follows temperature. The budget takes 2.0 mV an LSB at the fast corner.
     - ``cal_residual`` at the fast corner. The model bench prints the input-referred range and LSB at each corner (``dac_range_mv``, ``dac_lsb_uv``).
   * - R4
     - Asleep both outputs sit at VDD, so a first-entry wake measure read 0 us while the output later ran to a rail, and LOCK rose before the output settled.
     - serious
     - ``settle_us`` is the last exit from the 15 mV band around the mean of the last 0.5 us before sleep, in a window of at least 4 us that fails when the output ends outside the band. LOCK waits WAKE_HELD clocks on a held-code wake.
     - ``wake_time``, and ``tests/test_settle.tcl``, which feeds the measure a waveform that starts in the band, leaves it and returns, and garbled or short ones that must fail.
   * - R5
     - With CLK running while asleep, the search block's flops and the CLK receiver draw 15 to 20 uA against 3 uA, which a bench of kunoff_core alone would not show.
     - serious
     - kunoff_ctrl gates its CLK receiver with EN, and every flop of the search block sits behind the kit's clock gate, whose GATE is EN itself, so asleep CLK reaches that gate alone (see L1).
     - ``supply_asleep`` with CLK running at 10 MHz, on the sleep bench that holds the whole IP at transistor level.
   * - R6
     - At the comparator's input common mode the PMOS pair carries almost none of its current, so gain and offset planned on both pairs were wrong, and the folded branch moved the output common mode with corner.
     - serious
     - Gain, offset and current rest on the NMOS pair, the folded branches carry fixed currents of their own, and the PMOS pair only serves during saturated steps.
     - ``cal_corners``, and ``comparator_decisions`` of ``signoff/kunoff_comparator.toml``, which runs ``benches/comparator.sp`` on the extracted layout at every corner.
   * - R7
     - With an offset beyond the DAC range the SAR ends at a rail, no reversal comes, and LOCK never rises.
     - minor
     - The code is clamped at 0 and 2047, and two decisions in a row beyond a rail lock there with OVR.
     - A cal run at +20 mV (typ, schematic), once outside CI: code 2047, OVR high and LOCK 5.25 us after EN. The model at +20 mV and -20 mV (typ, with the parameters of the model bench's block runs, its calibration bench run by hand outside CI): codes 2047 and 0 with OVR high and LOCK 5.38 us after EN. The logic bench's cases ``rail_p20mv`` and ``rail_m20mv`` (``logic_bench``), on the model.
   * - R8
     - A 60 ns EN low pulse between two clock rises resets the analog blocks while the synchroniser misses it, so LOCK stays high over a dead channel.
     - minor
     - EN low clears the first synchroniser pair at once and masks LOCK.
     - The logic bench's cases ``en_pulse_locked`` and ``en_pulse_search`` (``logic_bench``). The first found LOCK high again for one clock after the pulse, and LOCK is now masked by every EN synchroniser stage (see the design notes).
   * - R9
     - A single 45 ns pole settles a 512-LSB step to 2 LSB in 249.5 ns of a 250 ns window, with no margin for stage1's own pole.
     - minor
     - The rule is 3 LSB at the strobe with every pole counted, and the linear phase absorbs the rest.
     - ``cal_lock_time`` at the slow corner.
   * - R10
     - The first ripple bench had no supply path and no noise, so it read 0 whatever the supply rejection was.
     - minor
     - The model takes supply coefficients and noise from block runs, and starts each repeated calibration at another ripple phase.
     - ``ripple_spread`` (stretch), from the model with ks, kc and the noise density from block runs at each sample. It is missed at typ, 3.02 to 4.79 mV from the input noise (see the README's model section).
   * - S1
     - The DAC current followed a PTAT bias while gm1 stays flat, so a held correction of 8 mV moved by 0.33 %/K, about 2.7 mV/K at the output, and a wake 6 C away from the calibration missed 15 mV with LOCK high.
     - serious
     - The bias feeds the DAC reference VGS/R over rppd plus a PTAT share, so Idac/gm1 moves by at most 1.0 % over temperature at typ (see N6 and N7).
     - ``held_code_drift`` (drift bench, held to 15 mV): an operating-point search locks the code at +8 mV at the corner's temperature, and the same code is run 10 C warmer and 10 C colder. ``benches/wake_drift.sp``, which calibrates and then wakes a held code 10 C away in one deck, run once at typ (0.41 us, recorded in ``doc/design_notes.md``).
   * - S2
     - The binding residual row asks for the extracted comparator in the channel, but only the comparator alone was to be run after layout, so 5 mV of layout offset would pass unseen.
     - serious
     - The comparator is drawn, and its layout key in ``signoff/kunoff.toml`` makes every bench of the channel simulate its extracted netlist, so the whole cal bench runs it in kunoff at both offsets, every corner and five samples, held to 15 mV.
     - ``cal_residual`` on the extracted comparator, and ``comparator_decisions`` of ``signoff/kunoff_comparator.toml`` on the comparator alone.
   * - S3
     - EN's asynchronous clear reached the state and code flops directly, so an EN fall at the edge that ends a search could store a mix of old and new code bits as a locked code.
     - serious
     - EN low clears the synchronisers, isolates the switched part and masks LOCK at once, and the search logic sees EN only through the synchronised rail release. The held code and its valid flag are written by separate clock gates opened from registered writes, the code under a low flag and the flag two clocks later, so a search that EN cut before the flag landed is run again.
     - The logic bench's ``en_fall_*`` cases (``logic_bench``), which found the search cut within two clocks of its end held as a locked code (see the design notes).
   * - S4
     - With only EN's synchroniser clocked in sleep, a CAL that fell while asleep was still seen high at the wake, and a held-code wake started a new search.
     - minor
     - CAL's synchroniser sits in the switched part, which is reset at every sleep and decides between a search and the held code only once CAL has passed it, so CAL is sampled afresh at every wake.
     - The logic bench's cases ``cal_low_asleep`` and ``cal_low_before_wake`` (``logic_bench``).
   * - K1
     - At 1.08 V and 85 C the gain fell to 32.1 dB (ff), 35.8 dB (tt) and 36.7 dB (ss), because stage1's pair had 0.11 V to 0.18 V from drain to tail. The three sign-off corners pair hot with high supply and never showed it.
     - serious
     - The headroom budget holds at 1.08 V hot and cold, with a pair floor of 0.30 V. The input common mode is 0.50 V, and stage1's loads are 400 um so that the cold drop stays over 0.25 V.
     - ``gain`` and ``gain_centred`` of ``signoff/crossings.toml`` at nine crossings, and the headroom items counted by the stages bench (``stages_block``). ``gain_centred`` is not met (see the design notes).
   * - K2
     - A cal run at typ, +10.5 mV input offset, mismatch sample 3 stopped with "timestep too small" 0.3 ns into a strobe edge and gave no figure.
     - serious
     - The cal, wake and wake_drift benches place breakpoints every 0.25 ns over the first 1.5 ns of both CLK edges, so the step does not reach 0.4 ns into the receiver and latch switching. No tolerance is changed. The cause inside the solver is not known, so this is a workaround (see the design notes).
     - ``make cal-offsets``, once outside CI at commit 3bcd36e: all 54 runs gave their figures (recorded in ``doc/design_notes.md``).
   * - K3
     - The residual averaged the output over the 1 us after LOCK with the input noise on, so it carried about 1.6 mV rms of that noise.
     - serious
     - The cal bench stops its noise source as LOCK rises and takes the residual from 0.5 us to 1.5 us after LOCK.
     - ``cal_residual``, ``cal_typical`` and ``cal_corners``.
   * - K4
     - After a held-code wake LOCK rose 2.45 us after EN at every corner, past the 2 us of the wake row, while the output had settled after 0.45 us at worst.
     - minor
     - WAKE_HELD is 12, so LOCK rises 1.65 us after EN.
     - ``wake_relock`` (at most 2 us) and ``wake_lock_lead`` (at least 0.5 us after the settling), and ``tests/test_settle.tcl`` for the measure.
   * - K5
     - The README gave the transistor benches' supply currents as the channel's, but the search block draws nothing in them.
     - minor
     - Calibrating, the flow's power analysis gives the search block's current at the typical Liberty corner on the switching of a gate-level calibration. Asleep, the Liberty figure could not see the hot fast corner, so the sleep bench now holds the whole IP at transistor level (see L1).
     - ``flow_idd_cal`` and the goal ``idd_calibrating_ip_ua`` (at most 260 uA) on the sum with the transistor figure, and ``supply_asleep``.
   * - K6
     - The block benches stood ideal sources in for the bias: the comparator bench fed ICMP from an ideal current source and loaded CMP with a plain capacitor, and the stages and dac benches held the DAC and comparator diodes at fixed voltages and injected ideal DAC currents. That hides what the bias does over corners.
     - minor
     - The comparator bench takes ICMP from kunoff_bias through kunoff_ctrl's EN, drives CMP_EN through a standard-cell buffer and loads CMP with a standard-cell input. The stages and dac benches run the channel (kunoff_core) on kunoff_bias, with each block loaded by the next, and read currents from the devices, so no ammeter sits between blocks.
     - ``comparator_decisions`` in the comparator's analog configuration, and ``stages_block``, ``dac_block`` and ``comparator_block`` of ``signoff/crossings.toml``.
   * - H1
     - A flatter stage1 drop made through VBP moves stage2's drop by about -1.5 times as much, since stage2's bleeds share VBP, and pins stage2's outputs near VDD hot.
     - serious
     - Stage1's drop and bleed stay as they were, and the pair's margin comes from the input common mode.
     - The stage2 drop items of ``stages_block`` at every crossing.
   * - H2
     - A pair floor of 0.15 V does not hold the gain (0.18 V gave 36.7 dB at ss, 1.08 V, 85 C).
     - serious
     - The floor is 0.30 V at every corner and crossing.
     - ``stages_block``.
   * - H3
     - A hot stage1 drop of 0.30 V leaves the DAC cells 0.02 V over saturation.
     - minor
     - The hot drop stays at 0.33 V or more, and the stages bench checks the DAC cells and the stage1 bleeds for 0.05 V over saturation.
     - ``stages_block``.
   * - L1
     - Asleep at ff, 1.32 V, 85 C the routed search block leaked about 4.6 uA at transistor level and its free clock cost more, so the whole IP drew about 6.7 uA against 3 uA. The flow's power report could not show it, since the kit's fast Liberty corner is cold.
     - serious
     - The search block is split. An always-on part holds the code and its valid flag in kit latches behind clock gates opened only by registered writes, the EN and rail synchronisers, and AND isolation of every line from the switched part. The switched part sits behind a header of sg13_lv PMOS (150 um, L = 0.3 um) that EN turns on, and is held in reset until its rail is sensed up and synchronised. CLK reaches only the clock gate asleep. The sleep bench simulates the channel, the routed always-on cells as the kit's transistor netlists and the header at full voltage.
     - ``supply_asleep`` at every corner and crossing (1.67 uA at fast, 1.33 uA at ff, 1.08 V, 85 C, on the sleep runs recorded in the design notes), the logic bench's EN-phase, rail and X cases, and the once-run of the whole switched part at transistor level asleep at fast (88.8 nA against the header's 88.2 nA bound).
   * - L2
     - Asleep both outputs sit at VDD, so the differential output is near 0 V, inside the 15 mV band around a calibrated value of a few mV. A channel that did not wake read ``settle_us`` = 0, and ``wake_lock_lead`` passed since LOCK is digital.
     - serious
     - The wake bench writes OUTP and OUTN, and the wake measure also holds each output within 50 mV of its own mean over the last 0.5 us before sleep, about a quarter of the 0.21 to 0.27 V that each output moves at a good wake. The wake has settled at the last exit of any of the three signals from its band, and an output that ends outside its band stops the measure. The bench's first calibration is shorter, with EN at 0.3 us and the sleep at 8.6 us.
     - ``wake_time``, ``wake_relock`` and ``wake_lock_lead``. The planted fault ``vbp_wire_load_six_picofarads`` (the VBP wire load written 6p) leaves both outputs low after the wake at the slow corner while the differential output stays in its band, and ``wake_time`` reads 2.62 us there. Its runs take as long as clean ones. ``tests/test_settle.tcl`` feeds the measure outputs left at VDD, outputs back with a known settling time decided by either one, an undershoot, outputs at different levels, and missing, garbled and short waveforms.
   * - L3
     - gm1 is fitted from the transistor nulls at codes 512 and 1536 and vos_chain from the null at 1024, and ``model_agreement`` ran at +8 mV alone, which locks 28 codes from a fitted null, so the model's poles, limits, noise and comparator never moved its figure.
     - serious
     - Rows of our own compare the model's code with the transistors' at +3 mV, between the fit points, and at -12 mV, beyond them, nominal at every corner and with the five samples at typ.
     - ``model_agreement_off_fit`` and ``model_agreement_off_fit_mismatch``. The planted fault ``model_limit_sign`` (the stage limit's lower clamp with the wrong sign) leaves every code at +8 mV as it was, runs the model to code 2047 at -12 mV, and is caught by ``model_sweep`` at the slow corner (779 mV).
   * - L4
     - The lock time's margin with mismatch and over the range is 15 to 18 %, and no row saw it, since ``cal_lock_time`` runs nominal at ±8 mV.
     - minor
     - A row of our own holds ``cal.lock_us`` to 10 us with the five samples at every corner, on the cal runs of ``cal_residual``. The faster search that the review also asks for is not made yet.
     - ``cal_lock_mismatch``.
   * - L5
     - In the 16-decision mean the comparator strobes 50 ns after each DAC step, when half of a 1-LSB step has reached the output, and a drawn DAC couples its switch lines into stage1's outputs as well.
     - minor
     - Once the DAC is drawn, cal runs over the range near the carries on the extracted DAC, and averaging decisions that cross a 128-unit carry get a second clock where a code is trapped.
     - Not covered yet: it comes with the drawn DAC (``dac_layout`` in ``signoff/pending``).
   * - L6
     - The flow's activity bench locked code 1543 while the design locks 1508 at +8 mV.
     - minor
     - The activity bench calibrates toward both codes that the cal bench locks at typ (1508 at +8 mV, 540 at -8 mV), and the larger current is the figure.
     - ``flow_idd_cal`` and the goal ``idd_calibrating_ip_ua``. The two currents differ by 0.12 uA (49.82 and 49.70 uA, flow bench at 4699cd1).
   * - M1
     - A 46 dB step by switching stage2's gm moves gds with it, needs three to four times the current and loses the load drop and stage1's pole at ff, 1.08 V, 85 C.
     - serious
     - Steps of 3 dB from 34 to 43 dB, each added segment's bleed fed from a copy of its own tail, and stage1's pole budgeted at each step.
     - Not covered yet: it comes with the programmable gain (``programmable_gain`` in ``signoff/pending``).
   * - M2
     - The residual budget's input-referred terms grow with the gain step and the comparator's does not, 16.5 mV at 46 dB.
     - serious
     - The top step is 43 dB, where the budget is 13.2 mV.
     - Not covered yet: it comes with the programmable gain.
   * - M3
     - A transistor-level transient of the whole search block (some 6,000 MOS) would take 10 to 14 minutes a corner, and a short window under-reads a switched rail that takes microseconds to collapse.
     - serious
     - The sleep bench simulates the channel, the always-on cells and the clock gate, and bounds the switched part by its header's off current at full voltage. The whole switched netlist runs once, outside CI.
     - ``supply_asleep`` (2.2 to 2.9 min a corner), and ``make switched-sleep`` (888 cells, 6,850 MOS, at ff, 1.32 V, 85 C), recorded in the design notes.
   * - M4
     - Four codes of 11 bits in flops and hold muxes would leak about 1.5 uA at ff, 85 C, and the clock gate takes 13 to 20 fJ an edge, not the 0.1 uA budgeted.
     - serious
     - The code word sits in kit latches behind clock gates (one for the code, one for its flag, so that an EN edge cannot spoil both), the clock is budgeted at 0.3 uA and the whole IP at 1.5 uA.
     - ``supply_asleep``. With one code and the isolation of N3 the always-on part draws 0.82 uA at fast (about 0.30 uA of it CLK into the clock gate), within its 0.9 uA, and the whole IP 1.39 uA, within the 1.5 uA aim and the 3 uA limit. The kit's latches leak 16 to 22 nA each at that corner, so four codes would bring the part to about 1.3 uA without CLK, which ``always_on_budget`` in ``signoff/pending`` keeps open.
   * - M5
     - Two clocks for every averaging decision (the fallback for trapped carries) add 16 clocks while the faster search must remove some.
     - minor
     - A second clock only for the averaging decisions that cross a 128-unit carry.
     - Not covered yet: it comes with the faster search and the drawn DAC.
   * - N1
     - Asleep nothing held the switched rail, so it decayed on the switched cells' leakage through the levels where the header cell's rail sense conducts from VDD to VSS (13.5 uA at 0.72 V at typ, 45.9 uA at 0.91 V at fast). The IP was over 3 uA for 53 us of every sleep at typ and for 63 ms at ss, 1.32 V, -40 C, while the sleep bench forced the rail to 0 V and read 1.67 uA.
     - serious
     - The header cell clamps its rail to VSS asleep with an NMOS (2 um / 0.13 um) driven from HEADER_OFF through a break-before-make pair, so the clamp and the header never conduct together. The sleep bench leaves the rail to the circuit, with the channel decks' stand-in for the switched cells (10 pF and an always-off 1200 um NMOS), and drives the lines from the switched part through kit buffers on that rail. Every wake starts from a clamped rail.
     - ``header_asleep`` (the header bench, 101 ms asleep from a full rail, at every corner and crossing) and its planted fault ``header_clamp_gate_phase``, ``supply_asleep`` with the rail free at every corner and crossing, and the wake rows, whose sleep ends with the rail clamped.
   * - N2
     - CI took 58 to 69 min, 21 to 28 min of it the six wake runs of the late-wake fault a corner at a time, and the planned drawn core and modes would bring it near the 120 min past which a submission does not land.
     - serious
     - The wake bench sleeps for 1 us instead of 4 us and ends 4.05 us after the wake, which the discharge and the wake measure need. The late-wake fault is a slip that leaves the simulator's pace alone, and ``.ci/run`` runs the channel's configuration beside the others, each with its share of the cores.
     - The CI time by configuration and phase in the design notes, and ``ci_time`` in ``signoff/pending`` while CI is over 45 min.
   * - N3
     - The flow put hold buffers ahead of the isolation, so an always-on cell read ``core_flag_write`` and ``core_code_write`` straight from the switched part.
     - minor
     - The always-on part's SDC gives the lines from the switched part a minimum input delay of 1 ns, which the switched part's hold repair provides, so no hold buffer goes ahead of the isolation. The DAC lines and CMP_EN reach only circuits that are off asleep, so they leave the switched part unisolated, and the code word comes inverted to NAND isolation.
     - ``flow/isolation.tcl`` on the routed always-on netlist in ``make test``, which fails where a line from the switched part reaches any cell but its isolation, and ``tests/test_isolation.tcl`` with a clean, a buffered and a garbled netlist.
   * - N4
     - Every wake drove the DAC at code 0 for about 0.4 us while the switched part came out of reset, so ``wake_time`` rose to 0.54 to 0.64 us.
     - minor
     - The DAC lines are to be held at the held code, or at mid-scale, while the switched part comes up.
     - Not covered yet: it comes with the codes of the gain steps.
   * - N5
     - The faster search of L4 is not built, the split added 0.3 us to the lock, and no row holds the lock time at a crossing.
     - minor
     - The faster search and a lock-time row at the crossings.
     - Not covered yet: they come with the modes.
   * - N6
     - A held code missed 15 mV by two to six times once the supply or temperature moved after calibration.
     - serious
     - Cascoded core and IDAC mirror, PTAT share retuned.
     - ``held_code_moved`` and ``wake_supply_moved``.
   * - N7
     - A code held from a calibration at 1.08 V and warm moved the output up to 17.2 mV at a wake at 1.32 V and cold.
     - serious
     - Bias shares, R2, IDAC cascodes and the reference diode's length retuned.
     - ``held_code_anywhere``.
