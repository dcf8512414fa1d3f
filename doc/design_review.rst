Design review
=============

The plan was reviewed before any design work by readers who had only the requirements and
the plan. They worked concrete cases by hand and with small behavioural loop scripts, and no
transistor simulation was run for the review. The plan already carries every fix below. A
second reading of the plan and the specification added the cases R1 to R4, again without
simulation; each was then checked against the circuit as built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 24

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - DR1
     - serious
     - PD released at the start of a 1 ms AVDD ramp raises READY at 11 us with AVDD near 40 mV, so
       the next 256 bits come from an unpowered modulator. With PD tied low at power-up nothing
       resets the sequencer, and with DVDD absent a cross-coupled PD shifter keeps a random state.
     - A bias-good flag from the beta multiplier gates the sequencer's count. The PD shifter reads
       power-down while DVDD is absent.
     - ``bias_start`` at ``ramp_us`` = 1 and 1000, which prints how long READY follows a settled
       Iref (``ready_lag_ramp_us``, ``ready_lag_wake_us``); rows ``wake_time`` and ``wake_mean``
   * - DR2
     - serious
     - With PD = 1 at ff_hot and 3.6 V, a start-up circuit that conducts whenever the reference is
       off draws about 10 uA for the whole power-down.
     - PD also cuts the start-up's sense and injection path.
     - row ``pd_current``; row ``bias_start_wake`` shows that start-up still fires after release
   * - DR3
     - minor
     - Nine sequencer flip-flops clocked in reset draw about 0.75 uA of DVDD at the fast corner.
     - Only the two synchroniser flip-flops see the free clock. The counter sits behind a clock
       gate.
     - row ``pd_current``, with ``mod_pd`` printing AVDD and DVDD currents apart (the sequencer's
       own DVDD current waits for its routed netlist, see R4)
   * - DR4
     - minor
     - Reset-phase bits held at one sign by the comparator's offset overload both OTAs after READY,
       and the 256-bit mean reaches 1.56 % FS of a 2 % row.
     - The delay line is reset to (+1, -1, +1, -1) during power-down and reset.
     - row ``wake_mean``; the overload run (+-1.2 FS for 64 cycles, then +0.5 FS) is not built yet
       and is listed in ``signoff/pending``
   * - DR5
     - minor
     - A power-down bench that starts with PD high leaves the flip-flop latches at whatever the
       operating point finds, and a balanced latch at 3.6 V draws tens of uA.
     - PD asserts the flip-flop set and reset through the sequencer's release and holds CK and
       CKD low.
     - row ``pd_current``, taken from a transient after the logic has settled
   * - DR6
     - serious
     - OTA1 with 2.5 mS per side into R2 in parallel with a 2 Mohm CMFB divider cannot exceed
       64.4 dB, and the divider's capacitance puts a 0.4 MHz pole in the CM loop.
     - R2 near 1.3 Mohm, CMFB divider of at least 10 Mohm bypassed by at least 0.5 pF, gm 3 mS
       per side, gain budgeted as gm (Rout || R_load).
     - rows ``ota1_gain`` and ``ota1_cm_pm`` from ``int1_loop`` with every integrator load
   * - DR7
     - serious
     - Finite DC gain makes each integrator leak, and with the other effects at their allowances
       the loop impulse error reaches 1.4 to 1.6 %.
     - The derivation in ``orpine.coefficients`` takes the loaded gain and bandwidth that the
       block benches measure.
     - row ``loop_impulse``
   * - DR8
     - serious
     - rppd body capacitance makes an 800 kohm tap a 20 ns delay line and plain compensation
       resistors of 2 to 15 Mohm delays of 0.3 to 5 T. A single kit instance hides this.
     - R_in 125 kohm with 500 kohm taps, bridged-T compensation with 500 kohm arms, every element
       above 200 kohm drawn as 8 segments, the remaining delays in the derivation.
     - row ``loop_impulse`` on the segmented schematic; the model's SNDR row is pending
   * - DR9
     - serious
     - With k1 = 0.81 and C_ff/C2 = 1, q peaks at 1.13 V differential at tt and about 1.5 V at
       ff_hot, past the telescopic stack's swing.
     - k1 = 0.6 (C1 4.3 pF) and C_ff/C2 = 0.75.
     - ``int1_loop`` and ``int2_loop`` print ``swing_vpk`` at each corner and ``mod`` prints the
       peaks of x1 and q

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 24

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - R1
     - serious
     - With PD as the sequencer's only reset, a power-up with PD held low leaves the counter,
       release and READY in random states, so READY can be high before the bias exists, and a
       collapse of AVDD during conversion never clears it.
     - The counter, release and READY are cleared asynchronously while PD is high or bias-good is
       low, and that reset is released through the synchroniser.
     - ``seq_bench`` (rows ``seq_bench`` and ``seq_reset``) starts the RTL from unknown state
       with PD low, and drops bias-good mid-count and after READY; ``bias_start`` powers up with
       PD low and DVDD present and prints ``ready_lag_ramp_us``
   * - R2
     - serious
     - A single hv-input inverter turns an AVDD that is off into a bias-good of 1, so with DVDD up
       and AVDD off the sequencer counts and raises READY with no analogue supply.
     - Bias-good is active high on the AVDD side, and ``lvl_dn`` follows the hv-input inverter with
       a second DVDD inverter, so it reads 0 while AVDD is off.
     - ``bias_start`` ramps AVDD from zero with DVDD present and PD low, and READY follows a
       settled Iref (``ready_lag_ramp_us`` positive); ``seq_bench`` holds bias-good low for 400
       cycles with PD low and READY must stay 0
   * - R3
     - serious
     - In power-down the delay line's reset pattern keeps the FIR and compensation taps connected
       between VREFP and VREFN, which alone draws about 4 uA against a 2 uA row. Tying the OTA
       input gates to a rail would add the input resistors' current.
     - Every tap switch opens in power-down, and the OTA inputs are left free.
     - row ``pd_current``: ``mod_pd`` adds the reference and input pin currents to AVDD and DVDD
   * - R4
     - minor
     - The sequencer runs in d_cosim, which has no supply pins, so its clock buffers, synchroniser
       and leakage add nothing to the power-down current.
     - Not built yet: ``mod_pd`` must run the routed sequencer on the kit's standard-cell
       transistors with CLK toggling.
     - listed in ``signoff/pending`` until the sequencer flow exists

