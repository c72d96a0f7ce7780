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
table gives IIP3 in dBm from those runs, with the best code of each corner in bold. The held code
is 8. The best code is 8 at four corners and 7 at ff_hot, so the held code is within one code of the
best everywhere.

.. list-table::
   :header-rows: 1

   * - State
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - pd_off
     - 5.54
     - 4.61
     - 5.01
     - 7.79
     - 7.08
   * - code 0
     - 6.05
     - 5.16
     - 5.26
     - 7.58
     - 7.84
   * - code 1
     - 6.28
     - 5.34
     - 5.46
     - 7.80
     - 8.11
   * - code 2
     - 6.57
     - 5.57
     - 5.72
     - 8.10
     - 8.46
   * - code 3
     - 6.97
     - 5.88
     - 6.08
     - 8.48
     - 8.94
   * - code 4
     - 7.53
     - 6.30
     - 6.58
     - 9.03
     - 9.61
   * - code 5
     - 8.30
     - 6.84
     - 7.26
     - 9.79
     - 10.58
   * - code 6
     - 9.36
     - 7.49
     - 8.27
     - 10.97
     - 11.91
   * - code 7
     - 10.64
     - 8.12
     - 9.64
     - 12.89
     - **12.99**
   * - code 8
     - **10.73**
     - **8.56**
     - **10.36**
     - **15.23**
     - 11.89
   * - code 9
     - 9.05
     - 8.49
     - 8.65
     - 12.42
     - 9.93
   * - code 10
     - 7.28
     - 8.00
     - 6.60
     - 9.38
     - 8.36
   * - code 11
     - 5.94
     - 7.43
     - 4.95
     - 7.23
     - 7.26
   * - code 12
     - 5.01
     - 7.08
     - 3.67
     - 5.56
     - 6.56
   * - code 13
     - 4.45
     - 7.07
     - 2.72
     - 4.21
     - 6.26
   * - code 14
     - 4.26
     - 7.45
     - 2.05
     - 3.12
     - 6.37
   * - code 15
     - 4.48
     - 8.11
     - 1.66
     - 2.25
     - 7.02

Held code at every corner
-------------------------

The own rows pd_gain_tt (at least 3 dB at tt) and pd_gain (at least 0 dB at every corner) judge the
two-tone bench bench/twotone.sp in CI. ``make twotone`` runs it at the five corners. The figures
below are from the sign-off run (``signoff run signoff/kobnc.toml``).

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3, pd_off
     - IIP3, code 8
     - Post-distortion gain
   * - tt
     - 5.54 dBm
     - 10.73 dBm
     - 5.19 dB
   * - ss_hot
     - 4.61 dBm
     - 8.56 dBm
     - 3.95 dB
   * - ss_cold
     - 5.01 dBm
     - 10.36 dBm
     - 5.35 dB
   * - ff_cold
     - 7.79 dBm
     - 15.23 dBm
     - 7.43 dB
   * - ff_hot
     - 7.08 dBm
     - 11.89 dBm
     - 4.81 dB

Over 10 mismatch samples at tt (``make twotone-mismatch``), the post-distortion gain of the held
code runs from 3.45 to 5.54 dB (sigma 0.81 dB), and the IIP3 at the held code from 8.66 to
11.35 dBm. The crossings (doc/crossings.rst) give 2.7 to 6.0 dB.

Note that the drawn core moved the optimum by about half a code. On the schematic the trim picked
code 7 (12.21 dBm against 10.49 dBm at code 8), and on the extracted core codes 7 and 8 lie within
0.1 dB of each other. Run ``make trim`` again after every change to the core's layout.

The first DAC
-------------

The first DAC put V_pd on a replica of Mpd with a constant current ratio a code. In a two-tone
sweep of every code at the five corners on the schematic, run with that DAC outside the project's
benches before the trim bench existed, the best code ran from 0 or below at ff_cold to 8 at ss_hot, and a code held from tt
cost up to 3.2 dB of IIP3 against pd_off at ff_cold. doc/failures.rst describes the change.
