Design review
=============

The plan was reviewed before any circuit existed, by hand calculation against the specification.
A second review of the plan added three cases. This table keeps each fault found, how severe it
is, how the design answers it, and the test or run that shows the answer. Figures name their run.
"signoff run" means ``signoff run signoff/kobnc.toml`` on the whole macro with the extracted core
(the bias, buffer and bus schematic with estimated wire loads), at the five corners tt, ss_hot,
ss_cold, ff_cold and ff_hot.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At tt, a post-distortion current of tens of uA from the top code lifts IIP3 by only 0.4 to
       2.2 dB, and a weak-inversion Mpd sized for more adds 0.3 pF at outp.
     - serious
     - M2 is cascoded and biased where its third-order term is small and compressive. Mpd
       (54/0.3 um) is sized from the measured a3 with post-distortion off, and the DAC puts the
       best code mid-range.
     - Own rows pd_gain_tt and pd_gain (signoff run): the two-tone IIP3 rises from 5.54 to
       10.73 dBm at tt with the held code 8, and by 3.95 dB or more at every corner
       (doc/linearity.rst). The model rows give 9.87 dBm and a PD gain of 4.92 dB at tt (signoff
       run).
   * - 2
     - At ss_hot and 2.5 GHz the input carries 0.8 to 1.2 pF, not 0.37 pF, and S11 reaches -7.4 dB.
     - serious
     - Cascoded M2, so its Miller capacitance is near 2 Cgd. Lin is 60 nH.
     - s11 row: -8.47 dB worst, at ss_hot (signoff run).
   * - 3
     - At ss_hot and 0.3 GHz the NF reaches 4.6 to 4.8 dB with a 40 nH Lin and N below 3.5.
     - serious
     - Lin of 60 nH, cascode, gm2 of 85 mS (N near 4) with R1 = 190 ohm and R2 = 48 ohm.
     - nf row: 4.09 dB worst, at ff_hot and 0.3 GHz (signoff run).
   * - 4
     - At ss_hot a resistor temperature on the source is ignored by .noise, so a true 5.1 dB reads
       4.5 dB.
     - serious
     - The source resistor is noiseless and the NF is referred to a 290 K source, with the circuit
       at the corner temperature.
     - Tests nf_matched_290k_hot and nf_matched_290k_cold: a noiseless 50 ohm source into a 50 ohm
       load held at 290 K reads 3.010 dB at 85 C and at -40 C. The load needs dtemp, since .noise
       ignores the instance parameter temp. A load at the circuit temperature reads 3.493 dB at
       85 C (test nf_load_at_circuit_temperature), as it should.
   * - 5
     - With buf_en low and bufp and bufn each into 50 ohm to ground, the followers stay on and the
       supply current reaches about 30 mA.
     - serious
     - A pfet drain header off when buf_en is low, sinks pulled off, and a 1 uA keeper that holds
       the follower drains at vdd.
     - buffer_off row: 1.0 to 3.7 uA into the two loads (signoff run); the whole macro draws
       10.62 mA at tt.
   * - 6
     - A reference stuck at zero settles early on leakage and passes settle_us, and a dead core
       passes psr.
     - minor
     - Every testbench prints figures only when its operating point holds (finding 10 gives the
       check). settle_us needs the reference to pass half its design current and the start-up
       device to fall under 1% of it.
     - startup row: 8.96 us worst, at ss_cold (signoff run). Fault startup_unconnected fails the
       function_tt row. Tests settle_dead_reference and settle_startup_stuck.
   * - 7
     - At tt, Lin's DC resistance lifts rf_in, so M1 runs 20% low and the CG path loses about
       1 dB.
     - minor
     - The replica carries 20 times Lin's DC resistance in its source (786 ohm for the 39.3 ohm
       of the 100 nH Lin).
     - Operating point of the ac testbench at tt: I1/ib1 is 22.8 (signoff run); gain and s11 rows.
   * - 8
     - Without a cascode the two outputs' resistances differ, and the supply reaches the
       differential output at -12 dB.
     - minor
     - The cascode of finding 2, equal drops I1*R1 and I2*R2 and equal output time constants.
     - psr row: -20.2 dB worst, at ff_cold in sample 7 of 10 (signoff run).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The gain testbench left out the test buffer, whose follower gates load outp and outn, so the
       gain row could pass while the macro misses 10 dB at ss_hot and 2.5 GHz.
     - serious
     - ac.sp and noise.sp simulate the whole macro: core, bias, buffer (off) and bus, with the pad
       and the 300 fF loads. The model's sweep netlist must do the same.
     - gain row: 12.65 dB worst, at ss_hot (signoff run). The model bench fits on the same whole
       macro, and model_agreement gives 0.008 dB at worst (signoff run).
   * - 2
     - A real a3 fitted to the fundamental's amplitude misses the part of Mpd's third-order current
       that lags M2's, so it overstates the post-distortion gain and misleads the trim.
     - serious
     - a1 and a3 are fitted from the fundamental's magnitude and phase. Findings 11 and 14 later
       replaced the fit as the trim's measure: the trim runs the two-tone transient, and the model
       takes a3 from the third harmonic, with Mpd's part turned in phase ("The model's
       third-order term" below).
     - Test fit_series recovers a known complex series. ``make a3`` shows the effect: a3/a1 turns
       from -180 deg with pd_off to -123 deg at code 6 (first DAC).
   * - 3
     - No testbench turned the buffer on or selected a bus input, so a dead buffer or swapped
       selects would pass every row.
     - serious
     - top.sp steps the bus through 01, 10 and 11 and turns the buffer on after the tone is
       measured. It prints gain_db only when every reading is inside its window.
     - Rows buffer_gain (-7.80 dB worst, ss_hot), bus_vpd, bus_sense and bus_copy (0.95 worst,
       ff_cold) (signoff run).