Review of the first landing
---------------------------

The first landed circuit was read once more, with its netlists, benches and measurement code,
and run at inputs and modes that no bench covered. Each case is listed with the change it led to
and the check that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 24

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - C1
     - serious
     - The CMFB dividers' rppd body capacitance charges from 0 V after power-down, so x1 and q
       sit near AVDD for about 20 us after release, past READY at about 12 us.
     - PMOS switches on RSTB_H short the divider midpoint and quarter points to the outputs in
       power-down and reset. The reset state itself still left the common modes 20 to 98 mV
       from VCMO at READY, because the reset switches tied each virtual ground to the opposite
       output and the input pair ran in triode. The reset now shorts the two outputs together
       and the two virtual grounds together, so every node keeps its operating common mode.
     - ``mod`` prints ``x1_cm_err_mv``, ``q_cm_err_mv``, ``x1_wake_peak_v`` and
       ``q_wake_peak_v``; rows ``x1_cm_wake`` and ``q_cm_wake`` at every corner (7.4 to 28.2
       and 10.4 to 40.3 mV)
   * - C2
     - serious
     - 4.3 to 9.2 s of one core a clock cycle in the whole-circuit run, 14 such runs in CI.
     - Not fixed. The cause of the short steps was traced to the CKD edge, where clk_gen's
       inverter on its slow RC node switches together with the dff_ms latches. A delay line of
       inverters in place of the RC removed that stop but the tt runs at trtol 7 then stopped
       at a singular matrix inside an rppd element of int1's CMFB divider, and trtol 3 saved
       about 5 % (``doc/design_notes.rst``, Whole-circuit CPU). Partly met since: pacing
       sources put corners every 2 ns from 7 to 13 ns after each CLK edge, where the CKD edges
       come, and the deck runs at trtol 3 with a 5 ns maximum step, the same 288 bits at tt and
       +0.5 FS, 4.1 s a cycle against 5.5 s for the deck before and 4.6 s for 361c3fe's, side
       by side; the 3x cut is not reached. The overload and DVDD-loss runs are kept outside CI
       (``make long``) so that CI adds no whole-circuit run.
     - ``.ci/run`` prints its wall and CPU time; ``ci_time`` in ``signoff/pending``
   * - C3
     - minor
     - ``dac_edge`` found no operating point at tt and ss_cold.
     - The bench ramps its supplies from zero and starts from all nodes at 0 V.
     - stretch row ``dac_edge_spread`` at every corner
   * - C4
     - serious
     - int1 and int2 held ideal probe sources inside the product subcircuits.
     - Both cells have separate ports for the OTA outputs and for the integrator output, joined
       in ``orpine_sigma``; the probes sit in ``benches/integrators.spice``.
     - LVS of the drawn int1 in ``orpine_sigma_int1``; ``int1_alone``, ``int1_loop`` and
       ``int2_loop``
   * - C5
     - serious
     - The margin formula always gave a value in [0, 360), so -15 degrees read 345.
     - ``orpine.loop`` wraps the crossover phase into (-360, 0], so a margin reads in
       (-180, 180].
     - ``tests/test_loop.py`` with known margins of 60, 20 and -15 degrees in both loop forms;
       the planted fault ``cmfb_bypass_slip`` reads -162 degrees, which the old formula read as
       198
   * - C6
     - serious
     - With AVDD up, DVDD lost while converting left PD_H low on leakage for seconds, with 0.6 mA
       drawn and the release latched.
     - ``dvdd_det`` on AVDD forces PDB_H low and clears RLS_H within about 100 ns of the loss,
       and draws about 0.15 uA while DVDD is present (counted in ``mod_pd``).
     - ``dvdd_loss`` with rows ``dvdd_loss_current`` and ``dvdd_return`` in
       ``long/orpine_sigma_long.toml``; ``pd_current``
   * - C7
     - serious
     - The whole-circuit run at +-0.75 FS stopped 86 ns into the supply ramp.
     - The input and references forward-biased the switch wells while AVDD was still low. The
       bench sources now ramp with AVDD, as the transceiver's own references do.
     - ``make dc_sweep``: all nine inputs from -1 to +1 FS converted (``doc/dc_sweep.rst``)
   * - R4
     - minor
     - The sequencer ran in d_cosim in ``mod_pd``, so its own current was not counted.
     - ``mod_pd`` runs the routed sequencer on the kit's standard cells. The first run drew
       2.4 uA of DVDD at ff_hot, 1.4 uA of it in the clock tree, so the clock is now stopped in
       power-down by a latch-based gate and the tree is built from the smallest buffer.
     - row ``pd_current``; ``[[rebuilt]]`` holds ``spice/wake_seq_cells.spice`` equal to the flow

