.. ---------------------------------------------------------------------------
.. design_review.rst  review of the converter plan
.. ---------------------------------------------------------------------------

==========================
sokfoldslope design review
==========================

1 Scope
=======

The plan was reviewed before any design work by reading and arithmetic, with
no simulation, to find faults that could be shown with a concrete failing case.
A second reading of the plan found four more cases (S1 to S4), each checked
against the first circuit by the shortest simulation that could show it. A
review of the first circuit's netlists, benches and CI run found ten more
(R12 to R21). R18 to R21 came from reading alone, and the runs named in
their rows confirmed each of them. A review of the signed-off circuit, by
reading and by runs outside CI with a stepped supply, 30 mismatch samples and
a held start, found five more (R22 to R26). No limit of the specification was
eased to resolve any of them.

2 Findings
==========

The table lists each finding, its severity, the fix in the design as it now
stands and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Potentiostat noise reaches the count. Above the loop crossover Ccell
       holds WE, so the pass device turns OTA_P output noise into isns current
       (gm x A_P x en), 0.2 to 0.6 pA/rtHz against 0.03 pA/rtHz of sensor shot
       noise. The code noise becomes 3 to 9 LSB rms at 2.5 nA.
     - serious
     - OTA_P keeps A_P(f) x en at or below 0.35 uV/rtHz, the Vpol source is
       1 kohm, and the model takes the isns noise spectrum from a .noise run.
     - potentiostat_ac (isns noise figures), model_code_noise
   * - R2
     - With the pass device at Vds = 65 mV its current moves 2.8 %/mV with its
       drain, and isns sits at different voltages on sum and on dump. The fold
       charge varies by 0.4 to 1.2 fC across 0 to 5 nA and INL is 2.5 to 9 LSB.
     - serious
     - vcm at 0.47 vdd gives the long-channel pass device 0.2 V. The threshold
       moves to its own tap at 0.29 vdd with an uncounted align phase, dump has
       its own tap and the integrator takes vcm through an RC filter. The
       charge bench refers the charge to the pass current at the operating
       point, with isns on dump, so a change while isns is on sum stays in
       the residual.
     - residual_charge_spread, model_inl
   * - R3
     - At ff and 70 C five minimum junctions on sum leak 0.35 pA, and
       ngspice's default gmin adds 0.7 pA a junction.
     - serious
     - Sum-side devices sit in an isolated p-well tied to vcm, the reset
       switch is a T-switch with its middle node on vcm, and the leakage and
       charge benches set gmin and abstol and check a known diode first.
     - leakage
   * - R4
     - A frame bench that steps the sensor current cannot settle: WE settles
       with Ccell / ((A + 1) gm), 0.3 to 2.5 ms, so a 1 nA frame counts 2 to
       17 LSB short.
     - moderate
     - The zero frame and the signal frame start from their own operating
       points, as two ngspice processes, because d_cosim allows one instance a
       process and does not survive reset. WE drift is printed as a guard.
     - short_frame_typical, short_frame
   * - R5
     - DOWN always lasted one clock, so a zero frame counted 2 whatever the
       pedestal and a missing pedestal passed.
     - moderate
     - The sequencer samples comp at the end of UP and skips DOWN when vint
       is already below vth.
     - pedestal_count, pedestal_current and its planted fault (no pedestal
       sink)
   * - R6
     - With full scale equal to the nominal reference, codes clip when Iref is
       low.
     - moderate
     - count is a raw 16-bit total. Over-range is only the 34,000-clock limit.
     - model_conversion_time, model_inl
   * - R7
     - A polarised sensor never gives zero current, so N0 comes from
       production test at one temperature and drifts about 6 LSB over 0 to
       70 C.
     - moderate
     - None in the circuit. The datasheet states when N0 is valid.
     - datasheet, calibration section
   * - R8
     - With no sensor WE sees only its pad, and the potentiostat has 31 deg of
       phase margin.
     - moderate
     - An on-chip capacitor on WE bounds the WE pole, and the stability sweep
       includes pad only.
     - potentiostat_stability
   * - R9
     - Once drawn, the integrator loop cannot be broken in a bench, and the
       reset follower is the least damped state.
     - moderate
     - The core brings out and bot out on separate pins, joined in the top.
       The reset T-switch connects to bot, so one break opens both loops.
     - integrator_stability, ota_gain, ota_phase_margin
   * - R10
     - Larger matched bridge switches would net more than 1 fC a fold.
     - caution
     - Sum-side switches are minimum size.
     - residual_charge
   * - R11
     - With Iref 5 % low, the conversion barely fits 34,000 clocks.
     - caution
     - A strong-inversion cascoded mirror with long channels, and Iref
       printed at each corner.
     - model_conversion_time, model_code_5na, iref_na of frame and
       potentiostat_dc, and the planted fault of an extra unit in the
       reference's output stack
   * - S1
     - The count weights isns noise through 64 windows spread over 25 ms, so
       most of its response lies below 40 Hz, where the potentiostat loop does
       not suppress OTA_P noise. Bounding A_P x en only from 2.6 kHz up leaves
       the noise at low frequency, and the pass device's own noise, outside
       the budget.
     - serious
     - potentiostat_ac integrates the isns .noise spectrum from 1 Hz to
       10 kHz, weighted by the window train at 2.5 nA. The first circuit
       gave 1.19 LSB. After R12 and R13 the potentiostat's excess over the
       pass stack's channel noise is 0.27 to 0.33 LSB on the schematic.
     - isns_excess_noise, model_code_noise
   * - S2
     - The plan let N0 be taken with the sensor unpolarised by lowering vpol.
       The NMOS pass device can only source current, so WE is left to the
       pedestal sink and N0 no longer holds the pedestal. In this circuit a
       scratch operating point at ff_70C_1v89 with vpol at 0 V left WE at
       0.71 V with 138 pA in the pass device, because OTA_P loses its tail,
       so the sensor would not be unpolarised either.
     - serious
     - N0 is taken with WE held at Vpol and the sensor disconnected, or with
       its counter electrode raised to Vpol. Lowering vpol is not a
       calibration step.
     - datasheet, calibration section; zero_frame and frame take N0 with WE
       at Vpol
   * - S3
     - After the sensor current falls, only the excess pass current charges
       Ccell, so the pass current settles with Ccell n Vt / (A_P Iped) and N0
       reads high for many seconds. The plan gave no wait for this.
     - moderate
     - potentiostat_settling steps 5 nA to zero and powers up with Ccell
       discharged, at 100 nF and 1 uF. On the schematic the pass current needs up
       to 101 s (100 nF) and 1008 s (1 uF) at ff_70C_1v89 to come within 1 LSB. The
       datasheet gives the waits, and own rows hold the simulation to them.
     - host_wait_step_100n, host_wait_step_1u, host_wait_powerup_100n,
       host_wait_powerup_1u
   * - S4
     - The conversion-time row reads 34.0 ms when a 5 nA conversion times
       out at 34,000 clocks, which meets its 34 ms limit, and it runs only at
       the slow corner with nominal Iref.
     - moderate
     - The model bench gives no conversion time when its 5 nA conversion
       ends on count 65,535, so the row fails. That conversion runs with the
       lowest Iref, the largest pass current at zero sensor current and the
       longest align phase found over the three corners and 10 mismatch
       samples a corner.
     - model_conversion_time, model_code_5na
   * - R12
     - OTA_P's balanced output was vdd minus the Vsg of its PMOS load, while
       the pass gate needs Vpol plus the Vgs of the pass device. At
       ff_70C_1v89 WE sat 130 mV above Vpol, the loop gain fell below 1 and
       the frame stopped at its operating-point check. vdd ripple reached the
       pass gate one to one, about 75 pA of isns per mV at 2.5 nA.
     - serious
     - The gain resistor returns OTA_P's output to vr, the gate level of
       fifty replicas of the pass stack at about 2 nA each, driven by a
       unity-gain buffer of 12 to 14 kohm against the 74 kohm resistor. On
       the schematic abs(WE - Vpol) is at most 30.6 mV over 0.1 to 5 nA at every
       corner, the phase margin is at least 103.5 deg, and vdd reaches isns
       at 4.5 to 6.1 pA/mV at 10 Hz.
     - we_error, potentiostat_stability, short_frame at ff_70C_1v89,
       vr_buffer_stability
   * - R13
     - The isns noise row held the sensor's own shot noise, which the pass
       device's channel noise carries above the loop crossover, to the
       potentiostat's 0.40 LSB share, and the bias chain's flicker reached
       the pass gate because the gain resistor spoiled the mirror's
       cancellation of tail noise.
     - serious
     - The row now holds the excess over the pass stack's channel noise,
       taken device by device from ngspice's noise contributions, never
       more than 2q(Is + Iped). With R12's level the tail noise cancels
       again, the input pair is four times larger and the mirror load is
       two devices in series. The excess is 0.27 to 0.33 LSB on the
       schematic, with isns_code_noise printed beside it.
     - isns_excess_noise
   * - R14
     - The threshold-noise bench fed vcm, dump and vth from ideal sources
       through 50 kohm, so the divider's and the vcm filter's noise was
       missing.
     - moderate
     - The bench takes the levels from the reference block. The divider
       adds 26 uV against 131 uV from the integrator at tt_27C_1v80.
     - threshold_noise
   * - R15
     - The residual-charge spread was 0.071 fC on the schematic against
       0.1 fC, and extraction adds capacitance on sum and on the switch
       wiring.
     - moderate
     - The charge bench runs on the extracted core and measures the
       integrating capacitance in the same run, because the extracted
       netlist has no schematic capacitors to read and adds about 100 fF
       between sum and bot.
       With nominal devices the extracted core gives 0.068 to 0.080 fC of
       residual and 0.021 to 0.034 fC of spread over the three corners
       (before the integrator resize of R18).
     - residual_charge, residual_charge_spread
   * - R16
     - The pass current at zero sensor current held about 19 pA of junction
       leakage at ff_70C_1v89 beside the 100 pA pedestal, so N0 taken at one
       temperature was wrong at another.
     - moderate
     - The inner nodes of the pass stack are shared, uncontacted diffusions
       and the cascode is narrow, which cut the pass path's leakage at
       ff_70C_1v89 from 18.9 to 6.0 pA. The pedestal stack keeps its
       junctions, because the settling transient stopped without them. N0
       drifts by 0.55 LSB per C of a full conversion from ss_0C_1v71 to
       ff_70C_1v89, and the datasheet gives it.
     - potentiostat_dc (n0_full_lsb, n0_short_lsb), datasheet section 4
   * - R17
     - The frame command ran its two ngspice processes in series and every
       transient to 460 us, so at ss_0C_1v71 and 4 nA it passed its 30
       minutes in CI and gave no value.
     - serious
     - Each transient stops at the first falling clock edge after done, or
       as soon as WE leaves Vpol by 0.1 V. The counts are unchanged. In a
       sign-off run, which starts one run a core, the two processes run in
       series, and in make sim at the same time (the design note on the
       frame testbench's runtime).
     - short_frame_typical, short_frame
   * - R18
     - sum sits at vcmf plus the integrator's offset and dump on a second
       string, and the pass current followed its drain by up to 0.018 /V,
       so mismatch moved the fold charge with current. The first runs with
       five samples gave spreads of 0.19 to 0.52 fC.
     - serious
     - The pass stack has a regulated cascode on isns (gds/Id at most
       0.0003 /V at the three corners). The integrator was resized for
       matching (input pair W 64 / L 6, sinks W 8 / L 20, standard-Vt load
       W 16 / L 8, about 1.1 mV rms of offset against 5 mV), and the divider
       strings use wider units.
       On the extracted core, five samples a corner give at most 0.281 fC
       of residual and 0.057 fC of spread.
     - residual_charge_mismatch, residual_charge_spread_mismatch,
       pass_output_conductance
   * - R19
     - The integrator's offset biases the sum-side junctions against the
       p-well at vcm, and the leakage bench took ideal levels. Ten samples
       gave up to 121 fA at ff_70C_1v89.
     - moderate
     - The bench takes its levels from the reference and the potentiostat,
       and the integrator's offset was cut as in R18.
       On the extracted core ten samples give 6.0 to 62.0 fA at
       ff_70C_1v89. The extraction puts 0.73 um2 of the dummy's diffusion
       on sum, so the leakage follows sum - vcm at about 22 fA/mV.
     - leakage, leakage_mismatch
   * - R20
     - The PMOS cascode bias left the integrator's output a ceiling near
       vdd - 0.53 V, under the top of the largest fold's ramp at the fast,
       hot, low-supply crossing, and no bench looked there.
     - moderate
     - The PMOS load and cascodes are wider and the cascode bias diodes
       shorter. integrator_ac measures the gain with the output at vth and
       at vth + 0.75 V, at least 60 dB at every corner and at the crossing.
      
       On the extracted core the worse of the two is 68.3 to 72.0 dB over
       the corners and 69.1 dB at the crossing.
     - ota_swing_gain
   * - R21
     - Two sizing comments in the reference were wrong: the pedestal mirror
       is 60:1 (83 pA by geometry, 100 to 115 pA simulated with
       drain-induced barrier lowering) and the bias resistor is 126 kohm.
     - minor
     - The comments were corrected.
     - none needed
   * - R22
     - Every bench had an ideal supply. A 1 mV step on vdd during a
       conversion (2.5 nA, Ccell 100 nF) moved the count by 16.2 LSB at
       tt_27C_1v80, because the replica that sets the pass gate level was
       fed from vdd through 6 Mohm and the diode nodes of OTA_P and the vr
       buffer followed vdd while their outputs did not. Ccell turns the
       resulting pass gate movement into charge above the loop crossover.
     - serious
     - The replica is fed by a cascoded, degenerated copy of ibias. Both
       input pairs have NMOS cascodes gated from vq, and OTA_P's mirror load
       is a 4:1 self-cascode. On the schematic the step gives 0.37, 0.56 and
       0.27 LSB at tt, ss and ff, and vdd-to-isns falls from 5.2 to
       0.12 pA/mV at 10 Hz at tt. The planted fault with the replica fed
       from vdd again gives 13.1 to 16.8 LSB.
     - supply_step, planted fault replica_fed_from_vdd
   * - R23
     - The top of the range had no margin at 3 sigma and none for an ibias
       error. The reference alone at ss_0C_1v71 with an exact 1 uA ibias gave
       Iref a mean of 4.954 nA and a sigma of 0.76 % over 30 samples, so its
       mean - 3 sigma of 4.841 nA stood 0.6 % above the 4.81 nA at which a
       5 nA conversion reaches 34,000 clocks. At Iref = 5.000 nA a 5 nA input
       gives the code 16,384, one past 14 bits. The worst case came from ten
       samples a corner, and the benches' 100 Mohm across ibias added about
       0.4 % to Iref.
     - serious
     - The benches drive ibias with an exact 1 uA and nothing across it. The
       reference is a 190:1 mirror of W 2 / L 16 units, centred at 5.26 nA at
       ss and 5.33 nA at tt, and the datasheet bounds ibias to +-2 %. The
       model's worst case takes Iref at the mean - 3 sigma of 30 samples a
       corner times 0.98. On the extracted reference that gives 5.075 nA, a
       5 nA conversion of 33.08 ms and a largest 5 nA code of 16,143.
     - model_conversion_time, model_code_5na, reference_top_of_range, and
       the planted fault of an extra unit in the reference's output stack
   * - R24
     - The result lasted one clock when start was held high. At the edge
       after DONE, start moved the sequencer to RESET and cleared count, and
       done fell, so a host that held start until it saw done, or tied start
       high to convert back to back, lost the count.
     - moderate
     - The sequencer counts into an internal total and loads count, a
       result register, at the edge that ends each conversion, when done
       rises. count holds until the next conversion ends. The ports, the
       meaning of done and the d_cosim port order are unchanged.
     - logic_bench (start held high over three conversions, start pulsed,
       reset in mid conversion, count checked every clock), logic_reset,
       logic_flow, and the planted fault count_cleared_at_start
   * - R25
     - frame and zero_frame kept ngspice's default gmin of 1 pS, which puts
       about 25 pA on the pass path at tt_27C_1v80, a quarter of the
       pedestal. pedestal_count and the short frames saw a pedestal that the
       circuit does not have.
     - moderate
     - The frame circuit that both benches share sets gmin to 1e-15, like
       every block run of the model. The frames and N0 are reported again
       in the datasheet from the run of ``make test``.
     - pedestal_count, short_frame_typical, short_frame
   * - R26
     - ``make sim`` on a clean clone printed 33,167 lines before the first
       frame line, nearly all of them Magic's log of the core, with a
       message that an unnamed cell could not be written.
     - minor
     - Every block is drawn from one helper file into its own build folder.
       Magic's log goes to build/layout/NAME.log, the terminal gets one line
       a block, the log is shown only on failure, and the unnamed cell is
       deleted before the GDS is written. The frame bench stops at once
       with a plain message when the sequencer's image is missing. On a
       clean clone ``make sim`` now prints 21 lines, 10 of them before the
       first frame line, and gave -0.02 LSB after 18 minutes while CI ran
       on the same eight cores.
     - ``make sim`` and ``make layout`` on a clean clone, the frame bench's
       unit tests
   * - R27
     - The datasheet called the output a 14-bit count, though it holds N0
       (16,544 at 5 nA), and omitted that code noise assumed a noiseless
       ibias and vpol.
     - minor
     - The datasheet and README now say both.
     - none needed
