Design notes
============

Each entry is a failure met while the first-cut circuit was built, with its cause and the fix
that is now in the design. Figures are from schematic simulation at the corner named, in
``signoff sim signoff/orpine_sigma.toml BENCH --corner CORNER`` runs or scratch decks of the
same cell made while designing. The row figures of the first cut are those of the CI run of commit
b659083, and the figures of the present circuit are those of the CI run of 30122b8
(``doc/results.rst``) or of the single runs that the README lists.

Integrator amplifiers
---------------------

OTA1 gain short of its target
   The first cut had an L = 0.5 um input pair and cascodes, and reached 64.6 dB against the
   1.15 Mohm resistive load at tt. The sg13_hv NMOS has an intrinsic gain near 50 at that length,
   so the cascode could not lift the output resistance far enough. The input pair is now
   L = 0.8 um and the NMOS cascodes L = 1 um, and VCN was lowered to give the cascode 0.7 V of
   drain-source voltage. ``int1_loop`` gives 67.3 dB at tt.

Common-mode loop margin of 58 degrees
   CMC steered 40 % of the PMOS load current through wide gates, which put the CMC node's pole
   too low. CMC now steers 20 % of the load current, and the common-mode phase margin is 84
   degrees at tt.

Cascode bias moving 0.6 V over the corners
   VCN was a diode plus Iref times a resistor, so it followed the beta multiplier's current
   spread. The input pair's drain-source voltage ranged from 0.32 to 0.79 V, and the output swing
   at ff_hot fell to 0.37 V per side. VCN is now a tap at 0.655 of AVDD on a switched divider and
   VCMO a tap at 0.62, which keeps the swing above 0.57 V per side at every corner.

Operating point not converging
   Tight ``vntol`` and ``abstol`` options in the loop benches made the operating point fail, and
   ngspice fell back to a transient operating point that took minutes. The options were removed.

Loop-gain bench
---------------

Open-loop gain read from the injection run
   The differential gain was first read as the ratio of the amplifier's output to its input
   during voltage injection. The injected source sits inside that ratio, so it gave 100 dB. The
   gain is now the loaded ratio of x1 to the virtual ground, driven from the input source.

Common-mode phase wrapped
   The common-mode loop's phase wrapped by 360 degrees in one corner, and the margin came out
   negative. The bench now folds the phase into one turn before it takes the margin.

Bias
----

Bias-good raised before the bias existed
   The first flag was the inverse of the start-up sense node, so it only compared Iref with a
   weak PMOS pull-up whose current grows with AVDD. On a 1000 us supply ramp at tt that pull-up
   was still below threshold at AVDD = 0.6 V, the flag rose, and READY came 382 us before Iref
   reached 90 % of its final value. At a steady supply it tripped at about 3 uA. Bias-good is now
   the NOR of PD_H and two detectors fed by copies of Iref: one compares an Iref copy in 832
   kohm of rppd with an NMOS threshold, the other trips when a tap at 0.39 of AVDD turns on a
   VBN-like device (about 2.5 V of AVDD), with hysteresis from BG_H. ``bias_start`` now gives
   READY 12 to 268 us after Iref settles at every corner and ramp.

Comparator, clocks and shifters
-------------------------------

Comparator decisions depending on the last one
   The set-reset latch's gates loaded the two StrongARM output nodes unequally, depending on the
   state that the latch held, so a 1 mV input right after a large one of the other sign resolved
   wrongly. Inverters now sit between the StrongARM and the latch.

Kick-back of 1.9 mV
   With a 2 um input pair the winning side's internal node kicked q by 1.9 mV during
   regeneration. A 1 um pair brings it to 1.3 to 1.6 mV over the corners, under the 2 mV target.

Clock shifter running in power-down
   The CLK up-shifter kept toggling with PD high and drew 0.4 uA of AVDD and 60 nA of DVDD.
   CLK now reaches the shifter through an NMOS pass device gated by PDB_H, with a pull-down
   gated by PD_H.

Delayed clock 14 ns late
   The receiver after the RC delay trips low on its slow input edge, so the rising CKD came
   14.2 ns after CK at tt. The delay resistor was cut from 131 to 93 kohm, giving 10.2 ns at tt,
   12.0 ns at ss_cold and 8.5 ns at ff_hot.

Down-shifter leaking at ff_hot
   An output stage on thin-oxide devices leaked 60 nA at ff_hot with its hv input stage.
   Both stages of ``lvl_dn`` are now hv devices, and the cell leaks under 0.5 nA.

Tap 0 edge skewed by 60 ps
   V0 drives the bitstream shifter and a longer wire than V0B, and the flip-flop's single
   4 um output inverter was too weak for it. The flip-flop now has two-stage output buffers,
   and V0B carries a dummy shifter and the same wire load as V0.

Comparator latch half-way in power-down
   ``mod_pd`` at tt and 95 C drew 143 uA of AVDD. The operating point had left the comparator's
   set-reset latch with both outputs at 1.38 V, and with CK held low in power-down nothing ever
   resolved it. PD_H now clears the latch through a third input of the CMP gate, so power-down
   holds CMP low and the bench draws 5.5 nA at the same corner.

Delayed clock without a slow inverter input
   The inverter after clk_gen's RC delay crossed its threshold over about 10 ns, and every
   device switching then held the whole circuit's time step short. The RC node now drives only
   the gate of the evaluating NMOS of a footed dynamic stage, precharged while CK is low, so
   the stage's output falls in about 2 ns. The cell also carries its own up-shifter, whose
   pull-down takes its source from the gated clock input, so it has 24 MOS in place of 34 (26
   and the 8 of its lvl_up). CLK to the rising CKD is 10.77 ns at tt (10.92 before), 15.13 ns
   at ss_cold and 7.59 ns at ff_hot (12.95 and 9.14 before), and CKD now falls about 2 ns
   after CLK falls, as the precharge resets the stage. CKD rises at least 6.5 ns after the
   comparator's decision at every corner, and the decision time moved by under 6 ps (scratch
   runs of ``benches/blocks/edges.sp`` with the corner headers of ``dac_edge``, schematic,
   2026-12-24). Tried and dropped: the dynamic node driving CKD directly (CKDB skew 160 to 195
   ps), positive feedback on the dynamic node ('timestep too small' at the first CKD edge),
   and a single CK inverter (CK rising in 0.18 to 0.24 ns). On a bench of the shifters,
   clk_gen and the four flip-flops over 20 cycles, at trtol 3, the new cell took 34.9 s of
   CPU at tt and 37.6 s at ss_cold against 40.8 and 48.5 s, with about the same time points
   (7725 against 7841 at tt). At trtol 7 it stopped with 'timestep too small' at the first
   CKD rise at tt and ss_cold, where the old cell ran through, so the gain comes from the
   fewer instances and not from longer steps.