Review of the changed plan
--------------------------

The reset, the CMFB precharge, the DVDD-absent detector and the release on a CLK edge changed
the plan, so one more reader, given only the requirements, the plan and those changes, worked
their cases by hand and with small behavioural loop scripts, without transistor simulation.
Each case was then run on the circuit as built where the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 24

   * - id
     - severity
     - failing case
     - fix or finding
     - covering test or run
   * - R3-1
     - serious
     - A short PD pulse, or a DVDD dip that trips the detector without clearing the 1.2 V
       flip-flops, resets the AVDD side but might leave the sequencer released with READY
       high, so that the loop restarts on an unsettled bias.
     - No change. PD and a low bias-good clear the sequencer's synchroniser asynchronously, so
       no clock edge is needed to see a pulse. In a DVDD dip the down-shifted bias-good falls
       with DVDD and clears it the same way. With DVDD at 0.5 V for 300 ns at tt, READY fell
       45 ns after DVDD began to fall, PD_H rose and RLS_H cleared, and READY rose again 37.8
       cycles after DVDD's return.
     - ``seq_bench`` cases ``pd_glitch`` (200 ps), ``pd_glitch_fall`` and random pulses from
       10 ps; a scratch copy of ``dvdd_loss`` with the dip, at tt only
   * - R3-2
     - minor
     - The precharge switches inject charge onto the CMFB sense nodes at READY, estimated to
       pull the outputs 7 to 14 mV below VCMO for about 6 us, after the instant that the rows
       read.
     - ``mod`` also prints the worst common-mode error over the 256 cycles after READY. At
       ff_hot it is 41.0 mV (x1) and 55.7 mV (q) against 28.2 and 40.3 mV at READY; most of it
       is the CMFB's static error of 34 and 45 mV while converting, with clock feedthrough on
       top. No dummy switch was added.
     - ``x1_cm_worst_mv`` and ``q_cm_worst_mv`` in ``mod`` at every corner (printed, no row)
   * - R3-3
     - minor
     - In power-down q has no DC path, so leakage may leave it near either rail, and no bench
       woke from near AVDD.
     - No change. A scratch copy of ``mod`` at ff_hot pulled QP and QN to 3.8 V with 20 uA
       while PD was high; q was within 48 mV of VCMO 2 us after the release, and at READY its
       common mode was 41.4 mV from VCMO against 40.3 mV without the pull. The ramp-started
       runs cover the start from 0 V.
     - scratch run of ``mod`` at ff_hot, +0.5 FS; the ``mod`` runs from all nodes at 0 V
   * - R3-4
     - minor
     - In reset the common-mode loop runs with the divider shorted to the outputs, a loop that
       ``ota1_cm_pm`` and ``ota2_cm_pm`` do not measure, for the whole 11 us of reset.
     - Measured on int1 alone. A scratch copy of ``int1_alone`` with RST_H asserted and the
       probes driven in common mode gives 77.5, 78.5 and 76.4 degrees at tt, ss_cold and
       ff_hot on the extracted int1, against 83.3, 84.2 and 82.3 released (``int1_loop``).
       With RST_H asserted the two-integrator loop benches found no operating point (gmin and
       source stepping failed), so int2 was not measured; in the ``mod`` runs both common
       modes stay within 3 to 12 mV peak to peak over the last 6 us of reset at every corner.
     - scratch run of ``int1_alone``; int2 listed in ``signoff/pending``
       (``review_reset_cm_loop``)
   * - R3-5
     - minor
     - The release might land inside the delay-line flip-flops' recovery window, since RLS_H
       and CLKD come through different shifters.
     - No change. At ss_cold RLSB_H falls 5.4 ns after the CLK edge that releases the macro,
       and the next CKD rising edge comes 11.7 ns later.
     - scratch copy of ``mod`` at ss_cold, +0.5 FS, with RLS_H and CKD saved

