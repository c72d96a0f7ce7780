kobnc datasheet
===============

kobnc is a wideband balun LNA hard macro for SKY130. It takes a single-ended 50 ohm antenna input
from 0.3 to 2.5 GHz and drives a differential mixer input with at least 10 dB of gain. The core is
a noise-cancelling common-gate, common-source balun. The common-gate device M1 matches the source,
and the AC-coupled, cascoded common-source device M2 gives the inverted output. With
gm2*R2 = R1/Rs the channel noise of M1 cancels in the differential output. A small nfet in weak
inversion (Mpd), driven from the CG drain through Cpd and loading the CS drain, cancels the
compressive third-order current of the CS path. Its gate bias V_pd comes from a 4-bit DAC whose
string hangs from a node that follows M2's gate bias, so one trimmed code serves every corner. A
constant-gm reference with start-up biases the macro, a follower pair drives a tester's 100 ohm, and
an analog test bus brings out V_pd, the CG drain bias or a copy of the CS bias current.

Block diagram
-------------

::

    rf_in --+-- Lin 100 nH -- vss
            |
            +--> M1 (CG) --> cascode ---------------> outp -- R1 190 -- Lp1 12 nH -- vdd
            |                                          |
            +-- Cc2 --> M2 (CS) --> cascode --------> outn -- R2 46.8 - Lp2 2.95 nH - vdd
                                                       ^
           outp -- Cpd --+-- Mpd (weak inversion) -----+
                         |
                 Rpd <-- V_pd <-- 4-bit DAC <-- code[3:0], pd_off

    kobnc_bias    constant-gm reference and start-up --> ib1, ib2, ibd, ibt, ibuf, vcas
    kobnc_buffer  followers outp, outn --> bufp, bufn (buf_en)
    kobnc_bus     transmission gates --> abus (bus_sel[1:0])

