Design notes
============

Each entry is a failure met while the first-cut circuit was built, with its cause and the fix
that is now in the design. Figures are from schematic simulation at the corner named, in
``signoff sim signoff/orpine_sigma.toml BENCH --corner CORNER`` runs or scratch decks of the
same cell made while designing. The row figures of the design as it stands are those of the CI
run of commit b659083, given in the README.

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

CMFB start-up slower than the wake-up (open)
   ``cmfb_rd`` senses the output common mode through 10 Mohm dividers whose midpoint charges
   from 0 V after power-down. Its rppd body capacitance (about 1.8 pF a side) outweighs the
   0.6 pF bypass, so x1 and q stay near AVDD for about 20 us after the release and settle
   within 3 mV only by about 36 us, while READY rises at about 12 us. The midpoint needs a
   precharge to VCMO in power-down, or a bypass well above the body capacitance. This is
   listed as ``cmfb_start`` in ``signoff/pending``.