The reader also noted that R2 is 1.253 Mohm in the netlist against the plan's 1.3 Mohm. The
netlist value comes from ``orpine.coefficients``, which matches the loop with the kit's rppd
width and the ladder delays in place of unit scaling.

Cases met while building the model
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 24

   * - id
     - severity
     - failing case
     - fix or finding
     - covering test or run
   * - M-1
     - serious
     - The plan's loop, NTF (1 - z^-1)^2 with one bit at OSR 64, cannot give 72 dB at
       -6 dBFS. The discrete-time loop gives 69.56 dB mean over tone phases and start states,
       and the model's ideal loop 68.98 to 71.60 dB over the corners.
     - No fix within the specification's loop. Larger OTAs and a smaller C_ff were tried on
       the model and reach 70.17 to 71.46 dB. A three-level quantiser would give 78.10 dB but
       is not the specification's one-bit loop. The row stands in ``signoff/pending`` with
       its worst figure.
     - ``model`` at every corner (rows ``sndr``, ``sndr_stretch``, ``sndr_loss``);
       ``scripts/ntf_bound.py``; design notes, Model and SNDR
   * - M-2
     - minor
     - A slip inside OTA2 that collapses its gain also moves q's common mode past what the
       block deck accepts, so the model bench stops without a figure and such a planted
       fault would crash rather than be caught.
     - The planted fault was a unit slip in int2's wire load, which kept the operating point
       and dropped OTA2's GBW from 74 to 14 MHz. With int2 drawn that estimate is gone, and
       the fault is a slip in the schematic bias generator: the VCN-to-VCMO resistor typed ten
       times too long, which keeps an operating point the block deck accepts, takes OTA1 to
       52 dB and both swings to 0.39 and 0.16 V, and gives 10.95 dB of SNDR loss at tt
       (``signoff sim ... model --corner tt`` on a patched copy, 2026-12-25, extracted int1
       and int2).
     - ``[[fault]] vcmo_ladder_slip`` (row ``sndr_loss``)
   * - M-3
     - minor
     - The model's block deck repeats the compensation taps' wiring from ``fir_dac.spice`` by
       hand, and the model fixes the taps' signs, so a slip in those taps reaches the
       transistor benches but not the model.
     - Listed in ``signoff/pending`` (``model_passives``). ``loop_impulse`` covers the taps on
       transistors.
     - ``loop_impulse``