The three coils are lumped models with a Q of 8 at 1 GHz and lie outside the drawn core. The
macro has no clock and no synthesised logic. Its control pins are static, and transistors decode
them inside the blocks, so there is no logic view and no digital flow.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - rf_in
     - in
     - Antenna input at the pad, DC near 0 V through Lin. M1's current does not depend on the
       antenna side's DC path: a 50 ohm path, a grounded antenna or shunt coil, or none behind a
       series DC block
   * - outp, outn
     - out
     - Differential output to the mixer, outp in phase with rf_in
   * - bufp, bufn
     - out
     - Test buffer output into the tester's 100 ohm differential
   * - abus
     - inout
     - Analog test bus, high impedance when bus_sel is 00
   * - code[3:0]
     - in
     - V_pd DAC code, 1.8 V logic, held at 5 in operation
   * - pd_off
     - in
     - Post-distortion off when high (Mpd's gate pulled to 0 V)
   * - buf_en
     - in
     - Test buffer on when high
   * - bus_sel[1:0]
     - in
     - 00 off, 01 V_pd, 10 CG drain bias through 100 kohm (the bus_sense figure holds for abus with
       no DC load), 11 CS bias current copy (1/50 of the CS branch, into abus held near 0.9 V)
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 85 C
   * - Band
     - 0.3 to 2.5 GHz
   * - Source
     - 50 ohm, with a 150 fF pad
   * - Load
     - 300 fF on each output
   * - Supply current, buffer off
     - 10.73 mA at tt (limit 13 mA), extracted core
   * - Core area
     - 250 by 167 um

Results
-------

Every figure below comes from one ``signoff run signoff/kobnc.toml``, which ended in SIGNOFF OPEN.
Every row is met except model_iip3_error (the model's IIP3 at the held code, 1.04 dB above the
transistors' at ff_cold) and model_pd_gain_error (its PD gain, 1.30 dB above at ff_cold and 0.72 dB
at ff_hot), which stand in signoff/pending with their attempts (doc/failures.rst). The stretch rows
nf_stretch (3.69 dB against 3.5 at tt), balance_amp_stretch, balance_phase_stretch and iip2_stretch
are missed. They are printed and gate nothing.
It simulates the whole macro with the core extracted from its layout (capacitance only) and the
bias, buffer and bus blocks as schematics with estimated wire loads. The rows iip3, iip3_pd_gain,
model_agreement, iip3_stretch and the model_ rows come from the real-number model, fitted in the
same run from the extracted core at each corner. The corners are tt (1.80 V, 27 C), ss_hot (1.71 V, 85 C, resistors and
capacitors high), ss_cold (1.71 V, -40 C, high), ff_cold (1.89 V, -40 C, low) and ff_hot (1.71 V,
85 C, low). The psr row gives the worst of 10 mismatch samples at each corner, and n/a marks a
corner where a row does not apply.

.. include:: datasheet_table.rst

``signoff run signoff/kobnc_core.toml`` passes DRC (Magic and KLayout), LVS and extraction of the
drawn core. Three planted circuit faults are caught by the run: a start-up device left unconnected
fails function_tt, Cpd wired to outn instead of outp fails pd_gain_tt, and Mpd drawn with half its
fingers fails both pd_gain_tt (2.55 dB) and the model's iip3_pd_gain (2.45 dB).

The own rows source_gain, source_s11, source_nf and source_cg_shift run the macro over four DC
conditions of the antenna side: a 50 ohm path beside Lin, a series DC block, a 10 uH shunt of
3 ohm from rf_in to ground, and Lin at a real coil's 2 ohm. The CG branch current moves by at most
0.44% (ff_hot) against the 50 ohm path, so you may use any of them. The rows pair_margin,
m1_margin and m2_margin give the saturation margin of the reference pair (at least 172 mV, ss_cold),
M1 (78 mV, ss_hot) and M2 (153 mV, ss_cold).

``signoff run signoff/kobnc_stress.toml`` runs the schematic of every block with each core
device's drawn sa, sb and sd, which the capacitance extraction leaves out. It ended in SIGNOFF
PASS: supply current 10.79 mA at tt, I1/ib1 7.93 to 8.07, I2/ib2 50.60 to 53.44, and a two-tone
PD gain of 5.05 dB at tt and at least 1.30 dB (ff_cold) at every corner.

.. figure:: datasheet_rf.png

   Gain from the pad, NF and S11 at the five corners, extracted core (signoff run).

.. figure:: datasheet_psr.png

   Top: supply to differential output gain, 10 mismatch samples at each corner. Below: gain and
   phase from vdd to outp (solid) and outn (dashed) for the same samples. Extracted core (signoff
   run).

.. figure:: datasheet_startup.png

   Reference current through the 10 us supply ramp, with the settling time of each corner,
   extracted core (signoff run).

Output balance
--------------

outp follows rf_in and outn is inverted, and any imbalance leaves part of the signal in common mode
at your mixer. The balance bench (bench/balance.sp) drives the pad from 50 ohm with 300 fF on
each output and compares outp with the inverted outn over the band. The amplitude error stays
within 0.93 dB and the phase error within 3.97 degrees, both at ss_hot. The amplitude error depends
mostly on the corner, while the phase error grows toward 2.5 GHz. The stretch goals
(0.3 dB and 2 degrees) are missed, the amplitude goal at every corner and the phase goal at tt,
ss_hot and ss_cold.

.. figure:: datasheet_balance.png

   Amplitude and phase error of outp against the inverted outn at the five corners, with the limits
   of the rows balance_amp and balance_phase, extracted core (signoff run).

Supply transfer of each output
------------------------------

Each output hangs from vdd through its load, so a ripple on vdd reaches outp and outn almost in
full. Over 1 MHz to 1 GHz each output follows vdd within 1.0 dB, and at 2.5 GHz it is 4.1 to 6.7 dB
down with about 105 degrees of lag, at every corner and sample. The differential output rejects the
ripple by at least 22.5 dB (ff_hot) only because the two transfers match. Your mixer's common-mode
input therefore sees the supply ripple nearly unattenuated. The lower panels of the supply plot
above give each output's own gain and phase from the same sign-off run.

Linearity and the held code
---------------------------

The post-distortion code is trimmed once, at tt and 27 C, and held. ``make trim`` runs a two-tone
transient (1.0 and 1.1 GHz, -30 dBm each, from 50 ohm) on the whole macro for pd_off and each of
the 16 codes, and writes the code with the highest IIP3 to bench/trim_code.spice. The best code is
5, at 11.23 dBm against 7.47 dBm with pd_off. The same sweep at the other corners
(``make trim-corners``) puts the best code at 6 at ss_hot and ss_cold, 4 at ff_cold and 5 at
ff_hot, so the held code is within one code of the best everywhere and at most 0.45 dB (ss_cold)
under its IIP3. The two-tone run at the held
code gives at least 2.40 dB (ff_cold) more IIP3 than pd_off at every corner. All on the extracted
core; doc/linearity.rst gives every code at every corner.

.. figure:: datasheet_iip3.png

   Left: two-tone IIP3 against the code at tt (make trim). Right: two-tone IIP3 with pd_off and at
   the held code at each corner, with the model's IIP3 (signoff run). All on the extracted core.

The code is trimmed at 1.0 and 1.1 GHz, and its gain falls toward the top of the band. The edges
bench (bench/edges.sp) repeats the two-tone run at 0.4 and 0.5 GHz and at 2.3 and 2.4 GHz, with the
same -30 dBm tones and the held code. At tt the PD gain is 4.58 dB at the low pair, 3.76 dB at 1.0
and 1.1 GHz and 0.79 dB at the high pair. Over the five corners it is 3.95 to 11.54 dB at the low
pair, 2.40 to 4.29 dB in the middle and 0.50 to 0.95 dB at the high pair, so the held code never
makes IIP3 worse at these tones. Near the top of the band the post-distortion adds less than 1 dB.

.. figure:: datasheet_pdgain.png

   PD gain (two-tone IIP3 at the held code less that with pd_off) at the three tone pairs and the
   five corners, with the limits of the rows pd_gain, pd_gain_tt, pd_gain_low, pd_gain_low_tt and
   pd_gain_high, extracted core (signoff run).

If you trim a part on the bench, use the analog bus at 01 to read V_pd, and step the code for the
lowest IM3 at 1.0 and 1.1 GHz.

Real-number model
-----------------

model/kobnc.sv models the macro for system simulation near 1 GHz. It is a power series on the pad
voltage x, with y the differential output, outp = VCM + y/2 and outn = VCM - y/2:

::

    y = a1*x + a2*x^2 + a3*x_cs^3 + a3pd(code)*x_pd^3

a3 is the CS path's third-order term, and a3pd(code) is Mpd's at the code on code[3:0]. Mpd's gate
follows outp through Cpd, so its drive lags the CS path's. x_pd is x delayed by PD_DELAY (x_cs is x
delayed by -PD_DELAY when that is negative), so each two-tone product turns by its own frequency,
as in the circuit. With pd_off high, a3pd is zero, a1 and a2 take their pd_off values, and the code
is not read. An unknown pd_off, or an unknown code while pd_off is low, drives NaN to both outputs.
An input-referred noise voltage is added to the pad, a Gaussian sequence held for NOISE_STEP (10 ps
by default) with a variance of PAD_RATIO^2 (F - 1) 4 k T0 Rs / (2 NOISE_STEP), from the NF at 1 GHz.
Each instance draws its own seed from its hierarchical name unless you set SEED. With pd_off high,
the two-tone IIP3 in pad amplitude is sqrt(4/3 \|a1/a3\|) (Razavi, RF Microelectronics, chapter 2),
and PAD_RATIO, the pad's small-signal share of the source EMF, refers it to the available power of
a 50 ohm source. The default coefficients are the tt fit in model/kobnc_coefficients.svh, which
``make model`` writes. To use the model, compile it with Icarus Verilog:

