Post-distortion trim and linearity
==================================

Mpd cancels the compressive third-order term of the CS path, and its gate bias comes from the V_pd
DAC. The DAC's string hangs from 0.76 of the voltage of a diode-connected device of M2's length, so
the code that cancels best stays the same over process, supply and temperature. You trim the code
once, at tt and 27 C, and the macro holds it at every corner. Every figure on this page is a two-tone
transient on the whole macro with the extracted core (the bias, buffer and bus are schematic): tones
at 1.0 and 1.1 GHz, -30 dBm each, available from 50 ohm through the pad, with IIP3 taken from the
larger of the two third-order products.

Trim
----

``make trim`` runs the trim bench (bench/trim.tcl) at tt. It sweeps pd_off and all 16 codes, picks
the code with the highest IIP3, and writes it to bench/trim_code.spice, which the testbenches
include. ``make trim-corners`` runs the same sweep at the other four corners and writes nothing. The
table gives IIP3 in dBm from those runs on the balanced, extracted core (CG cascode, nfet padding,
reworked bias mirrors), with the best code of each corner in bold. The held code is 6. Codes 5 and 6
lie within 0.1 dB of each other at tt. The best code is 6 at tt and ss_hot, 7 at ss_cold and 5 at
ff_cold and ff_hot, so the held code is within one code of the best everywhere. Against each
corner's best it gives up 0.09 dB at ss_cold, 1.07 dB at ff_cold and 1.44 dB at ff_hot, more than
the 0.5 dB that the DAC's shaping aims at. The shaping was not fitted again: the fast corners want a
lower code and ss_cold a higher one, which a change of the tracking ratio alone cannot give both.

.. list-table::
   :header-rows: 1

   * - State
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - pd_off
     - 7.54
     - 6.21
     - 6.96
     - 10.63
     - 8.61
   * - code 0
     - 8.38
     - 6.92
     - 7.24
     - 10.31
     - 9.85
   * - code 1
     - 8.71
     - 7.14
     - 7.51
     - 10.81
     - 10.31
   * - code 2
     - 9.15
     - 7.43
     - 7.85
     - 11.45
     - 10.94
   * - code 3
     - 9.73
     - 7.79
     - 8.28
     - 12.25
     - 11.79
   * - code 4
     - 10.45
     - 8.25
     - 8.81
     - 13.07
     - 12.74
   * - code 5
     - 11.17
     - 8.67
     - 9.45
     - **13.28**
     - **12.87**
   * - code 6
     - **11.26**
     - **9.00**
     - 10.04
     - 12.21
     - 11.42
   * - code 7
     - 10.17
     - 8.99
     - **10.13**
     - 10.52
     - 9.60
   * - code 8
     - 8.59
     - 8.53
     - 9.27
     - 8.85
     - 8.05
   * - code 9
     - 7.11
     - 7.80
     - 7.84
     - 7.33
     - 6.84
   * - code 10
     - 5.89
     - 7.07
     - 6.38
     - 5.98
     - 5.95
   * - code 11
     - 4.93
     - 6.52
     - 5.07
     - 4.76
     - 5.38
   * - code 12
     - 4.23
     - 6.23
     - 3.95
     - 3.70
     - 5.15
   * - code 13
     - 3.81
     - 6.27
     - 3.02
     - 2.78
     - 5.30
   * - code 14
     - 3.69
     - 6.69
     - 2.29
     - 2.02
     - 5.93
   * - code 15
     - 3.90
     - 7.57
     - 1.77
     - 1.44
     - 7.27

Held code at every corner
-------------------------

The own rows pd_gain_tt (at least 3 dB at tt) and pd_gain (at least 0 dB at every corner) judge the
two-tone bench bench/twotone.sp in CI. ``make twotone`` runs it at the five corners. The figures
below are the trim runs above at the held code 6 (extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3, pd_off
     - IIP3, code 6
     - Post-distortion gain
   * - tt
     - 7.54 dBm
     - 11.26 dBm
     - 3.72 dB
   * - ss_hot
     - 6.21 dBm
     - 9.00 dBm
     - 2.79 dB
   * - ss_cold
     - 6.96 dBm
     - 10.04 dBm
     - 3.08 dB
   * - ff_cold
     - 10.63 dBm
     - 12.21 dBm
     - 1.58 dB
   * - ff_hot
     - 8.61 dBm
     - 11.42 dBm
     - 2.81 dB

The balanced core gives up post-distortion gain at 1 GHz against the circuit before it (5.62 dB at
tt), because the CG cascode and the drawn wiring turn outp's phase, which Mpd's drive follows
(doc/failures.rst). In the whole CI sign-off run (extracted core) the held code gives 3.81 dB at tt and at least
1.73 dB (ff_cold) at 1.0/1.1 GHz, 5.15 to 8.57 dB (6.34 dB at tt) at 0.4/0.5 GHz and 0.42 to
0.97 dB at 2.3/2.4 GHz, which the rows pd_gain, pd_gain_low, pd_gain_low_tt and pd_gain_high
hold. On the stress-aware schematic it gives 4.65 dB at tt and only 0.40 dB at ff_cold.

The mismatch spread (``make twotone-mismatch``) and the crossings (doc/crossings.rst) were last run
on the circuit before the CG cascode (3.79 to 5.83 dB over 10 samples at tt, 3.40 to 6.88 dB at the
crossings) and have not been run on the balanced core.

Note that the optimum moves with what surrounds M2, not only with the DAC. Decoupling the
cascode's gate bias vcas with about 4.4 pF moved the best code at tt from 8 to 6 and took the PD gain of
code 8 down to 2.15 dB (doc/failures.rst). Run ``make trim`` again after every change to the core,
its layout or the bias block.

The first DAC
-------------

The first DAC put V_pd on a replica of Mpd with a constant current ratio a code. In a two-tone
sweep of every code at the five corners on the schematic, run with that DAC outside the project's
benches before the trim bench existed, the best code ran from 0 or below at ff_cold to 8 at ss_hot, and a code held from tt
cost up to 3.2 dB of IIP3 against pd_off at ff_cold. doc/failures.rst describes the change.