Review of commit 4e2f6d8
------------------------

The macro at commit 4e2f6d8 (every row met at every corner except SNDR, int1 drawn and
extracted, the model beside the circuit) was read by one more reviewer, with the netlists,
benches, measurement code and the waveforms of a clean-clone CI run, and its CPU was measured
block by block.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 24

   * - id
     - severity
     - failing case
     - fix or finding
     - covering test or run
   * - D1
     - serious
     - ``model_agree`` compared unlike things: the model left out the bench's 1 kohm source
       and 100 ohm references, so ``model_diff_pct`` (0.279, 0.254 and 0.315 % FS at tt,
       ss_cold and ff_hot) was the circuit's own gain error, and a model error could cancel
       a real one.
     - The model takes the source and reference resistances a side, read from the
       whole-circuit deck, into its input and reference paths. Only the nominal run at
       +0.5 FS runs the model beside the circuit, never a mismatch sample.
     - ``tests/test_model.py``: with and without the 1 kohm source the triangular mean at
       +0.5 FS moves by 0.4118 % FS against R_source/(R_in + R_source) of 0.3968 % FS, and
       100 ohm of reference by 0.0727 against 0.0737 % FS; ``model_agree`` at +0.5 FS,
       ``model_diff_pct`` 0.036, 0.036 and 0.000 % FS at tt, ss_cold and ff_hot (the
       clean-clone CI run of 30122b8, 2026-12-25, model beside the schematic with int1
       extracted)
   * - D2
     - serious
     - The gain error is 0.58 %, from the 1 kohm source against R_in less the references and
       switches, while the DC budget booked 0.15 % FS for them. The mismatch row at 0 FS saw
       neither the gain error nor a mismatch of R_in against the taps.
     - The budget books the gain error at +0.5 FS (0.33 % FS), the window, and the random
       terms in quadrature, and OTA1's offset limit falls from 4.0 to 3.1 mV to fit. The
       datasheet gives R_in a side and the gain error per kohm of source and per 100 ohm of
       reference. The locked mismatch row runs at +0.5 FS.
     - ``dc_error_mismatch`` at +0.5 FS, 5 samples: 0.133 to 0.521 % FS; ``ota1_offset``
       at 3.1 mV: 2.52 mV (the CI run of 30122b8)
   * - D3
     - serious
     - The whole-circuit deck cost 4.1 s of one core a cycle and CI 80 minutes on eight
       cores, so the overload and DVDD-loss rows stayed outside CI.
     - Lean clk_gen (24 MOS from 34), dff_ms (27 from 36) and dac_sw (6 MOS and 2 cap_cmim
       from 24 MOS), and the FIR and compensation arms in one rppd piece each (28 rppd from
       203) with the coefficients derived again.
     - side-by-side CPU against 4e2f6d8: 1.51 times less a cycle over the first 16 us at tt
       and +0.5 FS (``ci_time`` stays pending). With the overload and DVDD-loss rows in
       ``signoff/orpine_sigma.toml`` the clean-clone CI run of 981d0a8 took 136 minutes and
       met them, so they stand in ``long/orpine_sigma_long.toml`` again (``long_runs``
       pending, with their times and figures)
   * - D4
     - minor
     - The sequencing fix of C7 lived only in the bench, and the datasheet gave no rule.
     - The datasheet asks that INP, INN, VREFP and VREFN stay between AVSS and AVDD and VREFN
       at or below VREFP, also while AVDD ramps. ``dvdd_loss`` now ramps its sources with AVDD
       too: with the lean tap switches, sources at full value from the start stopped it 68 ns
       into the ramp at tt.
     - datasheet, Input, references and power-up
   * - D5
     - minor
     - The 256-bit wake mean resolves 0.78 % FS, so "0.00 % at every corner" meant less than
       one bit.
     - Datasheet wording.
     - datasheet, Power-down and wake-up
   * - D6
     - serious
     - At ss, -40 C, AVDD 3.6 V and DVDD 1.08 V the model's loop deck stopped on its fixed
       +-18 uA swing sweep, and at ff, -40 C and 3.6 V its edges deck stopped with 'timestep
       too small' on VREFP; no crossing run held the model bench.
     - The swing sweeps end at 10 uA a volt of AVDD. The edges deck runs at both corners with
       the lean clk_gen, whose RC node no longer drives an inverter. The model bench and the
       corner ss_cold_high (ss, -40 C, 3.6 V, DVDD 1.08 V) are in ``make crossings``.
     - ``signoff sim ... model --corner ss_cold --at vdd=3.6 --at temp=-40 --at dvdd=1.08``
       and ``signoff sim crossings/orpine_sigma_crossings.toml model --corner ff_cold_high``
       ran every block deck and the tone records (SNDR 68.85 and 70.20 dB, loss 0.30 and
       0.48 dB; the working tree with the lean clk_gen, before the new flip-flop and tap
       switches, 2026-12-24, schematic with int1 extracted); ``make crossings`` on the
       working tree of 981d0a8 (2026-12-25) ran the model bench at all six crossing corners,
       SNDR 69.20 to 71.21 dB, 70.47 dB at ss_cold_high and 69.83 dB at ff_cold_high
       (``doc/crossings.rst``)
   * - D7
     - serious
     - At ss, -40 C and 3.6 V ``int1_loop`` and ``int2_loop`` found no operating point and
       fell back to a transient operating point that had not finished in 15 minutes.
     - The bench was at fault: the circuit's operating point converges by gmin stepping in
       5.5 s. Both benches now go straight to gmin stepping and give Newton the working common
       modes, and ran there in about 2.3 minutes each (OTA1 67.5 dB, 146 MHz, 71.7 and 81.8
       degrees; OTA2 72.8 dB, 48.3 MHz, 87.2 and 92.4 degrees).
     - ``int1_loop`` and ``int2_loop`` at ss, -40 C and 3.6 V (``signoff sim ... --corner
       ss_cold --at vdd=3.6 --at temp=-40`` on the working tree, 2026-12-24); ``make
       crossings`` on the working tree of 981d0a8 at ss_cold_high (typical passives): OTA1
       67.5 dB, 165.3 MHz, 70.5 and 81.1 degrees, OTA2 72.7 dB, 56.1 MHz, 86.6 and 91.9
       degrees (``doc/crossings.rst``)