Review of the first circuit
---------------------------

The landed first circuit was run on the whole macro at the crossings of the specification's ranges,
with a noise breakdown, mismatch samples of the supply rejection and a two-tone transient against
the code. A later review of the revised plan, by hand calculation, added findings 14 to 17.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - ff, 1.71 V, 85 C, res and cap low is the worst noise corner (4.48 dB at 0.3 GHz) and was
       not a sign-off corner.
     - serious
     - ff_hot is the fifth sign-off corner. Lin is 100 nH (was 60 nH), which lifts the input's
       shunt resistance at 0.3 GHz, so the output-side noise is referred through more gain. The
       replica's source resistor followed Lin's 39.3 ohm; since finding 19 the replica's source is
       rf_in itself.
     - nf row at ff_hot: 4.09 dB on the extracted core (signoff run).
   * - 10
     - The 30% operating-point window withheld every figure of working macros at ff and fs, 85 C
       (reference 69 uA, CS branch 11.0 mA at fs).
     - serious
     - The check now judges what the design holds: the reference between 25 and 90 uA, the
       start-up device under 1% of it, I1/ib1 within 14.8 to 30.8 (22.8 at tt) and I2/ib2 within
       35.8 to 66.4 (51.1 at tt). With the replica on rf_in (finding 19) the I1/ib1 window is 6.8
       to 12.6, set the same way. Each ratio window holds its spread over the corners and the
       crossings plus four sigma of mismatch (40 samples at tt, ff_hot and ff_cold).
     - Tests op_working_fast_hot and op_working_slow_cold pass working macros; op_dead_reference,
       op_reference_stuck_high, op_startup_on, op_cs_stuck_high and op_cg_off_mirror are refused.
       The psr row with its samples at ff_hot.
   * - 11
     - The held code came from the single-tone compression fit, which disagrees with the two-tone
       run, so the post-distortion row would pass on a model while the transistors miss it.
     - serious
     - The trim and the PD-gain rows are judged by a two-tone transient at 1.0 and 1.1 GHz,
       -30 dBm each. The cause of the disagreement is below, and the model takes a3 from the
       third harmonic.
     - ``make trim`` and ``make twotone``; own rows pd_gain_tt and pd_gain.
   * - 12
     - With the held code 7, the two-tone IIP3 at ff_cold and ss_cold fell below the pd_off
       figure, because the DAC held a constant current ratio per code while the cancelling current
       rises several-fold from -40 C to 85 C.
     - serious
     - The string now hangs from a node that follows M2's bias: 0.76 of the voltage of a
       diode-connected device of M2's length (200/0.15 um at 49 uA), with 10 uA of constant-gm
       current in the 16-unit string, so a code steps by 12.1 mV at -40 C and 15.2 mV at 85 C. On the
       extracted core the best code is 8 at tt, ss_hot, ss_cold and ff_cold and 7 at ff_hot, and the
       held code 8 gains 3.9 to 7.4 dB of two-tone IIP3 over pd_off.
     - Own rows pd_gain_tt and pd_gain (signoff run); ``make trim`` and ``make trim-corners``;
       ``make twotone-mismatch``: 3.45 to 5.54 dB over 10 samples at tt.
   * - 13
     - The PSR rests on the balance of the two output time constants, which extraction moves.
     - minor
     - The outn padding was sized again on the extracted core, where outn carries about 150 fF more
       wiring than outp: two 17 um MIMs (were 19 um). An extracted sweep of the padding put the
       nominal PSR below -22 dB at tt, ss_hot, ss_cold and ff_hot with 17 um, against -15.5 dB with
       19 um. The redraw of finding 18 moved the wiring again, and a second sweep set 15 um, which
       gives -23.09 dB at tt against -17.85 dB with 17 um.
     - psr row with 10 samples at five corners, on the extracted core (signoff run).
   * - 14
     - A short single-tone fit of a3 is swamped by the bias step at the tone's onset.
     - serious
     - a3 is read from the third harmonic at -30 dBm, referred through the response at 3 GHz
       (see below).
     - Tests fit_harmonic; ``make a3`` against ``make trim``.
   * - 15
     - Pulling the constant-gm spread inside 30% at ff_hot would lower gm and lift the NF over
       4.5 dB.
     - serious
     - The spread is kept and the check judges mirror ratios (finding 10). NF has 0.4 dB of
       margin at ff_hot.
     - nf row at ff_hot.
   * - 16
     - A capacitance-only extraction cannot see the resistance of M2's source bus.
     - serious
     - M2's sources go up through via arrays to a metal4 and metal5 plate tied to the vss bus at both
       row ends. The script states the hand figure beside the plate. The first figure, 0.083 ohm,
       stopped at the plate (finding 26); the whole path to the vss pin is now 0.023 ohm.
     - The layout script's comment; nf row on the extracted core.
   * - 17
     - A 30% ratio window would refuse about 2% of mismatch samples.
     - minor
     - The ratio windows of finding 10. Their mismatch sigma measured here is 4.6% for I1/ib1 and
       5.2% for I2/ib2, smaller than the review's estimate.
     - psr row with its samples at five corners.