::

    iverilog -g2012 -I model -o sim.vvp model/kobnc.sv your_testbench.sv

Override the coefficients with the fit of another corner from the model bench's log, and set
NOISE_ON to 0 where the noise would bury what you measure. model/model_check.sv is a self-checking
testbench of the code input, pd_off and unknown inputs (tests/cases/model_check.tcl runs it).

The model bench (model/model.tcl) fits the coefficients at each corner from the extracted macro. It
runs pd_off and the held code with a single 1.0 GHz tone at -35, -30 and -25 dBm for 15 ns. a1 and
the CS path's a3 come from the fundamental's gain against the source EMF over the three levels
(its small-signal value and its change with level), and a2 from the second harmonic at -30 dBm.
Mpd's a3 at the held code and PD_DELAY come from the held code's compression less pd_off's: its
size against the CS part, and its angle at 1 GHz as a delay. Mpd's a3 at every other code is the
held code's, scaled by Mpd's g3 (the third derivative of its drain current over six) at that code's
V_pd, from the corner's operating point of all 16 codes and a DC sweep of a copy of Mpd. The bench
then runs the model's two-tone for pd_off and every code in Icarus, and the transistors' two-tone of
the same netlist for pd_off and the codes within one of the held code (three at tt), and prints the
model's error against them and each side's best code. No number in
the model is fitted to a two-tone answer.

The compression is read against the source EMF, not against the pad voltage or from the third
harmonic, because the pad carries a third-order part of its own. It adds to the output's two-tone
products and its compression, but it weighs otherwise in the third harmonic at 3 GHz, which reads
the CS path's a3 about 1.5 dB too high (doc/design_review.rst).

.. include:: datasheet_model.rst

The rows model_iip3_off_error and model_iip3_error hold the model's IIP3 within 1 dB of the two-tone
run with pd_off and at the held code at every corner, model_pd_gain_error holds its PD gain within
0.5 dB, and model_codes_tt holds its IIP3 within 1.5 dB at each code from three below the held code
to three above at tt. These are the comparisons that can fail, and model_iip3_error and
model_pd_gain_error are missed at the fast corners, where the model cancels Mpd's and the CS path's
third-order parts more deeply than the transistors do (doc/failures.rst). model_agreement, the specification's
gain row, compares the model's gain at 1 GHz with an .ac of the same netlist, which the fit takes
in, so it holds by construction. The model has no memory other than Mpd's delay and no frequency
response, so its figures hold near 1 GHz only, not at the band edges.

Layout
------

.. figure:: kobnc_core_layout.png

   The drawn core (make layout-png).

The core is 250 by 167 um and is drawn by layout/kobnc_core.tcl from the kit's device generators.
The floorplan is symmetric about rf_in. The CS bias mirror sits in common centroid inside M2's row,
its two fingers at the centre of a ten-finger run at M2's pitch with four dummies a side, and the
DAC's tracking device, two units drawn as M2's, lies under that row. M1's replica shares M1's
diffusion run and its source on rf_in. Each device's drawn sa, sb and sd are typed into the
schematic, since the capacitance extraction writes none, and ``signoff run
signoff/kobnc_stress.toml`` runs that stress-aware schematic. M2's sources reach the vss pin through
0.023 ohm by the layout script's hand figure. Every port is labelled on metal in the top cell.
The coils, the bias, the buffer and the bus are outside the drawn core.