Tap switches with fewer devices
   ``dac_sw`` had four gate drivers and four transmission gates, 24 MOS. It is now two
   single-device inverters between local reference nodes, with the power-down isolation in
   the reference feed: a PMOS from VREFP and an NMOS from VREFN, both off with EN low, so no
   reference current reaches the arms in power-down. The PMOS only ever passes 2.0 V and the
   NMOS 1.0 V, so single devices hold over the whole supply and temperature range, and at rest
   nothing flows from VREFP to VREFN (crossover current at most 1.05 uA at ff and 95 C while a
   gate passes mid-rail). With the PMOS wells on AVDD the 2.0 V path reached 947 ohm at ss,
   -40 C and 3.6 V, so the wells sit on VREFP. Without more, the gate overlap kicked A and B
   about 0.6 V the wrong way before each edge and the 100 ohm references gave that charge
   back, which doubled the edge spread (54 ps at tt); a 54 fF cap_cmim from D to A and from
   DB to B cancels the kick (spread 12 ps; 20, 28, 37 and 74 fF gave 27, 23, 16 and 13 ps).
   The cell has 6 MOS and 2 cap_cmim. The switch resistance is 158 to 406 ohm over the corners
   tried, the worst 406 ohm at ss and 95 C against 430 before. ``dac_edge`` reads 12, 14 and 13
   ps at tt, ss_cold and ff_hot against 26, 29 and 24, and the whole macro's power-down
   current at ff_hot is 1.325 uA against 1.329 (``signoff sim ... dac_edge`` and ``mod_pd``
   on the helper's working tree with the eight-segment arms, 2026-12-24, schematic). A copy of
   ``dac_edge`` at tt took 213 s of CPU against 269 s with the old cell, side by side. With
   the FIR and compensation arms in one rppd piece and the lean flip-flop and clock generator
   as well, ``dac_edge`` reads 4, 5 and 6 ps at tt, ss_cold and ff_hot (the clean-clone CI run
   of 981d0a8, 2026-12-25) and 3 to 6 ps at the six crossing corners (``doc/crossings.rst``),
   so the stretch row ``dac_edge_spread`` (20 ps) is now met everywhere it was run.

Whole-circuit simulation
------------------------

Timestep too small with a longer maximum step
   With the maximum step raised from 2 ns to 3, 5 or 10 ns, the whole circuit stopped with
   "timestep too small" about 7 ns after a CLK edge, where the delayed clock's internal edges
   arrive between breakpoints. The whole-circuit decks keep a 2 ns maximum step.

Benches without an operating point
   Two copies of the loop in power-down, and the whole circuit with one mismatch draw at tt,
   left Newton with nodes that only leakage defines, and both gmin and source stepping failed.
   ``loop_impulse``, ``mod`` and ``mod_pd`` now ramp both supplies from zero with PD high and
   start from all nodes at 0 V.

Loop
----

Loop impulse 22 % short in slope
   The first ``loop_impulse`` run at tt gave l[n] close to 0.78 n + 1.1 against n + 1, an error
   of 19.5 %, while the derivation predicted 0.07 %. The bench flipped its bit 10 us after the
   power-down release, while the CMFB sense dividers still held x1 and q about 1 V above VCMO
   with the OTA loads in triode. Behind that, the derivation took the rppd width as 0.506 um,
   where the kit's subcircuit and model card together add 12 nm, so every resistor came out
   1.2 % low, and a full 1 V reference step drove q out of OTA2's range from l[6] on. The
   derivation now uses the kit's width, the delay of an 8-section ladder and the cap_cmim edge
   term, and the netlists were regenerated from it. The bench releases the integrators once
   the common modes sit at VCMO, checks that they do, and measures at a quarter of the
   reference span.

FIR and compensation arms in one piece
   The FIR arms, the compensation arms and their shunts were 203 rppd segments, 69 % of the
   macro's rppd instances, and a whole-circuit time point costs in proportion to the
   instances. Each is now one rppd piece (28 in all). A single piece puts half of its body
   capacitance at each end, so it has no transfer delay: a 500 kohm arm in one piece delays
   by 0.007 ns at 100 kHz against 7.73 ns in eight (ngspice AC, tt), at the same resistance
   within 7 ohm. The derivation now models each network as drawn and counts the body
   capacitance at the virtual-ground ends (200 fF on VG1, 203 fF on VG2) in the integrators'
   node capacitance, and the model adds the same to its virtual-ground capacitances.
   The first derivation put a quarter of a one-piece shunt's capacitance on the T's midpoint
   where the element puts half, so tap 0 came out at 23.4 ns against 31.0 ns measured, and
   ``loop_impulse`` read l[1] = 1.9713 and 1.43 % at tt (``signoff sim ... loop_impulse
   --corner tt`` on the working tree, 2026-12-24). With the shunt's half on the midpoint the
   derivation gives every tap's delay within 0.2 ns of the measured two-port, the shunts of
   1106.8, 79.3, 84.6 and 188.2 kohm and R2 of 1254.4 kohm, and ``loop_impulse`` reads
   l[1] = 2.0016 and 0.511 % at tt, against 2.0014 and 0.504 % with the eight-segment arms
   (the same command after the netlists were regenerated, schematic with int1 extracted).

CMFB start-up slower than the wake-up
   ``cmfb_rd`` senses the output common mode through 10 Mohm dividers whose rppd body
   capacitance (about 1.8 pF a side) charged from 0 V after power-down, so x1 and q stayed near
   AVDD for about 20 us after the release while READY rose at about 12 us. Four PMOS switches on
   RSTB_H now short the midpoint and the quarter points to the outputs in power-down and reset,
   so the dividers start at the output common mode. In 15 us runs at -0.5 FS the peaks of x1
   and q in the first 2 us after READY fell from 1.17 and 0.92 V to 0.62 and 0.55 V at tt.

Common modes off VCMO at READY
   With the precharge in place, the common modes at READY still sat 51 mV (x1) and 59 mV (q)
   from VCMO at tt and 83 and 98 mV at ff_hot, against the 50 mV of the own rows. The reset
   switches tied each virtual ground to the opposite output, so in reset the OTA inputs sat at
   the output common mode (2.04 V at tt) in place of 1.5 V, the input pair ran in triode, and
   the common-mode loop lost gain. Resizing the CMFB loads only moved the error. The reset now
   shorts X1P to X1N and VGP to VGN (QP to QN and int2's virtual grounds in int2). This zeroes
   the differential charge of each capacitor and leaves every node at its operating common
   mode, so nothing has to settle on release. In full ``mod`` runs at +0.5 FS with the
   extracted int1 (``signoff sim ... mod --corner tt,ss_cold,ff_hot --samples 0 --at vin=0.5``
   on the working tree, 2026-12-24), x1 and q sit 10.9 and 15.1 mV from VCMO at READY at tt,
   7.4 and 10.4 mV at ss_cold and 28.2 and 40.3 mV at ff_hot, and the error and the bits'
   figures are those of the runs before the change (0.291, 0.254 and 0.327 % FS). What
   remains is the static error of the CMFB, whose sense stage has diode loads and a gain near
   one, so the common mode stays there while converting. Over the 256 cycles after READY the
   worst common mode, clock feedthrough included, is 21.2 and 27.2 mV at tt and 41.0 and
   55.7 mV at ff_hot (printed as ``x1_cm_worst_mv`` and ``q_cm_worst_mv``, no row).

Loop gain low for about 25 us after the release
   A copy of ``loop_impulse`` at tt with the integrators released 12.2 us after the PD
   release, in place of 36.6 us, gave l1 = 1.785 against 1.999 and a slope of 0.88 a sample
   against 1.00 (error 11.9 % against 0.63 %). The old reset was the cause, although the node
   that settled so slowly behind it was not identified: with the new reset the same early
   release gives l1 = 2.0014 and an error of 0.504 % at tt (scratch copy of the working tree,
   2026-12-24). The bench now releases at 37.5 cycles,
   about where the sequencer releases the macro, and runs 56 cycles in place of 134.

Supplies and power-down
-----------------------

DVDD lost while AVDD stays up
   The PD up-shifter kept PD_H low on leakage alone for seconds after DVDD fell, so the bias
   and both OTAs kept drawing about 0.6 mA and RLS_H stayed latched. ``dvdd_det`` pulls a sense
   node up through eight long PMOS in series and holds it low with an NMOS gated by DVDD. When
   DVDD goes, two inverters force PDB_H low and clear RLS_H, 42 to 105 ns after DVDD starts to
   fall over the corners. It draws 0.09 to 0.23 uA while DVDD is present and 5 to 13 nA while
   it is absent. ``dvdd_loss`` at tt gave 0.226 uA of AVDD during the loss and READY 36.98
   cycles after DVDD's return.

Sequencer clock tree in power-down
   With the routed sequencer on the kit's cells in ``mod_pd``, the power-down current at
   ff_hot rose to 2.49 uA, of which 2.42 uA was DVDD. A run of the cells alone at ff and 95 C
   gave 2.28 uA with CLK running and 0.91 uA with CLK stopped, so the free clock tree drew
   about 1.4 uA. A latch-based gate now stops the clock while PD is high (its run enable is
   latched while CLK is low, so a release in the high phase adds no edge). Behind that gate
   the tree's delay buffers for the gates' latency made it worse (2.88 uA), so the tree is
   built from sg13g2_buf_1 without insertion delay, and the cells alone draw 1.09 uA at ff and
   95 C with CLK running.

Power-down bench stopping in the supply ramp at tt
   ``mod_pd`` on a clean checkout of 4ddd33e passed at ss_cold (0.313 uA) and ff_hot
   (1.299 uA), but at tt and 95 C it stopped with 'timestep too small' 50 ns into the supply
   ramp, at node INP. The input and the references stood at full value from the start, as
   they had in ``mod`` before its own stop at +-0.75 FS, and the bench's 5 ns maximum step
   left Newton too far to go while the switch wells were still low. Ramping the sources with
   AVDD alone still stopped, at 52.7 ns. The bench now ramps them with AVDD and adds VPACE, a
   source that only sets time points: a corner every 2 ns over the ramp holds the step there
   near 2 ns and leaves the 5 ns step for the rest of the run. It passes at all three corners
   (``signoff sim signoff/orpine_sigma.toml mod_pd --corner tt,ss_cold,ff_hot``, schematic:
   0.516, 0.313 and 1.299 uA); a 2 ns maximum step over the whole run gave the same 0.516 uA
   at tt in 289 s against 196 s.

Loop-gain benches
-----------------

Phase margin that could not fail
   The benches took the margin as 180 + ph - 360 floor((ph + 180)/360), which lies in [0, 360)
   for any phase, so a loop with -15 degrees of margin read 345. ``orpine.loop`` now wraps the
   crossover phase into (-360, 0] and the margin reads in (-180, 180]. The CMFB slip with its
   bypass capacitors tied to AVSS reads -162 degrees, which the old formula read as 198.

Planted CMFB slip stopping every run
   In the CI run of d98a78f the fault ``cmfb_bypass_slip`` was not caught: its build remade
   int1's schematic view from the slipped cmfb_rd, which then no longer matched int1's drawn
   layout (cap_cmim: 4 in the layout, 3 in the schematic), and signoff voided every run that
   holds int1 before ota2_cm_pm was read. The build now remakes the library netlists only, so
   the slip reaches int2 and int1 keeps the view that its layout was extracted against. On a
   copy with the patch applied and ``make netlist`` run, ``int2_loop`` read ota2_cm_pm
   -162.3 degrees at tt. The CI run on landing of 470df0c passed, with the fault caught.

Loop bench on a false operating point
   After the reset switches were redrawn, ``int1_alone`` read 80.9 degrees at ss_cold against
   70.7 before. Gmin and source stepping had failed and the transient operating point ended
   with x1 at 2.86 V while the CMFB sense node sat at 1.77 V, which is not a DC solution, and
   the margin was taken around it. The bench now gives Newton the working common modes as a
   nodeset and stops without loop data when x1's common mode is more than 0.1 V from VCMO.

No operating point at ss, -40 C and 3.6 V
   ``int1_loop`` and ``int2_loop`` found no operating point at ss, -40 C and AVDD 3.6 V:
   plain Newton failed, the dynamic and true gmin stepping that followed it failed with a
   singular matrix on int1's CMFB divider and the FIR arms, and the transient operating point
   had not finished after 15 minutes. The circuit is sound there: a scratch copy of the deck
   with ``option noopiter`` found the point by gmin stepping in 5.5 s (x1 and q common modes
   within 5 mV of VCMO). The swing sweep's first point then failed in the same way until the
   bench was given the working common modes as a nodeset, as ``int1_alone`` and the model's
   loop deck have. Both benches now set ``option noopiter`` and the nodeset, and ran there in
   about 2.3 minutes each (OTA1 67.5 dB, 146 MHz, 71.7 and 81.8 degrees; OTA2 72.8 dB,
   48.3 MHz, 87.2 and 92.4 degrees; ``signoff sim ... int1_loop --corner ss_cold --at
   vdd=3.6 --at temp=-40`` and the same for ``int2_loop`` on the working tree, 2026-12-24,
   schematic with int1 extracted).

Swing sweep shorter than the swing
   At ss, -40 C, AVDD 3.6 V and DVDD 1.08 V the model's loop deck stopped with 'measure
   swing1_lo find(AT): out of interval', because the OTA swing there lies beyond the 1.8 V
   differential that a fixed +-18 uA sweep reaches. The swing sweeps of the loop deck,
   ``int1_loop`` and ``int2_loop`` now end at 10 uA for each volt of AVDD, where the servo
   would need an output of the whole supply, so the knee lies inside the sweep at any supply.

Whole-circuit CPU
-----------------

Short steps at every delayed-clock edge (open)
   The 361c3fe deck at tt and +0.5 FS took 3270 s of one core, 9.2 s a clock cycle, with eight
   other runs on the machine: 492 accepted points a cycle, 24 % rejected, 4.25 Newton
   iterations a point and 80 % of the time in device evaluation. ngspice sets trtol to 1 for
   the d_cosim bridges. Raising it with xtrtol stopped the run with 'timestep too small':
   xtrtol=3 ran 1.36 times faster over the first 3 us but stopped at 4.57 us, xtrtol=7 stopped
   at 1.96 us, and a 5 ns maximum step stopped 9 ns after the PD release. The stop is the same
   without the sequencer, with plain R and C in place of rppd, with either solver and with
   method=trap, so the bridges are not its cause. A bench of lvl_up, clk_gen and the four
   dff_ms alone shows it in seconds: it needs the flip-flops' latches switching while clk_gen's
   inverter on its slow RC node passes through its threshold, and it goes away with that RC
   shorted (260 points a cycle instead of 424). The kit's MOS model has no Newton voltage
   limiting, which is likely why the step does not recover. A Schmitt-trigger stage in place
   of clk_gen's first inverter after the RC was tried on a 6 us copy of the tt deck and made it
   worse: with xtrtol=7 it stopped at 1.80 us (1.31 us without it), and at the default trtol of
   1 it stopped at 1.64 us, where the unchanged deck runs through. The CPU a cycle is therefore
   unchanged (7.5 s a cycle over those 6 us with four runs sharing the machine), and
   ``ci_time`` stays in ``signoff/pending``.

   A second round of attempts, each on copies of the tt deck with the netlists of the 4ddd33e
   working tree, on this machine (eight cores, four to eight runs sharing them):

   - A delay line of six long-channel inverters (L = 2.95 um, the same rising CKD delay of
     10.1 ns at tt as the RC) in place of the RC let the bench of lvl_up, clk_gen and the four
     flip-flops run at trtol 7. In the whole circuit it did not hold. With xtrtol=7 the runs at
     tt stopped with 'timestep too small': with the 5 ns maximum step 36 to 75 ns into the
     supply ramp at tt and ff_hot, and, with a pacing source that holds the step near 2 ns over
     the ramp, at 4.56 us (+0.5 FS), 8.14 us (0 FS) and 15.3 us (-0.5 FS), each with a singular
     matrix on an internal node of an rppd element (r3_cmc) of int1's CMFB divider. With the
     2 ns step, xtrtol=7 stopped at the same 4.56 us at +0.5 FS and at 10.1 us at 0 FS. The
     paced deck with the 5 ns step ran 20 us at ss_cold (+0.5 FS) and ff_hot (-0.5 FS), with
     about 40 % fewer time points than at xtrtol=3, so the gain is there where it runs.
   - xtrtol=3 with the delay line ran all five cases tried (tt at -0.5, 0 and +0.5 FS, ss_cold
     at +0.5, ff_hot at -0.5) to 20 us, but with only about 5 % fewer time points a microsecond
     than the 4ddd33e deck, because at trtol 1 the delay line itself costs 18 % more time
     points than the RC (14 us at tt and +0.5 FS: 21961 rows and 267 s of CPU against 18545
     rows and 228 s).
   - A second run of the deck in the same ngspice session, as a fallback after a stop, is not
     possible: the d_cosim sequencer cannot be run twice ('This VVP simulation has already run
     and can not be reused'), and signoff voids a run with any ngspice error anyway.
   - method=trap stopped at 1.64 us and chgtol=1e-13 at 0.11 us; vntol=1e-5 with abstol=1e-10
     gave the same 18560 time points and the same CPU within 3 %.
   - The FIR arms in two rppd pieces in place of eight cut a 14 us run by 9 % (one piece:
     12 %), three runs side by side. Not taken: each merged arm loses the end resistance of
     the removed pieces, so the coefficients would have to be derived again and
     ``loop_impulse`` run to show a move under 0.05 %, for less than a tenth of the CPU.

   The delay line was not kept and the solver settings are unchanged: trtol 1, a 2 ns maximum
   step, reltol 1e-3. The 4ddd33e deck at tt and +0.5 FS took 2413 s (2098 s of one core, 5.9 s a
   clock cycle) with four to eight other runs on the machine. ``ci_time`` stays in
   ``signoff/pending``.

Delayed-clock edges paced, trtol 3
   A profile of the previous deck (the 4ddd33e netlists, the run ending 292 cycles after
   READY) at tt and 0 FS, 19.5 us with 20 converting cycles
   (``signoff sim ... mod --corner tt`` on a scratch copy with ``set rusage``, 2026-12-24):
   460 accepted points a cycle, 30 % more rejected, 4.2 Newton iterations an accepted point,
   79 % of the time in loading the devices. Binned by phase in the converting cycles, about
   145 points a cycle lie in the quiet stretches, held there by the 2 ns maximum step, and
   about 370 within 20 ns of the four clock edges: about 100 at the CK rise, 120 at the CKD
   rise and 150 at the two falls, 13 ps apart where the latches regenerate. Trials of 16 us
   at tt and +0.5 FS (3 us of it converting), five or six runs on the machine at once:

   - the deck as it was: 21484 points, 260 s;
   - a 5 ns maximum step: stopped at 13.19 us;
   - breakpoints 7 and 9 ns after each CLK edge from a pacing source, with a 5 or 10 ns
     maximum step: 17739 and 16816 points, 241 and 234 s (the quiet points are cheap, the
     edges cost the time); with the 2 ns step: 21933 points, 260 s;
   - the same pacing with xtrtol=3 and the 2 ns step: 17280 points, 185 s; with xtrtol=2 or
     reltol=2e-3 and the 10 ns step: 13480 and 13501 points, 175 and 171 s;
   - xtrtol 3 or 7 with the 10 ns step stopped 109 and 44 ns into the supply ramp; a second
     pacing source with a corner every 2 ns over the ramp (as in ``mod_pd``) lets it through:
     xtrtol 2, 3 and 4 then took 175, 162 and 151 s at tt;
   - at the other corners these stopped: xtrtol 4 with the 5 ns step at ss_cold at each of
     -0.5, 0 and +0.5 FS and at ff_hot and 0 FS, xtrtol 2 (10 ns step) and 3 (5 ns step) at
     ss_cold at each input, at ss_cold always on the falling CKD edge, about 3 ns after the
     last pacing corner, between 1.1 and 13.8 us;
   - corners every 2 ns from 7 to 13 ns after each CLK edge (two pacing sources), xtrtol=3
     and the 5 ns step ran the first 16 us at all nine points of the main row (three inputs at
     three corners).

   That deck is now ``mod``. Full runs at the nine points (``signoff sim
   signoff/orpine_sigma.toml mod --corner tt,ss_cold,ff_hot --samples 0 --at vin=-0.5,0,0.5``
   on a scratch copy of the working tree, 2026-12-24) all converted, and at tt and +0.5 FS
   the 288 bits are the same as those of the deck before, with error_pct 0.2907 both ways.
   Side by side at tt and +0.5 FS over the first 16 us, three runs at once, each on a core of
   its own (wall time from start to the written record): the 361c3fe deck
   226 s (21473 points), the previous deck 271 s (21483 points), this deck 203 s (14717
   points), so 1.34 times less CPU a cycle than the previous deck and 1.11 times less than the
   361c3fe deck, whose netlist had neither the extracted int1 nor the DVDD detector. The 3x
   cut is not reached and ``ci_time`` stays in ``signoff/pending``.

Lean switching cells, trtol 2 and a 10 ns step
   The cells that switch at every clock edge were 274 of the 423 MOS instances, and the FIR and
   compensation arms 203 of the 296 rppd. With clk_gen at 24 MOS, dff_ms at 27 (one slave, set
   only), dac_sw at 6 MOS and 2 cap_cmim, and the arms in one piece each, the macro has 160 MOS
   in those cells and 122 rppd in all (see the notes above and Loop, FIR and compensation arms in
   one piece). Every trial below is a copy of the ``mod`` deck at +0.5 FS unless named, cut to its
   first 16 us, on the working tree, 2026-12-24, on this eight-core machine:

   - without the new flip-flop, at xtrtol 3 and the 5 ns step: two of the nine points of the
     main row stopped with 'timestep too small', tt at +0.5 FS 13.03 us into the run and
     ss_cold at 0 FS at 14.01 us, just after the release, on a delayed-clock edge;
   - the same deck at tt with xtrtol 2, xtrtol 1, a 2 ns step, and plain capacitors in place of
     the tap switches' cap_cmim, ten runs sharing the machine: 143, 177, 161 and 151 s, each
     ran through;
   - the tap switch as four transmission gates driven straight from D and DB (10 MOS, no
     capacitor) with the new flip-flop, at xtrtol 3: all three tt inputs stopped at 13.03 us, so
     the capacitors were not the cause;
   - every new cell, xtrtol 2 and the 5 ns step: all nine points ran, 116 to 149 s, four runs at
     a time with others on the machine;
   - at tt, ten runs sharing the machine, against the 4e2f6d8 deck at 186.5 s: xtrtol 2 with the
     delayed-clock pacing and the 5 ns step 134.7 s, without the pacing 132.3 s, xtrtol 3
     without the pacing stopped at 13.03 us, xtrtol 2 with the pacing and a 10 ns step 116.0 s
     (14168 points), without the pacing 120.4 s (12775 points);
   - xtrtol 2, the pacing and the 10 ns step at all nine points: every one ran its 16 us, 117 to
     142 s with six runs at a time.

   In the first CI run with that deck (commit 9c7c43a, stopped by hand after these runs) the
   full ``mod`` runs at tt and ss_cold took 718 to 765 s of CPU each, but all three at ff_hot
   stopped with 'timestep too small' 0.04 ns after a CLK rising edge, 18.9, 31.9 and 37.1 us
   into the run. On copies of the ff_hot deck at +0.5 FS run to 45 us, xtrtol 1 with the 10 ns
   step stopped at the same instant, while xtrtol 2 with a 5 ns step (492.5 s, 44961 points),
   xtrtol 1 with a 5 ns step, and xtrtol 2 with the 10 ns step and one more pacing source with
   corners at the CLK edges (498.6 s, 43073 points) ran through. The 10 ns step buys nothing
   once it must be paced at the CLK edges, so ``mod`` runs at xtrtol 2 with the pacing and the
   5 ns step; the overload and DVDD-loss benches keep trtol 1 and a 2 ns step, as they were
   run before. Side by side at tt and +0.5 FS over the first 16 us, each run pinned to a core
   of its own, the 4e2f6d8 deck took 149.5 s (14674 accepted and 3737 rejected points, 63151
   iterations, 5139 equations) and the new one 99.1 s (15474 and 3982, 64875, 3225): 1.51
   times less CPU, 2.02 s against 3.04 s a clock cycle (with the 10 ns step, 93.8 against
   144.0 s). The time points stay where they were, about 310 a cycle, so the gain comes from
   the instance count. It is short of 2x, so ``ci_time`` stays in ``signoff/pending``.

   In the clean-clone CI run of 981d0a8 (2026-12-25, eight runs at a time on the eight cores)
   the full ``mod`` runs took 2122 to 2177 s of CPU at tt, 2133 to 2318 s at ss_cold, 2038 to
   2168 s at ff_hot and 1958 to 2207 s for the five mismatch samples, 33 to 38 minutes of wall
   time each; none stopped. At tt and 0 FS that was 107156 accepted and 31053 rejected points
   and 470852 iterations: the same 310 accepted points and about 1370 iterations a cycle as
   the pinned pair, but 4.5 ms an iteration against 1.5 ms for the pair's first 16 us with two
   runs on the machine. The same run alone on the machine, pinned to one core (``signoff sim
   signoff/orpine_sigma.toml mod --corner tt --samples 0 --at vin=0`` on the working tree of
   30122b8, 2026-12-25), took 1276.9 s with the same 470852 iterations and the same bits: 2.7
   ms an iteration, about 3.7 s a cycle. So an iteration after READY, with the loop
   converting, costs about twice one of the first 16 us, and eight runs at once cost each run
   another 1.66 times. With the overload and DVDD-loss rows in the
   main configuration that CI run took 8174 s of wall time (136 minutes) and 788 CPU-minutes:
   the two overload runs (388 cycles, trtol 1, 2 ns step) took 2494 and 2561 s of CPU, 42
   minutes each, and the three DVDD-loss runs 812 to 881 s, 14 minutes each, all after the 14
   ``mod`` runs. That is past the 75 minutes allowed for them, so they stand in
   ``long/orpine_sigma_long.toml`` again (``make long``) with their figures in
   ``signoff/pending`` (``long_runs``).

Whole-circuit run longer than its rows need
   ``mod`` ran to 20 us plus 292 cycles after the release whatever the READY time, so at tt,
   with READY 12.0 us after the release, about 8 us (7 %) of every run came after the last bit
   that a row reads (the rows read 288 cycles after READY; the run went on for about 316). The
   run now pauses when READY rises (``stop when``), sets its end 292 cycles later and resumes,
   so every run has the 292 cycles after READY that the deck was written for, and the windows
   of the rows are unchanged. It is a shorter run, not a lower CPU a cycle. A pause and resume
   of the same analysis keeps the d_cosim sequencer running, where a second ``tran`` would not.
   ``loop_impulse`` now takes a 2 ns maximum step in place of 1 ns: l[1..8] at tt moved by at
   most 0.015 % (error 0.634 % both ways, schematic with the extracted int1). Two copies with
   the release moved to 40.5 cycles, run side by side, took 918 and 814 s of CPU (11 % less);
   the full runs at tt took 2073 s at 1 ns and 1642 s at 2 ns, not side by side.

Second integrator extracted
   Side by side at tt and +0.5 FS over the first 16 us, each run pinned to a core of its own
   with four to six other runs on the machine, the deck of 08d836a (int2 as schematic with
   its wire-load estimates, int1 extracted) took 200.5 s of CPU (15474 accepted points, 64875
   iterations, 3225 equations) and the deck with int2 extracted 204.6 s (15498, 64743, 3143):
   2 % more a cycle. Without the joined resistor-body nets the extracted deck had 3543
   equations and took 8 % more than the 08d836a deck in a first pair (289.7 against 267.6 s)
   and 5 % more than the joined deck in a second (261.0 against 247.5 s). The merged int2 has
   26 MOS and 48 rppd elements against the schematic's 24 and 32: the two extra MOS are the
   input pair's shorted dummies, and each CMFB divider segment stays as two elements, as in
   int1. The lean-cells gain of 1.51 times stands at about 1.48 times against 4e2f6d8.

Whole-circuit runs stopping with int2 extracted
   In the clean-clone CI run of 5147832 (2026-12-25) three of the 14 ``mod`` runs stopped with
   'timestep too small': ff_hot at 0 FS 1.03 us into the run, during the bias start-up,
   ss_cold at +0.5 FS 55.35 us in, 128 cycles after READY, with a singular matrix on an inner
   node of int1's R_in, and the third mismatch sample at tt and +0.5 FS 62.17 us in, 151
   cycles after READY. The CI runs of 981d0a8 and 30122b8, with int2 as schematic, ran all 14
   each. The stops repeat at the same instant from the CI run's own decks. With the floating
   resistor-body nets left apart, as before the merge joined them, the mismatch sample
   stopped at the same 62.17 us, so the join is not their cause, while at ss_cold the run with
   the nets apart went through. With xtrtol 1 (trtol 1 for the d_cosim bridges) in place of 2,
   all three went through: ff_hot at 0 FS over its first 4 us, and both late cases to their
   end (ss_cold +0.5 FS: error 0.254 % FS, READY 12.67 us; the mismatch sample: 0.133 % FS;
   2442 and 2397 s of one core each, three runs on the machine). ``mod`` now runs at trtol 1.
   Over the first 16 us at tt and +0.5 FS, side by side and pinned, trtol 1 took 374.3 s
   (18334 points) against 299.8 s (15498) at xtrtol 2, 1.25 times the CPU. In the clean-clone
   CI run of 42fb719 (2026-12-25) all 14 runs went to their end at trtol 1, in 2319 to 2837 s
   each, eight at a time, and the whole CI took 6367 s.

Whole-circuit run stopping at +-0.75 FS
   The run stopped 86 ns into the supply ramp at -0.75 and +0.75 FS. The input and references
   were applied at full value while AVDD was still low, and forward-biased the drain-to-well
   junctions of the dac_sw and reset-switch PMOS, where Newton failed. The bench sources now
   ramp with AVDD, as the transceiver's own references do, and both inputs pass the ramp. A
   real power-up with the references ahead of AVDD would forward-bias the same junctions. The
   lean tap switches have their PMOS wells on VREFP, so only the reset-switch PMOS remain on AVDD.

DC sweep and crossing tables that read nothing
   The first ``make dc_sweep`` (nine inputs at once, 30 to 37 minutes a run with nine runs and
   the crossings sharing the eight cores, 2026-12-24) marked every input failed: it read
   figures only as "name = value" lines, but ``signoff sim`` prints them on one summary line,
   and it took the exit code, which is 1 whenever a row misses at that input (x1_cm_wake), as a
   failed run. It now reads the summary line, calls a run converted when every figure is
   printed, records the exit code and the wall time in each log, and ``--from-logs`` writes
   the table from the logs of the last sweep; ``doc/dc_sweep.rst`` was written that way from
   that sweep, whose logs held no wall time. All nine inputs converted. The error grows with
   the input, 0.133, 0.291 and 0.448 % FS at 0.25, 0.5 and 0.75 FS of either sign, a gain
   error of about 0.6 %. At +-1 FS the bitstream is constant over the window, so its error
   reads 0 only because a constant bitstream equals +-1, and q peaks at 2.4 V: the loop is
   overloaded at full scale, as a one-bit second-order loop is past its stable input range.
   ``make crossings`` marked every bias_start and mod_pd run failed, because its pattern
   for the summary line took no parameter such as ``ramp_us=1.0`` after the corner, and
   mod_pd stopped with 'unknown subckt dvdd_det', missing from the crossing configuration's
   cells. With both mended every one of the 25 runs gave its figures, and every row is met
   at the five crossing corners except the stretch row dac_edge_spread (25 to 31 ps against
   20).

Comparator offset bench
   A first ramp with the retiming flip-flop clocked took 4.6 minutes for one sample, far too
   long for 30. The flip-flop's clock is now held so its master stays transparent as the load,
   and the ramp moves 2 mV a cycle over +-100 mV, about 1 minute a sample. A 10 ns maximum
   step stopped with 'timestep too small' at the comparator input, so the bench keeps 2 ns.

First integrator layout
-----------------------

Routing tracks ending on another track
   A track that ended exactly at another track's centre dropped no via, which left VGP, RST_H
   and X1P open in LVS. The tracks now extend half their width past their ends.

Input-pair dummies counted as devices
   Dummies with their gate on AVSS and both sides on the drain counted as extra devices in
   LVS. Each dummy now has gate, source and drain on the adjacent drain, so LVS drops it.

Shared track lane
   Two Metal3 tracks on one lane shorted dm to AVSS. Every net now has its own lane.

DRC errors
   The n-well enclosure of the HV n-tap was 0.6 um where 0.62 is needed (NW.e1), a tie stripe
   sat 0.2 um from a wide gate strap where 0.22 is needed (M1.e), and two rail ends were 0.2 um
   apart (M2.b). Magic writes the rppd body without EXTBlock (111/0), so ``layout/extblock.py``
   adds it around every rppd.

Extracted netlist too slow to simulate
   Magic's extraction gives every finger its own device, 199 MOS and 194 rppd pieces against
   the schematic's 20 and 18, and ``int1_loop`` at tt went from 16 s to 3.6 minutes.
   ``layout/merge_extracted.py`` merges parallel fingers into one device and each CMFB divider
   segment into two rppd elements, keeping the wiring capacitance. One element a segment put
   half of each segment's body capacitance at its ends and moved the common-mode margin by
   2.3 degrees. With two elements every figure of ``int1_loop`` stays within 0.2 dB and 1
   degree of Magic's netlist, in 2.6 minutes.

Reset switches rerouted
   With the new reset, the virtual-ground switch stands on the left and the output switch on
   the right, so VGN and X1N each cross the core on one Metal4 track. The extracted wiring
   capacitance is now 96.2 fF on VGP against 102.6 fF on VGN and 64.8 fF on X1P against 77.8 fF
   on X1N, where the old layout matched within 1 fF. The 6 fF on a virtual ground is 0.15 % of
   C1 and the 13 fF on an output 1 % of its load, and neither sets a coefficient, so the
   tracks were left as drawn. DRC is clean and LVS matches (``signoff run
   signoff/orpine_sigma_int1.toml``).

Second integrator layout
------------------------

Drawing shared with the first integrator
   int2 has the same OTA topology, the same CMFB cell and the same reset switches as int1, so
   ``layout/draw.tcl`` now holds the drawing procedures, the row heights, the divider array, the
   CMFB devices and their routing for both scripts. int1's GDS from the shared file was
   compared with the one before it, layer by layer with KLayout, and with its labels: no shape
   differs. int2 keeps int1's rows and frame with OTA2's fewer fingers, C2 and C_ff as mirrored
   pairs in place of C1, and R2 as eight 308.49 um pieces a side on 1 um columns outside the
   dividers. DRC was clean and LVS matched at the first run (``signoff run
   signoff/orpine_sigma_int2.toml`` on the working tree, 2026-12-25).

Floating resistor bodies slowing every DC and AC bench
   With int2 extracted, ``int2_loop`` at tt took 11.5 minutes of one core against 85 s with
   int2 as schematic (both with int1 extracted, on the working tree and on 08d836a, the machine
   shared with five to seven other runs). Magic extracts the body of every rppd piece as a net
   of its own that touches only capacitors, and signoff holds each with 1e15 ohm to ground:
   208 such nets in int2 and 194 in int1. They carry 90 % of the extracted capacitance, mostly
   to AVSS, and no device current. ``layout/merge_extracted.py`` now joins them into one node a
   cell, keeping every capacitor to another net and dropping the 1.0 pF (int2) and 0.9 pF
   (int1) between two bodies. ``int2_loop`` then took 30 s, and its figures moved by at most
   1e-4 (gain 71.96 dB, 54.86 MHz, 84.994 and 93.763 degrees at tt, extracted). The merged
   netlists keep 80 % of Magic's capacitance.

Planted CMFB slip read as stable
   The slip with the CMFB bypass capacitors tied to AVSS, made in the schematic and in the
   drawing of both integrators, gave a common-mode loop whose phase falls past -360 degrees
   before its 0.26 MHz crossover (67 dB of loop gain at 1 kHz). ``orpine.loop`` wrapped the
   crossover phase into (-360, 0] and read 163.4 degrees of margin. Following the phase from
   the lowest frequency instead read -196.6 degrees (``int2_loop`` at tt on a patched copy,
   2026-12-25), but in the CI run of 5147832 it read int1's common-mode margin at ff_hot as
   440.6 degrees: there the phase rises smoothly by about 290 degrees between 30 kHz and
   1 MHz (the same at 200 points a decade, steps under 3 degrees), and the wrap had read
   80.6. The margin is now read as it stands when the followed phase falls past -180 degrees
   while the gain is above unity, and wrapped into (-360, 0] otherwise. On the loop data of
   that CI run every unpatched margin reads as the wrap read it (int1 69.7 to 71.8 and 80.6 to
   82.4 degrees, int2 84.1 to 85.6 and 93.1 to 94.4), and the slip reads -196.5, -177.4 and
   -219.7 degrees at tt, ss_cold and ff_hot.
   A slip in the CMFB schematic alone no longer reaches any run: int1 and int2 are simulated
   from their extractions, and the remade schematic views fail LVS and stop every run that
   holds an integrator. The fault therefore changes both views and rebuilds both extractions.

Model and SNDR
--------------

SNDR short of 72 dB, and what the NTF allows
   The ``model`` bench gives 69.91, 69.13 and 71.26 dB at tt, ss_cold and ff_hot (mean of 8
   records, block figures of each corner; the CI run of commit 5185acc, 2026-12-24, model).
   The ideal loop of the same bench, with infinite OTA gain and bandwidth and no offset or
   noise, gives 70.00, 68.98 and 71.60 dB, so the circuit costs 0.09, -0.15 and 0.34 dB
   against its own NTF and the shortfall is in the NTF itself.
   ``scripts/ntf_bound.py`` runs the discrete-time loop with NTF (1 - z^-1)^2 and a one-bit
   quantiser at OSR 64 and -6 dBFS over 8 tone phases and 4 start states of the loop filter:
   69.56 dB mean, 68.14 to 71.30 dB. The linear model with a white quantisation error of
   variance 1/3 promises 73.15 dB, but with one bit the quantiser's input swings well past
   +-1 and its error is about 4 dB larger. The same script gives 71.45 dB (70.10 to 72.96)
   with the NTF zeros spread to +-0.775 of the band edge and 78.10 dB with a three-level
   quantiser. The first still misses 72 dB on average, and both leave the specification's
   loop (NTF (1 - z^-1)^2, one bit). The row stays in ``signoff/pending`` with its worst
   figure, 69.13 dB at ss_cold, and so does the stretch row (76 dB).

   Three changes of the design were tried on the model at tt, each over the bench's 8 records
   (scratch script on the ``model.par`` of a tt run on the working tree before that commit,
   whose own records gave 69.56 dB, 2026-12-24, model):

   1. OTAs with ten times the DC gain and three times the GBW of both integrators:
      70.17 dB. The ideal loop's 70.00 dB is the ceiling for any amplifier.
   2. C_ff from 0.75 to 0.6 pF with the compensation taps left as they are: 71.23 dB.
   3. C_ff at 0.5 pF, the same way: 71.46 dB. The smaller feed-forward weight moves the NTF
      off (1 - z^-1)^2, which ``loop_impulse`` holds within 1 %, so neither C_ff change was
      taken into the netlist or run on transistors.

Sub-steps of the model
   The model splits each clock period at every edge of the comparator, the DAC taps and the
   lines behind them, and at N sub-steps, and advances the linear part exactly over each piece.
   N sets only how often the OTA outputs are clipped. At N = 8 and 16 the 8 records of the tt
   typical values gave the same bits, so SNDR moved by 0.000 dB (typical values of the plan,
   scratch run, 2026-12-24, model). The bench runs at N = 8, 11 to 14 s a record of 16896
   cycles.

Noise estimate
   ``noise_v2_hz`` comes from ``.noise`` of the first integrator in its loop, with its input
   resistors, the four FIR arms through their switches and OTA1, referred to INP and INN and
   averaged over 10 Hz to 24 kHz (19.1 uV rms at tt). It includes OTA1's flicker noise, so the
   band average, 1.5e-14 V2/Hz, lies above the floor near 20 kHz, 9.2e-15 V2/Hz, of which the
   resistors make 8.3e-15. A check in the same bench gives 4kTR for one rppd resistor at every
   corner (ratio 1.000). ngspice's devices are silent in transient, so this is an estimate.

Model operating points
   The block loop deck took about 10 s for each operating point with plain Newton, and at
   ss_cold fell back to a transient operating point with x1 at a rail. It now sets
   ``option noopiter`` and the ``.nodeset`` of ``int1_alone``, and refuses an operating point
   whose common modes are more than 0.1 V from VCMO.

Planted circuit fault for the model
   Slips inside OTA2 that collapse its gain (PMOS cascode gates on VBP, or NMOS cascode gates
   on VBN) also move q's common mode past the 0.1 V that the block deck accepts, so the model
   bench stops before a figure and the fault would be a crash, not a catch. A passive slip
   (C_ff a tenth of its size) moves the ideal loop as much as the model. The planted fault is
   a unit slip in int2's wire-load estimate (10 pF in place of 10 fF on each output), which
   brings OTA2's GBW from 74 to 14 MHz at tt and the loss to 1.02, 2.44 and 1.50 dB at tt,
   ss_cold and ff_hot (``signoff sim`` of ``model`` on a patched copy of the working tree,
   2026-12-24, model).

Three-level mode
----------------

The figures here are from the model (``make three_level``, ``scripts/three_level.py``, 8 tone
records at -6 dBFS each, 2026-12-25). The nominal runs use the plan's typical block figures
(``model.nominal_parameters``); the corner runs use the ``model.par`` files that the ``model``
bench wrote at tt, ss_cold and ff_hot in the clean-clone CI run of 42fb719. No three-level
circuit exists yet, so none of these figures is from transistors.

Threshold of the three-level quantiser
   Half a DAC level referred to q at the sampling instant, fitted from the ideal loop's impulse
   against l[n] = n + 1, is 78.44 mV at tt with a 1.0 V reference span (the derivation's own
   scale gives 75.82 mV). With the plan's nominal figures the one-bit loop gives 69.90 dB and
   the three-level loop 77.69 dB at that threshold (78.84 dB for its ideal loop). The threshold
   is not critical near its best value: 0.9 and 1.1 times it give 76.42 and 76.95 dB, 0.8 and
   1.2 times 75.83 and 76.15 dB.

Comparator offsets at today's spread
   With the present comparator's 3-sigma offset (58.5 mV, ``comp_offset`` at tt) on both
   comparators, the loop gives 72.57 dB when the offsets push the thresholds together and
   73.37 dB when they push them apart; offsets of the same sign cost nothing (77.82 dB), since
   the loop shapes a common shift like any quantiser error. A spread that moves the two
   thresholds apart or together is the one that costs, so each comparator of the mode needs a
   3-sigma offset near 15 mV or less.

Threshold against the corners
   q for one DAC level moves with the loop's RC products, which the wcs and bcs passives
   corners shift: half a level at q is 59.47 mV at ss_cold and 106.60 mV at ff_hot against
   78.44 mV at tt. A threshold taken from the references as a fixed fraction of the span does
   not follow this. Held at 78.44 mV the loop gives 74.62 dB at ss_cold (missing the mode's
   76 dB) and 77.64 dB at ff_hot. Held at 70 mV it gives 77.38, 76.21 and 76.67 dB at tt,
   ss_cold and ff_hot, and at 62 mV 76.55, 76.46 and 76.13 dB. Even a threshold that follows
   ss_cold's own half level exactly gives only 76.23 dB there, because the slower loop shapes
   less, as in the one-bit mode (68.73 dB at ss_cold against 70.04 at tt). So a fixed fraction
   of the span near 0.07 meets 76 dB at every corner by a few tenths of a dB before any
   comparator offset, and the mode's margin at ss_cold depends on low comparator offsets or on
   a threshold, or loop capacitors, that follow the RC products. From the corners' own R_in and
   C1 in the same ``model.par`` files, 1/(R C) is 0.835 of tt's at ss_cold and 1.218 at
   ff_hot, so half a level at q moves about as the 1.5th power of 1/(R C). A threshold that
   follows one power (a reference current through rppd onto cap_cmim for a fixed time, say)
   would sit at 65.5 and 95.5 mV, within 10 % of the two corners' half levels.

Whole-circuit cost of the mode
   The mode's blocks stay in every whole-circuit run, mode 0 included, and a time point costs
   in proportion to MOS and rppd instances. The macro now holds 307 MOS and 138 rppd (count of
   the netlists at 42fb719). A first estimate for the mode, before its cells are designed, is a
   second comparator with a threshold pair on both (about 35 MOS), four more flip-flops for the
   zero bits (108 MOS at 27 each), a third state in each tap switch (about 16) and the shifters
   for MODE and BZ (about 12), some 170 MOS, which would raise the CPU of each run by roughly
   a third. The clean-clone CI run of 42fb719 took 106 minutes on eight cores with 14 runs in
   two waves, so three more runs, a third wave, would not fit under CI's 120 minutes. signoff's
   ``-j`` takes more workers than cores (checked with ``signoff sim ... seq_bench -j 32``), which
   would let 17 runs share the cores in one wave, but the total CPU would still exceed the
   limit unless each run becomes cheaper: a leaner flip-flop for both delay lines and fewer rppd
   pieces in the bias generator are the first candidates.