Review of the whole circuit
---------------------------

A review of the whole circuit ran the macro as silicon would see it, outside the project's benches:
the kit's stress terms on the drawn finger geometry, the antenna port's DC condition and the
reference's operating point at five corners. This table keeps the faults that the redraw and the
reworked bias mend. Its later findings (the model's fitted angle, the balun's balance at the top of
the band, the post-distortion at the band edges, power-down) are left for later work and are not
built here. Figures are from ``signoff run signoff/kobnc.toml`` (extracted core) unless the row
names ``signoff run signoff/kobnc_stress.toml`` (the stress-aware schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The CS mirror and M1's replica were drawn as isolated fingers, while M2's and M1's fingers
       share diffusion. With the drawn sa, sb and sd the kit's model gave an isolated finger about
       0.66 of the current at tt, a CS branch of 11.8 mA instead of 7.7 and a supply current of
       15.2 mA. The capacitance extraction writes no sa, sb or sd.
     - serious
     - Every ratioed pair shares finger width, length and pitch. The CS mirror and its cascode sit at
       the centre of ten-finger runs at M2's pitch with four dummies a side, the replica at the
       centre of M1's run, and the tracking diode is two units drawn as M2's. Each core device's
       drawn sa, sb and sd stand in spice/kobnc_core.spice and spice/kobnc_dac.spice, and the
       schematic-only blocks carry the geometry that they will be drawn with.
     - The stress-aware schematic: supply current 10.78 mA at tt, I1/ib1 8.81 to 10.30, I2/ib2
       50.58 to 53.42, PD gain 7.10 dB at tt and 4.25 to 8.90 dB at every corner. Test case
       stress_finger shows the kit's stress term moving an isolated finger against one in a run.
   * - 19
     - M1's replica copied Lin's DC resistance, so a series DC block took I1/ib1 down 17% at tt and
       a grounded antenna side lifted it 40 to 48%.
     - serious
     - The replica's source is rf_in itself, two fingers at the centre of M1's run. The port
       tables state rf_in's DC condition.
     - Own rows over four DC conditions (50 ohm beside Lin, a series DC block, a 10 uH shunt of
       3 ohm, Lin at 2 ohm): gain at least 13.43 dB (ss_hot), S11 at most -8.32 dB (ss_hot), NF at
       most 4.15 dB (ff_hot), CG branch current within 2.12% (ff_hot) of the 50 ohm path.
   * - 20
     - The constant-gm pair's degenerated device had 21.5 to 28 mV of Vds against 41 to 68 mV of
       Vdsat, since the nfet cascodes took their gate from ngate.
     - serious
     - Each side's cascode gate sits a resistor drop above a diode at the cascodes' density, so it
       tracks a threshold on its own (finding 31). The operating-point check refuses a pair device,
       M1 or M2 with less than 50 mV of Vds above Vdsat.
     - Own row pair_margin: at least 186.98 mV (ss_cold), up to 232.84 mV. Rows m1_margin
       (982.94 mV, ff_hot) and m2_margin (155.18 mV, ss_cold). Test cases show each refusal and a
       working macro. The bias bench's operating point at five corners with every device of the
       reference read (the sign-off run's deck with a probe added, run outside the project's
       benches): each of the eleven is at least 96 mV above Vdsat, the least being the degenerated
       side's cascode at ss_cold, and the pfet mirror at least 102 mV (ss_cold).
   * - 30
     - A resistor from rf_in carrying the replica's 80 to 125 uA would drop 0.16 to 0.25 V, a servo
       is a new loop to prove, and a grounded case built from the coil model has 3.9 kohm and never
       grounds rf_in.
     - serious
     - The replica's source is rf_in itself (finding 19), with no resistor and no loop. The grounded
       case is a 10 uH inductor with an explicit 3 ohm, and a fourth case puts Lin at 2 ohm.
     - The source-condition rows of finding 19; NF at tt 3.65 dB with the replica's noise filtered
       (doc/failures.rst).
   * - 26
     - The stated 0.083 ohm of M2's source path stopped at the plate.
     - minor
     - A metal5 sheet as wide as the row carries the plate to the vss pin, which is the stretch of
       bus under it. The layout script states the whole path: 0.023 ohm (0.049 ohm if the top level
       lands on only 2.5 um of the pin).
     - The layout script's figure.
   * - 28
     - M1 or M2 near the triode edge would pass the current windows.
     - serious
     - The operating-point check reads M1's and M2's margins from unloaded twins (bench/twins.spice),
       since the extracted core renumbers its devices.
     - Rows m1_margin and m2_margin; test case op_headroom_unread.
   * - 31
     - One cascode gate for both sides of the pair cannot hold both at every corner, and a dead
       loop can leave ngate charged.
     - serious
     - Threshold-tracking cascode gates for each side; the start-up senses the loop's own current
       and holds its kick until it flows.
     - Row startup: at most 9.02 us (ss_cold). ``make bias-loop`` forces the pfet gate from 0 to
       vdd and finds one non-zero operating point at each corner, at 50.60 uA (tt), 47.84 uA
       (ss_hot), 38.95 uA (ss_cold), 53.31 uA (ff_cold) and 67.20 uA (ff_hot).

The review's other findings are open and left for later work, except 24, 25 and 29, which the
next section closes, and 21, 22, 23 and 27, which the section on the model closes. Each keeps its
failing case from the review; none is built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 52

   * - #
     - Failing case
     - Severity
     - Fix planned
   * - 32
     - The planned power-down leaves the outputs at vdd, so with en low the buffer's header, its
       keeper and the bus could still draw up to 18 uA from the pins.
     - serious
     - en low overrides buf_en and bus_sel, with an off-current row at the worst pin state.

Two faults came up while mending these, each with its note in doc/failures.rst. With the replica's
source on rf_in, the noise of the pfet mirror that feeds ib1 reached the input uncancelled (NF at
tt 3.49 to 3.82 dB); a 1.3 kohm and 4.4 pF filter on ib1 and about 4.4 pF of MIM on vcas bring it to
3.65 dB. The vcas MIMs in turn moved the two-tone optimum: at the old code 8 the PD gain fell to
2.15 dB at tt and 1.00 dB at ff_hot, and a 250 ns run of the same deck showed it steady state, not
the window. The code was trimmed again to 6, and the DAC's shaping kept: the best code is 5 to 7
over the corners (doc/linearity.rst).

Review of the silicon repairs
-----------------------------

The macro after the silicon repairs was run outside the project's benches: the supply transfer of
each output, the balance over the band, the post-distortion at both band edges and every bias
device's saturation. This table keeps the faults that the balanced core mends. Figures are from
the whole CI run (``signoff run signoff/kobnc.toml``, extracted core, held code 6), unless the row
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The supply gain reached -11.95 dB (ff_cold, 1.98 GHz) after the noise repairs, against
       -21.2 dB before, with a mismatch spread of only 0.6 dB.
     - serious
     - The bias nodes that act on the input stay quiet against vss. The balance is made at the
       loads: the outn padding sized with the decouplings in place, Lp2/R2 = Lp1/R1, and the
       padding an nfet in inversion rather than a MIM (doc/failures.rst).
     - Row psr with ten mismatch samples: -27.84 dB (tt), -30.36 (ss_hot), -30.79 (ss_cold),
       -22.94 (ff_cold), -22.45 dB (ff_hot). The psr bench prints each output's own supply gain and
       phase at 1 MHz, 100 MHz, 1 GHz and 2.5 GHz.
   * - 24, 35
     - Amplitude error of outp against -outn at 2.5 GHz up to 2.60 dB, phase error up to
       13.5 degrees.
     - serious
     - A cascode on M1 (16 fingers of 4.5 um, gate on ib1) gives outp the lag that M2's cascode
       gives outn, and R1*C1 = R2*C2 with the nfet padding sized on the extracted core.
     - Rows balance_amp and balance_phase: at most 0.93 dB (ss_hot) and 3.97 degrees (ss_hot).
       The stretch rows (0.3 dB, 2 degrees) are missed at ss_hot, ss_cold and ff_cold.
   * - 28
     - A CG cascode on vcas or with an uncascoded replica leaves M1 near triode and I1 30 to 35%
       low.
     - serious
     - The replica is a cascoded copy of M1 and its cascode at M1's density, and the cascode gate
       is ib1 itself, about 0.2 V above the replica's gate by the drop on Rsc, which also keeps the
       replica a diode at RF. I1/ib1 is the width ratio, 8.
     - Row cg_ratio: 8.01 to 8.18 over the corners. Row m1_margin: at least 78 mV (ss_hot).
   * - 25, 29
     - The held code added only 0.6 to 0.7 dB of IIP3 at 2.3/2.4 GHz.
     - serious
     - The band-edge rows ask that the post-distortion never hurt. Balance holds outp's load phase
       as the angle between the two third-order currents, so the top stays near 1 dB.
     - Rows pd_gain_low, pd_gain_low_tt and pd_gain_high (edges bench).
   * - 36
     - The best code had moved to 5 to 7 over the corners.
     - minor
     - The DAC's ratio and the string's offset below code 0 were fitted again on the trim tables
       of the five corners (Ra 15.7 um, Rb ten units), and the code trimmed again at tt (code 5).
       The held code is within one code of every corner's best and at most 0.45 dB (ss_cold)
       under its IIP3.
     - ``make trim`` and ``make trim-corners`` (doc/linearity.rst).
   * - 34
     - ib1's output cascode XMcasc1 had 47 mV of Vds above Vdsat at ff_hot; with ib1 at the CG
       cascode gate (1.20 to 1.29 V) it fell to 16 mV.
     - minor
     - XMcasc1 takes its own gate from a Vgs multiplier off vdd (never from the loop), and the pfet
       mirrors run at half their former density. The operating-point check reads the ten mirror
       and cascode devices that feed the core and refuses one under 50 mV.
     - Row bias_margin (bias bench): 114 mV at ff_hot, 122 to 170 mV elsewhere. Behind a series DC
       block rf_in sits 0.06 V higher and XMcasc1 keeps 70 mV at ff_hot (source bench), above
       the check's 50 mV but under the 100 mV aim. Test cases
       op_bias_casc1_linear, op_bias_first_linear and op_bias_last_linear. The start-up's sense
       device XMsense is the one exception: it carries the pull-up's 3 uA in triode by design, so
       that it holds the kick node low. The mirror row is now 698 gates long and must be folded
       when the bias block is drawn.
   * - 37
     - The bias loop bench carried its own copies of the core's devices.
     - minor
     - The loop bench runs the whole macro through the fixture and still breaks the loop at pgate.
     - ``make bias-loop``: one operating point with the start-up held and with it free at every
       corner, at 50.24 (tt), 47.55 (ss_hot), 38.59 (ss_cold), 52.88 (ff_cold) and 66.79 uA
       (ff_hot), on the schematic core.
   * - 38, 39
     - Decoupling M1's gate, the ib1 filter or vcas to vdd puts vdd into the input or onto outn
       alone.
     - serious
     - Every bias decoupling stays on vss. Only the loads are balanced.
     - Row psr from 1 MHz; each output's printed supply transfer.
   * - 43
     - The failure notes gave the vcas decoupling as 13 pF.
     - minor
     - Corrected to about 4.4 pF (three 27 um MIMs).
     - doc/failures.rst.

Two rows lost more than a third of their margin to the balance, and doc/failures.rst keeps both:
the least gain over the band at ss_hot (13.47 to 12.23 dB) and the two-tone PD gain at tt (5.62 to
3.81 dB), with the model's PD gain at tt then 2.94 dB, which was listed in signoff/pending until the
review of the model below. The DAC's
re-fit for finding 36 took 53% of the pd_gain_low_tt row's margin (6.34 to 4.58 dB), also kept there. A stability
bench gives Rollett K and mu from 10 MHz to 20 GHz, with rows K > 1 and mu > 1, and the two-tone
bench prints IIP2 from both second-order products (stretch row +20 dBm).

Findings 40 to 42 concern the model, and the section on the model below closes them.

The next two sections were written for the circuit before this review, with the held code 8; their
figures are of that circuit.

Which linearity measure agrees with the two-tone run
----------------------------------------------------

The two-tone transient on the whole macro is the reference for linearity. Two shorter measures come
from the same single-tone sweep (``make a3``: 1.0 GHz, -35 to -15 dBm available, a 15 ns run per
level). The compression fit reads a3 from the change of the fundamental's complex gain with level.
The third-harmonic estimate reads the 3 GHz line at -30 dBm, refers it back to the pad through the
network's response at 3 GHz, and takes IIP3 from a3/a1 = 4 Y3/(\|H(3 GHz)\| X^3). The table
compares them at tt on the extracted core with the final DAC (``make a3`` and ``make trim``).

.. list-table::
   :header-rows: 1

   * - State
     - Two-tone IIP3
     - Third harmonic at -30 dBm
     - Compression fit
   * - pd_off
     - 5.54 dBm
     - 5.37 dBm
     - 3.98 dBm
   * - code 4
     - 7.53 dBm
     - 7.09 dBm
     - 5.10 dBm
   * - code 6
     - 9.36 dBm
     - 7.92 dBm
     - 6.14 dBm
   * - code 7
     - 10.64 dBm
     - 8.15 dBm
     - 7.01 dBm
   * - code 8 (held)
     - 10.73 dBm
     - 7.94 dBm
     - 8.25 dBm
   * - code 9
     - 9.05 dBm
     - 7.23 dBm
     - 9.87 dBm
   * - code 10
     - 7.28 dBm
     - 6.28 dBm
     - 10.61 dBm
   * - code 12
     - 5.01 dBm
     - 4.63 dBm
     - 7.85 dBm
   * - code 15
     - 4.48 dBm
     - 4.09 dBm
     - 6.98 dBm

The compression fit puts its best code at 10, two codes above the two-tone optimum at 8, and
reads 3.3 dB too high there. It reads a3 as a change of 0.1 to 1% in the fundamental's gain. At the
tone's onset the rectified current of M1 lifts rf_in through Lin's DC resistance, and Cc2 carries
the step to M2's gate, where Rg2*(Cc2 + Cgs2) holds it for about 0.27 us, far longer than the 15 ns
run. In an exploration run with the first DAC (the a3 deck with the means of rf_in and of M2's gate
recorded, outside the project's benches), the pad rose by 0.5 mV and M2's gate by 0.46 mV at
-15 dBm. The gain change this causes is of the same size as the compression left with
post-distortion on, and the fit over -35 to -15 dBm also takes in fifth-order terms.

The third harmonic is a line of its own, which a slow bias shift moves by well under 1%. Its
estimate agrees with the two-tone run within 0.2 dB with pd_off and within 0.5 dB at codes 0 to 4,
and picks code 7 as its best, one code from the two-tone optimum. Near the optimum it reads low, by
up to 2.8 dB at code 8, most likely because there the remaining third-order products of M2 and Mpd cancel with
a phase that differs between 3 GHz and the 0.9 and 1.2 GHz products. It moves with level from -35
to -25 dBm by 0.2 dB with pd_off and by up to 0.5 dB near the optimum. The model therefore takes a3
from the third harmonic, which errs on the safe side, and its IIP3 at the held code must be
compared with ``make twotone`` and corrected where they differ by more than 1 dB.

The model's third-order term
----------------------------

This section describes the model as it was before the review of the model below, which removed the
fitted angle and its script.

The model bench (model/model.tcl) fits a3 from the third harmonic at -30 dBm and refers IIP3 to the
available power of the 50 ohm source through the pad's share of the source EMF, which the same
transient measures (0.53 at tt). The earlier table took the pad voltage as if it were across
50 ohm, which reads 0.54 dB high. With that referral the third harmonic gives 4.83 dBm with pd_off
against 5.54 dBm from the two-tone run, and 7.41 dBm at code 8 against 10.73 dBm. The model's PD
gain would then be 2.6 dB, below the specification's 3 dB, although the transistors give 5.19 dB.

The part of the harmonic that Mpd adds sits on a different phase than in the two-tone products.
Mpd's gate follows outp through Cpd, and at 1 GHz it lags M2's gate by 0.30 rad (an .ac of the
extracted macro at tt, run outside the project's benches). A third harmonic carries three times
the lag of its tone, while the products at 0.9 and 1.2 GHz carry it once, so Mpd's cancelling term
meets M2's with 0.6 rad more phase in the harmonic than in the two-tone run. Near the optimum the
two terms are almost equal and opposite, so this phase sets the residue. Turning Mpd's part of the
harmonic (the held code's harmonic less pd_off's, at equal pad amplitude) back by the full
0.6 rad less the 0.15 rad that the output path adds between 1 and 3 GHz over-corrects. It gives
12.5 dBm at code 8 and moves the best code to 9. The second harmonic at outp also reaches Mpd's gate
and mixes with the tone, which neither of these estimates holds.

The model therefore turns Mpd's part by one angle, fitted by least squares in dB to the two-tone
IIP3 of all 16 codes at tt (``make model-correction`` from ``make a3`` and ``make trim``). The fit
gives 0.31 rad with an rms error of 0.83 dB over the codes, and it keeps the best code at 8. The
angle is held at every corner, in model/model_correction.txt. At tt the model gives 4.95 dBm with
pd_off and 9.87 dBm at code 8 (``signoff sim signoff/kobnc.toml model --corner tt``), 0.59 and
0.86 dB below the two-tone run, and a PD gain of 4.92 dB against 5.19 dB.

Review of the model
-------------------

The model was fitted from an earlier circuit through one angle fitted to a two-tone answer, read
1.1 to 3.2 dB low with pd_off, had no code input and stated no limits. The model bench now fits
every coefficient from single-tone runs and operating points of the corner being run, and prints
its error against the transistors' two-tone run of the same netlist for pd_off and all 16 codes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - Mpd's part was turned by 0.31 rad, fitted once at tt to the two-tone run of an earlier
       circuit, so a fitted constant decided a model row.
     - serious
     - The angle and model/model_correction.tcl are gone. Mpd's part is the held code's compression
       less pd_off's, and its angle at 1 GHz becomes a delay of Mpd's drive in the model (46 ps at
       tt), so each two-tone product turns by its own frequency.
     - Rows model_iip3_error and model_pd_gain_error (model bench against the transistors'
       two-tone of the same netlist); tests/cases/model_fit.tcl recovers a known delay and sign.
       Both rows are missed at the fast corners (ff_cold +1.04 dB, PD gain +1.30 dB) and stay in
       signoff/pending with three attempts (doc/failures.rst).
   * - 41
     - With pd_off the model read 1.06 to 1.64 dB low against the two-tone run.
     - serious
     - The third harmonic was the wrong measure, not the missing x^5 or envelope terms. The pad
       carries its own third-order part (about 1.75 uV of IM3 at tt, in antiphase with the
       pad-driven part at the output), which weighs otherwise in the 3 GHz harmonic. The fit reads
       a3 from the fundamental's compression against the source EMF over -35 to -25 dBm. The IM3
       moves by 0.25 dB over tone spacings of 10 to 300 MHz, so no envelope term is needed at this
       accuracy.
     - Row model_iip3_off_error. An exploration at tt and ss_cold outside the project's benches
       (two-tone runs at 10, 100 and 300 MHz spacing, and traps at rf_in and vcas) found the cause.
   * - 42
     - IIP3 within 1 dB on and off still leaves the PD gain 2 dB of room.
     - minor
     - An own row holds the model's PD gain within 0.5 dB of the two-tone PD gain at every corner.
       Mpd drawn with half its fingers is planted in the schematic and layout. It lands the
       transistors at 2.55 dB of PD gain at tt, and both pd_gain_tt and the model's iip3_pd_gain
       must catch it. Mpd at 1.5 times its width, the case the review named, now gives 3.96 dB,
       above the optimum's 3.76, because the held code sits below tt's optimum, so it tests
       nothing (``signoff sim signoff/kobnc.toml twotone --corner tt`` on copies).
     - Row model_pd_gain_error; faults mpd_half_twotone and mpd_half_model.
   * - 40
     - The model had no code input, and a pure exponential per code misreads code 9 and code 15.
     - serious
     - The model takes code[3:0]. Mpd's a3 at each code is the held code's, scaled by Mpd's g3 at
       that code's V_pd. V_pd comes from the corner's operating point of all 16 codes, and g3
       from a DC sweep of a copy of Mpd with its drawn sa, sb and sd. The bench prints the inversion
       coefficient at each code (0.07 at code 0 to 0.54 at code 15 at tt, with g3 peaking at code
       14), and the model's and the transistors' best codes.
     - Row model_codes_tt (within 1.5 dB from three codes below the held code to three above);
       tests/cases/model_code.tcl and model_cubic.tcl; the self-checking testbench
       model/model_check.sv (tests/cases/model_check.tcl).
   * - 22
     - The pad referral was a testbench default, the noise assumed a matched pad, and the seed was
       fixed.
     - minor
     - PAD_RATIO, the pad's small-signal share of the EMF, is written with the coefficients, the
       noise is referred through it, and each instance seeds itself from its name.
     - tests/cases/model_cubic.tcl (noise at two pad ratios, own seeds).
   * - 23
     - The model's range and error were not stated.
     - minor
     - The model's header and the datasheet state that it holds near 1 GHz and give its signed
       error at each corner.
     - doc/datasheet.rst, model section.
   * - 27
     - The model's gain check compares a netlist with itself.
     - minor
     - It stays, as the specification's row. The datasheet says that the comparisons that can fail
       are the rows of findings 21 and 42.
     - Row model_agreement.

The earlier sections said that the third harmonic errs on the safe side and that the compression
fit reads too high. Both held for the measures as they were taken then, against the pad voltage.
Against the source EMF, the compression agrees with the two-tone run within 0.28 dB with pd_off at
every corner (model bench), and the third harmonic reads 1.5 to 3.2 dB low.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 44
     - Ports tables held code 6, the crossings predated the redrawn core, and the bus reading
       at 10 stated no load.
     - minor
     - Code 5 and the 100 kohm at 10 in both tables; crossings run again.
     - ``make crossings``
