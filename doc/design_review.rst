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
against the first circuit by the shortest simulation that could show it. No
limit of the specification was eased to resolve any of them.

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
     - potentiostat_ac (isns noise figures), model_code_noise (pending)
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
     - residual_charge_spread, model_inl (pending)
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
     - pedestal_count; the planted fault that removes the pedestal (pending)
   * - R6
     - With full scale equal to the nominal reference, codes clip when Iref is
       low.
     - moderate
     - count is a raw 16-bit total. Over-range is only the 34,000-clock limit.
     - model_conversion_time, model_inl (pending)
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
     - model_conversion_time (pending), iref_na of frame and potentiostat_dc
   * - S1
     - The count weights isns noise through 64 windows spread over 25 ms, so
       most of its response lies below 40 Hz, where the potentiostat loop does
       not suppress OTA_P noise. Bounding A_P x en only from 2.6 kHz up leaves
       the noise at low frequency, and the pass device's own noise, outside
       the budget.
     - serious
     - Still open. potentiostat_ac integrates the isns .noise spectrum from
       1 Hz to 10 kHz, weighted by the window train at 2.5 nA, and gives
       1.19 LSB on the schematic at tt_27C_1v80 against the potentiostat's 0.40 LSB share.
       OTA_P must be resized.
     - isns_code_noise and model_code_noise (both pending)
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
     - Not built yet. The model's conversion-time bench must fail on count
       65,535 and must run its 5 nA conversion with the lowest Iref found
       over the corners and the mismatch run. The rule stands in the
       datasheet's section on the model.
     - model_conversion_time (pending)
